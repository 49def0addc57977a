# A stand-in for the project's Makefile in the bench's tests. Every target expects an empty BUILD.
BUILD ?= build
PYTHON ?= python3

.PHONY: rld_integrator no_gds wrong_cell garbled_gds empty_netlist broken fresh

rld_integrator: fresh
	$(PYTHON) cell.py rld_integrator $(BUILD)/gds/rld_integrator.gds
	cp ../good.spice $(BUILD)/spice/rld_integrator.spice

no_gds: fresh
	cp ../good.spice $(BUILD)/spice/rld_integrator.spice

wrong_cell: fresh
	$(PYTHON) cell.py other $(BUILD)/gds/rld_integrator.gds
	cp ../good.spice $(BUILD)/spice/rld_integrator.spice

garbled_gds: fresh
	cp ../good.spice $(BUILD)/gds/rld_integrator.gds
	cp ../good.spice $(BUILD)/spice/rld_integrator.spice

empty_netlist: fresh
	$(PYTHON) cell.py rld_integrator $(BUILD)/gds/rld_integrator.gds
	touch $(BUILD)/spice/rld_integrator.spice

broken: fresh
	@echo "xschem: cannot open xschem/rld_integrator.sch" >&2
	false

fresh:
	test -d $(BUILD) && test -z "$$(ls -A $(BUILD))"
	mkdir -p $(BUILD)/gds $(BUILD)/spice
