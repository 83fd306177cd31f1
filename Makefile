# seine-drive: benches, tests and sign-off

PYTHON ?= python3
CONFIG := signoff/seine_drive.toml
BENCHES := function loop thd settle iq nulling startup trim offset psrr
BLOCKS := bias trim_dac output_stage overdrive budget stress
# supply ramp and code change, at the highest supply
TRANSIENTS := stress_ramp stress_code
CORNERS := tt ss_cold ff_hot ss_hot

.PHONY: typical test signoff blocks crossings clean

# the whole circuit, every bench at the typical corner
typical:
	@for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench --corner tt || exit 1; done

test:
	@$(PYTHON) -c "import numpy, pytest" 2>/dev/null || $(PYTHON) -m pip install --quiet numpy pytest
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

# block benches at every corner, outside sign-off
blocks:
	@for block in $(BLOCKS); do for corner in $(CORNERS); do \
	  echo "== $$block $$corner"; \
	  $(PYTHON) tools/spice_corner.py benches/blocks/$$block.sp --corner $$corner || exit 1; \
	done; done
	@for block in $(TRANSIENTS); do \
	  echo "== $$block ff_hot"; \
	  $(PYTHON) tools/spice_corner.py benches/blocks/$$block.sp --corner ff_hot || exit 1; \
	done

# shortest benches at the crossings that the four corners skip
crossings:
	$(PYTHON) tools/crossings.py

clean:
	rm -rf build
