PYTHON ?= python3
BUILD ?= build
VENV ?= .venv
RUN = $(VENV)/bin/python

.PHONY: all cells netlists rld_integrator ota sizing pictures datasheet cmrr-sweep crossings mismatch test bench check-guard signoff clean

all: cells netlists

# klayout and numpy come from the system Python where it has them
$(VENV)/ready: pyproject.toml
	$(PYTHON) -m venv --system-site-packages $(VENV)
	$(RUN) -m pip install -e ".[test]"
	touch $@

# the device and primitive cells, then the OTA, the integrator and the usage page's example laid out from them
cells: $(VENV)/ready
	$(RUN) -m bhiko.build $(BUILD)
	$(RUN) blocks/rld_ota/layout.py $(BUILD)/gds/rld_ota.gds
	$(RUN) blocks/rld_integrator/layout.py $(BUILD)/gds/rld_integrator.gds
	$(RUN) examples/mirror_tail.py $(BUILD)

# the integrator alone: its GDS and its netlist
rld_integrator: $(VENV)/ready $(BUILD)/spice/rld_integrator.spice
	$(RUN) blocks/rld_integrator/layout.py $(BUILD)/gds/rld_integrator.gds

# xschem netlists: the OTA and the integrator as subcircuits, their benches as decks
XSCHEM = PDK=ihp-sg13g2 xschem --rcfile xschem/xschemrc -n -s -q -x
SCHEMATICS = $(wildcard xschem/*.sch xschem/*.sym) xschem/xschemrc
CELLS_SCH = rld_ota rld_integrator
BENCHES = rld_ota_tb rld_ota_current_tb rld_ota_startup_tb \
	rld_integrator_loop_tb rld_integrator_noise_tb rld_integrator_sat_tb rld_integrator_cmrr_tb \
	rld_integrator_powerup_tb

netlists: $(CELLS_SCH:%=$(BUILD)/spice/%.spice) $(BENCHES:%=$(BUILD)/benches/%.spice)

# xschem exits 1 without a netlist where HOME has no .xschem
$(BUILD)/spice/%.spice: xschem/%.sch $(SCHEMATICS)
	mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) -N $(@F) $<
	test -s $@

$(BUILD)/benches/%.spice: xschem/%.sch $(SCHEMATICS)
	mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) --tcl 'set undo_type memory' -o $(@D) -N $(@F) $<
	test -s $@

# the OTA's bench at every corner and its hand calculation, committed
ota: $(VENV)/ready netlists
	$(RUN) -m bhiko.ota doc/ota_tables.rst

# the RLD integrator's sizing table and the study's tables, both committed
sizing: $(VENV)/ready
	$(RUN) -m bhiko.sizing blocks/rld_integrator/sizing.toml doc/sizing_tables.rst

# the floorplan pictures of the OTA and the integrator, committed
pictures: cells
	$(RUN) scripts/layout_picture.py $(BUILD)/gds/rld_ota.gds rld_ota doc/rld_ota_layout.png 1200
	$(RUN) scripts/layout_picture.py $(BUILD)/gds/rld_integrator.gds rld_integrator doc/rld_integrator_layout.png 1200

# the datasheet's rows and plots from a signoff run's values, committed; RUN_NAME names that run. The Bode
# plot reruns the loop bench on the extracted block, and the residual plot reads the sweep of cmrr-sweep.
VALUES ?= $(BUILD)/signoff/rld_integrator/spec/values.csv
RUN_NAME ?= the signoff run in $(VALUES)
BODE ?= tt,slow_hot_res_bcs_cap_bcs
SWEEP_VALUES ?= $(BUILD)/signoff/rvcm_sweep/spec/values.csv
datasheet: $(VENV)/ready netlists
	signoff extract signoff/rld_integrator.toml rld_integrator
	$(RUN) scripts/datasheet.py $(VALUES) "$(RUN_NAME)" doc --bode $(BODE) --sweep $(SWEEP_VALUES) $(if $(SCHEMATIC_VALUES),$(SCHEMATIC_VALUES) "$(SCHEMATIC_RUN)")

# the loop and cmrr benches on the extracted block at tt, over the VCM source's resistance. Past the VCM
# pin's 6 kOhm the loop gain row fails by design, so signoff's exit 1 is taken where it wrote the values;
# the datasheet script then requires a gain and both residuals at every point.
RVCM ?= 6k,25k,100k,400k,1.6meg,6.4meg,12.5meg
cmrr-sweep: cells netlists
	status=0; signoff sim signoff/rld_integrator.toml loop cmrr --corner tt --samples 0 --at rvcm=$(RVCM) \
		--out $(BUILD)/signoff/rvcm_sweep -j $(JOBS) || status=$$?; \
	test $$status -le 1 && test -s $(SWEEP_VALUES)

# the extracted block and its OTA at the corner crossings, then the loop over 200 mismatch samples, both
# outside CI and committed; each compares itself with the signoff run in $(VALUES)
JOBS ?= 6
MISMATCH_CORNERS ?= tt,slow_hot_res_bcs_cap_bcs
crossings: $(VENV)/ready cells netlists
	signoff extract signoff/rld_integrator.toml rld_integrator rld_ota
	$(RUN) blocks/rld_integrator/crossings.py $(VALUES) doc -j $(JOBS)

mismatch: $(VENV)/ready cells netlists
	signoff extract signoff/rld_integrator.toml rld_integrator
	$(RUN) blocks/rld_integrator/mismatch.py $(VALUES) doc $(MISMATCH_CORNERS) -j $(JOBS)

test: $(VENV)/ready
	$(RUN) -m pytest -q

# five clean builds of the integrator, then its devices drawn by bhiko and by the kit's PCells
bench: $(VENV)/ready netlists
	$(RUN) blocks/rld_integrator/bench.py --netlist $(BUILD)/spice/rld_integrator.spice

# the driven guard around the summing node of the test cells and of the integrator
check-guard: cells
	$(RUN) -m bhiko.checks.guard $(BUILD)/gds/guarded_route.gds guarded_route SUM VREF
	$(RUN) -m bhiko.checks.guard $(BUILD)/gds/guarded_pair.gds guarded_pair GA GB
	$(RUN) -m bhiko.checks.guard $(BUILD)/gds/rld_integrator.gds rld_integrator SUM VREF

signoff: cells
	signoff run signoff/rld_integrator.toml

clean:
	rm -rf $(BUILD)
