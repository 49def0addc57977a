PYTHON ?= python3
BUILD ?= build
VENV ?= .venv
RUN = $(VENV)/bin/python

.PHONY: all cells sizing test check-guard signoff clean

all: cells

# klayout and numpy come from the system Python where it has them
$(VENV)/ready: pyproject.toml
	$(PYTHON) -m venv --system-site-packages $(VENV)
	$(RUN) -m pip install -q -e ".[test]"
	touch $@

cells: $(VENV)/ready
	$(RUN) -m bhiko.build $(BUILD)

# the RLD integrator's sizing table and the study's tables, both committed
sizing: $(VENV)/ready
	$(RUN) -m bhiko.sizing blocks/rld_integrator/sizing.toml doc/sizing_tables.rst

test: $(VENV)/ready
	$(RUN) -m pytest -q

# the driven guard around the test cell's summing node
check-guard: cells
	$(RUN) -m bhiko.checks.guard $(BUILD)/gds/guarded_route.gds guarded_route SUM VREF

signoff: cells
	signoff run signoff/rld_integrator.toml

clean:
	rm -rf $(BUILD)
