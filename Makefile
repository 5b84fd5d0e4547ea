# excitationdriver build and sign-off

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all gmid typ test pytest signoff clean

all: cosim

include rtl/logic.mk

gmid:
	$(PYTHON) scripts/gmid.py

typ: cosim
	$(SIGNOFF) sim signoff/excitationdriver.toml system --corner tt --samples 0

pytest:
	$(PYTHON) -m pytest -q tests

signoff: cosim
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

test: cosim pytest signoff

clean:
	rm -rf build
