# excitationdriver build and sign-off

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
GDS     := build/layout/master.gds
MERGED  := build/extracted/master_merged.spice

.PHONY: all setup gmid typ layout layout-png logic test pytest signoff clean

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

# RTL testbench and reset test in Icarus
logic:
	$(PYTHON) scripts/logic_bench.py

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
