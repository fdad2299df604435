# OSSRAC: set-up, the main job and the tests.
#   make convert   full-rate conversion at tt on transistors: prints SNDR, writes docs/spectrum_full.png
#   make test      the measurement tests, then `signoff run` on every configuration in signoff/
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: setup convert test pytest signoff clean

-include mk/logic.mk
-include mk/layout.mk
-include mk/crossings.mk

setup:
	bash scripts/setup.sh

convert: setup cosim
	$(SIGNOFF) sim signoff/ossrac.toml convert_full --corner tt
	$(PYTHON) scripts/spectrum_plot.py build/signoff/ossrac.sim.convert_full/spec/convert_full/tt/codes.txt \
	  --bin 61 --fs 10e6 --png docs/spectrum_full.png --title "10 MS/s, tt, transistors:"

pytest: setup
	$(PYTHON) -m pytest -q tests

# every configuration's `signoff run` side by side (the short pair_core run fills the cores that
# the long whole-converter runs of ossrac leave idle), each into its own log, printed whole when
# all have ended; fails if any run fails
signoff: setup cosim
	@mkdir -p build; pids=""; for c in $(CONFIGS); do \
	  n=$$(basename $$c .toml); echo "== signoff run $$c (log build/signoff-$$n.log)"; \
	  $(SIGNOFF) run $$c > build/signoff-$$n.log 2>&1 & pids="$$pids $$!"; done; \
	rc=0; for p in $$pids; do wait $$p || rc=1; done; \
	for c in $(CONFIGS); do n=$$(basename $$c .toml); echo "== signoff run $$c"; cat build/signoff-$$n.log; done; \
	exit $$rc

test: pytest signoff

clean:
	rm -rf build
