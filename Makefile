PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
DRAWN := gmc_core offdac bias coil_clamp outamp

.PHONY: check test model layout picture signoff channel crossings records datasheet plot-tools

check: test model layout signoff

test:
	$(PYTHON) -m pytest -q tests

model:
	mkdir -p build/model
	openvaf model/ortblend.va -o build/model/ortblend.osdi

layout:
	$(PYTHON) layout/gmc_core.py
	$(PYTHON) layout/offdac.py
	$(PYTHON) layout/bias.py
	$(PYTHON) layout/coil_clamp.py
	$(PYTHON) layout/outamp.py
	$(PYTHON) layout/check_capm.py build/gds/gmc_core.gds build/gds/bias.gds build/gds/coil_clamp.gds build/gds/outamp.gds
	$(PYTHON) layout/antenna.py $(DRAWN)

picture: layout
	$(PYTHON) layout/picture.py $(DRAWN)

signoff:
	@set -e; for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config; done

channel: layout
	signoff sim signoff/ortblend.toml trim --corner tt
	signoff sim signoff/ortblend.toml func --corner tt

crossings:
	$(PYTHON) benches/crossings.py

records: layout
	$(PYTHON) -m records.run

datasheet: plot-tools
	$(PYTHON) -m records.plots

plot-tools:
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
