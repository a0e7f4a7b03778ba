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

``xschem/pump_stage.py`` writes the schematic ``xschem/pump_stage.sch`` from the sizing,
``build/sizing/pump_params.json`` of ``make sizing``. It takes the switch widths and length
(nmos_w, pmos_w, switch_l) and the plate side of the series pair (stage_mim_side), draws
each switch in fingers of at most 4 um, and puts each plate side on the 0.01 um grid. One
cell serves all three stages, so stage 1 has the series pair too. The generator refuses a
sizing of other than three stages, of pump halves, or of more than one MIM unit a branch.
``make netlists`` reruns it whenever the sizing changes, and
``tests/test_one_source.py`` compares the exported netlists with the sizing.

The devices are listed in the table below, with the sizes of the committed schematic. The
series pair gives the sizing's 3.574 pF a branch at tt (``build/sizing/report.rst``). Every
size is read from the schematic by the layout generator.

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
     - 59.63 um x 59.63 um
   * - CA2, CB2
     - cap_mim_m3_2
     - top plate A or B, bottom plate MA or MB
     - 59.63 um x 59.63 um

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
ring to VSS encloses the whole cell. At the sizes of section 1 the cell takes 10,048 um2,
which ``signoff run signoff/pump.toml --only drc,lvs,pex`` reports as pump_stage.area_um2.
The sizing's stage-area model gives 10,067 um2 for the same sizes
(``doc/cacboost_sizing.rst`` section 6).

The n+ ties in the n-well wall of the NMOS tub are joined to the n-well ties of the PMOS
pair by a met2 line east of the channel, so the deep n-well sits on NW. The well-bias cell
(``doc/pump_core.rst`` section 5) holds NW at or above the stage's nodes, and the p-well to
deep n-well junction then stays reverse biased whenever the n-well bias holds. The wall was
first tied to OUT. The stage output rises last while the p-well above it is biased from
elsewhere, and in the core sequence runs of the stage as first drawn
(``doc/pump_core.rst`` section 6) that tie set the worst body figure of the power and boost
modes. The schematic has no deep n-well terminal, so its netlist is unchanged, and LVS
still matches with the wall ties on NW.

4. Sign-off
===========

``signoff run signoff/pump.toml`` holds the cell to the kit's KLayout deck and Magic's full
rules, matches it against the schematic with sizes, and extracts it. At the sizes of
section 1 all three pass in ``signoff run signoff/pump.toml --only drc,lvs,pex``. The
kit's decks hold hvdifftap.18 and hvdifftap.20 short of the kit's 0.43 um, so
``rules/hv_spacing.drc`` checks them on the cell in ``make check``.

The capacitances that Magic's extraction adds around the MIM pairs are listed in the table
below, from the ``Cw`` lines of ``build/extracted/pump_stage.spice`` that ``make extracted``
(``signoff extract signoff/pump.toml pump_stage``) wrote for the stage at the sizes of
section 1. Each is also given per um2 of one plate, 59.63 um squared or 3555.74 um2. The
met3 bottom plate reaches 0.14 um beyond capm and carries its pad, so the clock figure
holds an edge term as well as an area term. The two plate-to-plate figures are Magic's met4
over met3 and met5 over met4 overlap across the whole plate. They stand in parallel with
the MIM devices, which the kit's model already counts in full, so they overstate the pair
by about 4 %.

.. list-table::
   :header-rows: 1
   :widths: 40 22 18 20

   * - Capacitance
     - Extracted lines
     - fF
     - aF/um2 of plate
   * - CKA to VSS, bottom plate A
     - Cw23
     - 56.84
     - 15.99
   * - CKB to VSS, bottom plate B
     - Cw29
     - 56.59
     - 15.91
   * - A to every net but MA
     - Cw0 to Cw3, Cw5 to Cw9
     - 22.55
     - 6.34
   * - B to every net but MB
     - Cw0, Cw10 to Cw13, Cw15 to Cw18
     - 23.81
     - 6.70
   * - A to VSS, within the above
     - Cw9
     - 11.07
     - 3.11
   * - B to VSS, within the above
     - Cw18
     - 11.78
     - 3.31
   * - MA and MB to VSS
     - Cw38, Cw42
     - 9.34, 9.31
     - 2.63, 2.62
   * - CKA to MA and CKB to MB, beside cap_mim_m3_1
     - Cw19, Cw25
     - 302.91, 302.99
     - 85.19, 85.21
   * - A to MA and B to MB, beside cap_mim_m3_2
     - Cw4, Cw14
     - 247.28, 247.35
     - 69.54, 69.56

The clock figure was checked by hand from the ngspice style of the kit's Magic technology
file. Over 59.91 um of met3 a side, 12.37 aF/um2 of area and 40.99 aF/um of edge give
44.40 fF and 9.82 fF, 54.2 fF together, 5 % below the extracted 56.84 fF, which also counts
the pad and its neck.

The sizing takes its plate parasitics per um2 from an earlier extraction of the stage at
48.49 um plates (``cacboost/parts.py``). The plate edges and the wiring weigh less on the
larger plate, so at 59.63 um the figures per um2 of the bottom and the top node both lie
below the sizing's.

5. Characterisation
===================

Three stages in a chain were run at each lock corner, with a 20 uA load, 8 MHz
complementary clocks with 5 ns edges and no gap, the fixed well ties of the plan, and a
40 pF series MIM output capacitor. Each chain ran once on the schematic and once on the
netlist that ``signoff extract`` gives for the cell. The settled mean outputs are listed in
the table below, from ``python3 benches/stage_corners.py`` at commit ec2c5c8. The drift
column is the change of the mean between the last two 2 us windows.

That run was made on the stage as first drawn, with the switches of section 1 but 49.8 um
plates (2.48 pF a branch), and has not been made again at the 59.63 um plates of the
committed sizing. The sequence records of ``doc/pump_core.rst`` cover the whole core at
that sizing but not this chain.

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

Two cases of the stage chain stand as listed misses in ``signoff/pending``. They are
described in sections 4 and 5 of ``doc/design_review.rst``.

- ``misses:dickson_5ns_edges``: with 5 ns edges the chain settles below the Dickson
  relation, through reversion in the cross-coupled pair during each edge.
- ``misses:fixed_well_ties``: the fixed well ties of the plan forward-bias stage bodies at
  rest and during the boost.

A third, ``misses:zero_load_lock``, has been dropped, since the chain no longer locks. At
zero load with 5 ns edges the chain as first drawn locked when started above its settled
level, at 6.563 V, 9.827 V and 13.090 V. ``tests/test_stage_states.py`` starts the chain
at the committed sizing from those levels and from rest, and holds each stage output within
0.4 V of the levels of a start from rest, and each stage node to a normal swing, over 14 us
to 16 us. Both cases pass at the committed sizing. The levels in the test, 6.16 V, 9.07 V
and 11.86 V, are the means of an 80 us run from rest on the stage with 4 um and 8 um
switches and 48.49 um plates, and were not taken again.
