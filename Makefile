# ebewellbias build and sign-off

PYTHON ?= python3
CONFIG := signoff/ebewellbias.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all gmid layout typical model corners substrate-phase test check datasheet clean

all: check

# gm/ID tables for sizing, into build/gmid
gmid:
	$(PYTHON) tools/gmid.py build --corners tt,ss_cold,ff_hot

# drawn core: each leaf cell, the bias block and the core into build/layout, picture in doc/plots
LEAVES := divider error_amp bias gate_driver pass_device

layout:
	for cell in $(LEAVES); do $(PYTHON) layout/$$cell.py || exit 1; done
	$(PYTHON) layout/core.py

# whole regulator on transistors at tt: ripple, start-up in both orders, stability
typical:
	signoff sim $(CONFIG) ripple --corner tt
	signoff sim $(CONFIG) startup --corner tt
	signoff sim $(CONFIG) stability --corner tt

# the Python model beside the transistors at the three corners, into build/model
model: layout
	signoff sim $(CONFIG) model --corner tt,ss_cold,ff_hot -j 3 --out build/model
	$(PYTHON) -m model.summary build/model/spec/model | tee build/model/summary.md

# crossings of the ranges, and 300 mismatch samples at ff_hot (the accuracy rows' worst
# corner), outside CI, into doc/corners.rst
# The crossings run may miss rows; its figures are reported all the same.
CROSSINGS := corners/crossings.toml
CORNERS_RUN := signoff run $(CROSSINGS) --out build/corners/run
CORNERS_MISMATCH := signoff sim $(CROSSINGS) dc --corner ff_hot --samples 300 --out build/corners/mismatch
CORNERS_BIAS := signoff sim $(CROSSINGS) bias --corner ss_cold,ff_hot --out build/corners/bias

corners: layout
	mkdir -p build/corners
	-$(CORNERS_RUN)
	$(CORNERS_MISMATCH)
	$(CORNERS_BIAS) > build/corners/bias.log
	$(PYTHON) tools/corners_report.py build/corners/run build/corners/mismatch \
		--bias-log build/corners/bias.log \
		--run-command "$(CORNERS_RUN)" --mismatch-command "$(CORNERS_MISMATCH)" \
		--bias-command "$(CORNERS_BIAS)" > build/corners/corners.rst
	cp build/corners/corners.rst doc/corners.rst

# substrate current of the start-up bench over the ripple's phase, outside CI, into
# doc/substrate-phase.rst: 20 us ramps at 0 to 330 degrees at ff_hot and at ff, -20 C,
# and 1000 us ramps at 0 and 180 degrees at tt, ff_hot and ff, -20 C, both supply orders.
# The rows substrate_phase* in CI hold the worst phases that it finds.
# The runs may miss rows; their figures are reported all the same, and the report
# fails on any point that is missing.
PHASES_FAST := 0,30,60,90,120,150,180,210,240,270,300,330
PHASES_SLOW := 0,180
PHASE_STEP := 2.5
PHASE_STEP_SLOW := 5
PHASE_JOBS := 7
PHASE_RUN = signoff sim $(CONFIG) startup -j $(PHASE_JOBS)

substrate-phase: layout
	mkdir -p build/substrate-phase
	for case in ff_hot:105 ff_hot:-20; do corner=$${case%%:*}; temp=$${case##*:}; \
		$(PHASE_RUN) --corner $$corner --at temp=$$temp --at ramp_us=20 --at phase=$(PHASES_FAST) \
			--at step_ns=$(PHASE_STEP) \
			--out build/substrate-phase/$${corner}_$${temp}_20 > /dev/null || true; \
	done
	for case in tt:27 ff_hot:105 ff_hot:-20; do corner=$${case%%:*}; temp=$${case##*:}; \
		$(PHASE_RUN) --corner $$corner --at temp=$$temp --at ramp_us=1000 --at phase=$(PHASES_SLOW) \
			--at step_ns=$(PHASE_STEP_SLOW) \
			--out build/substrate-phase/$${corner}_$${temp}_1000 > /dev/null || true; \
	done
	$(PYTHON) tools/phase_report.py build/substrate-phase --phases 20=$(PHASES_FAST) \
		--phases 1000=$(PHASES_SLOW) \
		--command "$(PHASE_RUN) --corner CORNER --at temp=TEMP --at ramp_us=RAMP --at phase=PHASES --at step_ns=STEP" \
		> build/substrate-phase/substrate-phase.rst
	cp build/substrate-phase/substrate-phase.rst doc/substrate-phase.rst

test:
	$(PYTHON) -m pytest -q tests

# doc/datasheet.md and its plots from what the last make check left in build/signoff;
# it runs no simulation
datasheet:
	$(PYTHON) tools/datasheet.py

# build from source, unit tests, then every sign-off configuration
check: gmid layout test
	@echo "unmet and not yet built (signoff/pending):"
	@cat signoff/pending
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done
	$(PYTHON) tools/datasheet.py --out build/datasheet/datasheet.md --plots build/datasheet/plots

clean:
	rm -rf build
