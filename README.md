# Bhiko

Bhiko is a Python library of layout primitives for IHP SG13G2 at 1.2 V, aimed at
ECG and EEG front ends. It draws its own devices with klayout.db and builds
matched pairs, mirrors, capacitor arrays, resistor strings and guard rings on
them.

The first block laid out whole is the right-leg-drive (RLD) integrator. It
senses the averaged electrode common mode on VCM, integrates its difference
from VREF with a two-stage OTA, Rin, Cint and a lead zero, and drives the body
through a 150 kOhm safety resistor on RLD, so the patient closes the loop. It
takes under 1.3 uA from 1.08 to 1.32 V and holds a loop gain above 100 at
50 Hz with 45 degrees of phase margin on 200 pF of body. Its datasheet,
doc/datasheet.rst, gives the pins, every row of the specification after
extraction, the corner crossings, the mismatch spread and the loop's plots.
The lead-off current sources and the shield driver come next.

## Set-up

The project needs the tools below. The project's machines come with every
one of them, so a clone there needs only `make`. A fresh machine must install
them first, from where the last column says. Debian's packages of some of
them are older than the ones we run, and the project has not been run on
those.

| tool | on the project's machines | on a fresh machine |
|---|---|---|
| Python 3.11 with the klayout module | python3 3.11.7, klayout 0.30.12 | Python 3.11 from python.org or pyenv, then `python3 -m pip install klayout` |
| GNU make | 4.4.1 | `apt-get install make`, which `.ci/run` does where make is missing |
| ngspice | 45 | ngspice's own release (Debian 13 has 44.2) |
| xschem | 3.4.7 | xschem's own release (Debian 13 has 3.4.4) |
| Magic | 8.3.629 | Magic's own release (Debian 13 has none) |
| Netgen | 1.5.321 | Netgen's own release (Debian 13's netgen-lvs is 1.5.133, and its package named netgen is another program) |
| KLayout | 0.30.8 | `apt-get install klayout` on Debian 13 |
| IHP SG13G2 kit | ihp-sg13g2 under `PDK_ROOT` (/opt/pdk), a copy whose change log ends at an unreleased entry of 2024-10-14 | IHP's open kit (IHP-Open-PDK), with `PDK_ROOT` set to the folder that holds ihp-sg13g2 |
| signoff | on PATH (/usr/local/bin/signoff) | comes with the project's machines only |
| lcapy, sympy, matplotlib, pytest | installed by `make` | installed by `make` |

The first `make` creates a virtual environment in .venv that sees the
system Python's klayout and numpy, and installs the package there with
lcapy, sympy, matplotlib and pytest from PyPI. pip prints its progress, and
the step takes a minute or two on a fresh machine. The commands also run
with an empty HOME, as CI runs them.

Build every device and primitive cell's layout and netlist into build/gds and build/spice,
lay out the integrator's OTA and the integrator itself into build/gds/rld_ota.gds and
build/gds/rld_integrator.gds, and netlist the xschem schematics and benches into
build/spice and build/benches (the main job):

    make

Run the tests:

    make test

Time five builds of the RLD integrator from source, each into an empty
folder, and compare how long bhiko and the kit's own PCells take to draw the
integrator's devices alone, without wiring:

    make bench

At commit 92e9cc6 the median of five builds was 1.66 s (the five took 1.58
to 2.41 s), and the kit's PCells took 0.94 times as long as bhiko to draw the
664 devices. That was one run, so the ratio's spread is not known.

Run the guard check on the guarded test cells and on the integrator, which
builds the cells first:

    make check-guard

Regenerate the RLD integrator's sizing table and the sizing study's tables
(both are committed, and a test fails if they are out of date):

    make sizing

Run the OTA's ota bench at every corner with its hand calculation, and
regenerate the committed tables of the OTA document:

    make ota

Redraw the OTA's committed floorplan picture, doc/rld_ota_layout.png:

    make pictures

Compare the lcapy model of the RLD loop with the loop bench's probe at tt
(a test holds the same comparison):

    .venv/bin/python -m bhiko.loop_check tt

Regenerate the datasheet's table of rows and its plots from the values of a
signoff run, naming that run in the table. The residual plot reads the
sweep of the VCM source's resistance that `make cmrr-sweep` runs first:

    make cmrr-sweep
    make datasheet RUN_NAME="signoff run at commit abc1234"

Run the extracted block and its OTA at the corner crossings (about 40
minutes on six cores), and the loop bench over 200 mismatch samples at tt and
at the least-margin crossing (about an hour). Both run outside CI, compare
themselves with the signoff run in `VALUES`, and write their committed tables
into doc/:

    make crossings VALUES=build/signoff/rld_integrator/spec/values.csv
    make mismatch VALUES=build/signoff/rld_integrator/spec/values.csv


## Sign-off

    signoff run signoff/rld_integrator.toml

It needs the cells and netlists of `make`. It judges the block at six corners, and the whole
run at commit c5380a0 took 60 minutes with `-j 4`, so start it in the background. The
datasheet's figures come from that run, which ended on `SIGNOFF PASS`. The last line it prints is the verdict:

| last line | meaning | exit |
|---|---|---|
| `SIGNOFF PASS` | every check passed, and the design is signed off | 0 |
| `SIGNOFF OPEN` | everything that failed is on the pending list in signoff/pending, which also holds every part of the plan not built yet | 0 |
| `SIGNOFF FAIL` | a check failed that no pending row names, or could not run (a missing file or tool, a crash, a time-out); build/signoff/rld_integrator/report.json and the tools' logs beside it say which | 1 |
| `SIGNOFF PARTIAL` | `--only` left checks out, as while working (`--only drc,lvs`) | 0 |
| `SIGNOFF ERROR` | the configuration could not be read | 2 |

Only `SIGNOFF PASS` signs the design off, and no release is cut while
signoff/pending holds a row.

The specification's corners and rows are locked in a folder beside the
checkout, ../shared/lock. The files signoff/*.limits.toml are copies of it,
committed unchanged, and `signoff lock` (also part of `signoff run`) compares
them with it. It prints `LOCK PASS` when they agree and fails on a copy that
is missing or changed. In a clone with no ../shared beside it, it prints
`LOCK N/A: there is no ../shared, so nothing was compared`, and the committed
copies are used as they are.

CI runs `.ci/run`, which calls `make test`, rebuilds every layout and netlist
from source, runs `make check-guard` and the whole sign-off, and prints the
pending list. It fails when the sign-off fails, and passes with an empty HOME.

## Using the library

Every generator returns a Device, which writes its layout and its netlist side by side:

```python
from bhiko.devices import nmos

device = nmos(4, 1, fingers=2)
device.write("build/gds", "build/spice")
```

This draws an NMOS of 4 um total width in two 2 um fingers, 1 um long, in its own ptap ring, and
writes build/gds/nmos_w4_l1_f2.gds and build/spice/nmos_w4_l1_f2.spice. Run it with `.venv/bin/python`,
which the first `make` sets up. Every generator's parameters, ports and results, how a cell of
several parts is composed in a Canvas, and a worked example are in "Using the library" in doc/.

## Layout

| path | contents |
|---|---|
| bhiko/tech.py | SG13G2 layers, grid and rules, read from the kit |
| bhiko/devices/ | device generators and tap rings |
| bhiko/primitives/ | common-centroid pair, cascode mirror, cap_cmim array, rppd string, driven guard, tap ring, placement patterns |
| bhiko/route.py | wires, vias and via stacks on Metal1 to TopMetal1, and the Metal5 channel between two tiers of parts |
| bhiko/checks/ | the guard check, and matching measures read back from a built GDS |
| bhiko/guarded_route.py | the guarded summing-node test cell |
| bhiko/models.py | rppd and cap_cmim values, read from the kit's ngspice model files |
| bhiko/cells.py | the device and primitive cells that `make` builds and signoff judges |
| bhiko/sizing/ | loop model, lcapy model, noise budget and sizing of the RLD integrator |
| bhiko/ota.py | the OTA's ota bench outside signoff, and its hand calculation |
| bhiko/loop_check.py | the lcapy loop against the loop bench's probe |
| xschem/ | schematics of the OTA, its units and the RLD integrator, with their benches |
| bhiko/spice.py | ngspice runs against the kit's models |
| blocks/rld_integrator/ | the integrator's layout script, sizing table, build-time benchmark, lcapy check on its extracted figures, and its crossings and mismatch studies |
| blocks/rld_ota/ | the OTA's layout script |
| examples/ | the usage page's worked example, a cascode mirror feeding a pair's tail |
| scripts/ | ngspice runner, the layout picture script and the datasheet's table and plots |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, using the library, passive devices, matched primitives, sizing study, design review and the runs behind their figures |
| tests/ | tests, with their inputs in tests/cases and the planted faults in tests/faults |
