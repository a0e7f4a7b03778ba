# cacboost

cacboost is a sizing tool for integrated Dickson charge pumps. It is proved on a regulated
9.0 V pump for a contactless tag on SKY130, which runs from a 3.0 V to 3.6 V rectified supply
and boosts from rest while drawing no more than 1.0 mA. This repository holds the tool, the
pump's schematics, its layout generators, its testbenches and its sign-off configuration.

## 1. Set-up

A fresh machine needs two commands, run from the repository's root.

| command | what it does |
|---|---|
| `make` | sizes the pump with `cacboost size`, writes the stage, output capacitor and core schematics from that sizing, exports the schematic netlists with xschem, writes the GDS of each drawn cell and the well junctions of the drawn stage, all into `build/` but the schematics |
| `make check` | installs the Python package with its test extras, extracts each drawn cell with `signoff extract` for the project's own benches, then runs the tests with pytest |

The tools below must be on PATH. `make` and the tests stop with an error naming any that is
missing.

| tool | use |
|---|---|
| xschem | schematic capture and netlist export |
| ngspice | simulation of benches and tests, one thread a run |
| KLayout (klayout.db in Python) | layout generators and the kit's DRC deck |
| Magic, Netgen | extraction, DRC and LVS, as called by `signoff` |
| `signoff` | the project's sign-off command |
| SKY130 process kit | `$PDK_ROOT/sky130A` (default `/opt/pdk`) |

The Python packages are numpy, scipy, pandas and pytest, all installed from PyPI by
`make check`. Every package named in the statement of work is served, so none is replaced.

## 2. Sizing tool

`cacboost size` sizes the pump. On the embedded specification of this block it chooses the
stage count, the stage capacitance, the switch and driver sizes, the run and boost clocks
with the oscillator's W/L, the bleeders and the output capacitor, with the least area that
meets every row at the lock corners. `make` runs it.

```
cacboost size [--spec FILE] [--out build/sizing]
```

It writes `report.rst`, `corners.csv`, `pump_params.spice` and `pump_params.json` into
`build/sizing/`. A specification file replaces the default, and a missing or malformed
field stops it with a message naming the field, before anything is written.
`doc/cacboost_sizing.rst` gives the constraints, the file format and the result.

The other commands are listed in the table below.

| command | what it does |
|---|---|
| `cacboost validate [--corner NAME] [--jobs N] [--only NAME]` | runs ten generated pumps, and four extra ones with heavy loads, in ngspice at a corner (tt by default) and sets the model's output, supply current and boost peak beside them; a pump passes with all three within 15 %, and the command exits 1 when fewer than 8 of the ten pass |
| `cacboost model --stages --cap --freq --load --vdd` | prints the output, output resistance, supply current, efficiency, boost peak and t90 of one pump, or one JSON object with `--json` |

`doc/cacboost_model.rst` gives the model's relations, its options and its comparison with
ngspice. The model takes its device figures from `python3 -m cacboost.device_fit`, which
fits them to the kit models at the lock corners.

## 3. Pump core testbench

`benches/pump_core_sequence.py` runs the pump core from power-up through the wells phase,
boost, run, a load step and off at the six lock corners, with each of the three attempts of
the `well_bias` cell and three earlier well options, and writes one record for each under
`doc/records/`. Each corner is one generated ngspice deck of `benches/pumpbench/sequence.py`,
run on one thread, two at a time by default. Every deck holds the well junctions that
`make junctions` reads from the drawn stage (`benches/pumpbench/junctions.py`). With
`--bleeders` it reruns the fixed ties with other bleeder values for the off state. With
`--restore-temperature` the hot and cold corners also run on copies of the netlists whose
res_xhigh_po bodies are scaled to the kit's temperature coefficients, which ngspice does not
apply to them (`benches/pumpbench/temperature.py`). The safe-operating figure of every run
comes from `cacboost.soa`, which reads the devices from the exported schematic netlists.
`doc/pump_core.rst` gives the core, the well-bias cell, the testbench and the results. The
tests import `pumpbench` and run the sequence at three corners in CI.

```
python3 benches/pump_core_sequence.py [--corners NAME ...] [--wells OPTION ...] [--jobs N]
                                      [--step-check ATTEMPT]
python3 benches/pump_core_sequence.py --bleeders OHM ... [--corners NAME ...]
                                      [--restore-temperature]
```

`benches/sized_chain.py` runs the default sizing's chain with its kit bleeders, a
res_xhigh_po_0p35 across each half of every stage's capacitor pair, in ngspice. It gives the
output at 0.85, 1 and 1.15 times the sizing's no-load clock at the lock corners, searches the
clock that holds the set point at zero load, and searches the clock that holds it at 20 uA
on a transistor driver, where it prints the efficiency and the supply current by part beside
the sizing's. The driver is two tapered chains of g5v0d10v5 inverters on a VDRV source,
generated by `benches/pumpbench/driven.py`. `tests/test_sizing_ngspice.py` runs the same
benches in CI at fewer points.

```
python3 benches/sized_chain.py corners [--corner NAME ...] [--jobs N]
python3 benches/sized_chain.py noload|efficiency [--corner NAME ...]
```

## 4. Sign-off

The sign-off is `signoff run signoff/pump.toml`, run from the root after `make`. Only a run
whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed stands in `signoff/pending`, the list of open items, which `.ci/run` prints after
each run. `signoff/pump.limits.toml` and `signoff/pending` are locked copies of the
specification. The project may remove or narrow rows of the pending list, never add one
except a row whose reason starts with 'tool:'.

## 5. Continuous integration

`.ci/run` installs what it uses, runs `make`, `make check` and `signoff run
signoff/pump.toml`, fails when any of them fails, and prints the pending list. It passes on
a clean clone with an empty HOME.

## 6. Repository

The folders are listed below. Everything under `build/` is made by `make` and never
committed.

| path | content |
|---|---|
| `cacboost/` | the sizing tool, its device figures and its bench generator |
| `xschem/` | schematics, symbols, `xschemrc` and the generators that write the stage, output capacitor, core and well-bias schematics |
| `layout/` | layout primitives and cell generators in klayout.db |
| `rules/` | own KLayout rule decks, where the kit's decks fall short, and their runner |
| `benches/` | `pumpbench`, the pump core testbench generators that the tests import, and the sequence runs, characterisation, model comparison and tool speed scripts, run outside CI |
| `signoff/` | `pump.toml`, the locked `pump.limits.toml` and `pending` |
| `doc/` | cell datasheets, design review table and reports; `records/` holds the records that the bench scripts write |
| `tests/` | pytest; `cases/` own inputs, `fixtures/` files from elsewhere, `faults/` planted patches |
