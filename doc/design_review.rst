=====================================
9 V boost charge pump design review
=====================================

1. Scope
========

This document tracks the findings of the design review of the architecture plan. For each
finding it gives the failing case, the severity, the fix in the plan and the test or run that
covers it. Numbers in parentheses in the fix column are sections of the architecture plan.
The lock corners are the six corners of ``signoff/pump.limits.toml``. Each row states what
its test asserts. Results are not part of this table.

2. Tests and runs
=================

The first slice takes ``pump_stage`` through schematic, testbench, layout and sign-off, the
second adds the ``cacboost`` model, the third its sizing and validation commands, and the
fourth the pump core, the safe-operating figure and the sequence testbench.
Their tests and runs are listed in the table below,
with the result of the ``make check`` and ``signoff run signoff/pump.toml`` steps of
``.ci/run`` on the commit that carries this table. A listed miss is a case that fails its
assertion, is marked as an expected failure and stands in ``signoff/pending`` under
``misses:``. Every other test or run named in this document is not yet written.

.. list-table::
   :header-rows: 1
   :widths: 30 52 18

   * - Test or run
     - What it asserts
     - Result
   * - ``tests/test_stage_bench.py::test_output_follows_dickson_relation``
     - Three ``pump_stage`` instances at tt, 3.3 V, 20 uA load and 8 MHz, driven by
       complementary clocks with 5 ns edges and no gap. The settled mean output lies within
       0.4 V of a hand calculation of the Dickson relation written out in the test.
     - listed miss ``misses:dickson_5ns_edges``
   * - ``tests/test_stage_bench.py::test_output_follows_dickson_relation_with_short_edges``
     - The same chain and hand calculation with 1 ns edges.
     - passes
   * - ``tests/test_stage_bench.py::test_middle_nodes_start_at_share``
     - The 5 ns chain, with a resistor pair on each series middle node in place of the
       bleeders. Every middle node starts within 0.2 V of its capacitive share.
     - passes
   * - ``tests/test_well_bias.py::test_fixed_ties_hold_body_rating``
     - Three stages with the fixed well ties of the plan, from rest with the clocks stopped
       through 20 us of boost at 2 MHz. The body-to-source voltage of every stage MOS stays
       within its rating, scored with its sign.
     - listed miss ``misses:fixed_well_ties``
   * - ``tests/test_stage_states.py``
     - The chain runs normally (every output in its band, every stage node swinging by
       VDD) from rest, and after a zero-load start near regulation by initial conditions.
     - from rest passes; the start near regulation is listed miss ``misses:zero_load_lock``
   * - ``tests/test_schematic.py``, ``tests/test_layout.py``
     - The netlist reader and the layout generator refuse a missing or garbled netlist, an
       unknown device, a size below the kit minimum and the made-up kit name nokit. The
       generated layout labels every port on metal and follows a width changed in the
       netlist.
     - passes
   * - ``tests/test_primitives.py``, ``tests/test_hv_spacing.py``
     - Geometry of the MOS, tub and ring primitives. The own deck ``rules/hv_spacing.drc``
       finds no HV spacing fault in ``pump_stage``, catches a spacing 0.01 um under 0.43 um
       and fails on a missing or garbled input.
     - passes
   * - ``tests/test_stage_extracted.py``
     - The three-stage chain at 20 uA, 8 MHz and 5 ns edges on the netlist that
       ``signoff extract`` gives for ``pump_stage`` settles within 0.15 V of the same chain on
       the schematic, at each of the six lock corners.
     - passes
   * - ``tests/test_dickson.py``
     - The output, output resistance, supply current and efficiency of the model against
       hand calculations written out in the test, for cross-coupled and classic stages, the
       (N+1) bound of 62.5 % at 3.6 V and 9.0 V, the reversion charge and the body effect.
       Every limit of the model has a case just inside and one just past it, and a garbled
       design point or figures file fails with a message.
     - passes
   * - ``tests/test_boost.py``
     - The count of transitions in a 50 ns window, the largest window with unequal charges
       in both orders, and the transition charges, peak and t90 of a doubler stage against
       a hand calculation.
     - passes
   * - ``tests/test_peak_measure.py``
     - The 50 ns moving-average peak computed inside ngspice: 1.00 mA for one 10 mA pulse of
       5 ns, 2.00 mA for two 40 ns apart and 1.00 mA for two 60 ns apart, returned charge
       counted against the supply, and a short record, a missing vector or a garbled name
       failing with a message.
     - passes
   * - ``tests/test_cli.py``
     - ``cacboost model`` with SPICE suffixes, text and JSON output, and a non-zero exit with
       a message for a negative or zero value, an unknown suffix or a missing option.
     - passes
   * - ``tests/test_model_ngspice.py``
     - The model against ngspice at tt for three ``pump_stage`` instances and for a
       three-stage classic diode chain, at 20 uA and 8 MHz with 5 ns edges and in a
       zero-load boost at 2 MHz. The output, supply current, boost peak and t90 each lie
       within 15 %. A fresh fit of the device figures at tt agrees with the committed file
       within 1 %.
     - passes
   * - ``tests/test_validate.py``
     - ``cacboost validate`` runs ten generated pumps from 2 to 5 stages, 1 pF to 8 pF,
       1 MHz to 16 MHz and 0 uA to 40 uA in ngspice, and at least 8 of 10 have output,
       supply current and boost peak within 15 % of the model. Every miss stands in
       ``signoff/pending``. The pass rule, a garbled or missing figure, an unsettled run
       and an unknown pump name have their own cases.
     - 9 of 10 pass; pump10 is listed as ``cacboost:misses:pump10``
   * - ``tests/test_specification.py``
     - The embedded specification holds the rows and corners of the lock, and a missing,
       unknown, mistyped or out-of-range field, a garbled file or the corner nokit fails
       with a message naming the field.
     - passes
   * - ``tests/test_parts.py``
     - The MIM plates, resistor area, oscillator clock, driver edge (also against a step-by-
       step integration), driver charge and the off-state decay of finding R14 against hand
       calculations, and the stage area within 5 % of the drawn ``pump_stage``.
     - passes
   * - ``tests/test_optimise.py``, ``tests/test_report.py``
     - The worst-corner pick with unequal values in both orders. The default sizing meets
       every row, repeats exactly, and its output capacitor, held by vout_min, matches a
       hand calculation, with the next smaller value failing. The bleeders hold the
       stage-3 gates within 5.0 V by hand (R14), the driver charge stays within 6 pC (R21),
       and rows just past their limits fail. ``cacboost size`` writes the four files, and
       a bad or incomplete specification writes nothing.
     - passes
   * - ``tests/test_sizing_ngspice.py``
     - The sized chain in ngspice at tt: the output at the clock that the sizing gives for
       9.0 V within 2 % of it, the supply current within 5 % and the boost peak within the
       sizing's peak margin.
     - passes
   * - ``tests/test_soa.py``
     - ``cacboost.soa`` reads the devices of a cell from its xschem netlist through the
       subcircuits. For each class a case just past its limit (a body 1 mV forward, a gate at
       5.501 V, a drain-source, junction or a MIM or resistor 1 mV past its rating) gives a
       negative margin and one just inside a positive one. Two devices with unequal margins
       in both orders give the same worst and name it, the gate is scored against both
       diffusions, and an unknown or unrated device, an ideal element, a missing port, a
       missing, garbled or failed measure each fail with a message. One deck with DC
       sources on an NMOS, a PMOS, a MIM and resistors agrees with hand values within 1 mV.
     - passes
   * - ``tests/test_core_schematic.py``
     - The exported ``pump_core`` holds three ``pump_stage`` instances with stage 2 on the
       swapped phases, the ``output_cap`` of the sizing's 25 pF on VOUT, VMID and VSS,
       twelve bleeders of one length across the pair halves with their bodies on VSS, no
       multiplier on an own subcircuit and no element other than instances. The committed schematic is the
       generator's output, one bleeder gives its resistance in ngspice, and the core reaches
       an operating point.
     - passes
   * - ``tests/test_sequence.py``
     - ``pump_core`` from power-up through boost, run, load step and off at tt, ss_cold_3v0
       and ff_hot_3v6 for the fixed ties, the selectors and the envelope reference. VOUT
       reaches 9.0 V with t90 under 500 us, it decays when off, each SOA class of each
       option holds its rating in every mode, and with the fixed ties the stage-3 gates stay
       at 5.0 V or less when off (R14). The zero-load restart near regulation runs normally
       on the core with 3 ns edges. A bad setting or core netlist fails with a message.
     - the body class is a listed miss for each option, ``misses:core_body_fixed_ties``,
       ``misses:core_body_selectors`` and ``misses:core_body_envelope``; every other case
       passes
   * - ``signoff run signoff/pump.toml``, fault ``n_plus_1_dropped``
     - The patch ``tests/faults/n_plus_1_dropped.patch`` drops the (N+1) factor from the
       model's supply current, and the hand calculation and the ngspice comparison of the
       supply current both fail on it.
     - caught
   * - ``signoff run signoff/pump.toml``, cell ``pump_stage``
     - DRC in the kit's KLayout deck and Magic's full rules, LVS with sizes and extraction
       of the stage layout. The NMOS pair sits in an isolated p-well inside deep n-well,
       the deep n-well is tied to OUT, the PMOS pair has its own n-well, and PW and NW are
       ports.
     - drc, lvs and pex pass

3. Findings of the design review
================================

The findings of the first round (R1 to R12), of the second round on the well bias (R13 to
R17) and of the third round that this issue answers (R22, R29 and R30) and their coverage
are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 27 11 29 28

   * - Id
     - Failing case
     - Severity
     - Fix in the plan
     - Covering test or run
   * - R1
     - A linear frequency loop slow enough to be stable with the zero-load clock reacts far
       too late to the load step, and VOUT falls by volts at every corner.
     - high (vout_min)
     - Window comparator beside the error amplifier pulls VCTRL to VSS when the tap falls
       below VREF. The amplifier is compensated with a zero for the zero-load clock (5.3).
     - Regulation testbench at the lock corners, and a zero-load run checked for a limit
       cycle beyond the ripple row. Not yet written.
   * - R2
     - The tap stays below VREF for the whole boost, so the error amplifier winds up and the
       core heads far past 9.4 V, overstressing the output MIM and a deep n-well.
     - high (vout_boost_max, soa_boost)
     - Upper comparator stops the clock and presets VCTRL just above VREF. A clamp limits the
       lower swing of VCTRL during the boost (5.3).
     - Boost testbench, vout_boost_max and soa_boost at the lock corners. Not yet written.
   * - R3
     - The series MIM middle nodes had no DC path but the simulator's shunt, so a run started
       near regulation put all of VOUT across the upper output MIM.
     - high (soa rows)
     - Output pair middle node on the divider's VOUT/2 node, bleeders across each half of
       the stage pairs, middle nodes started at their share, no ``rshunt`` (1.3, 3).
     - ``test_middle_nodes_start_at_share``, and the MIM class of the sequence testbench on
       ``pump_core``, whose stage pairs carry res_xhigh_po bleeders and whose output pair
       sits on the testbench divider (``tests/test_sequence.py``). The soa rows of the
       block's testbenches are not yet written.
   * - R4
     - Wells tied to the stage input or output are forward biased on every transfer, and an
       SOA figure scored by magnitude hides it.
     - high (soa rows)
     - Wells tied one stage away, last-stage n-well switched by an auxiliary PMOS pair,
       margins scored with their sign (1.2, 7).
     - ``tests/test_well_bias.py``, the ``pump_stage`` sign-off run, the SOA unit tests of
       ``tests/test_soa.py`` (a body 1 mV forward gives a negative margin) and the body class
       of the sequence testbench at the lock corners (``tests/test_sequence.py``). The soa
       rows of the block's boost and regulation testbenches are not yet written.
   * - R5
     - The stage-1 refill from VDD lands in the same 50 ns window as the driver charge, and
       at the fast cold corner with high capacitance the peak reaches its limit.
     - high (boost_peak_current)
     - Peak modelled and budgeted as driver charge plus refill, stage capacitor reduced to
       2.5 pF, ff_cold_3v6 locked with high capacitance (3, 6).
     - The ``cacboost`` peak, which counts the stage-1 refill with the driver charge,
       against ngspice within 15 % in ``tests/test_model_ngspice.py`` at tt, and at all six
       corners with ff_cold_3v6 in ``benches/model_comparison.py`` (``doc/cacboost_model.rst``).
       The block's boost testbench at ff_cold_3v6 is not yet written.
   * - R6
     - A gap with both phases low lets every stage PMOS conduct back from its output, raising
       the input current and dipping VOUT on each gap. Slow edges lock neighbouring stages
       and stall the boost.
     - medium (efficiency, ripple, tool accuracy)
     - Complementary phases crossing near mid-swing with fast edges and no gap. The peak is
       held by the capacitance and f_boost, never by the edges (5.2).
     - ``tests/test_stage_bench.py`` asserts the Dickson relation with this clock, a listed
       miss at 5 ns edges. ``tests/test_model_ngspice.py`` holds the model, which counts the
       charge each edge returns through the cross-coupled pair, against ngspice with this
       clock. The regulation testbench efficiency and ripple, and ``cacboost validate``, are
       not yet written.
   * - R7
     - At ff_hot_3v6 with low capacitance and full load the ripple is several times its
       budget, and its dip pulls VOUT toward vout_min.
     - high (vout_min)
     - No-gap clocking, ripple budget that counts the dip, interleaved half pumps as a
       ``cacboost`` option (5.1, 6).
     - Regulation testbench ripple and vout_min at ff_hot_3v6. Not yet written.
   * - R8
     - Above 10 MHz the peak model falls a third short of simulation, because it overstates
       the driver charge and leaves out the refill.
     - medium (validation acceptance)
     - Largest 50 ns mean of the pulse train, each transition's edge charge, refill and
       transfers spread over their time constants (8).
     - The largest pulse window in ``tests/test_boost.py``, with a doubler's peak and a
       single exponential transfer against hand calculations, the model's peak against ngspice at 2 MHz in
       ``tests/test_model_ngspice.py``, and the ``cacboost validate`` pumps from 1 MHz to
       16 MHz in ``tests/test_validate.py``.
   * - R9
     - With T7 shorting the damper resistor, C1 stays on VCTRL in run mode, and the extra
       capacitance deepens the load-step undershoot below vout_min.
     - high (vout_min)
     - T7 in series with C1, opened at the end of the release phase, as in the paper (5.3).
     - Regulation testbench after READY at the lock corners. Not yet written.
   * - R10
     - Deleting the block's outer guard ring leaves every well ring in place, so a rule that
       checks only the rings around each well misses the planted fault.
     - medium (fault not caught)
     - Second rule asking for one closed p+ ring to VSS in the top cell around every well
       and device (9, 11).
     - Fault ``guard_ring_deleted``, and deck tests on a closed ring, a ring with a gap and
       no ring. Not yet written.
   * - R11
     - Timer capacitors, resistors, MIM spacing and small capacitors fill the area budget
       before any fix is added.
     - medium (area)
     - Timers at 100 nA or less or counting periods, and every part counted in the
       ``cacboost`` area objective (5.5, 6).
     - ``cacboost`` counts every capacitor, resistor, MIM margin, ring and allowance in its
       objective, and ``tests/test_parts.py::test_stage_area_against_the_drawn_cell`` holds
       its stage area within 5 % of the drawn ``pump_stage``. The area row of the drawn
       block is not yet written.
   * - R12
     - The efficiency budget came from ideal clock sources that return charge, and it lay
       above the (N+1) bound.
     - medium (wrong budget)
     - Budget corrected to what the (N+1) bound and driver overhead allow (6).
     - ``tests/test_dickson.py::test_efficiency_meets_the_n_plus_1_bound`` holds the model to
       the (N+1) bound of 62.5 % by hand, and the fault ``n_plus_1_dropped`` is caught. The
       efficiency row of the regulation testbench is not yet written.
   * - R13
     - A precharge bypass with its gate and source on VDD beside a stage-3 node or VOUT sees
       more than 5.5 V from gate to drain in the run.
     - high (soa rows)
     - Bypasses to VOUT and to the stage-2 and stage-3 nodes are two NMOS in series, the
       upper gate switched from VDD at rest to the stage-1 output in the run (1.2).
     - Gate class of the SOA figure in the sequence testbench with the ``well_bias`` cell,
       which scores every gate against both diffusions, at tt, ss_cold_3v0 and ff_hot_3v6 in
       ``tests/test_sequence.py`` and at the six lock corners in
       ``doc/records/pump_core_attempt3.rst``. The upper gate is the highest of VDD, OUT1 and
       VMID, since with OUT1 alone an upper bypass gate fell to VDD in the off mode while
       its stage-3 drain stayed high.
   * - R14
     - With EN low the stages latch and the stage outputs drain faster than VOUT, so the
       stage-3 gates see VOUT less the stage-2 output, above 5.5 V.
     - high (soa rows)
     - Bleeders and taps sized so that the stage outputs fall no slower than VOUT allows and
       the stage-3 gates stay at 5.0 V or less, or a clamp between outputs; the resistor
       area counted by ``cacboost`` (1.2, 4).
     - Off mode of the sequence testbench with the fixed ties and the ``well_bias`` cell, at
       tt, ss_cold_3v0 and ff_hot_3v6 in
       ``tests/test_sequence.py::test_off_state_gates_hold`` and at the six lock corners in
       ``doc/records/pump_core_bleeders.rst`` and ``pump_core_attempt3.rst``. The cell's
       tap string is switched off with EN, so it does not drain the stage outputs. The
       ``cacboost`` constraint has its hand calculation in ``tests/test_optimise.py``.
   * - R15
     - Clamps made of junction stacks move by volts over -40 C to 125 C and leave the
       n-well windows.
     - high (soa rows)
     - Rail offsets and the absolute clamp set from VREF through res_xhigh_po ratios with
       shunt regulators (1.2).
     - Sequence testbench at ss_cold_3v0 and ff_hot_3v6 with the rail generator, and a rail
       window check in the testbench generator test. Not yet written, since no rail
       generator is built.
   * - R16
     - The n-well rails start below the first clock edge, so a stage-1 node rises far above
       its rail at the first edge.
     - high (soa_boost)
     - A wells phase runs the rail generator with the main phases held low until a
       comparator finds every rail in its window; it counts in t90 and the peak (1.2, 4).
     - The ``well_bias`` cell holds the phases low until its latch finds VDRV good and the
       outputs precharged, once EN has risen after the supply (``doc/pump_core.rst``
       section 5), from VREF ratios (``tests/test_well_bias_cell.py`` against the
       hand figures 2.700 V and 0.750 V). The sequence testbench runs the wells phase from
       power-up at the lock corners (``tests/test_sequence.py``,
       ``doc/records/pump_core_attempt3.rst``). The n-wells are precharged and then follow
       selectors; no rail generator is built, so the stage PMOS still forward-bias on the
       first edges (``misses:core_body_well_bias``).
   * - R17
     - Ratio p-well taps meet their windows only once the stage outputs have risen, so they
       forward-bias at the start of the boost.
     - medium (soa_boost margin)
     - Each ratio sized at both ends of the boost and the windows checked at both ends (1.2).
     - Boost mode of the sequence testbench at the lock corners with the taps of the
       ``well_bias`` cell (``doc/records/pump_core_attempt3.rst``); the envelope runs of
       ``doc/records/pump_core_envelope.rst`` give the windows, and ``cacboost`` checks the
       drawn ratios against them (``doc/cacboost_sizing.rst``).
   * - R22
     - The core's testbenches hold no well junctions, so a well reads volts forward where
       silicon clamps and conducts.
     - high (soa rows)
     - Every core testbench holds the p-well, deep n-well and n-well junctions with areas
       read from the layout (1.2).
     - ``make junctions`` writes them from the drawn stage (``tests/test_junctions.py``
       against a hand measure). The kit subcircuits stall ngspice, so each is split into a
       bottom and a sidewall diode from the kit card, within 0.1 % of its DC current
       (``doc/pump_core.rst`` section 4). Every sequence deck and the restart case hold
       them.
   * - R29
     - Once the junctions clamp, the forward voltage no longer tells well options apart.
     - high (choice of well bias)
     - Rank by the forward charge per period as supply current, and score the n+ diffusions
       of a conducting p-well as the emitter of the kit's npn_05v5 (1.2).
     - The testbench integrates the forward conduction of every well junction and of an
       NPN shadow of each n+ diffusion (``tests/test_well_charge.py`` against the kit
       devices within 5 %). The comparison table of ``doc/pump_core.rst`` section 8 ranks
       the options by it.
   * - R30
     - The well-bias attempts' own wells are drawn only with the core layout.
     - medium (method)
     - Their areas are estimated from the schematic and said as provisional (1.2).
     - ``pumpbench.junctions.provisional_wells`` draws each n-well net of the cell with the
       stage primitives; the deck marks them provisional.

4. Cases from the second review
===============================

The second review raised issue 6, whose two cases are listed in the table below. Each was
found by reading the plan, and each held for it.

.. list-table::
   :header-rows: 1
   :widths: 10 50 8 20 12

   * - Case
     - Failing case
     - Plan
     - Test or run
     - Status
   * - Issue 6, case 1
     - With EN low the stage-1 PMOS are off, so the stage-1 output is fed mainly through the
       stage-2 p-well, which is tied to VDD, and that junction rests forward biased. When the
       clocks start, nodes A and B of stage 2 rise above their n-well, which is tied to VOUT
       and still held low by the output capacitor. The fixed ties are correct only near
       regulation, so soa_boost cannot be met.
     - 1.2, 15
     - ``tests/test_well_bias.py``, ``tests/test_sequence.py``
     - still open, listed as ``misses:fixed_well_ties`` and ``misses:core_body_fixed_ties``
   * - Issue 6, case 2
     - The set-point samples run at zero load and the load step runs on the nominal pump
       only. The low-side budget adds set-point spread, half the ripple and the undershoot,
       but no testbench or row checks VOUT through the load step on a pump at the low end of
       its mismatch spread.
     - 3, 6
     - regulation testbench, not yet written
     - not built yet; the rule stands in the pending rows of vout_min and vout_max

Case 1 holds in simulation. At tt, 3.3 V, from rest and through 20 us of boost at 2 MHz, the
fixed ties put stage-2 and stage-3 NMOS bodies up to +0.56 V at rest and +0.89 V in the boost,
and PMOS bodies down to -1.24 V (``tests/test_well_bias.py``). The pump_stage cell keeps its
wells as the ports PW and NW, so the bias scheme is chosen at the pump-core level and the
signed-off stage layout serves any of them.

Three other schemes were tried in exploratory ngspice runs of the same three-stage chain,
whose decks are not kept in the repository. None met the signed body rating through the
boost, as listed below.

.. list-table::
   :header-rows: 1
   :widths: 32 40 28

   * - Scheme
     - Worst body voltage
     - Reason
   * - Each p-well switched to the lower of A and B, each n-well to the higher, by
       cross-coupled auxiliary devices
     - NMOS +0.38 V and PMOS -0.54 V at tt, on every clock edge
     - the well follows a node through a switch that is still on when the node moves
   * - Bootstrapped n-wells charged through PMOS stacks, p-wells from source followers or
       level switches, stage outputs pulled down at rest (two variants)
     - NMOS up to +0.77 V and PMOS down to -0.58 V at tt, and auxiliary gates over 5.5 V
     - the stacks leak the bootstrap charge and overstress their own gates
   * - Bootstrapped n-wells with an ideal precharge switch, level-switched p-wells, outputs
       pulled down at rest
     - NMOS +0.18 V to +0.29 V at all five lock corners, PMOS -0.09 V at ss_cold_3v0
     - stage-3 nodes dip below VSS in the first cycles, and the stage-3 n-well reaches
       13.4 V, beyond the 11.0 V junction rating

The last scheme is not buildable as tried, since its precharge switch is ideal.

The case was measured again on the whole ``pump_core``, with bleeders, the output
capacitor and the well junctions, from power-up through boost, run, load step and off at
the six lock corners (``doc/pump_core.rst``, ``doc/records/pump_core_fixed.rst``). The fixed
ties miss the body class in every mode, the cross-coupled selectors and the ``well_bias``
cell too, and every other class holds with the fixed ties, the selectors and the chosen
cell. The case stays open. The rule stands on the soa rows, whose reasons give the best
buildable figures, and on the three ``misses:core_body`` rows.

5. Observations from the first slice
====================================

The runs of this slice raised three points that no finding of the review covers. They are
listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Observation
     - Handling
   * - Zero-load lock of the stage chain
     - Started by initial conditions at the ideal Dickson levels, at zero load with 5 ns
       edges, the chain locks with the nodes of stage 2 no longer crossing and body voltages
       of about 7.4 V. Edges of 3 ns or less, or a load of 10 uA or more, release it. Kept as
       ``misses:zero_load_lock``, and the clock-driver row of the pending list asks for edges
       of 3 ns or less.
   * - HV spacing rules short in the kit's decks
     - The kit's KLayout deck holds no hvdifftap.18 or hvdifftap.20, and Magic's full rules
       hold them below the kit's 0.43 um. ``rules/hv_spacing.drc`` stands in, and the
       pending row ``own:drc:hvdifftap`` records the gap.
   * - MIM plate overlap in the extraction
     - The extracted ``pump_stage`` carries 212 fF from CKA to MA and 173 fF from MA to A,
       in proportion to the plate area, on top of the MIM devices. The plates should shield
       that field, so the extraction seems to count about 4 % of each MIM twice. It moves
       the chain output by tens of mV (``tests/test_stage_extracted.py``), and it is to be
       looked at again when the benches run on the extracted block.
