=================================================
cacboost size: least-area sizing of the pump
=================================================

1. Design
=========

``cacboost size`` chooses the pump that meets the specification at every corner with the
least area. It sets the stage count N, the stage capacitance, the stage switch widths, the
run clock f_run, the boost clock cap f_boost with the W/L of T1 to T4, the clock driver's
last inverters, the VDRV decoupling, the bleeders, the output capacitor and the boost
timer. It writes a sizing report, a table of figures per corner and the parameter files
that the schematics and testbenches read.

The search runs over a fixed grid of N, NMOS width (PMOS twice as wide), f_run and output
capacitor. For each N, width and f_run it finds by bisection the least stage capacitance
whose open-loop output clears the set point at every corner, then tries that value times
each capacitance step. For each point it sets the least bleeder and the narrowest driver
that hold their constraints, and counts the area. The points are sorted by area and
evaluated in full at every corner in that order, and the first that meets every constraint
is the sizing. It is therefore the least-area point of the grid. The search draws no
random number, so the same specification gives the same sizing
(``tests/test_optimise.py::test_sizing_is_repeatable``).

The interleaved arrangement of plan section 5.1, two half pumps on phase pairs 90 degrees
apart, is sized in the same way and reported beside the chosen one. Each half has half the
capacitance, switch width, load and output capacitor of the whole, so its steady state is
the same, while its charge packets come twice as often at half the size.

2. Constraints
==============

Each constraint is evaluated at every corner, and the worst corner counts. A model figure
is held inside its limit by the share that the model may be off, which the specification
gives per kind of figure. The constraints are listed in the table below, with the relation
that gives each figure.

.. list-table::
   :header-rows: 1
   :widths: 20 50 30

   * - Constraint
     - Figure
     - Source
   * - headroom
     - Open-loop output at 20 uA and the run clock of the corner, above the set point plus
       the set-point budget and half the ripple, with the output share.
     - ``cacboost.dickson``, plan 5.1
   * - vout_min, vout_max
     - The set point less (plus) the set-point budget, half the ripple I / (2 f C_out) at the
       clock that regulates 20 uA, and the undershoot (lower trip plus I / C_out over the
       comparator delay and half a run period) or the upper trip.
     - plan 6
   * - efficiency
     - Set point times 20 uA over VDD times the supply current at the regulated clock. The
       supply current is the model's chain current, the run quiescent allowance, the
       bleeder currents and the driver charge twice a period.
     - ``cacboost.dickson``, plan 6, finding R21
   * - noload_supply_current
     - The same supply current at the clock that regulates zero load against the divider.
     - plan 6
   * - boost_peak_current
     - Largest 50 ns window of the transition charges from ``cacboost.boost``, up to the set
       point, plus the boost quiescent allowance. A transition counts in a window that its
       current reaches, so the count is taken over 50 ns plus one pulse (the edge and three
       transfer time constants).
     - ``cacboost.boost``, finding R8
   * - boost_time
     - Time to 90 % of the set point in the same boost.
     - ``cacboost.boost``
   * - vout_boost_max
     - The set point, the set-point budget, the upper trip and the output step of every
       transition that falls within the comparator delay after the set point is crossed.
     - plan 6
   * - edges
     - The last inverter of each phase chain moves the phase load (one stage capacitor of
       every stage) from 10 % to 90 % within 80 % of 3 ns, as the bench's 3 ns ramp does, by
       the step-input square-law relation.
     - plan 5.2
   * - driver charge
     - Node capacitance of a chain tapered by 4, charged once a transition at the swing,
       with a crowbar share of a fifth. At most 6 pC a transition.
     - finding R21
   * - VDRV decoupling
     - The charge of one transition (phase load and driver) over a 0.3 V droop. It sits
       under the MIM arrays and counts in the area only beyond them.
     - finding R18
   * - gate_off
     - With the clocks stopped from 9.4 V, VOUT decays through the divider across the output
       pair and the last stage's nodes through the bleeders (2 R C). Their gap on the last
       stage's gates stays within 5.0 V.
     - finding R14
   * - area
     - Stages as drawn in ``layout/pump_stage.py`` (MIM units of at most 50 um a side with
       their margins, the switch channel, the outer ring), with stage 1's layers in
       parallel; the output capacitor; res_xhigh_po bleeders and divider at 0.35 um in
       segments of 100 um; driver chains; decoupling beyond the MIM arrays; the allowances
       of the well-bias cell and of the regulator, sequencer and bias; rings; routing.
     - finding R11

The oscillator follows plan section 5.3. Its clock is the saturation current of the PMOS
with its gate at VSS over twice C2 and the Schmitt window, so the clock scales with
k (VDD - V_T)^2 / (VDD C2) from corner to corner. It is slowest at ss_hot_3v0 and fastest
at ff_cold_3v6. f_run is given at the slowest corner and f_boost at the fastest, and both
stay from 1 MHz to 16 MHz at every corner, the range that ``cacboost validate`` covers.
f_boost is the fastest clock that keeps the peak bound and the boost overshoot. T1 and T4
give f_boost at the fastest corner, and T2 and T3 give the rest of f_run at the slowest.

3. Specification
================

The embedded default is ``cacboost/specification.toml``. Its limits are the rows of
``signoff/pump.limits.toml`` and its corners the lock corners, which
``tests/test_specification.py`` holds. ``--spec FILE`` replaces it with a file of the same
sections, listed in the table below. Every field must be present. A missing, unknown,
mistyped or out-of-range field, or a corner without device figures, stops the command with
a message that names the field, and nothing is written.

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - Section
     - Content
   * - ``block``
     - set point, load, driver rail, edge, divider, the interleaved choice and the corners
   * - ``limits``
     - the specification rows
   * - ``margins``
     - the share each kind of model figure is held inside its limit, the set-point budget
       and the boost timer's share beyond the slowest boost
   * - ``allowances``
     - quiescent currents, comparator trips and delay, the R14, R18 and R21 limits, and the
       areas of the parts that ``cacboost`` does not size
   * - ``oscillator``
     - C2, the Schmitt window as a share of VDD and the length of T1 to T4
   * - ``search``
     - the grid of N, NMOS width, PMOS ratio, capacitance steps, output capacitors and
       f_run, and the clock range

4. Command and outputs
======================

``cacboost size [--spec FILE] [--out FOLDER]`` writes four files into ``build/sizing/``,
listed in the table below. ``make`` runs it. It exits 0 when written, 2 on a bad
specification and 1 when no point of the grid meets it, which it reports with the count of
points rejected by each constraint.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - File
     - Content
   * - ``report.rst``
     - the parameters, why the next smaller value of each search variable fails, every row
       with its worst corner, bound and margin, the figures per corner, the area by part and
       the other arrangement
   * - ``corners.csv``
     - the figures per corner, written with pandas
   * - ``pump_params.spice``
     - one ``.param`` line a parameter, in SI units with sizes in um
   * - ``pump_params.json``
     - the same parameters with their units, the rows and the area by part

5. Results
==========

``cacboost size`` on the default specification gives three stages of 2.497 pF a branch,
NMOS 4 um and PMOS 8 um, a 25 pF output capacitor and 10.54 MOhm bleeder halves, on
91,066 um2. f_run is 8 MHz at ss_hot_3v0 and f_boost 8.01 MHz at ff_cold_3v6. The rows
are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 26 18 18 20 18

   * - Row
     - Limit
     - Predicted
     - Corner
     - State
   * - vout_min
     - 8.6 V
     - 8.636 V
     - ss_hot_3v0
     - met
   * - vout_max
     - 9.4 V
     - 9.264 V
     - ff_cold_3v6
     - met
   * - vout_boost_max
     - 9.4 V
     - 9.395 V
     - ff_cold_3v6
     - met
   * - boost_peak_current
     - 1.0 mA
     - 0.535 mA
     - ff_cold_3v6
     - met
   * - boost_time
     - 500 us
     - 3.44 us
     - ss_hot_3v0
     - met
   * - noload_supply_current
     - 40 uA
     - 25.6 uA
     - ff_hot_3v0
     - met
   * - efficiency
     - 25 %
     - 43.7 %
     - ff_hot_3v6
     - met
   * - area
     - 120,000 um2
     - 91,066 um2
     - all
     - met
   * - ripple (stretch)
     - 100 mV
     - 108.8 mV
     - ff_cold_3v6
     - missed

Three constraints bind. The output capacitor is held by vout_min at ss_hot_3v0, since
20 pF gives 8.588 V there. The bleeders are held by the 5.0 V gate limit of finding R14,
and the stage capacitance sits at 1.3 times the least for the headroom, where the smaller
bleeders that a larger capacitance allows save more area than the capacitors cost. The
boost clock is held by the peak. Up to 8.01 MHz a window with its pulse holds one
transition and the peak stays near half its limit, and above it a window holds two, which
takes the peak past its bound. The boost overshoot sits 4.6 mV inside 9.4 V at that clock. The interleaved arrangement meets every row
on 108,999 um2 with 95.6 mV of ripple. It is not chosen, as it takes more area.

The sized chain was run in ngspice at tt with kit devices and the block's clock
(``tests/test_sizing_ngspice.py``). At 20 uA on the clock that the sizing gives for 9.0 V
it settled at 9.10 V, and its supply current lay 0.7 % from the model's. In a zero-load
boost at the boost clock of tt its peak was 0.423 mA against the sizing's 0.449 mA for the
chain alone, 6.1 % above the simulation.

``benches/tool_speed.py`` under ``taskset -c 0,1`` gave a median of 9.8 s for
``cacboost size`` over three runs and 18.2 s for ``cacboost validate`` with two workers,
against budgets of 60 s and 10 minutes.

6. Limits of the models
=======================

The steady state, the supply current, the boost peak and t90 come from the model that
``doc/cacboost_model.rst`` compares with ngspice, and ``cacboost validate`` compares it on
ten generated pumps. The oscillator, the clock driver, the VDRV decoupling, the off-state
decay and the area are hand models in ``cacboost.parts``. Each has a hand calculation or a
second integration at one point in ``tests/test_parts.py``, and the stage area lies within
5 % of the drawn ``pump_stage``. No simulation of the block has checked them yet. The
driver charge of 0.85 pC a transition lies well under the plan's budget of about 4 pC, so
the efficiency lies above the plan's estimate by the same token. The wells phase of the
sequence is not modelled, so t90 and the peak hold the boost alone.
