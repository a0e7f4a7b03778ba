=====================================================
cacboost model: steady state and boost of a Dickson pump
=====================================================

1. Design
=========

The model predicts what a two-phase Dickson pump of kit devices does, for the cross-coupled
stage of ``pump_stage`` and for a classic chain of diode-connected NMOS. It has two parts.
``cacboost.dickson`` gives the steady state at a load, and ``cacboost.boost`` gives the
zero-load boost from a precharged chain.

A cross-coupled stage of capacitance C per branch, with a top-node parasitic C_s, adds
``alpha V_clk - (I / (2 f) + q_rev) / C' - V_gap`` to its input, where ``alpha = C / C'`` and
``C' = C + C_s``. Each branch moves charge once a period, hence the factor 2. The term
q_rev is the charge that one clock edge returns from the stage output to its input. While
the phases cross, each switch is gated by the opposite node, so the PMOS of the falling node
and the NMOS of the rising node turn off only once the other node has moved a threshold. A
square-law device ramped at the node's slew passes ``k V_ov^3 / (12 slew)`` in that time,
with ``V_ov`` the stage gain less the device's threshold. The thresholds carry the body
effect of the well scheme, either the fixed ties one stage away or wells switched to their
own nodes. The gains of all stages are solved together, since each stage's wells sit on a
neighbour.

V_gap is the voltage a transfer leaves across its switches at the end of a half period. The
drive of a stage, the voltage between its two branches, starts a half period at ``alpha
V_clk + dV`` and ends it at ``alpha V_clk - dV``, with dV the charge moved over C'. Transfer
0 refills stage 1 from VDD through its NMOS, transfer k passes the PMOS of stage k and the
NMOS of stage k+1 in series, and the last passes the PMOS of the last stage into the output
capacitor. Each transfer's gap closes under a smooth square law that runs from triode
through saturation into weak inversion, and the model finds the end gap at which the
transfer moves its charge within the conduction time, the half period less half an edge.
Under a heavy load the drive at the end of a half period falls towards the threshold, the
gap grows, and the output falls faster than the plain Dickson relation says. Where even a
saturated switch cannot move the charge before its drive reaches the threshold, the model
refuses the load with the drive and threshold it found.

The load is a current, a resistance to VSS, or both. A resistance draws as the divider
does, so the current depends on the output it sets. The model finds that current by a
secant search between what the resistances draw at VDD and at the unloaded output. A bound
of that search set while the gains still moved is opened again once the secant step falls
outside a bracket narrower than its residual.

Bleeders and a tap string load the inner stages. The two bleeder pairs of stage k run from
its top nodes, which average the stage's input and output, to the phases, which average
half the swing, so together they draw (V_in + V_out - V_clk) / 2R. That current passes
every stage up to k, and each bleeder half's capacitance sits on both plates of its stage
capacitor, lowering alpha and adding to the parasitic charge. A tap string from the output
of stage k draws that output over its resistance through stages 1 to k. The loads are taken
at the gains of the last round. Near starvation the gains can swing between two states
from one round to the next, as the thresholds follow the last round's body bias, so a step
whose direction turns against the last one is halved, down to a sixteenth, and grows again
while the direction holds. The steady state takes up to 120 rounds.

A classic stage loses a diode drop on every diode, ``VOUT = VDD - V_d + N (alpha V_clk - V_d
- I / (f C'))``. The diode is nfet_g5v0d10v5, nfet_01v8 or nfet_01v8_lvt. With its body on
VSS its threshold grows with its source voltage; with its body on its anode, in an isolated
p-well, the threshold falls with the drop itself. The drop adds the overdrive that a
square-law transfer leaves after a half period.

The supply current is ``(N+1) I_out`` with the divider current in I_out, plus k times the
current drawn at stage k by its bleeders and k + 1 times a tap string's at the output of
stage k, the parasitic charge of every rising edge (C_s and the bottom-plate parasitic at
the clock swing, each with its bleeders' share), the reversion charge of every edge, and
the quiescent current. The efficiency is the output
power over VDD times that current.

The boost is a stage-transfer model run transition by transition from every node at VDD
with both phases low. At each transition the rising nodes step by ``alpha V_clk``, VDD
refills the falling node of stage 1, and charge moves from each high node into the low node
of the next stage until the two meet, until the PMOS is a threshold above its own low node,
or until the next NMOS is a threshold below its own high node. Each transfer closes its gap
S along the closed-form trajectory of its switches, with the overdrive falling volt for
volt with the gap and rate k the switch strength over the capacitance it charges. With b
the end overdrive less the end gap, a switch in triode (b at or above zero) follows
``dS/dt = -k S (b + S / 2)`` and a saturated switch ``dS/dt = -k (b + S)^2 / 2``. A transfer
that has not closed when its conduction time ends moves only what it passed by then, so a
fast clock moves less charge a transition. A diode saturates, with b its drop.

The supply current of a transition is its edge charge, the parasitics at the clock swing,
spread evenly over the edge, plus the refill and alpha of each transfer from mid-edge on,
each along its own trajectory. The boost peak is the largest 50 ns mean of that pulse train
over the whole boost, plus the quiescent current. Below 10 MHz a window holds most of one
transition, and at faster clocks it holds the tail of one and the start of the next, so the
peak no longer jumps at the clock where the transitions come 50 ns apart. The largest
one-period mean, two transitions over a clock period, is also given (``peak_period_ma``).
It is the measure under which the peak falls with the clock, as in Reduction of Peak Input
Currents during Charge Pump Boosting in Monolithically Integrated High-Voltage Generators,
section III.B, while the 50 ns peak falls little below 10 MHz. The boost time t90 is the
time from the first edge to 90 % of the zero-load settled output.

The model warns where a predicted node passes the ratings of the g5v0d10v5 stage devices
(``doc/pump_core.rst`` section 7). The output at zero load, which an unregulated boost
settles to, is held to the 11.0 V junction rating, and the largest gate to source voltage of
a cross-coupled switch, ``alpha V_clk + I / (2 f C')``, to the 5.5 V gate rating. A classic
chain of 1.8 V diodes is held to the same figures, not to ratings of its own.

The capacitances are given at tt. At another corner the stage and output capacitors are
scaled by the MIM capacitance of that corner against tt.

2. Command
==========

``cacboost model`` prints the figures of one design point. Values take SPICE suffixes
(f, p, n, u, m, k, meg, g, t), where m is milli and meg is mega, and no unit after the
suffix. The options are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 22 16 62

   * - Option
     - Default
     - Meaning
   * - ``--stages``
     - required
     - stage count N
   * - ``--cap``
     - required
     - one stage capacitor at tt (one branch of a cross-coupled stage), F
   * - ``--freq``
     - required
     - clock frequency, Hz
   * - ``--load``
     - required
     - load current, A; 0 where ``--load-res`` is given
   * - ``--load-res``
     - none
     - load resistance from the output to VSS, ohm
   * - ``--vdd``
     - required
     - supply, V
   * - ``--kind``
     - cross
     - ``cross`` or ``classic``
   * - ``--boost-freq``
     - ``--freq``
     - clock of the zero-load boost, the capped boost frequency
   * - ``--edge``
     - 3n
     - full-swing ramp of each clock edge (section 5.2 of the architecture plan)
   * - ``--swing``
     - VDD
     - clock amplitude, such as the 3.0 V driver rail
   * - ``--alpha``, ``--switch-drop``
     - from the devices
     - given parasitic ratio, and a given drop a stage (a diode's drop for ``classic``)
   * - ``--quiescent``, ``--bottom``
     - 0
     - quiescent current, and the bottom-plate parasitic of a stage capacitor
   * - ``--output-cap``, ``--divider``
     - 40p, none
     - output capacitor at tt, and a resistance from the output to VSS
   * - ``--wells``
     - fixed
     - ``fixed`` (ties one stage away) or ``switched`` (wells on their own nodes)
   * - ``--diode``, ``--diode-body``
     - nfet_g5v0d10v5, vss
     - diode device of a classic chain, and its body on ``vss`` or on the ``anode``
   * - ``--corner``
     - tt
     - a lock corner of the device figures
   * - ``--json``
     - off
     - print one JSON object instead of one line a figure

The printed figures are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Figure
     - Meaning
   * - ``vout_v``
     - output at the load, V
   * - ``rout_ohm``
     - slope of the output against the load, ohm
   * - ``iin_a``
     - supply current, A
   * - ``efficiency``
     - output power over supply power
   * - ``peak_ma``
     - largest 50 ns mean of the supply current in a zero-load boost, mA
   * - ``peak_period_ma``
     - largest one-period mean of the supply current in the same boost, mA
   * - ``t90_us``
     - first edge to 90 % of the settled zero-load output, us

A negative or zero value, an unknown suffix, a missing option, an unknown corner or diode,
or a load past what the pump delivers gives a message naming the field and exit status 2,
and prints no figures. A predicted node past a rating of the stage devices (section 1) gives
a warning on the error stream beside the figures, and the exit status stays 0.
``cacboost size`` rejects such a design at any corner, taking the highest output the
regulation and the boost allow in place of the zero-load output.

3. Device figures
=================

``cacboost/device_figures.json`` is written by ``python3 -m cacboost.device_fit`` and is not
edited. At each lock corner the generator runs ngspice on the kit models and fits the
figures below.

- A square-law gain and threshold for nfet_g5v0d10v5 at W 8 um and pfet_g5v0d10v5 at W 16 um,
  L 0.5 um, from saturation sweeps at a 2 V drain voltage, fitted between 1.25 uA and
  37.5 uA a square, with the body effect fitted over 0 V to 4 V of reverse body bias.
- The top-node parasitic per um of switch width, from one cross-coupled stage held 2 V from
  input to output with 1 ns edges at 8 MHz. It is the driver charge above the forwarded
  charge, less the model's own reversion at 1 ns.
- The MIM capacitance against tt, from a 50 um square cap_mim_m3_1 charged by a ramp.
- The clock driver charge per um of last-inverter NMOS and PMOS width per volt of swing,
  from two complementary chains tapered by 4 on the 3.0 V driver rail. Each inverter has
  3.4 times as much PMOS as NMOS width, L 0.5 um and fingers of at most 4 um. The last
  inverter has 16 um of NMOS into 4.4 pF, the sized pump's phase load per um, and the first
  keeps at least 1 um, which gives three inverters as in the sized chain. A bench clock of
  8 MHz with 0.3 ns edges drives them for three periods. The figure is the mean rail
  current over the last two periods, less the load's C x V, per transition.

``tests/test_model_ngspice.py`` fits tt again and holds the committed figures to it within
1 %. The fit of every lock corner takes about 5 s with three corners at once.

The driver figures are listed in the table below, from ``python3 -m cacboost.device_fit
--jobs 3``. Each row gives the charge of the sized last inverter (25.805 um NMOS, 88.0 um
PMOS) at 3.0 V from the figure, and from ngspice on one chain of that size into the
corner's phase load of three 2.366 pF stage capacitors, the run of
``tests/test_driver_charge.py::test_figure_matches_one_chain_of_the_sized_stage``, which
holds the two within 10 %. The same test file holds the tt figure within 30 % of a hand
calculation of the sized chain's gate, overlap and drain junction capacitance, 1.191 pC.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Corner
     - Figure, fF/um
     - Sized chain, pC
     - ngspice, pC
   * - tt
     - 3.301
     - 1.127
     - 1.120
   * - ss_cold_3v0
     - 3.162
     - 1.080
     - 1.076
   * - ss_hot_3v0
     - 3.330
     - 1.137
     - 1.130
   * - ff_cold_3v6
     - 3.328
     - 1.136
     - 1.125
   * - ff_hot_3v6
     - 3.532
     - 1.206
     - 1.188
   * - ff_hot_3v0
     - 3.532
     - 1.206
     - 1.188

4. Comparison with ngspice
==========================

Two chains of three stages were run at 20 uA and 8 MHz with the block's clock
(complementary phases, no gap, 5 ns edges) for the output and supply current, and boosted
at zero load and 2 MHz from every node at VDD for the peak and t90. The cross-coupled chain
is ``pump_stage`` from its schematic with the fixed well ties. The classic chain has 2.5 pF
single MIM stage capacitors and diode-connected nfet_g5v0d10v5 of W 8 um. Both drive a 40 pF
series MIM output capacitor with a 9 MOhm divider. The supply current is the current of the
VDD pin plus, for each phase source, its current from the start of each rising edge to the
start of the next falling edge, which is what a CMOS driver on VDD carries through its
pull-up. The peak is the largest 50 ns mean of that current, computed inside ngspice.

The results at the six lock corners are listed in the tables below, from
``python3 benches/model_comparison.py --rst`` on the commit that carries this document. Each
cell gives the model, ngspice and the model's error. ``tests/test_model_ngspice.py`` runs
the tt rows in ``make check`` and holds each figure within 15 %.

Cross-coupled chain:

.. list-table::
   :header-rows: 1

   * - Corner
     - VOUT (V)
     - Supply current (uA)
     - Boost peak (mA)
     - t90 (us)
   * - tt
     - 10.552 / 10.524, +0.3 %
     - 128.1 / 128.8, -0.5 %
     - 0.5002 / 0.4788, +4.5 %
     - 18.75 / 17.76, +5.6 %
   * - ss_cold_3v0
     - 9.868 / 9.885, -0.2 %
     - 117.4 / 116.3, +0.9 %
     - 0.4629 / 0.4334, +6.8 %
     - 20.25 / 20.26, -0.0 %
   * - ss_hot_3v0
     - 9.533 / 9.507, +0.3 %
     - 109.7 / 110.1, -0.4 %
     - 0.4172 / 0.4045, +3.1 %
     - 20.00 / 18.76, +6.6 %
   * - ff_cold_3v6
     - 11.391 / 11.377, +0.1 %
     - 157.0 / 152.9, +2.7 %
     - 0.6089 / 0.5831, +4.4 %
     - 17.50 / 16.26, +7.7 %
   * - ff_hot_3v6
     - 11.185 / 11.080, +0.9 %
     - 136.6 / 139.5, -2.1 %
     - 0.5319 / 0.5236, +1.6 %
     - 18.01 / 15.76, +14.2 %
   * - ff_hot_3v0
     - 9.356 / 9.327, +0.3 %
     - 116.1 / 116.3, -0.1 %
     - 0.4316 / 0.4151, +4.0 %
     - 19.26 / 17.51, +10.0 %

Classic chain:

.. list-table::
   :header-rows: 1

   * - Corner
     - VOUT (V)
     - Supply current (uA)
     - Boost peak (mA)
     - t90 (us)
   * - tt
     - 5.193 / 5.066, +2.5 %
     - 83.9 / 83.4, +0.6 %
     - 0.1996 / 0.1826, +9.3 %
     - 30.50 / 33.51, -9.0 %
   * - ss_cold_3v0
     - 4.100 / 3.931, +4.3 %
     - 83.3 / 83.0, +0.4 %
     - 0.1804 / 0.1634, +10.4 %
     - 28.50 / 31.01, -8.1 %
   * - ss_hot_3v0
     - 4.060 / 3.875, +4.8 %
     - 83.4 / 82.6, +1.0 %
     - 0.1584 / 0.1431, +10.7 %
     - 29.01 / 32.51, -10.8 %
   * - ff_cold_3v6
     - 6.471 / 6.362, +1.7 %
     - 84.5 / 84.0, +0.5 %
     - 0.2541 / 0.2321, +9.5 %
     - 32.50 / 34.51, -5.8 %
   * - ff_hot_3v6
     - 6.396 / 6.259, +2.2 %
     - 84.6 / 83.9, +0.9 %
     - 0.2235 / 0.2031, +10.0 %
     - 32.00 / 35.01, -8.6 %
   * - ff_hot_3v0
     - 4.501 / 4.320, +4.2 %
     - 83.7 / 82.8, +1.1 %
     - 0.1743 / 0.1568, +11.2 %
     - 30.50 / 33.57, -9.1 %

The classic peak lies 9.3 % to 11.2 % above ngspice at every corner. At 2 MHz the model's
window holds nearly all of one transition, so most of that excess lies in the model's charge
a transition.

5. Ten generated pumps
=====================

``cacboost validate`` runs ten pumps generated with kit devices, spread over 2 to 5 stages,
1 pF to 8 pF, 1 MHz to 16 MHz and 0 uA to 40 uA. Each stage is a generated ``pump_stage``
cell with W 8 um and W 16 um switches, and every pump runs at tt and 3.3 V with the block's
clock (complementary, no gap, 3 ns edges, 3.0 V high level of the driver rail) and a 40 pF
series MIM output capacitor. The steady run at the pump's load starts from the model's stage
outputs at that load and lasts eight output time constants before two windows, whose output
means must agree within 0.2 %. The boost run starts precharged at zero load and lasts four
times as many transitions as the end of the model's peak window, and its largest window must
not start in the last quarter. A pump passes when its output, supply current and peak are
all within 15 %. The list is fixed in ``cacboost/validation.py``.

Each half of every stage's series pair carries a bleeder. The ten pumps take ideal 50 MOhm
stand-ins, which draw almost nothing and add no capacitance. A generated pump given a
bleeder resistance takes kit bleeders instead, a res_xhigh_po_0p35 of the drawn length for
that resistance on VSS, and its model takes the same resistance at the corner's resistor
sheet with the kit model's area capacitance of that length. The sized chain of
``tests/test_sizing_ngspice.py`` is run so, with lumped capacitors for the plate
parasitics and the bleeder fringe of the extracted stage and a resistor for the tap
string, at the corner's resistors (``cacboost sizing`` datasheet, section 2.2).

Four extra pumps from a random draw, draw02, draw03, draw05 and draw08, all with heavy
loads, run beside the ten. They are printed and recorded in ``validate.json`` with a flag
that marks them as extra, but the pass count and the exit status take the ten only. A pump
that the model refuses is printed with the model's message and counts as a miss; its steady
run then starts from the testbench's own estimate. Each pump that misses, of the ten or
extra, has a ``cacboost:misses`` row in ``signoff/pending``.

``--corner`` runs the pumps at another corner. It takes a lock corner, or a
characterisation corner named process_temperature_supply such as ``ff_cold_3v0``, which
takes the kit corner and the device figures of the same process and temperature at its
own supply. The clock's high level is then the corner's VDD or the driver rail, whichever
is lower. A name that does not resolve is a usage error. The figures below are at tt.

The errors of the model against ngspice at tt are listed below, from ``python3 -m cacboost
validate --jobs 3`` on the commit that carries this document. ``benches/tool_speed.py``
times the command (``doc/cacboost_sizing.rst``).

.. list-table::
   :header-rows: 1
   :widths: 12 8 10 10 10 14 14 14 8

   * - Pump
     - N
     - C, pF
     - f, MHz
     - Load, uA
     - Output
     - Supply
     - Peak
     - State
   * - pump01
     - 2
     - 8
     - 1
     - 10
     - -0.4 %
     - -0.8 %
     - +2.2 %
     - pass
   * - pump02
     - 2
     - 1
     - 16
     - 20
     - +0.7 %
     - -0.9 %
     - +6.0 %
     - pass
   * - pump03
     - 3
     - 2
     - 4
     - 0
     - +0.7 %
     - -4.8 %
     - +2.0 %
     - pass
   * - pump04
     - 3
     - 4
     - 12
     - 40
     - -0.0 %
     - +0.0 %
     - +0.7 %
     - pass
   * - pump05
     - 4
     - 6
     - 2
     - 20
     - -0.1 %
     - -0.7 %
     - +2.7 %
     - pass
   * - pump06
     - 4
     - 1.5
     - 8
     - 5
     - +0.6 %
     - -1.7 %
     - -0.6 %
     - pass
   * - pump07
     - 5
     - 3
     - 1
     - 2
     - +1.7 %
     - -6.2 %
     - +3.0 %
     - pass
   * - pump08
     - 5
     - 2
     - 16
     - 30
     - +0.1 %
     - +0.7 %
     - +2.8 %
     - pass
   * - pump09
     - 2
     - 5
     - 6
     - 40
     - -0.2 %
     - -0.2 %
     - +2.9 %
     - pass
   * - pump10
     - 5
     - 8
     - 10
     - 0
     - -0.1 %
     - +3.0 %
     - +7.4 %
     - pass

All ten pass at tt. The peak lies 0.6 % below to 7.4 % above ngspice. pump10, whose
transitions come 50 ns apart, passes at +7.4 %, where the whole-transition window of the
earlier model gave +131.0 %.

The pass counts at the six lock corners, and at the characterisation corner ff_cold_3v0
where the driver rail is in dropout, are listed below, from ``python3 -m cacboost validate
--corner NAME --jobs 3`` on the same commit. After the steady state gained the resistive
stage loads and the shorter steps near starvation, the same command at the five other lock
corners and at ff_cold_3v0, and ``benches/tool_speed.py`` at tt, gave the same counts.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Corner
     - Ten pumps
     - Extra pumps
   * - tt
     - 10 of 10
     - 0 of 4
   * - ss_cold_3v0
     - 10 of 10
     - 0 of 4
   * - ss_hot_3v0
     - 10 of 10
     - 0 of 4
   * - ff_cold_3v6
     - 10 of 10
     - 1 of 4
   * - ff_hot_3v6
     - 10 of 10
     - 0 of 4
   * - ff_hot_3v0
     - 10 of 10
     - 0 of 4
   * - ff_cold_3v0
     - 10 of 10
     - 0 of 4

The model refuses every extra pump at tt. Each draws so much that the drive left at the end
of a half period lies below the threshold with its body bias (0.765 V against 0.921 V for
draw02, 0.358 V against 0.563 V for draw03, 0.869 V against 0.942 V for draw05, and
-0.375 V against 0.563 V for draw08). In ngspice they still deliver, at 3.935 V, 2.264 V
and 1.940 V for draw02, draw03 and draw08, the last two below VDD. The model has no term
for a chain whose stages pass charge in weak inversion or lose gain below VDD, so these
stand as misses (``doc/records/cacboost_heavy_load.rst``). With the model refusing draw05,
its steady run starts from the testbench's estimate and does not settle within the run's
two windows. At ff_cold_3v6 the model accepts draw05 and passes it.

6. Limits
=========

The model refuses a design point outside what it covers, and the tests hold each limit
with a case just inside and one just past it. The limits are listed below.

- The stage count is a whole number of at least 1. Capacitances, the frequency, the supply,
  the clock swing and the device sizes are positive, and the load, quiescent current,
  bottom-plate parasitic and edge are zero or positive.
- A given alpha lies above 0 and at most 1, and a given drop from 0 V to below the swing.
- An edge is shorter than half the clock period.
- A cross-coupled stage must still move its charge at the load. With a given switch drop,
  ``I / (2 f C')`` lies below ``alpha V_clk`` less the drop. From the devices, each transfer
  must close within its conduction time before the drive at the end of the half period,
  ``alpha V_clk - I / (2 f C')``, passes too little above the threshold. A classic chain's
  output must stay above VDD.
- A load resistance is positive and finite.

The cases below are outside what the model was compared with, and its figures there are
estimates.

- A classic chain with neither a load nor a divider. Below threshold its diodes nearly stop
  conducting, so in simulation the output keeps the level it started from, and the model's
  threshold view gives a lower bound.
- A cross-coupled chain at zero load with slow edges and a start above its settled level
  locks in simulation (``misses:zero_load_lock``), which no term of the model holds.
- Switch sizes far from W 8 um and W 16 um, whose figures are scaled per square and per um
  from the fitted sizes. The sized pump of ``cacboost size``, with W 4 um and W 8 um, is
  compared with ngspice at tt in ``tests/test_sizing_ngspice.py``
  (``doc/cacboost_sizing.rst``).

7. Speed
========

``python3 benches/model_speed.py`` times the figures of ``cacboost model`` over 512 design
points (N 2 to 5, C 1 pF to 8 pF, f 1 MHz to 16 MHz, loads 0 uA to 40 uA, both kinds), each
three times with no cached steady state. On the machine of this commit, pinned to one core
while a clean-clone CI ran on two others, the median was 8.63 ms, the 95th percentile
17.93 ms and the slowest 63.07 ms a design point, against the 10 ms budget. The 456
evaluations that the model refused, as loads past what the pump delivers, are counted in
these times. The steady state's shorter steps near starvation take most of the rise over
the earlier 4.47 ms, which was measured on an idle machine and is not directly comparable. The 50 ns window search over the pulse train
takes most of the time; it surveys every transition at two window starts, searches the six
that hold most on a finer grid, and refines the best three by golden section.
