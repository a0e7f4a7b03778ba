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
``alpha V_clk - V_sw - (I / (2 f) + q_rev) / C'`` to its input, where ``alpha = C / C'`` and
``C' = C + C_s``. Each branch moves charge once a period, hence the factor 2. The term
q_rev is the charge that one clock edge returns from the stage output to its input. While
the phases cross, each switch is gated by the opposite node, so the PMOS of the falling node
and the NMOS of the rising node turn off only once the other node has moved a threshold. A
square-law device ramped at the node's slew passes ``k V_ov^3 / (12 slew)`` in that time,
with ``V_ov`` the stage gain less the device's threshold. The thresholds carry the body
effect of the well scheme, either the fixed ties one stage away or wells switched to their
own nodes. The gains of all stages are solved together, since each stage's wells sit on a
neighbour.

A classic stage loses a diode drop on every diode, ``VOUT = VDD - V_d + N (alpha V_clk - V_d
- I / (f C'))``. Each diode's body is on VSS, so its threshold grows with its source
voltage, and the drop adds the overdrive that a square-law transfer leaves after a half
period.

The supply current is ``(N+1) I_out`` with the divider current in I_out, plus the parasitic
charge of every rising edge (C_s and the bottom-plate parasitic at the clock swing), the
reversion charge of every edge, and the quiescent current. The efficiency is the output
power over VDD times that current.

The boost is a stage-transfer model run transition by transition from every node at VDD
with both phases low. At each transition the rising nodes step by ``alpha V_clk``, VDD
refills the falling node of stage 1, and charge moves from each high node into the low node
of the next stage until the two meet, until the PMOS is a threshold above its own low node,
or until the next NMOS is a threshold below its own high node. The supply charge of a
transition is the refill plus alpha of what leaves each high node plus the parasitics. A
50 ns window holds ``floor(2 f x 50 ns) + 1`` transitions, and the peak is the largest sum of
that many consecutive transition charges over 50 ns, plus the quiescent current. The boost
time t90 is the time from the first edge to 90 % of the zero-load settled output.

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
     - load current, A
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
   * - ``t90_us``
     - first edge to 90 % of the settled zero-load output, us

A negative or zero value, an unknown suffix, a missing option, an unknown corner or a load
past what the pump delivers gives a message naming the field and exit status 2.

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

``tests/test_model_ngspice.py`` fits tt again and holds the committed figures to it within
1 %.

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
     - 10.526 / 10.524, +0.0 %
     - 127.4 / 128.8, -1.0 %
     - 0.5088 / 0.4788, +6.3 %
     - 18.75 / 17.76, +5.6 %
   * - ss_cold_3v0
     - 9.840 / 9.885, -0.5 %
     - 116.8 / 116.3, +0.4 %
     - 0.4712 / 0.4334, +8.7 %
     - 20.25 / 20.26, -0.0 %
   * - ss_hot_3v0
     - 9.482 / 9.507, -0.3 %
     - 108.9 / 110.1, -1.1 %
     - 0.4272 / 0.4045, +5.6 %
     - 20.00 / 18.76, +6.6 %
   * - ff_cold_3v6
     - 11.377 / 11.377, -0.0 %
     - 156.4 / 152.9, +2.3 %
     - 0.6163 / 0.5831, +5.7 %
     - 17.25 / 16.26, +6.1 %
   * - ff_hot_3v6
     - 11.156 / 11.080, +0.7 %
     - 135.9 / 139.5, -2.6 %
     - 0.5395 / 0.5236, +3.0 %
     - 18.01 / 15.76, +14.2 %
   * - ff_hot_3v0
     - 9.315 / 9.327, -0.1 %
     - 115.4 / 116.3, -0.8 %
     - 0.4393 / 0.4151, +5.8 %
     - 19.00 / 17.51, +8.6 %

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
     - 0.2025 / 0.1826, +10.9 %
     - 30.50 / 33.51, -9.0 %
   * - ss_cold_3v0
     - 4.100 / 3.931, +4.3 %
     - 83.3 / 83.0, +0.4 %
     - 0.1831 / 0.1634, +12.0 %
     - 28.50 / 31.01, -8.1 %
   * - ss_hot_3v0
     - 4.060 / 3.875, +4.8 %
     - 83.4 / 82.6, +1.0 %
     - 0.1622 / 0.1431, +13.3 %
     - 29.01 / 32.51, -10.8 %
   * - ff_cold_3v6
     - 6.471 / 6.362, +1.7 %
     - 84.5 / 84.0, +0.5 %
     - 0.2565 / 0.2321, +10.5 %
     - 32.50 / 34.51, -5.8 %
   * - ff_hot_3v6
     - 6.396 / 6.259, +2.2 %
     - 84.6 / 83.9, +0.9 %
     - 0.2269 / 0.2031, +11.7 %
     - 32.00 / 35.01, -8.6 %
   * - ff_hot_3v0
     - 4.501 / 4.320, +4.2 %
     - 83.7 / 82.8, +1.1 %
     - 0.1777 / 0.1568, +13.3 %
     - 30.50 / 33.57, -9.1 %

The classic peak lies 10.5 % to 13.3 % above ngspice at every corner, close to the 15 % limit.
The stage-transfer model takes each diode transfer as complete within its half period.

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

A run of ``cacboost validate`` on two cores gave the errors of the model against ngspice
listed below. ``benches/tool_speed.py`` times the command (``doc/cacboost_sizing.rst``).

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
     - -0.6 %
     - -0.9 %
     - +7.1 %
     - pass
   * - pump02
     - 2
     - 1
     - 16
     - 20
     - +0.5 %
     - -1.4 %
     - +10.1 %
     - pass
   * - pump03
     - 3
     - 2
     - 4
     - 0
     - +0.7 %
     - -4.8 %
     - +4.2 %
     - pass
   * - pump04
     - 3
     - 4
     - 12
     - 40
     - -0.7 %
     - -0.9 %
     - +14.3 %
     - pass
   * - pump05
     - 4
     - 6
     - 2
     - 20
     - -0.6 %
     - -0.9 %
     - +7.4 %
     - pass
   * - pump06
     - 4
     - 1.5
     - 8
     - 5
     - +0.5 %
     - -1.9 %
     - +1.3 %
     - pass
   * - pump07
     - 5
     - 3
     - 1
     - 2
     - +1.6 %
     - -6.3 %
     - +5.4 %
     - pass
   * - pump08
     - 5
     - 2
     - 16
     - 30
     - -0.5 %
     - -0.2 %
     - +8.0 %
     - pass
   * - pump09
     - 2
     - 5
     - 6
     - 40
     - -0.9 %
     - -0.6 %
     - +8.5 %
     - pass
   * - pump10
     - 5
     - 8
     - 10
     - 0
     - -0.2 %
     - +2.9 %
     - +131.0 %
     - miss

Nine of ten pass. pump10 misses on the peak, 4.425 mA against 1.916 mA, and stands as
``cacboost:misses:pump10`` in ``signoff/pending``. Its clock puts the transitions exactly
50 ns apart. The model counts two in a window there, while in simulation each transfer
spreads over its half period, so a window holds about one transition's charge. Its charge
per transition is also about 16 % above the simulation, so a count of one would still
miss. The peak is high at every other pump too, by 1.3 % to 14.3 %, so the model's peak
errs on the safe side over this range.

6. Limits
=========

The model refuses a design point outside what it covers, and the tests hold each limit
with a case just inside and one just past it. The limits are listed below.

- The stage count is a whole number of at least 1. Capacitances, the frequency, the supply,
  the clock swing and the device sizes are positive, and the load, quiescent current,
  bottom-plate parasitic and edge are zero or positive.
- A given alpha lies above 0 and at most 1, and a given drop from 0 V to below the swing.
- An edge is shorter than half the clock period.
- A cross-coupled stage must still gain at the load, that is ``I / (2 f C')`` below
  ``alpha V_clk`` less the switch drop, and a classic chain's output must stay above VDD.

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

``python3 benches/model_speed.py`` times the six figures of ``cacboost model`` over 512
design points (N 2 to 5, C 1 pF to 8 pF, f 1 MHz to 16 MHz, loads 0 uA to 40 uA, both kinds),
each three times with no cached steady state. On the machine of this commit the median was
1.02 ms, the 95th percentile 3.28 ms and the slowest 5.49 ms a design point. The 396
evaluations that the model refused, as loads past what the pump delivers, are counted in
these times.
