# excitationdriver build and sign-off

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
DRAWN   := master slave trim_dac
GDS     := $(DRAWN:%=build/layout/%.gds)
MERGED  := $(DRAWN:%=build/extracted/%_merged.spice)
CORNERS := tt,ss_cold,ss_hot,ff_cold
CORNER_BENCHES := ac zout thd loop system powerup model
JOBS    ?= $(shell nproc)
RUN     ?= build/signoff/excitationdriver
CELL_RUNS ?= $(DRAWN:%=build/signoff/%)
FLOW_GDS := build/flow/results/ihp-sg13g2/cal_sar/base/6_final.gds

.PRECIOUS: build/layout/%.gds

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

# doc/datasheet.md from the last sign-off runs (RUN, CELL_RUNS) and the records in doc/
datasheet: setup
	$(PYTHON) scripts/datasheet.py doc/datasheet.md $(RUN) $(CELL_RUNS)

# the drawn cells: gdstk composes the kit's PCells, then DRC, LVS and each cell's own bench
build/layout/%.gds: layout/%.py layout/primitives.py cells/%.spice | setup
	$(PYTHON) layout/$*.py

# Magic's extraction with each device's fingers merged, which the driver's benches simulate
build/extracted/%_merged.spice: build/layout/%.gds scripts/merge_fingers.py
	$(SIGNOFF) extract signoff/$*.toml $*
	$(PYTHON) scripts/merge_fingers.py build/extracted/$*.spice $@

layout: setup $(GDS) $(MERGED)
	@for cell in $(DRAWN); do \
		$(SIGNOFF) run signoff/$$cell.toml || exit 1; \
	done

layout-png: $(GDS)
	@for cell in $(DRAWN); do \
		$(PYTHON) layout/png.py build/layout/$$cell.gds doc/$${cell}_layout.png 640 master || exit 1; \
	done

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
