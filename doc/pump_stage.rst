=========================================
pump_stage: cross-coupled Dickson stage
=========================================

1. Design
=========

``pump_stage`` is one two-phase stage of the pump core. Two NMOS connect the stage input to
the nodes A and B, two PMOS connect A and B to the stage output, and each transistor's gate
is driven by the opposite node. A is pumped through CKA and B through CKB. Each stage
capacitor is a series pair, cap_mim_m3_1 under cap_mim_m3_2 in one footprint, so each MIM
sees half the capacitor's voltage. The nodes A and B and the middle node of each pair are
ports, for the bleeders and the well-bias cell that the pump core adds beside the stage.

The devices are listed in the table below. Every size is read from the schematic
``xschem/pump_stage.sch`` by the layout generator.

.. list-table::
   :header-rows: 1
   :widths: 14 26 30 30

   * - Instance
     - Device
     - Terminals
     - Size
   * - MN1, MN2
     - nfet_g5v0d10v5
     - IN to A (gate B), IN to B (gate A), body PW
     - W 8 um in 2 fingers, L 0.5 um
   * - MP1, MP2
     - pfet_g5v0d10v5
     - A to OUT (gate B), B to OUT (gate A), body NW
     - W 16 um in 4 fingers, L 0.5 um
   * - CA1, CB1
     - cap_mim_m3_1
     - top plate MA or MB, bottom plate CKA or CKB
     - 49.8 um x 49.8 um
   * - CA2, CB2
     - cap_mim_m3_2
     - top plate A or B, bottom plate MA or MB
     - 49.8 um x 49.8 um

2. Ports
========

The ports are listed in the table below. Each is labelled on metal in the top cell.

.. list-table::
   :header-rows: 1
   :widths: 12 14 74

   * - Port
     - Layer
     - Function
   * - IN
     - met2
     - stage input, VDD for stage 1
   * - OUT
     - met2
     - stage output
   * - CKA, CKB
     - met3
     - clock phases, on the bottom plates
   * - A, B
     - met5
     - stage nodes, on the top-plate pads of the two stage capacitors
   * - MA, MB
     - met4
     - series middle nodes of the two stage capacitors
   * - PW
     - met1
     - isolated p-well of the NMOS pair
   * - NW
     - met1
     - n-well of the PMOS pair, also the tie of the deep n-well under the NMOS pair
   * - VSS
     - met1
     - substrate, through the outer p+ guard ring

3. Layout
=========

``layout/pump_stage.py`` draws the cell in klayout.db from the project's own primitives
(``hv_nmos``, ``hv_pmos``, ``mim_cap``, ``guard_ring``). The two MIM footprints sit west
and east of a central channel. The NMOS pair sits in an isolated p-well inside deep n-well,
and the PMOS pair sits in its own n-well. Each well has a p+ ring to VSS, and one outer p+
ring to VSS encloses the whole cell. The cell measures 131.705 um by 56.55 um, 7447.9 um2.

The n+ ties in the n-well wall of the NMOS tub are joined to the n-well ties of the PMOS
pair by a met2 line east of the channel, so the deep n-well sits on NW. The well-bias cell
(``doc/pump_core.rst`` section 5) holds NW at or above the stage's nodes, and the p-well to
deep n-well junction then stays reverse biased whenever the n-well bias holds. The wall was
first tied to OUT. The stage output rises last while the p-well above it is biased from
elsewhere, and in the core sequence records (``doc/pump_core.rst``, section 6) that tie set
the worst body figure of the power and boost modes. The schematic has no deep n-well
terminal, so its netlist is unchanged, and LVS still matches with the wall ties on NW.

4. Sign-off
===========

``signoff run signoff/pump.toml`` holds the cell to the kit's KLayout deck and Magic's full
rules, matches it against the schematic with sizes, and extracts it. All three pass in
``.ci/run``. The kit's decks hold hvdifftap.18 and hvdifftap.20 short of the kit's 0.43 um,
so ``rules/hv_spacing.drc`` checks them on the cell in ``make check``.

5. Characterisation
===================

Three stages in a chain were run at each lock corner, with a 20 uA load, 8 MHz complementary
clocks with 5 ns edges and no gap, the fixed well ties of the plan, and a 40 pF series MIM
output capacitor. Each chain ran once on the schematic and once on the netlist that
``signoff extract`` gives for the cell. The settled mean outputs are listed in the table
below, from ``python3 benches/stage_corners.py`` on the commit that carries this document.
The drift column is the change of the mean between the last two 2 us windows.

.. list-table::
   :header-rows: 1
   :widths: 22 20 20 20 18

   * - Corner
     - Schematic (V)
     - Extracted (V)
     - Difference (mV)
     - Drift (mV)
   * - tt
     - 10.520
     - 10.497
     - -23
     - 2.4
   * - ss_cold_3v0
     - 9.887
     - 9.871
     - -16
     - 0.6
   * - ss_hot_3v0
     - 9.509
     - 9.491
     - -18
     - 1.6
   * - ff_cold_3v6
     - 11.386
     - 11.406
     - 19
     - 2.8
   * - ff_hot_3v6
     - 11.075
     - 11.053
     - -21
     - 3.5
   * - ff_hot_3v0
     - 9.327
     - 9.302
     - -25
     - 0.9

6. Open points
==============

Three cases of the stage chain stand as listed misses in ``signoff/pending``. They are
described in sections 4 and 5 of ``doc/design_review.rst``.

- ``misses:dickson_5ns_edges``: with 5 ns edges the chain settles below the Dickson
  relation, through reversion in the cross-coupled pair during each edge.
- ``misses:zero_load_lock``: at zero load with 4 ns or 5 ns edges, a chain started above its
  settled level locks.
- ``misses:fixed_well_ties``: the fixed well ties of the plan forward-bias stage bodies at
  rest and during the boost.
