# excitationdriver build and sign-off

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
GDS     := build/layout/master.gds
MERGED  := build/extracted/master_merged.spice

.PHONY: all setup gmid typ layout layout-png test pytest signoff clean model cal

all: cosim

include rtl/logic.mk

# pinned Python packages of requirements.txt; pip skips what is already installed
setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

gmid:
	$(PYTHON) scripts/gmid.py

typ: setup cosim $(MERGED)
	$(SIGNOFF) sim signoff/excitationdriver.toml system --corner tt --samples 0

# the drawn master: gdstk composes the kit's PCells, then DRC, LVS and the extracted ac bench
$(GDS): layout/master.py cells/master.spice | setup
	$(PYTHON) layout/master.py

# Magic's extraction with each device's fingers merged, which the driver's benches simulate
$(MERGED): $(GDS) scripts/merge_fingers.py
	$(SIGNOFF) extract signoff/master.toml master
	$(PYTHON) scripts/merge_fingers.py build/extracted/master.spice $@

layout: setup $(GDS)
	$(SIGNOFF) run signoff/master.toml

layout-png: $(GDS)
	$(PYTHON) layout/png.py $(GDS) doc/master_layout.png 640

# the model beside the transistors at each corner, one run at a time
MODEL_CORNERS := tt ss_cold ss_hot ff_cold

model: setup cosim $(MERGED)
	@for corner in $(MODEL_CORNERS); do \
		$(SIGNOFF) sim signoff/excitationdriver.toml model --corner $$corner --out build/model_$$corner || exit 1; \
		$(SIGNOFF) sim signoff/excitationdriver.toml noise --corner $$corner --out build/noise_$$corner || exit 1; \
	done
	$(PYTHON) model/sweeps.py doc/model_sweeps.txt doc/model build $(MODEL_CORNERS)

# calibration yield from the mismatch records of make mc
cal: setup
	$(PYTHON) model/cal.py doc/mc_system.csv doc/mc_dac.csv doc/mc_comparator.csv doc/cal_yield.txt doc/cal_yield.png

pytest: setup
	$(PYTHON) -m pytest -q tests

signoff: setup cosim $(GDS) $(MERGED)
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

test: cosim pytest signoff

clean:
	rm -rf build
