=================================================
cacboost size: least-area sizing of the pump
=================================================

1. Design
=========

``cacboost size`` chooses the pump that meets the specification at every corner with the
least area. It sets the stage count N, the stage capacitance, the stage switch widths, the
run clock f_run, the boost clock cap f_boost with the W/L of T1 to T4, the clock driver's
last inverters, the VDRV decoupling, the bleeders, the output capacitor and the boost
timer, and it checks the p-well taps of the drawn well-bias cell. It writes a sizing
report, a table of figures per corner and the parameter files that the schematics and
testbenches read.

The search runs over a fixed grid of N, NMOS width (PMOS twice as wide), f_run, output
capacitor and feedback divider. The stage count is the one that the well-bias cell's tap
string serves. For each width, f_run and output capacitor it finds by bisection the least
stage capacitance whose open-loop output clears the set point at every corner, with the
bleeders that each trial capacitance needs loading its stages, then tries that value times
each capacitance step with each divider. For each point it sets the least bleeder and the
narrowest driver that hold their constraints, and counts the area. The points are sorted by area and
evaluated in full at every corner in that order, and the first that meets every constraint
is the sizing. It is therefore the least-area point of the grid. The chosen and the
other arrangement are searched side by side where two cores are free. The search draws no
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
       supply current is the model's chain current, the run quiescent allowance and the
       driver charge twice a period. The chain current holds the bleeders and the tap
       string as loads on the stages where they sit (section 2.2) and the charge of the
       plate and bleeder parasitics on every rising phase.
     - ``cacboost.dickson``, plan 6, finding R21
   * - noload_supply_current
     - The same supply current at the clock that regulates zero load against the divider.
     - plan 6
   * - boost_peak_current
     - Largest 50 ns mean of the supply current pulses from ``cacboost.boost``, up to the set
       point, plus the boost quiescent allowance. Each transition's current spreads over its
       edge and its transfers' time constants, so a window holds parts of neighbouring
       transitions where they come close. The interleaved half pump's pulses fall a quarter
       period after the first's.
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
       every stage with its phase-plate and bleeder parasitics) from 10 % to 90 % within
       80 % of 3 ns, as the bench's 3 ns ramp does, by the step-input square-law relation.
     - plan 5.2
   * - driver charge
     - The last inverters' NMOS and PMOS width times the swing times the corner's fitted
       charge per um and volt of two chains tapered by 4 (``cacboost/device_figures.json``,
       ``doc/cacboost_model.rst`` section 3). At most 6 pC a transition.
     - finding R21
   * - VDRV decoupling
     - The charge of one transition (phase load and driver) over a 0.3 V droop. It sits
       under the MIM arrays and counts in the area only beyond them.
     - finding R18
   * - gate_off
     - With the clocks stopped from 9.4 V, VOUT decays through the divider across the output
       pair and the last stage's nodes through the bleeders (2 R C). Their gap on the last
       stage's gates stays within 5.0 V. Both resistors move alike with the corner, so the
       least bleeder scales as 1 / C.
     - finding R14
   * - pw2_tap_body, pw3_tap_body, pw2_tap_forward, pw3_tap_forward, tap_current
     - The body rating and the dip limit of each p-well tap at both ends of the boost, and
       the supply current of the tap string, as section 2.1 gives them.
     - finding R17, plan 1.2
   * - area
     - Stages as drawn in ``layout/pump_stage.py`` (one MIM unit a branch of whatever side
       it takes, with its margins, the switch channel, the outer ring), every stage a series
       pair; the output capacitor in units of at most 50 um; res_xhigh_po bleeders on every
       stage, tap string and divider at 0.35 um in segments of 100 um of their drawn length;
       driver chains; decoupling beyond the MIM arrays; the allowances of the well-bias cell
       and of the regulator, sequencer and bias; rings; routing.
     - finding R11

The oscillator follows plan section 5.3. Its clock is the saturation current of the PMOS
with its gate at VSS over twice C2 and the Schmitt window, so the clock scales with
k (VDD - V_T)^2 / (VDD C2) from corner to corner. It is slowest at ss_hot_3v0 and fastest
at ff_cold_3v6. f_run is given at the slowest corner and f_boost at the fastest, and both
stay from 1 MHz to 16 MHz at every corner, the range that ``cacboost validate`` covers.
f_boost is the fastest clock that keeps the peak bound and the boost overshoot. T1 and T4
give f_boost at the fastest corner, and T2 and T3 give the rest of f_run at the slowest.

2.1 P-well taps
---------------

The p-wells of stages 2 and 3 sit on taps of one res_xhigh_po_0p35 string in the well-bias
cell, as ``xschem/well_bias.py`` draws it in attempt 3. The string runs from OUT2, the
stage-2 output, through nine segments of 2.333 MOhm to a bottom that an NMOS pair switches
off with EN. PW3 sits three segments up and PW2 one, so PW3 lies at r3 OUT2 with r3 = 3/9
and PW2 at r2 OUT2 with r2 = 1/9. PW2 thus follows the stage-2 output rather than its own
stage input OUT1.

The ratios are fixed by the drawn string, so the sizing checks them and does not choose
them. Each tap must meet the two limits in the table below at every corner, at the start
of the boost and in regulation. V_in is the input of the tap's own stage, OUT1 for PW2 and
OUT2 for PW3.

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - Limit
     - Relation
     - Row
   * - body rating
     - V_in - r OUT2 <= 5.5 V, the V_BS rating of nfet_g5v0d10v5
     - pw2_tap_body, pw3_tap_body
   * - dip
     - r OUT2 <= V_in - dip, so that the p-well stays below the lowest n+ node of its stage
     - pw2_tap_forward, pw3_tap_forward

At the start of the boost OUT1 and OUT2 both sit at the precharge level, VDD less an NMOS
threshold with its body effect. In regulation OUT1 and OUT2 are taken at the lowest and at
the highest output that the sizing predicts at the corner, with the droop shared equally
by the stages, and each limit counts at the worse of the two. The window of a tap is the
range of ratios that meets both limits at every corner and both ends. The body rating sets
its least ratio and the dip its greatest.

A tap outside its window shows as a missed row with its worst corner and figure, and the
point is not rejected, because no design variable moves the drawn ratios. ``cacboost size``
then still exits 0 and writes its files, and the command line and the report mark the row
MISSED. A design whose stage count differs from the stages that the string serves, three
for two taps, is rejected, as the cell has no tap for it.

The dip is an estimate, not a model figure, because the model merges each stage output
with the node of the next stage and so has no node below a stage input. The specification
gives it per corner and per tap from section 4 of the envelope record
``doc/records/pump_core_envelope.rst``, the run ``python3 benches/pump_core_sequence.py
--step-check attempt3 --restore-temperature --jobs 4 --runs build/sim/sequence18b`` with
the well junctions of the drawn stage at the sizing. It takes the boost mode for the start of the boost and the
larger of the run and step modes for regulation.

While EN is high the string draws OUT2 / R from the stage-2 output, with R = 21 MOhm, the
whole string. Charge drawn at the stage-2 output costs 3 times over at the supply, as a
bleeder's does. This current counts in the supply current of the efficiency and no-load
rows, and it must stay within 3 uA, the plan's budget for the whole well-bias cell. The
string counts once in the area with the resistor model of the bleeders, and the well-bias
allowance of 6,000 um2 covers the rest of the cell. With EN low the string draws nothing
from the stage outputs, so it takes no part in the decay of the gate_off constraint.

The taps of the default sizing, from the ``make sizing`` run
(``python3 -m cacboost size --out build/sizing/``), are listed in the table below. The
forward figure is the p-well's position against the lowest node of its stage, where a
negative value is reverse bias.

.. list-table::
   :header-rows: 1
   :widths: 8 10 10 18 24 30

   * - Tap
     - V_in
     - Ratio
     - Window
     - Largest body
     - Largest forward
   * - PW2
     - OUT1
     - 1/9
     - empty, 0.001 to -0.071
     - 4.68 V, ff_cold_3v6, met
     - 0.391 V, ff_hot_3v0, missed
   * - PW3
     - OUT2
     - 3/9
     - 0.258 to 0.391
     - 4.94 V, ff_cold_3v6, met
     - -0.119 V, ss_hot_3v0, met

On the core at the sizing the stage-2 nodes fall 1.94 V to 2.44 V below the precharge
level at the start of the boost, and at ss_hot_3v0 the 2.20 V dip lies below VSS, so no
ratio keeps PW2 below them and its window is empty. The drawn 1/9 lies 0.391 V forward at
ff_hot_3v0 and the row is missed (``misses:pw2_tap_window``). On the core as first drawn,
2.48 pF pairs with the same switches, the dip was 1.82 V at ss_hot_3v0 and the window ran
up to 0.114, which is why the string has nine segments. PW3 lies inside its window at both
ends, nearest to the body rating in regulation at ff_cold_3v6. The string costs 1.52 uA
at the supply at ff_hot_3v6, where the low resistors at 125 C take it to 0.676 of its
value, and takes 2,474 um2.

2.2 What the drawn parts add
----------------------------

The sizing counts what the drawn parts carry beyond the kit models of the switches and
capacitors. The terms are listed in the table below with their source.

.. list-table::
   :header-rows: 1
   :widths: 24 50 26

   * - Term
     - Effect in the sizing
     - Source
   * - bleeder current
     - Each stage's two bleeder pairs draw (V_in + V_out - V_clk) / 2R from its top nodes,
       a load on that stage and every stage before it, costing k times over at the supply
       for stage k
     - ``cacboost.dickson.resistive_loads``
   * - tap string
     - OUT2 over the string's resistance, a load on stages 1 and 2, costing 3 times over
     - well-bias cell, attempt 3
   * - bleeder capacitance
     - Each bleeder half's area term of the kit model and the fringe of its two long edges,
       55 aF/um each in Magic's extraction; one half's worth on each plate of its stage
       capacitor, so it lowers alpha and adds to the phase load
     - ``cacboost.resistors.capacitance``
   * - plate parasitics
     - 18.4 aF/um2 of plate on the phase plate and 9.3 aF/um2 on the top node, from the
       extracted pump_stage at 48.49 um plates
     - ``cacboost.parts``
   * - resistor length
     - Every res_xhigh_po length comes from the kit's effective width, 0.2712 um at a
       drawn 0.35 um, and its heads, on the 0.01 um grid
     - ``cacboost.resistors.drawn_length``
   * - resistor corner
     - Each corner's bleeders, divider and tap string take the sheet of its passive section,
       2300 ohm/sq at the slow corners and 1700 ohm/sq at the fast, and the body's tc1 and
       tc2 at its temperature, which ngspice leaves out. The factor over nominal is 1.359 at
       ss_cold_3v0, 0.880 at ss_hot_3v0, 0.988 at ff_cold_3v6 and 0.676 at the hot fast
       corners.
     - ``device_figures.json`` resistor_scale, ``cacboost.resistors.temperature_factor``
   * - driver charge
     - The corner's fitted charge per um of last-inverter width and volt
     - ``cacboost.device_fit``

3. Specification
================

The embedded default is ``cacboost/specification.toml``. Its limits are the rows of
``signoff/pump.limits.toml`` and its corners the lock corners, which
``tests/test_specification.py`` holds. ``--spec FILE`` replaces it with a file of the same
sections, listed in the table below. Every field must be present. A missing, unknown,
mistyped or out-of-range field, a corner without device figures, a tap beyond the end of
its string, or a dip table that misses a corner or a tap, stops the command with a message
that names the field, and nothing is written.

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - Section
     - Content
   * - ``block``
     - set point, load, driver rail, edge, the interleaved choice, whether stage 1 is a
       series pair like the others, and the corners
   * - ``limits``
     - the specification rows
   * - ``margins``
     - the share each kind of model figure is held inside its limit, the set-point budget
       and the boost timer's share beyond the slowest boost
   * - ``allowances``
     - quiescent currents, comparator trips and delay, the R14, R18 and R21 limits, and the
       areas of the parts that ``cacboost`` does not size
   * - ``taps``
     - the tap string's resistance and segment count, the segments below each tap, the
       body rating, the well-bias current budget, and the dips of the stage nodes by corner
       in the tables ``taps.dip_start_v`` and ``taps.dip_run_v``
   * - ``oscillator``
     - C2, the Schmitt window as a share of VDD and the length of T1 to T4
   * - ``search``
     - the grid of N, NMOS width, PMOS ratio, capacitance steps, MIM units a stage branch,
       output capacitors, dividers and f_run, and the clock range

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

The ``make sizing`` run (``python3 -m cacboost size --out build/sizing/``) on the default
specification gives three stages of 3.574 pF a branch, one 59.63 um unit a layer, NMOS
8 um and PMOS 16 um, a 25 pF output capacitor, 9.82 MOhm bleeder halves and a 12 MOhm
divider, on 109,605 um2. f_run is 7 MHz at ss_hot_3v0 and f_boost 4.938 MHz at
ff_cold_3v6. The rows are listed in the table below.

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
     - 8.620 V
     - ss_hot_3v0
     - met
   * - vout_max
     - 9.4 V
     - 9.278 V
     - ff_cold_3v6
     - met
   * - vout_boost_max
     - 9.4 V
     - 9.321 V
     - ff_cold_3v6
     - met
   * - boost_peak_current
     - 1.0 mA
     - 0.775 mA
     - ff_cold_3v6
     - met
   * - boost_time
     - 500 us
     - 4.46 us
     - ss_hot_3v0
     - met
   * - noload_supply_current
     - 40 uA
     - 37.8 uA
     - ff_hot_3v0
     - met
   * - efficiency
     - 25 %
     - 31.4 %
     - ff_hot_3v6
     - met
   * - area
     - 120,000 um2
     - 109,605 um2
     - all
     - met
   * - ripple (stretch)
     - 100 mV
     - 136 mV
     - ff_cold_3v6
     - missed

The boost time and the boost timer t_boost are model figures. The model's time share
comes from the chain of the model datasheet (``doc/cacboost_model.rst`` section 4) and has
not been checked on the sized core, which boosts more slowly than the model at every lock
corner. At ss_cold_3v0 and ss_hot_3v0 the core reaches the set point after t_boost, so
t_boost is not yet beyond the slowest boost.

The no-load supply binds. At ff_hot_3v0 the low resistors at 125 C draw 1.48 times their
nominal current, and the clock that holds 9.0 V against the divider, the bleeders and the
tap string runs at 627 kHz, so the parasitic and driver charge of every transition add to
the 18 uA allowance. With the 9 MOhm divider no point of the grid kept this row within its
5 % margin (39.9 uA at the best), so the divider is a search variable, and 12 MOhm is the
least that holds it. The output capacitor is held by vout_min, since 20 pF gives 8.596 V
at tt. The boost clock is held by the boost overshoot. Above about 5 MHz at ff_cold_3v6 two
charge packets pass within the comparator delay and the overshoot grows from 0.221 V to
0.333 V, past 9.4 V, while the peak stays near 0.775 mA, one transition to a window. No
point of the interleaved arrangement meets every row: of its 720 points, 631 fail on
area.

The sized chain was run in ngspice with kit devices, its kit bleeders, the tap string and
lumped stand-ins for the extracted plate and bleeder-fringe capacitance
(``tests/test_sizing_ngspice.py``). The figures are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 44 28 28

   * - Check
     - ngspice
     - Sizing
   * - output at tt, 20 uA, at the sizing's 3.344 MHz
     - 9.035 V
     - 9.0 V
   * - supply current of the chain there
     - 115.2 uA
     - 120.5 uA
   * - boost peak of the chain at tt, 3.612 MHz
     - 0.619 mA
     - 0.669 mA
   * - no-load clock at tt, output at 0.85 and 1.15 times 310.8 kHz
     - 8.953 V and 9.442 V
     - 9.0 V at 310.8 kHz
   * - no-load clock at ff_hot_3v0, the same at 627.3 kHz
     - 8.963 V and 9.343 V
     - 9.0 V at 627.3 kHz
   * - efficiency at ff_hot_3v6, 20 uA, on a transistor driver
     - 32.0 % at 3.455 MHz
     - 31.4 % at 3.621 MHz

At both no-load corners the two runs bracket 9.0 V, so the clock that holds it lies within
15 % of the sizing's. The efficiency run counts the VDD pin and the driver rail with the
same quiescent allowance as the sizing.

``benches/tool_speed.py`` under ``taskset -c 2,3``, with a clean-clone CI on two other
cores, gave a median of 19.9 s for ``cacboost size`` over three runs and 27.2 s for
``cacboost validate`` with two workers, against budgets of 60 s and 10 minutes. The chosen
and the other arrangement are searched in two processes.

6. One design
=============

The drawn core and the sizing are one design. For each part the core follows the sizing,
or the sizing holds the constraint that made the drawn value necessary, as the table
below gives. ``tests/test_one_source.py`` reads every part that the sizing sets from the
exported netlists and compares it with ``build/sizing/pump_params.json``.

.. list-table::
   :header-rows: 1
   :widths: 20 34 46

   * - Part
     - Choice
     - Reason
   * - stage switches
     - the sizing keeps 8 um and 16 um
     - the tap dips were run at that width; at 4 um, which the grid first chose, the
       stage-2 nodes fell 3.00 V below the precharge in the boost at tt against 2.05 V at
       8 um (``doc/records/cacboost_drawn_core.rst``)
   * - stage capacitor
     - the core follows the sizing, ``xschem/pump_stage.py``
     - the stage cell draws one MIM unit a branch, so the sizing holds one unit and lets
       it grow past the 50 um of the arrays; the kit sets no largest MIM (capm.12 is N/A)
   * - stage 1
     - the sizing gains the constraint, a series pair like the others
     - one ``pump_stage`` cell serves every stage, with one layout, one signoff and one set
       of well junctions; the parallel stage 1 of the plan would save about 6,700 um2 of
       stage and 4,600 um2 of bleeders
   * - output capacitor
     - the core follows the sizing, ``xschem/output_cap.py``
     -
   * - bleeders
     - the core follows the sizing, ``xschem/pump_core.py``
     - bleeder_l is the drawn length of ``cacboost.resistors``
   * - tap string
     - the sizing checks the drawn string of the well-bias cell
     - the ratios belong to the cell's attempt 3
   * - divider, T1 to T4, C2, driver
     - the sizing sets them; none is drawn yet
     - the oscillator, divider and clock-driver work takes them from the sizing

The core's figures by the tool and by its testbenches stand side by side in the table
below. The tool's figures come from the ``make sizing`` run and those of the sequence
testbench from ``doc/records/pump_core_attempt3.rst``, the run
``python3 benches/pump_core_sequence.py --step-check attempt3 --restore-temperature
--jobs 4 --runs build/sim/sequence18b``, at a 2 MHz boost clock and an 8 MHz run clock
from ideal phases.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Tool
     - Testbench
   * - area of the block
     - 109,605 um2
     - not laid out
   * - area of one pump_stage
     - 10,067 um2
     - 10,048 um2 drawn
   * - efficiency at ff_hot_3v6, 20 uA
     - 31.4 %
     - 32.0 % (sized chain on a transistor driver)
   * - stage-3 gates in the off mode, largest
     - 4.998 V at ss_cold_3v0
     - 3.777 V at ff_cold_3v6
   * - t90, largest
     - 4.46 us at ss_hot_3v0, the boost alone at 2.69 MHz
     - 18.1 us at ss_cold_3v0 from EN, with a 9.1 us wells phase and a 2 MHz boost

The off-state model starts the decay at 9.4 V with the last stage's nodes at their
shared-droop level and leaves out the well-bias cell, so it holds the bleeders about
1.2 V more tightly than the testbench does.

7. Limits of the models
=======================

The steady state, the supply current, the boost peak and t90 come from the model that
``doc/cacboost_model.rst`` compares with ngspice, and ``cacboost validate`` compares it on
ten generated pumps. The oscillator, the clock driver, the VDRV decoupling, the off-state
decay and the area are hand models in ``cacboost.parts``. Each has a hand calculation or a
second integration at one point in ``tests/test_parts.py``, and the stage area lies within
5 % of the drawn ``pump_stage``. The driver charge per um is fitted to ngspice runs of kit
inverter chains, and ``tests/test_driver_charge.py`` holds it to a chain of the sized last
inverter and to a hand calculation. The plate parasitics are those of the extracted stage
at 48.49 um plates, taken per um2 of plate, and the bleeder fringe is Magic's edge term;
both enter the ngspice runs of section 5 as lumped capacitors, not as an extraction of the
core. The tap figures of section 2.1 rest on the dips of the envelope run, which depend on
the stage capacitance and switches that the sizing chooses, while the sizing takes them as
fixed. The resistor corners carry the kit's tc1 and tc2, which ngspice leaves out, so a
plain run at a hot or cold corner differs from the sizing there; the temperature variant
of the core benches (``benches/pumpbench/temperature.py``) restores them. The wells phase
of the sequence is not modelled, so t90 and the peak hold the boost alone.
