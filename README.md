# Bhiko

Bhiko is a Python library of layout primitives for IHP SG13G2 at 1.2 V, aimed at
ECG and EEG front ends. It draws its own devices with klayout.db and builds
matched pairs, mirrors, capacitor arrays, resistor strings and guard rings on
them. The first block laid out whole is the right-leg-drive integrator.

## Set-up

The project needs Python 3.11 with the klayout module, GNU make, ngspice 45,
xschem, Magic, Netgen, KLayout and the IHP SG13G2 kit under `PDK_ROOT`. It also needs
`signoff`, the project's sign-off tool, on PATH.

Build every device and primitive cell's layout and netlist into build/gds and build/spice,
lay out the integrator's OTA into build/gds/rld_ota.gds, and netlist the xschem
schematics and benches into build/spice and build/benches (the main job):

    make

Run the tests:

    make test

Run the guard check on the guarded test cell, which builds the cells first:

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

Regenerate the datasheet's table of rows and its loop plots from the values
of a signoff run, naming that run in the table:

    make datasheet RUN_NAME="signoff run at commit abc1234"

All these commands make a virtual environment in .venv that sees the system's
klayout and numpy, and install the package there with lcapy, sympy and
matplotlib from PyPI.

## Sign-off

    signoff run signoff/rld_integrator.toml

Only a last line of `SIGNOFF PASS` signs the design off. `SIGNOFF OPEN` means
that everything that failed is on the pending list in signoff/pending, which
also holds every part of the plan not built yet. CI runs `.ci/run`, which calls
`make test`, rebuilds every layout and netlist from source, runs `make check-guard` and the
whole sign-off, and prints the pending list.

## Layout

| path | contents |
|---|---|
| bhiko/tech.py | SG13G2 layers, grid and rules, read from the kit |
| bhiko/devices/ | device generators and tap rings |
| bhiko/primitives/ | common-centroid pair, cascode mirror, cap_cmim array, rppd string, driven guard, placement patterns |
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
| blocks/rld_integrator/ | the integrator's sizing table |
| blocks/rld_ota/ | the OTA's layout script |
| scripts/ | ngspice runner, the layout picture script and the datasheet's table and plots |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, passive devices, matched primitives, sizing study, design review and the runs behind their figures |
| tests/ | tests, with their inputs in tests/cases and the planted faults in tests/faults |
