=====================================================
pump_core: stages, output capacitor and bleeders
=====================================================

1. Design
=========

``pump_core`` is the charge path of the 9 V pump. Three ``pump_stage`` instances form the
chain from VDD to VOUT. Stages 1 and 3 have their A capacitor on PH1 and stage 2 has it on
PH2, so each phase drives one capacitor of every stage. The ``output_cap`` cell holds VOUT,
and res_xhigh_po bleeders give every series middle node of the stage pairs a DC path. The
wells and the stage nodes of each stage are ports, and the ``well_bias`` cell of section 5
sits beside the core and biases them. No cell of the core holds an ideal element.

The schematic ``xschem/pump_core.sch`` and its symbol are written by
``xschem/pump_core.py``, and ``xschem/output_cap.sch`` by ``xschem/output_cap.py``, both
from the sizing ``build/sizing/pump_params.json``, as is the stage
(``doc/pump_stage.rst``). ``make netlists`` reruns the three whenever the sizing changes,
and ``tests/test_one_source.py`` compares the exported netlists with it. The sizing is that
of ``make sizing`` (``python3 -m cacboost size --out build/sizing/``), and
``doc/cacboost_sizing.rst`` section 6 gives, part by part, where the core follows it and
where the sizing holds a constraint of the drawn core. The instances of the core are listed
in the table below.

.. list-table::
   :header-rows: 1
   :widths: 18 22 60

   * - Instance
     - Cell or device
     - Connection
   * - x1
     - pump_stage
     - VDD to OUT1, CKA on PH1, CKB on PH2, wells PW1 and NW1
   * - x2
     - pump_stage
     - OUT1 to OUT2, CKA on PH2, CKB on PH1, wells PW2 and NW2
   * - x3
     - pump_stage
     - OUT2 to VOUT, CKA on PH1, CKB on PH2, wells PW3 and NW3
   * - xout
     - output_cap
     - TOP on VOUT, MID on VMID, BOT on VSS
   * - RTOPA1 to RBOTB3
     - res_xhigh_po_0p35
     - one across each half of each stage pair, A to MA, MA to CKA, B to MB and MB to CKB,
       body on VSS

Each ``pump_stage`` ties the deep n-well under its NMOS pair to its n-well NW, as the drawn
stage does (``doc/pump_stage.rst``). The safe-operating figure scores that junction, and
the testbenches hold it as a diode (section 4).

Of the core only the stage is laid out. By the tool's area model the whole block at the
sizing takes 109,605 um2 (``build/sizing/report.rst``), and one stage 10,067 um2 against
the 10,048 um2 of the drawn ``pump_stage`` by signoff's figure (``doc/pump_stage.rst``
section 3).

2. Ports
========

The ports of the core are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Port
     - Function
   * - VDD, VSS
     - stage-1 input and ground, the substrate
   * - PH1, PH2
     - complementary clock phases from the driver rail
   * - VOUT
     - output, top plate of the output capacitor
   * - VMID
     - middle node of the output pair, for the divider's VOUT/2 node
   * - OUT1, OUT2
     - outputs of stages 1 and 2
   * - A1 to B3
     - stage nodes, the top plates of the stage capacitors
   * - PW1 to PW3
     - isolated p-well of each stage's NMOS pair
   * - NW1 to NW3
     - n-well of each stage's PMOS pair

3. Output capacitor and bleeders
================================

``output_cap`` puts out_mim_units units of cap_mim_m3_2 over as many of cap_mim_m3_1, each
unit out_mim_side square, with the two layers joined at MID. At the committed sizing that
is 10 units of 49.85 um, 50.00 pF a layer at the kit's nominal density, so the pair gives
25.00 pF with each MIM at half of VOUT. The testbench divider ties MID to VOUT/2, as the
feedback divider will.

Every bleeder half is the sizing's bleeder_r, 9.82 MOhm, a res_xhigh_po_0p35 of
L = 1331.45 um. ``cacboost.resistors.drawn_length`` gives the length from the kit model's
body, width and head terms, and a one-resistor run at tt checks it
(``tests/test_core_schematic.py``). The sizing's bleeder_l is the same drawn length
(``tests/test_one_source.py``). The twelve halves take 13,903 um2 in the tool's area model
(``build/sizing/pump_params.json``).

The sizing sets the least bleeder that holds its gate_off constraint
(``doc/cacboost_sizing.rst`` section 2). At the drawn value its off-state model puts
4.998 V on the stage-3 gates at ss_cold_3v0, within the 5.0 V of finding R14. The
testbench holds the gates well inside that. ``xschem/pump_core.py --bleeder`` writes the
core with another resistance, and the off mode of the sequence testbench was run with
the fixed ties at five values (``doc/records/pump_core_bleeders.rst``, the run ``python3
benches/pump_core_sequence.py --bleeders 7.5e6 10e6 12.5e6 15e6 20e6 --jobs 4 --runs
build/sim/bleeders18plain``). The worst stage-3 gate figure over the six lock corners and
the area of the twelve halves are listed in the table below. The restored column is from
the same attempts with the resistor bodies at the corner temperature (section 8.3), in
``doc/records/pump_core_bleeders_temperature.rst`` section 2, the run ``python3
benches/pump_core_sequence.py --bleeders 7.5e6 10e6 12.5e6 15e6 20e6
--restore-temperature --jobs 4 --runs build/sim/bleeders18``.

.. list-table::
   :header-rows: 1
   :widths: 20 26 26 28

   * - Bleeder half
     - Stage-3 gate, worst
     - Restored, worst
     - Area of twelve halves
   * - 7.5 MOhm
     - 4.14 V, ff_cold_3v6
     - 4.14 V, ff_cold_3v6
     - 10,632 um2
   * - 10 MOhm
     - 3.79 V, ff_cold_3v6
     - 3.77 V, ff_cold_3v6
     - 14,145 um2
   * - 12.5 MOhm
     - 3.43 V, ff_cold_3v6
     - 3.46 V, ff_cold_3v6
     - 17,658 um2
   * - 15 MOhm
     - 3.18 V, ff_cold_3v6
     - 3.15 V, ff_hot_3v0
     - 21,217 um2
   * - 20 MOhm
     - 3.09 V, ff_hot_3v0
     - 3.09 V, ss_cold_3v0
     - 28,290 um2

Every value from 7.5 MOhm holds the gates far inside 5.0 V, so the bleeder rule of R14 no
longer binds the drawn bleeder. Its value is set by the sizing's off-state model, which
holds the bleeders more tightly than the testbench (``doc/cacboost_sizing.rst``
section 6). The drawn halves lie between the 7.5 MOhm and 10 MOhm attempts and were run
in the sequence records of section 6. There the stage-3 gates reach at most 3.78 V in the
off mode with the fixed ties, 3.77 V with the selectors and 3.86 V with the envelope
reference, each at ff_cold_3v6.

4. Well junctions
=================

Neither the schematic nor Magic's extraction holds the junctions of the wells, so every
core testbench adds them from one file, ``build/junctions/pump_core_junctions.spice``.
``make junctions`` writes it with ``pumpbench.junctions`` from the drawn ``pump_stage``.
The reader takes the isolated p-well as the deep n-well less the n-well, the tub as the
deep n-well merged with the n-well wall that touches it, and the PMOS n-well as the
n-well clear of the deep n-well. The three stages are drawn alike and carry the figures
listed in the table below, which ``make junctions`` printed for the drawn stage at the
committed sizing. The wells depend only on the switches, so they are those of the core as
first drawn, whose switches were the same (``tests/test_junctions.py``).

.. list-table::
   :header-rows: 1
   :widths: 30 30 20 20

   * - Junction
     - Kit subcircuit
     - Area um2
     - Perimeter um
   * - p-well PWk to deep n-well
     - ``sky130_fd_pr__model__parasitic__diode_pw2dn``
     - 86.3744
     - 37.20
   * - substrate to deep n-well and wall
     - ``sky130_fd_pr__model__parasitic__diode_ps2dn``
     - 156.1344
     - 50.00
   * - substrate to PMOS n-well NWk
     - ``sky130_fd_pr__model__parasitic__diode_pd2nw``, the nearest kit model
     - 106.3392
     - 42.16

The combined library of the kit holds no ps2nw. Its pd2nw ("Nwell to isolated Pwell") was
converted from the same nwdiode model and carries the ngspice library's ps2nw figures except
cj, 9e-5 against 9.155e-5, so it stands in for the n-well to substrate junction. Each deep
n-well sits on the n-well of its stage, so the subcircuit's DNk ports are wired to NWk.

Used as they are, the kit subcircuits stall ngspice-45 transients, which explains the
first runs of issue 16 (a time step too small at 43.6 ns, a run stopped after 3,000 s). The
kit's rs of 900e-12 over an area in um2 makes an inner node of about 1e-11 ohm, and ngspice
takes the sidewall charge above fcs times php with the bottom junction's F1, a charge step
near 0.27 V forward wherever pb differs from php or mj from mjsw. The junction file
therefore writes each kit junction as two ngspice diodes from the kit's own card. The bottom
diode drops the sidewall terms and rs, with the area as its instance area. The sidewall
diode takes cjsw, mjsw, php, ctp, tphp and jsw as its bottom terms, eg and xti times n over
ns, and drops rs, bv and ibv, with the perimeter as its instance area. At -40 C, 27 C and
125 C the pair gives the kit subcircuit's DC current within 0.1 % from -1 V to 0.65 V and
its capacitance at 0 V and -1 V (``tests/test_junctions.py``), and on a forward ramp through
1 kOhm it runs where the kit subcircuit stops on its time step. No series resistor or clamp
is added, and the 1e-11 ohm that is dropped is no resistance the layout has.

Two scores come with the junctions. The forward conduction of each diode is its current
less its capacitive current (ngspice's id less capcur), integrated over each mode, per clock
period in the clocked modes. Each n+ diffusion in an isolated p-well is also the emitter of
a parasitic NPN with the deep n-well as collector, the structure of the kit's npn_05v5. The
testbench scores it with a shadow ``sky130_fd_pr__npn_05v5_W1p00L1p00`` of the diffusion's
area (its ad or as, 1.16 um2 on each stage node and 2.32 um2 on each stage input), which
sees copies of the three node voltages through controlled sources and so does not load the
core. The charge it reports is its collector transport current, ic plus cqbc.

The wells of the well-bias cell are not drawn yet. ``pumpbench.junctions.provisional_wells``
draws each PMOS body net of its schematic in a scratch layout with the stage primitives and
measures it with the same reader, and the testbench adds those n-well junctions, marked
provisional in the deck.

5. Well-bias cell
=================

``xschem/well_bias.sch`` and its symbol are written by ``xschem/well_bias.py``, whose
``--attempt`` option gives the three attempts of section 8. The committed schematic is
attempt 3, the choice. Every device is a kit g5v0d10v5 MOS or res_xhigh_po_0p35. The parts
are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Part
     - Function
   * - precharge bypasses
     - NMOS from VDD with the gate on VDD, one to OUT1 and NW1, two in series to OUT2, VOUT,
       A2, B2, A3, B3, NW2 and NW3, the upper gate on GUP (R13)
   * - GUP
     - the highest of VDD, OUT1 and VMID, from two self-bodied PMOS selector pairs; in the
       off mode OUT1 drains ahead of the stage-3 nodes, and VMID, half of VOUT, keeps every
       upper bypass gate within 5.5 V of its drain
   * - p-well taps
     - PW1 on VSS at the core; PW3 at 3/9 and PW2 at 1/9 of OUT2 on one string of nine
       2.333 MOhm segments (R17); its bottom is switched by two NMOS in series from EN, so the
       string draws nothing in the off mode (R14); with the string open its taps rise to
       OUT2, so PW2 hangs on the string through two more NMOS in series that EN opens;
       at the committed sizing the PW2 tap has an empty window (section 8.4)
   * - n-well selectors
     - NW1 the higher of A2 and B2, NW2 the higher of A3 and B3, each pair in the n-well
       above; NW3 the higher of A3 and B3 from a self-bodied pair
   * - wells phase
     - a PMOS-input comparator finds VDRV good (VDRV times 4/9 above VREF, 2.700 V), a
       second finds the outputs precharged (VMID above 5/8 of VREF, VOUT above 1.500 V); the
       two set a latch that asserts WELLS_OK and turns the comparator bias and the dividers
       off, and EN low resets it (R16, R19); this holds once EN has risen after the supply

The ports are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Port
     - Function
   * - VDD, VSS
     - supply and substrate
   * - EN
     - enable at VDD. EN must stay low until VDD is within 3.0 V to 3.6 V, because the
       latch can power up set when EN rises with the supply. WELLS_OK is then high before
       VDRV is good and the outputs are precharged, which was seen with EN tied to VDD. Low
       resets the latch and opens the tap switches.
   * - VREF, VDRV
     - bandgap reference, 1.2 V, and the driver rail of plan section 5.2
   * - OUT1, OUT2, VOUT, VMID
     - stage outputs, output and its VOUT/2 node
   * - A2, B2, A3, B3
     - stage-2 and stage-3 nodes, precharged and selected from
   * - PW2, PW3, NW1, NW2, NW3
     - wells of the core
   * - WELLS_OK
     - output, high once the wells phase has ended

6. Sequence testbench
=====================

``pumpbench.sequence`` generates one ngspice deck for each corner and well option, and
``benches/pump_core_sequence.py`` runs them two at a time, one thread each. The bench
clock is digital: an oscillator at twice the clock toggles a flip-flop whose outputs drive
the two phases through 3 ns edges, with no gap and a high level of min(VDD, 3.0 V), the
driver rail of plan section 5.2. A gated clock therefore holds one phase high and the
other low. A 9 MOhm divider of two halves loads VOUT and ties VMID. It stands for the
feedback divider, which the sizing sets at 12 MOhm and which is not drawn yet. The modes
are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - Mode
     - Stimulus
   * - power
     - VDD ramps from 0 V in 10 us with both phases low and every node at 0 V, until EN
       rises at 12 us
   * - wells
     - with the well-bias cell only: EN high, VDRV ramped from 0 V at EN over 10 us (R19),
       phases low until the cell asserts WELLS_OK
   * - boost
     - 2 MHz at zero load until VOUT reaches 9.0 V
   * - run
     - 8 MHz, the clock stopped while VOUT is at 9.0 V or above, zero load, for 20 us
   * - step
     - as the run, with a 0 to 20 uA load step of 100 ns, for 20 us
   * - off
     - both phases low, EN low with the cell, and the load off, VOUT decaying through the
       divider for at least 150 us

The wells come from the ``well_bias`` cell or from one of three earlier options. The fixed
ties put PW1 on VSS, PW2 on VDD, PW3 on OUT1, NW1 on OUT2 and NW2 on VOUT, with a
cross-coupled PMOS pair taking NW3 to the higher of A3 and B3. The selectors take every
p-well to the lower and every n-well to the higher of its stage's A and B, through
cross-coupled devices of 1 um by 0.5 um. The envelope option forces each p-well 10 mV below
the lowest of A, B and the stage input, and each n-well 10 mV above the highest of A, B and
the stage output, by ideal sources. It is a reference only. The 10 mV keeps the solver's
tolerance from reading as forward bias.

Every deck holds the well junctions of section 4. Each run prints, for every mode, the
safe-operating figures of section 7, the well and NPN charge, VOUT at the end of the mode,
the mean current into the core's VDD pin and, with the cell, the cell's current from VDD,
OUT1 and OUT2, and for the run the boost time, t90 and the output extremes. The records
under ``doc/records/`` list them for each option and attempt, all from the run
``python3 benches/pump_core_sequence.py --step-check attempt3 --restore-temperature
--jobs 4 --runs build/sim/sequence18b`` on the core at the committed sizing, four decks at
a time on one thread each. Their run column gives each deck's time in that run, 12 s to
34 s for the earlier options and 64 s to 180 s with the cell, whose res_xhigh_po instances
evaluate a voltage-dependent body at every step. The slowest is attempt 3 at ff_hot_3v0.
No deck of this core was timed alone.

The largest time step is 30 ns. The clock edges are breakpoints of the solver. At tt a 3 ns
step gave the same t90, the settled VOUT within 1 mV, the least VOUT of the step 15 mV
higher, the off-mode stage-3 gate figure 8 mV lower and every margin within 3 mV, in 242 s
against 99 s (``pump_core_attempt3.rst`` section 6).

ngspice reads the res_xhigh_po body at its 25 C value at every temperature, since the kit
writes the body as an expression of its terminal voltages and ngspice applies no
temperature coefficient to it. The heads are plain resistors and do follow temperature.
With ``--restore-temperature`` the bench therefore runs each hot or cold corner a second
time on copies of the core and well-bias netlists in which every res_xhigh_po body is
lengthened or shortened by the kit's tc1 and tc2 factor at the corner, and the bench
divider is scaled alike (``pumpbench.temperature``). The factor is 1.182 at ss_cold_3v0,
0.765 at ss_hot_3v0, 1.162 at ff_cold_3v6 and 0.795 at ff_hot_3v6 and ff_hot_3v0. At tt it
is 0.995, inside the 1 % below which no restored run is made
(``doc/records/pump_core_bleeders_temperature.rst`` section 1). The scaled bodies also
move the model's area capacitance, which the silicon does not.

7. Safe-operating figure
========================

``cacboost.soa`` reads every MOS, MIM and resistor of the cell under test from its xschem
netlist, flattening the subcircuits, and writes ngspice control lines that take the
extremes of every rated pair in every mode inside the run. The source of a MOS is its lower
diffusion (NMOS) or higher diffusion (PMOS) at each instant, and the gate is scored against
both diffusions. The margin of a pair is its distance from the nearer end of its rating,
negative outside. Each isolated p-well, deep n-well and n-well is scored once, with its
forward end at 0 V. The forward junction charge is the integral of the forward part of
every MOS's ibs and ibd, per clock period in the clocked modes. The well junctions and the
NPN shadows of section 4 are scored the same way beside it. The ratings are listed in
the table below, each with the kit page and section it comes from.

.. list-table::
   :header-rows: 1
   :widths: 22 22 20 36

   * - Device
     - Pair and class
     - Rating
     - Source
   * - nfet_g5v0d10v5
     - V_BS, body
     - -5.5 V to 0 V
     - 5.0V/10.5V NMOS FET, Operating Voltages where SPICE models are valid
   * - nfet_g5v0d10v5
     - V_GS and V_GD, gate
     - 5.5 V in magnitude
     - the same page
   * - nfet_g5v0d10v5
     - V_DS, drain-source
     - 11.0 V in magnitude
     - the same page
   * - pfet_g5v0d10v5
     - V_BS, body
     - 0 V to +5.5 V
     - 5.0V/10.5V PMOS FET, Operating Voltages where SPICE models are valid
   * - pfet_g5v0d10v5
     - V_GS, V_GD and V_DS
     - as the NMOS
     - the same page
   * - any diffusion or well
     - to its body, deep n-well or the substrate, junction
     - 11.0 V reverse
     - High Voltage Methodology, Junction Leakage/breakdown
   * - n-well, p-well, deep n-well
     - forward end, body
     - 0 V
     - plan section 1.2, since the kit gives only the reverse limit
   * - cap_mim_m3_1, cap_mim_m3_2
     - c0 to c1, MIM
     - 5.0 V in magnitude
     - MiM capacitors, Operating Voltages where SPICE models are valid
   * - res_xhigh_po_0p35
     - r0 to r1, resistor
     - 5.0 V in magnitude
     - P- poly precision resistors, Operating ranges where SPICE models are valid

The body pin of res_xhigh_po has no rating on its page and is not scored.

8. Results
==========

The results below come from the records of section 6 and the bleeder records of section 3,
all run on the core at the committed sizing. The core as first drawn had the same switches
but 49.8 um stage plates (2.48 pF a branch), a 39.92 pF output capacitor and 12.5 MOhm
bleeder halves. A figure of that core kept for comparison is marked as such.

8.1 Choice of the well bias
---------------------------

The cell carries attempt 3. Of the three attempts it is the only one that holds the gate,
drain-source, junction, MIM and resistor classes in every mode at every lock corner, and it
fits the budget of plan section 6 for the cell, about 3 uA and 6,000 um2. Its string and
comparators cost at most 1.19 uA at the supply in the run, and the estimate of its area is
4,709 um2, without routing or guard rings. The three attempts, each a ``--attempt`` option
of the generator, are listed in the table below with what each changed and what it found.

.. list-table::
   :header-rows: 1
   :widths: 10 45 45

   * - Attempt
     - Design
     - Finding
   * - 1
     - bypasses with GUP from VDD and OUT1, separate taps of 2 MOhm segments from OUT1 and
       OUT2 (PW2 at 1/6, PW3 at 2/7) each switched by one NMOS, comparators and dividers on
       while EN is high
     - a tap switch sees 5.85 V from gate to drain in the off mode at ff_hot_3v6, since the
       open tap rises to its stage output; the cell draws up to 18.58 uA at ff_hot_3v6,
       15.83 uA of it from VDD in the run, a cause inside the cell that was not traced;
       8,526 um2
   * - 2
     - GUP also from VMID, tap switches as two NMOS in series, bypasses onto the n-wells,
       the wells phase latched so that the comparator bias and the dividers turn off,
       the rail divider switched at its top
     - two upper bypasses exceed the gate rating by up to 18 mV in the run and step at
       ss_cold_3v0; every other class but the body holds; 2.76 uA at the supply and
       5,302 um2
   * - 3
     - as attempt 2 with both p-wells on one string of 21 MOhm from OUT2 and PW2 let go
       with EN low
     - every class but the body holds; 1.19 uA and 4,709 um2

No buildable scheme holds the body class. With the junctions in the testbench a forward
well no longer reads volts: it clamps and conducts. The fixed ties' stage-2 p-well on VDD
reads up to 0.78 V over its deep n-well on VOUT at power-up, where the junction clamps. The
forward voltage therefore no longer tells the schemes apart, and they are ranked by the
charge that their MOS and well junctions conduct, per clock period and taken as supply
current, against the efficiency margin of about 23 uA at ff_hot_3v6 (plan section 6). Each
figure below is the worst over the lock corners.

- Fixed ties. 5.32 uA in the boost and up to 0.23 nA in the run. Their NPN collectors carry
  up to 341 fC a period in the boost, the only scheme whose parasitic NPN conducts. The
  boost is fastest with them, 6.9 us to 9.4 us from EN, since their forward junctions
  carry the chain up at power-up.
- Selectors. Up to 139 nA in the boost and 14.7 nA in the run.
- Well-bias cell. From 71.9 nA (attempt 2) to 81 nA (attempt 3, ff_hot_3v6) in the boost
  and at most 0.15 nA in the run.

Every figure of the cell is under 0.5 % of the efficiency margin, so the choice between
the attempts falls to the other classes and the budget. No well junction of the cell's
runs conducts in the boost, run or step, and every NPN collector stays at 0.04 fC a period
or less. The least margins of every option and attempt by mode and corner, and the
comparison with the worst forward voltage of each, are given below.

.. include:: records/pump_core_summary.rst

The least margins of the boost and of regulation are those that ``signoff/pending`` gives
under ``pump:spec:soa_boost`` and ``pump:spec:soa_regulation``. The body class of each
option stands there as ``misses:core_body_fixed_ties``, ``misses:core_body_selectors`` and
``misses:core_body_well_bias``.

The body misses of attempt 3 fall in the kinds listed below, with their devices in
``doc/records/pump_core_attempt3.rst`` section 3.

- First edges. The n-well selectors pick the higher of the next stage's nodes, which are
  not yet in order at the first edges of the boost. A stage PMOS drain then runs up to
  1.10 V over its n-well, at ss_cold_3v0, until the junction clamps. A rail generator that
  lifts the n-wells in the wells phase (plan section 1.2) would remove it; none is built.
- Selector lag. GUP comes from a self-bodied pair, which conducts only a threshold late,
  so its own body runs up to 0.78 V forward on the edges of the run and step at
  ss_cold_3v0.
- Off. With the clock stopped the stage-3 nodes fall below VOUT, and the stage-3 PMOS body
  reads up to 0.74 V forward at tt.
- Before the clock. The first pair of the GUP selector, from VDD and OUT1, reads up to
  0.60 V forward at power-up at ss_cold_3v0, and the NW1 selector up to 0.30 V in the wells
  phase at ff_cold_3v6.

The wells phase ends 9.1 us to 9.2 us after EN at every corner, once the rail reaches
2.7 V, and counts in the boost time of the cell, 17.6 us to 20.1 us with attempt 3 against
the 500 us row. In the off mode attempt 3 holds the stage-3 gates at 3.31 V to 3.78 V.

On the core as first drawn the junctions left the boost of the earlier options as it was.
Against their records before the junctions (commit 6672b7e, the run ``python3
benches/pump_core_sequence.py``), the fixed ties reached 9.0 V 0.5 us to 1.0 us sooner and
the selectors' t90 moved by at most 0.3 us. That comparison was not made again on the
core at the committed sizing.

8.2 Envelope reference
----------------------

The envelope runs set the plan's exploratory figures of section 1.2 and finding R14 against
the project's own testbench, as listed in the table below. Each measured figure is from
``doc/records/pump_core_envelope.rst``, except the last row, which is from
``doc/records/pump_core_bleeders.rst`` with the fixed ties. The figures in regulation are
the larger of the run and the step.

.. list-table::
   :header-rows: 1
   :widths: 34 22 30 14

   * - Figure
     - Plan
     - Measured
     - Verdict
   * - stage-2 nodes below the stage-1 output
     - 2.55 V (tt)
     - 2.05 V in the boost, 0.62 V in the run (tt)
     - refuted
   * - stage-3 nodes below the stage-2 output
     - 1.73 V (tt)
     - 1.00 V in the boost, 0.58 V in the step (tt)
     - refuted
   * - stage-1 nodes above the stage-1 output
     - 3.99 V to 4.87 V
     - 4.03 V in the boost, 1.05 V in the run (tt)
     - inside in the boost, refuted in the run
   * - stage-2 nodes above the stage-2 output
     - 3.75 V to 4.33 V
     - 2.19 V in the boost, 0.98 V in the step (tt)
     - refuted
   * - stage-3 node peak in regulation
     - 10.26 V (tt) to 10.51 V (ff_hot_3v6)
     - 9.76 V (tt) to 9.82 V (ff_hot_3v6)
     - refuted, 0.5 V to 0.7 V lower
   * - first-edge dip of the stage-2 and stage-3 nodes
     - about -0.6 V
     - -0.42 V to -0.96 V over the lock corners
     - reproduced
   * - stage-3 gate with EN low, 10 MOhm halves, ff_hot_3v6
     - 5.6 V
     - 3.64 V, the worst corner in section 3
     - refuted

The plan's windows came from runs whose decks are not kept. Here the stage nodes are held
by the driver rail's 3.0 V swing, and the regulated output stops at 9.0 V, so no node climbs
as far as those runs showed. The stage-3 n-well window below the 11.0 V junction rating is
therefore wider than plan section 1.2 feared.

The stage-2 nodes fall furthest at the start of the boost, 1.94 V to 2.44 V below the
stage-1 output over the lock corners (record section 4). The larger stage capacitance of
the sizing deepens this dip, which was 1.55 V at tt on the core as first drawn, and it
empties the window of the PW2 tap (section 8.4).

The extra run at ff_hot_3v6 with the clock at the full VDD swing shows what the driver rail
buys (``doc/records/pump_core_envelope.rst`` section 5). The largest gate voltage in the run
and step modes falls from 4.17 V to 3.50 V on the rail, and the stage-3 node peak from
10.17 V to the figure of the table above, with the output held in both. Plan section 5.2
quotes 5.46 V against 4.4 V and 10.51 V against 10.09 V, so the sense holds and the sizes
are smaller.

8.3 Resistor bodies at temperature
----------------------------------

The restored runs of section 6 leave the sequence nearly as it was. Over every option and
attempt they move the boost time and t90 by at most 0.3 us, the least margin over the
modes by at most 10 mV and the off-mode margin by at most 57 mV (attempt 3 at ff_cold_3v6,
to -0.790 V). The off-mode stage-3 gate figure moves by at most 0.23 V (the selectors at
ff_hot_3v0, downward), and no restored figure exceeds 3.86 V. The least VOUT of the load
step moves by at most 41 mV (the fixed ties at ff_hot_3v0, upward). Each record gives its
plain and restored runs side by side in its last section.

In the bleeder attempts of section 3 the worst stage-3 gate figure of each value moves by
at most 0.03 V, while a single corner moves by up to 0.38 V (20 MOhm at ff_hot_3v0,
downward, ``doc/records/pump_core_bleeders_temperature.rst`` section 4).

With attempt 3 in the off mode (the same record, section 3) the cell's supply rises from
at most 0.28 uA to 0.47 uA, both at ff_hot_3v6. VOUT discharges mainly through the bench
divider, which the restored run scales with the bodies. Its time constant follows the body
factor at the cold corners, 1.168 and 1.119 times the plain one against factors of 1.182
and 1.162, but moves by at most 3.3 % at the hot corners, whose factor is 0.765 to 0.795.
The cause of that difference was not traced.

8.4 PW2 tap window
------------------

The sizing checks the drawn tap string of the cell against the stage-node dips of the
envelope run (``doc/cacboost_sizing.rst`` section 2.1). At the committed sizing the
stage-2 dip of section 8.2 is more than the precharge level itself at ss_cold_3v0,
ss_hot_3v0 and ff_hot_3v0, so no PW2 ratio keeps the p-well below the stage-2 nodes. The
window of the PW2 tap is empty, its greatest ratio -0.071 at ss_hot_3v0, and the drawn 1/9
tap is 0.391 V forward at ff_hot_3v0 (``build/sizing/report.rst``). ``signoff/pending``
holds this as the listed miss ``misses:pw2_tap_window``. The body causes of
``doc/records/pump_core_attempt3.rst`` name no stage-2 NMOS, but that list gives only the
devices that set a least margin, and the forward bias of PW2 in the testbench was not read
out. Neither the tap nor the cell has been changed for the miss.

9. Restart near regulation
==========================

The zero-load restart near regulation, which locked the stage chain as first drawn, runs
normally at the committed sizing, and ``misses:zero_load_lock`` is dropped
(``doc/pump_stage.rst`` section 6). The same case on the whole core with 3 ns edges is
``tests/test_sequence.py::test_restart_near_regulation_runs_normally``: tt, 3.3 V, 8 MHz
with the clock at VDD, fixed ties, started by initial conditions at 6.563 V, 9.827 V and
13.090 V. It holds every stage node to a swing within 0.3 V of the clock's and to at most
0.5 V below its stage input from 14 us to 16 us, and it passes on the core at the
committed sizing.
