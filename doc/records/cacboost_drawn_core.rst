Sizing of the drawn core, attempts
==================================

The sizing was made to count what the drawn core carries (bleeder current and
capacitance, plate parasitics, the tap string, the corner resistors and the fitted driver
charge), and the core was then generated from it. Three choices of the search came out of
runs on the way. Each is listed below with the run that decided it.

1. Stage capacitor in one unit
------------------------------

The ``pump_stage`` cell draws one MIM unit a branch. With the drawn parts counted, the
least stage capacitance with the headroom at 4 um and 8 MHz was 2.438 pF, and the search
variant that held a branch to one unit of at most 50 um, which gives at most 2.515 pF in
series, found no design: of 5 points, 3 failed on the open-loop output and 2 on the lowest
output. That variant was a change to ``cacboost/optimise.py`` during this work and is not
kept. The kit sets no largest MIM (capm.12 is N/A in the periphery rules), so the search
now holds one unit a branch and lets it grow past 50 um (``stage_units = 1``).

2. Feedback divider
-------------------

With each corner's resistor sheet and body temperature terms, the bleeders, the divider and
the tap string draw 1.48 times their nominal current at ff_hot_3v0, and the no-load supply
there rose to 39.9 uA at the best point with the 9 MOhm divider, past the 38.1 uA bound
that the 5 % model share leaves. The run

``sed 's/^divider_mohm .*/divider_mohm        = [9.0]/' cacboost/specification.toml > /tmp/spec9.toml``
and ``python3 -m cacboost size --spec /tmp/spec9.toml --out /tmp/size9``

finds no design of 240 (156 rejected on area, 55 on the lowest output, 18 on the no-load
supply and 11 on the open-loop output). The divider is therefore a search variable of 9,
12 and 15 MOhm, and 12 MOhm is chosen.

3. Switch width
---------------

The grid of 4 um to 16 um switches chose 4 um, with 2.944 pF pairs of one 54.11 um unit,
11.92 MOhm bleeders and the 12 MOhm divider on 107,540 um2 (the same run with
``nmos_width_um = [4.0, 6.0, 8.0, 12.0, 16.0]``). The core records rerun on that core
(commit "Core records rerun on the core sized at 4 um switches") gave the stage-2 nodes a
dip of 3.00 V below the precharge in the boost at tt, against 2.05 V on the 8 um core of
the committed records and 1.55 V on the core as first drawn, and PMOS body margins in the
boost down to -1.46 V with the fixed ties. The tap dips of the specification were run at
8 um, so the search keeps to 8 um. The sizing is then 3.574 pF pairs of one 59.63 um unit,
9.82 MOhm bleeders and the 12 MOhm divider on 109,605 um2.

Even at 8 um the larger stage capacitance moves the dips past the window of the PW2 tap at
the start of the boost (``misses:pw2_tap_window``). No fourth run was made.
