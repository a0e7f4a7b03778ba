# cacboost

cacboost is a sizing tool for integrated Dickson charge pumps. It is proved on a regulated
9.0 V pump for a contactless tag on SKY130, which runs from a 3.0 V to 3.6 V rectified supply
and boosts from rest while drawing no more than 1.0 mA. This repository holds the tool, the
pump's schematics, its layout generators, its testbenches and its sign-off configuration.

## 1. Set-up

A fresh machine needs two commands, run from the repository's root.

| command | what it does |
|---|---|
| `make` | exports the schematic netlists with xschem and writes the GDS of each drawn cell into `build/` |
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

`cacboost model` predicts the steady state and the zero-load boost of one Dickson pump, for
the cross-coupled stage of `pump_stage` or a classic diode chain, from the device figures
that `python3 -m cacboost.device_fit` fits to the kit models at the lock corners. For the
block's three stages at the run clock, with the 9 MOhm divider:

```
cacboost model --stages 3 --cap 2.495p --freq 8meg --load 20u --vdd 3.3 --edge 5n --divider 9meg --boost-freq 2meg
```

It prints `vout_v`, `rout_ohm`, `iin_a`, `efficiency`, `peak_ma` and `t90_us`, or one JSON
object with `--json`. `doc/cacboost_model.rst` gives the relations, every option and the
comparison with ngspice.

## 3. Sign-off

The sign-off is `signoff run signoff/pump.toml`, run from the root after `make`. Only a run
whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed stands in `signoff/pending`, the list of open items, which `.ci/run` prints after
each run. `signoff/pump.limits.toml` and `signoff/pending` are locked copies of the
specification. The project may remove or narrow rows of the pending list, never add one
except a row whose reason starts with 'tool:'.

## 4. Continuous integration

`.ci/run` installs what it uses, runs `make`, `make check` and `signoff run
signoff/pump.toml`, fails when any of them fails, and prints the pending list. It passes on
a clean clone with an empty HOME.

## 5. Repository

The folders are listed below. Everything under `build/` is made by `make` and never
committed.

| path | content |
|---|---|
| `cacboost/` | the sizing tool, its device figures and its bench generator |
| `xschem/` | schematics, symbols and `xschemrc` |
| `layout/` | layout primitives and cell generators in klayout.db |
| `rules/` | own KLayout rule decks, where the kit's decks fall short, and their runner |
| `benches/` | characterisation, model comparison and model speed scripts run outside CI |
| `signoff/` | `pump.toml`, the locked `pump.limits.toml` and `pending` |
| `doc/` | cell datasheets, design review table and reports |
| `tests/` | pytest; `cases/` own inputs, `fixtures/` files from elsewhere, `faults/` planted patches |
