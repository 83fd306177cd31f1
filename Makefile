# seine-drive: benches, tests and sign-off

PYTHON ?= python3
CONFIG := signoff/seine_drive.toml
BENCHES := function loop thd settle iq nulling startup restart trim offset psrr open_pins
BLOCKS := bias trim_dac output_stage overdrive budget stress
# supply ramp and code change, at the highest supply
TRANSIENTS := stress_ramp stress_code
CORNERS := tt ss_cold ff_hot ss_hot
# cores for schematic, blocks and crossings, one ngspice each
JOBS ?= 2

.PHONY: typical test signoff schematic blocks crossings layout layout-png rules offset-drift load-margin datasheet-data plots spectra yield clean

# the whole circuit, every bench and the model at the typical corner
typical: layout
	@for bench in $(BENCHES) model; do signoff sim $(CONFIG) $$bench --corner tt || exit 1; done

test:
	@$(PYTHON) -c "import numpy, pytest" 2>/dev/null || $(PYTHON) -m pip install --quiet numpy pytest
	@$(PYTHON) -c "import klayout.db" 2>/dev/null || $(PYTHON) -m pip install --quiet klayout
	$(PYTHON) -m pytest -q tests

signoff: layout
	signoff run $(CONFIG)

# every bench at every corner on the schematic core, beside the extracted one of sign-off,
# recorded in doc/results/schematic.txt
schematic: layout
	@rm -rf build/schematic
	@$(PYTHON) tools/records.py start build/schematic
	@for bench in $(BENCHES); do \
	  signoff sim $(CONFIG) $$bench --schematic -j $(JOBS) > build/schematic/$$bench.log 2>&1; \
	  echo $$? > build/schematic/$$bench.status; \
	  grep '^row' build/schematic/$$bench.log; \
	done; \
	$(PYTHON) tools/records.py schematic build/schematic $(BENCHES) --output doc/results/schematic.txt

# block benches at every corner, outside sign-off, recorded in doc/results/blocks.txt
blocks:
	@$(PYTHON) tools/spice_corner.py --jobs $(JOBS) --record doc/results/blocks.txt --written-by "make blocks" \
	  $(foreach block,$(BLOCKS),$(foreach corner,$(CORNERS),benches/blocks/$(block).sp@$(corner))) \
	  $(foreach block,$(TRANSIENTS),benches/blocks/$(block).sp@ff_hot)

# shortest benches at the crossings that the four corners skip, recorded in doc/results/crossings.txt
crossings: layout
	$(PYTHON) tools/crossings.py --jobs $(JOBS)

# LU.b, substrate ties of wells, channels and rppd bodies, and wide-metal spacing on the drawn core
rules: layout
	@$(PYTHON) -c "import klayout.db" 2>/dev/null || $(PYTHON) -m pip install --quiet klayout
	$(PYTHON) tools/kit_rules.py build/gds/seine_core.gds --cell seine_core

# the 30 mismatch samples trimmed at 27 C, read again at -40 and 105 C at their codes
offset-drift: layout
	@mkdir -p build
	signoff sim $(CONFIG) offset --corner tt > build/offset-drift.log; status=$$?; cat build/offset-drift.log; exit $$status

# phase margin against the load from 20 pF to 1 nF and the largest load for 45 degrees, at every corner,
# written to doc/results/load_margin.txt and doc/load_margin.png
load-margin: layout
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) tools/load_margin.py

# figures and plots for the datasheet, written to doc/results/datasheet_data.txt and doc/*.png
datasheet-data: layout
	$(PYTHON) tools/datasheet_data.py
	$(MAKE) plots

# plots from the run folders of datasheet-data
plots:
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) tools/plots.py

# model and transistor spectra at 20 and 100 kHz, long FFTs, into doc/results/spectra.txt
spectra:
	$(PYTHON) -m seine_drive.spectra

# trim yield at tt, the model over 300 mismatch samples beside the 30 transistor samples;
# too long for CI, so its result is committed in doc/results/yield.txt
yield: layout
	@mkdir -p build/yield
	signoff sim $(CONFIG) offset --corner tt > build/yield/offset.log 2>&1; status=$$?; \
	$(PYTHON) -m seine_drive.yield_report build/signoff/seine_drive.sim.offset/spec/offset \
	  --signoff-status $$status --output doc/results/yield.txt

# the drawn core, from the kit's PCells
KIT_KLAYOUT = $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

layout:
	KLAYOUT_PATH=$(KIT_KLAYOUT) klayout -zz -r layout/seine_core.py

layout-png: layout
	KLAYOUT_PATH=$(KIT_KLAYOUT) klayout -zz -r layout/plot.py

clean:
	rm -rf build
