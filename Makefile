# excitationdriver build and sign-off

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup gmid typ test pytest signoff clean

all: cosim

include rtl/logic.mk

# pinned Python packages of requirements.txt; pip skips what is already installed
setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

gmid:
	$(PYTHON) scripts/gmid.py

typ: setup cosim
	$(SIGNOFF) sim signoff/excitationdriver.toml system --corner tt --samples 0

pytest: setup
	$(PYTHON) -m pytest -q tests

signoff: setup cosim
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

test: cosim pytest signoff

clean:
	rm -rf build
