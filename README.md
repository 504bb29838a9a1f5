# gazlet

gazlet is a Python package that draws SKY130 analog blocks from its own parameterised layout primitives. Each primitive is a Python function that draws a klayout.db cell and, from the same parameters but separate code, writes the matching SPICE subcircuit. Product chips take the signed-off cells from this library instead of redrawing them for every tapeout.

The first release holds the primitives, a charge readout channel for capacitive sensors and the ping-pong auto-zeroed OTA of its baseline restorer. This version draws every primitive of the first release: the MOS finger array for nfet_01v8 and pfet_01v8, the interdigitated current mirror, the common-centroid ABBA differential pair, the charge-injection-cancelled switch, the p-tap and n-well guard rings, the unit MiM capacitor array with its dummy ring, the segmented res_xhigh_po resistor and the deep n-well island. `doc/primitives.rst` describes them. The readout channel is drawn from these primitives and signed off after extraction, and its schematic is held to the same rows. The auto-zeroed OTA exists at schematic level, drawn in xschem and held to its specification at three corners before any layout. `doc/channel.rst` and `doc/azota.rst` are their user guides.

## What you need

| tool | used for |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction and the benches at three corners |
| Python 3.11 with pip | the package, its tests and the layout generators |
| ngspice 45, Magic, netgen, KLayout | run by `signoff` and by the project's own checks |
| xschem 3.4 | netlists the channel and OTA schematics and their benches during the build |
| the sky130A kit under `$PDK_ROOT` | device models and rule decks |
| `patch` | plants each deliberate test bug in a copy of the project, for `signoff` and the tests |
| matplotlib, from `pip install -e '.[doc]'` | only to redraw the figures of the user guides with `doc/scripts/`; the build and the tests do not need it |

`signoff` is a tool the project needs but does not hold. Its last line gives the verdict, and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

A pass does not cover every way in which a drawing can be wrong. `doc/misses.rst` lists each known way in which a wrong drawing still passes the sign-off, with the test that stands in for the missing gate. Read it beside `signoff/pending` before you take a cell into a chip.

## Build and sign off

On a fresh machine these two commands do all the set-up and run everything:

```sh
make        # install what is missing, build every layout and netlist, run signoff on each configuration
make test   # run the tests
```

`make checks` builds and then runs the own checks of the readout channel (gain, ENC, start-up, BLR loop gain and baseline extrapolation, and the guard ring and deep n-well around its input device in the layout) and of the OTA (the kT/C source of its hold capacitor), which simulate the built netlists with the kit's models. `make layouts` installs what is missing and then builds. `make cells` only builds, with no install, and is the build that `signoff` runs in the copy where it plants a fault. Both write the GDS of every grid cell and of the readout channel to `build/gds/`, its schematic to `build/spice/` and the bench decks to `build/bench/`. `make signoff` builds, then runs `signoff run` on each configuration in `signoff/`. Each run leaves its report in `build/signoff/NAME/report.json`.

## Configurations

| configuration | what it signs off |
|---|---|
| `signoff/primitives.toml` | every primitive grid cell: DRC, LVS, extraction and one bench per primitive kind |
| `signoff/azota.toml` | the auto-zeroed OTA at schematic level: its benches at three corners and the offset row's 40 samples at each; the layout is not drawn yet |
| `signoff/channel.toml` | the readout channel's layout: DRC, LVS, extraction with resistance and capacitance, its benches on the extracted netlist at three corners with the offset row's 40 samples at each, and its three faults. With `-D view=-schematic` it holds the schematic to the same rows and benches, and CI makes both runs |

Each configuration includes its locked limits file, `signoff/NAME.limits.toml`, which is a copy of the project's specification and is never edited here. The channel's configuration takes its benches from `signoff/channel/benches.toml`, and its library and faults from `signoff/channel/layout.toml`, or from `signoff/channel/layout-schematic.toml` in the schematic run. `signoff/pending` lists every row, cell and fault that is not met or not built yet, with its reason. CI prints it at the end of every run.

## Repository layout

| path | holds |
|---|---|
| `gazlet/tech.py` | layer numbers and the rule values the generators need |
| `gazlet/layout/` | rectangles on the 5 nm grid, contact and via stacks, pins |
| `gazlet/primitives/` | one module per primitive and the parameter checks |
| `gazlet/grid.py` | the signed-off grid of primitive cells |
| `gazlet/benches/` | bench decks written for the grid, the kit's model lines for the project's own ngspice runs, and the 4kT/R noise sources of res_xhigh_po bodies |
| `gazlet/build.py` | writes every layout, schematic and bench deck |
| `gazlet/schematics.py` | netlists the xschem schematics and benches and puts in the sizes of the parameter file |
| `gazlet/blocks/channel.toml`, `gazlet/blocks/azota.toml` | every size of the readout channel and of the OTA, for their schematics and layouts |
| `gazlet/blocks/channel.py`, `gazlet/blocks/rows.py` | the readout channel's layout generator, and the rows of tiles and routing channel it places them in |
| `gazlet/sizing/` | gm/ID tables of nfet_01v8 and pfet_01v8, input-device sizing and the ENC hand formula |
| `xschem/` | the schematic cells and bench schematics of the channel and the OTA |
| `gazlet/checks/` | the cut census, the channel's own checks (gain, ENC, start-up, BLR loop gain, baseline extrapolation) and the OTA's kT/C check, run by `make checks` |
| `signoff/` | configurations, locked limits and the pending list |
| `tests/cases/` | pytest modules and the inputs that the project writes for them |
| `tests/fixtures/` | files that the tests take from elsewhere |
| `tests/faults/` | deliberate test bug patches, which `signoff` applies to a copy of the project for each `[[fault]]` entry |
| `studies/review/` | behavioural studies of the plan's review cases |
| `studies/contacts/` | where the series resistance of a one-finger array comes from |
| `studies/switch/` | the switch's held step with and without its dummies |
| `studies/misses/` | the bench figures of the known misses |
| `doc/` | user guides, the design review table and the list of known misses |
| `doc/scripts/` | scripts that draw the figures of the user guides, each named in its figure |

## Tests

`make test` runs pytest, which collects every test from `tests/cases/`. It leaves out the tests marked `real`, which run an own check on the built channel, because CI's check stage and `make checks` run the same checks. `python3 -m pytest -m real` runs them alone. A test case and any input that the project writes for it live there. A file taken from elsewhere goes under `tests/fixtures/`, and a deliberate test bug goes under `tests/faults/` as a patch whose first lines say so. Neither folder exists until its first file does.

## CI

`.ci/run` installs the Python dependencies, builds, runs `make test`, runs the own checks, runs `signoff run` on every configuration, and prints `signoff/pending` and then `doc/misses.rst`. A check that misses its bound passes CI only while `signoff/pending` lists it. It fails when any step or any `signoff run` fails. Run it on a fresh clone with an empty home folder:

```sh
clone=$(mktemp -d) && git clone . "$clone" && cd "$clone" && HOME=$(mktemp -d) bash .ci/run
```
