=====================================================
pump_core: stages, output capacitor and bleeders
=====================================================

1. Design
=========

``pump_core`` is the charge path of the 9 V pump. Three ``pump_stage`` instances form the
chain from VDD to VOUT. Stages 1 and 3 have their A capacitor on PH1 and stage 2 has it on
PH2, so each phase drives one capacitor of every stage. The ``output_cap`` cell holds VOUT,
and res_xhigh_po bleeders give every series middle node of the stage pairs a DC path. The
wells and the stage nodes of each stage are ports, so that the well-bias cell of the next
step sits beside the core. No cell of the core holds an ideal element.

The schematic ``xschem/pump_core.sch`` and its symbol are written by
``xschem/pump_core.py``, which carries the bleeder resistance as one constant.
``xschem/output_cap.sch`` is hand-written. The instances of the core are listed in the
table below.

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

Each ``pump_stage`` ties the deep n-well under its NMOS pair to its stage output, as the
drawn stage does (``doc/pump_stage.rst``). The safe-operating figure scores that junction.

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

``output_cap`` puts 16 units of cap_mim_m3_2 over 16 units of cap_mim_m3_1, each unit
49.8 um square like the stage plates, with the two layers joined at MID. Each layer gives
79.84 pF at the kit's nominal density, so the pair gives 39.92 pF with each MIM at half of
VOUT. The testbench divider ties MID to VOUT/2, as the feedback divider will.

Every bleeder half is 12.5 MOhm, a res_xhigh_po_0p35 of L = 1694.73 um. The length comes
from the kit model's body, width and head terms, and a one-resistor run at tt checks it
(``tests/test_core_schematic.py``). The value is the least of the attempts in
``doc/records/pump_core_bleeders.rst`` that holds every stage-3 gate at 5.0 V or less in
the off mode at the six lock corners with the fixed ties (finding R14). The next lower
attempt, 10 MOhm, reaches 5.13 V at ff_cold_3v6. The record gives the area of the twelve
halves for each attempt. At 12.5 MOhm they take 22,795 um2, close to the plan's 25,000 um2
for every resistor of the block, so the divider and the well taps are left little room. The hand model of ``cacboost`` asks for 10.54 MOhm for the same
rule, so it sits about 20 % short of the core runs. A one-resistor ngspice run gave
the same resistance at 25 C, 27 C and 100 C, since the kit's res_xhigh_po body is an
expression of its terminal voltages and ngspice applies no temperature coefficient to it.
In these runs the bleeders therefore move with the res corner of the lock but not with
temperature.

4. Sequence testbench
=====================

``pumpbench.sequence`` generates one ngspice deck for each corner and well option, and
``benches/pump_core_sequence.py`` runs them two at a time, one thread each. The bench
clock is digital: an oscillator at twice the clock toggles a flip-flop whose outputs drive
the two phases through 3 ns edges, with no gap and a high level of min(VDD, 3.0 V), the
driver rail of plan section 5.2. A gated clock therefore holds one phase high and the
other low. A 9 MOhm divider of two halves loads VOUT and ties VMID. The modes are listed
in the table below.

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - Mode
     - Stimulus
   * - power
     - VDD ramps from 0 V in 10 us with both phases low and every node at 0 V, until the
       clock starts at 12 us
   * - boost
     - 2 MHz at zero load until VOUT reaches 9.0 V
   * - run
     - 8 MHz, the clock stopped while VOUT is at 9.0 V or above, zero load, for 20 us
   * - step
     - as the run, with a 0 to 20 uA load step of 100 ns, for 20 us
   * - off
     - both phases low and the load off, VOUT decaying through the divider for at least
       150 us

The wells come from one of three options. The fixed ties put PW1 on VSS, PW2 on VDD, PW3
on OUT1, NW1 on OUT2 and NW2 on VOUT, with a cross-coupled PMOS pair taking NW3 to the
higher of A3 and B3. The selectors take every p-well to the lower and every n-well to the
higher of its stage's A and B, through cross-coupled devices of 1 um by 0.5 um. The
envelope option forces each p-well 10 mV below the lowest of A, B, the stage input and the
stage output, and each n-well 10 mV above the highest of A, B and the stage output, by
ideal sources. It is a reference only. The 10 mV keeps the solver's tolerance from reading
as forward bias.

Each run prints, for every mode, the safe-operating figures of section 5, VOUT at the end
of the mode and the mean current into the core's VDD pin, and for the run the boost time,
t90 and the output extremes. The records under ``doc/records/`` list them for each option,
``pump_core_fixed.rst``, ``pump_core_selectors.rst`` and ``pump_core_envelope.rst``, all
from the run ``python3 benches/pump_core_sequence.py``. Their run column gives the time of
each deck, 46 s to 60 s on one thread with two decks at a time. The kit's res_xhigh_po model
evaluates a voltage-dependent body at every step, and the twelve bleeders take about four
fifths of that time.

5. Safe-operating figure
========================

``cacboost.soa`` reads every MOS, MIM and resistor of the cell under test from its xschem
netlist, flattening the subcircuits, and writes ngspice control lines that take the
extremes of every rated pair in every mode inside the run. The source of a MOS is its lower
diffusion (NMOS) or higher diffusion (PMOS) at each instant, and the gate is scored against
both diffusions. The margin of a pair is its distance from the nearer end of its rating,
negative outside. Each isolated p-well, deep n-well and n-well is scored once, with its
forward end at 0 V. The forward junction charge is the integral of the forward part of
every MOS's ibs and ibd, per clock period in the clocked modes. The ratings are listed in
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

6. Results
==========

.. include:: records/pump_core_summary.rst

No buildable option holds the body class, and every option holds the gate, drain-source,
junction, MIM and resistor classes in every mode at every lock corner. The records name
the device behind each negative class. The body misses fall in three kinds.

- Deep n-wells. Each stage's deep n-well is on its stage output, which rises last. The fixed
  ties put the stage-2 p-well on VDD and the stage-3 p-well on OUT1, both above their deep
  n-wells at power-up and in the boost, and the stage-1 selector p-well sits above OUT1
  early in the boost. These set the worst figure of both options in the power and boost
  modes. Plan section 1.2 asks for each deep n-well on the n-well bias of its stage, which
  the drawn ``pump_stage`` does not yet do.
- Selector lag. A cross-coupled selector conducts only once its node has moved a threshold
  past the well, so in the run and step modes stage bodies are forward on the edges. This
  holds for every selector of that option and for the stage-3 n-well pair of the fixed ties.
- Rest. With the envelope reference, a floating stage output sits a few mV below the
  substrate at rest, pulled by its own p-well 10 mV below it. This is the only miss of the
  reference.

The forward junction charge tells a conducting junction from a residual. The fixed ties
carry 2.1 pC to 3.2 pC a period through the MOS junctions in the boost, the largest share in
a stage-2 NMOS, while in the run their forward bias conducts less than 0.01 fC a period. The
selectors carry at most 21 fC a period, in the step mode at ff_hot_3v0. Every option brings
VOUT to 9.0 V well inside the 500 us boost-time row. The fixed ties boost fastest, since
their forward junctions precharge the chain at power-up.

The envelope runs set the plan's exploratory figures of section 1.2 and finding R14 against
the project's own testbench, as listed in the table below. Each measured figure is from
``doc/records/pump_core_envelope.rst``, except the last row, which is from
``doc/records/pump_core_bleeders.rst`` with the fixed ties.

.. list-table::
   :header-rows: 1
   :widths: 34 22 30 14

   * - Figure
     - Plan
     - Measured
     - Verdict
   * - stage-2 nodes below the stage-1 output
     - 2.55 V (tt)
     - 1.08 V in the boost, 0.52 V in the run (tt)
     - refuted
   * - stage-3 nodes below the stage-2 output
     - 1.73 V (tt)
     - 1.02 V in the boost, 0.50 V in the run (tt)
     - refuted
   * - stage-1 nodes above the stage-1 output
     - 3.99 V to 4.87 V
     - 3.23 V in the boost, 0.91 V in the run (tt)
     - refuted
   * - stage-2 nodes above the stage-2 output
     - 3.75 V to 4.33 V
     - 2.35 V in the boost, 0.85 V in the step (tt)
     - refuted
   * - stage-3 node peak in regulation
     - 10.26 V (tt) to 10.51 V (ff_hot_3v6)
     - 9.68 V (tt) to 9.73 V (ff_hot_3v6)
     - refuted, 0.6 V to 0.8 V lower
   * - first-edge dip of the stage-2 and stage-3 nodes
     - about -0.6 V
     - -0.29 V to -0.53 V over the lock corners
     - reproduced in sense, smaller
   * - stage-3 gate with EN low, 10 MOhm halves, ff_hot_3v6
     - 5.6 V
     - 4.70 V, with 5.13 V at ff_cold_3v6
     - refuted at ff_hot_3v6

The plan's windows came from runs whose decks are not kept. Here the stage nodes are held
by the driver rail's 3.0 V swing, and the regulated output stops at 9.0 V, so no node climbs
as far as those runs showed. The stage-3 n-well window below the 11.0 V junction rating is
therefore wider than plan section 1.2 feared.

The extra run at ff_hot_3v6 with the clock at the full VDD swing shows what the driver rail
buys (``doc/records/pump_core_envelope.rst`` section 5). The largest gate voltage in the run
and step modes falls from 3.84 V to 3.29 V on the rail, and the stage-3 node peak from
10.02 V to 9.73 V, with the output held in both. Plan section 5.2 quotes 5.46 V against
4.4 V and 10.51 V against 10.09 V, so the sense holds and the sizes are smaller.

With EN low, the bleeders hold the stage-3 gates with the fixed ties only. With the
selectors or the envelope the off-mode figure reaches 5.17 V at ff_cold_3v6 with the same
12.5 MOhm halves, so the bleeder value is to be checked again with the well-bias cell.

7. Restart near regulation
==========================

The zero-load restart of ``misses:zero_load_lock`` was rerun on the whole core with 3 ns
edges (``tests/test_sequence.py::test_restart_near_regulation_runs_normally``): tt, 3.3 V,
8 MHz with the clock at VDD, fixed ties, started by initial conditions at 6.563 V, 9.827 V
and 13.090 V. Every stage node swings by the clock within 0.3 V and stays within 0.5 V
below its stage input after 14 us, so the core runs normally. The listed miss, on the chain
with 5 ns edges, stands.
