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

# Every configuration runs side by side, each into its own log, because they share no file.
signoff:
	@mkdir -p build/logs && rm -f build/logs/signoff-*.rc
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); echo "signoff run $$config (build/logs/signoff-$$name.log)"; \
	  ( signoff run $$config > build/logs/signoff-$$name.log 2>&1; echo $$? > build/logs/signoff-$$name.rc ) & \
	done; wait; \
	status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); echo "== signoff run $$config"; cat build/logs/signoff-$$name.log; \
	  [ "$$(cat build/logs/signoff-$$name.rc 2>/dev/null)" = 0 ] || { echo "signoff run $$config failed"; status=1; }; \
	done; exit $$status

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
