# ebewellbias build and sign-off

PYTHON ?= python3
CONFIG := signoff/ebewellbias.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all gmid layout typical test check clean

all: check

# gm/ID tables for sizing, into build/gmid
gmid:
	$(PYTHON) tools/gmid.py build --corners tt,ss_cold,ff_hot

# drawn core: each leaf cell and the core into build/layout, picture in doc/plots
layout:
	$(PYTHON) layout/core.py

# whole regulator on transistors at tt: ripple, start-up in both orders, stability
typical:
	signoff sim $(CONFIG) ripple --corner tt
	signoff sim $(CONFIG) startup --corner tt
	signoff sim $(CONFIG) stability --corner tt

test:
	$(PYTHON) -m pytest -q tests

# build from source, unit tests, then every sign-off configuration
check: gmid layout test
	@echo "unmet and not yet built (signoff/pending):"
	@cat signoff/pending
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
