# excitationdriver build and sign-off

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
GDS     := build/layout/master.gds
MERGED  := build/extracted/master_merged.spice
CORNERS := tt,ss_cold,ss_hot,ff_cold
CORNER_BENCHES := ac zout thd loop system powerup model
JOBS    ?= $(shell nproc)
RUN     ?= build/signoff/excitationdriver
MASTER_RUN ?= build/signoff/master
FLOW_GDS := build/flow/results/ihp-sg13g2/cal_sar/base/6_final.gds

.PHONY: all setup gmid typ corners profile mc model cal datasheet layout layout-png flow flow-png logic test pytest signoff clean

all: cosim

include rtl/logic.mk

# pinned Python packages of requirements.txt; pip skips what is already installed
setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

gmid:
	$(PYTHON) scripts/gmid.py

typ: setup cosim $(MERGED)
	$(SIGNOFF) sim signoff/excitationdriver.toml system --corner tt --samples 0

# every bench at every locked corner with nominal devices, tabled in doc/
# --corner also puts the typical-only rows (drive_typ, supply_current) to the other corners, where
# signoff sim reports them missed and exits non-zero, so make goes on to the table. Runs that
# printed nothing are listed there as failed.
corners: setup cosim $(MERGED)
	-$(SIGNOFF) sim signoff/excitationdriver.toml $(CORNER_BENCHES) --corner $(CORNERS) --samples 0 -j $(JOBS) --out build/corners
	$(PYTHON) scripts/corners.py build/corners doc/corners.txt $(CORNERS)

# the system bench's time points, iterations and CPU seconds by phase in every sign-off run, as
# many at a time as there are cores, recorded in doc/
PROFILE_PHASES := --phase "supply ramp=3" --phase wake=12 --phase calibration=67.5 --phase drive=end

profile: setup cosim $(MERGED)
	-$(SIGNOFF) sim signoff/excitationdriver.toml system --corner $(CORNERS) --samples 8 -j $(JOBS) --out build/profile
	$(PYTHON) scripts/profile.py -j $(JOBS) $(PROFILE_PHASES) doc/system_profile.txt build/profile/spec/system/*

# 64 fixed-seed mismatch samples at typical and at the headroom corner, recorded in doc/
mc: setup cosim $(MERGED)
	-$(SIGNOFF) sim signoff/excitationdriver.toml system --corner tt,ss_cold --samples 64 -j $(JOBS) --out build/mc
	$(SIGNOFF) sim runs/mc.toml dac comparator --corner tt,ss_cold --samples 64 -j $(JOBS) --out build/mc_blocks
	$(PYTHON) scripts/mc_record.py build/mc build/mc_blocks doc tt,ss_cold 64

# doc/datasheet.md from the last sign-off runs (RUN, MASTER_RUN) and the records in doc/
datasheet: setup
	$(PYTHON) scripts/datasheet.py $(RUN) $(MASTER_RUN) doc/datasheet.md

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
	$(PYTHON) layout/png.py $(GDS) doc/master_layout.png 640 master

# cal_sar through the stock OpenROAD flow, from a clean build/flow every time
flow:
	$(PYTHON) flow/run.py

$(FLOW_GDS): rtl/cal_sar.sv flow/config.mk flow/constraint.sdc $(wildcard flow/*.tcl) flow/run.py
	$(PYTHON) flow/run.py

flow-png: $(FLOW_GDS)
	$(PYTHON) layout/png.py $(FLOW_GDS) doc/cal_sar_routed.png 560 routed

# RTL testbench and reset test in Icarus
logic:
	$(PYTHON) scripts/logic_bench.py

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
