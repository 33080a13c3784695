# tempo-hold: build the logic views and the gm/ID tables, run the tests and
# the sign-off, and the main job (the whole track-and-hold at typical).
#   make main            held error, SFDR and calibration at tt, with plots
#   make test            sizing and logic tests, then `signoff run` on each
#                        configuration in signoff/, then signoff/pending
#   make r3 / make r4    design review R3 and R4 runs (recorded in doc/review.md)
# CORNER=name picks another corner of the locked limits for `make main`.
PYTHON ?= python3
CORNER ?= tt
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
MAIN_BENCHES := settle sfdr cal
SIM_DIR = build/signoff/tempo_hold.sim

.PHONY: all logic tables main test pytest signoff pending r3 r4 plots clean preflight layout

all: logic

preflight:
	@bash scripts/preflight.sh $(CORNER) $(MAIN_BENCHES)

logic:
	$(MAKE) -C rtl cosim cells

tables:
	$(PYTHON) sizing/gmid.py --out build/sizing

layout:
	$(PYTHON) layout/tempo_sampler.py build/gds/tempo_sampler.gds

main: preflight logic layout
	signoff sim signoff/tempo_hold.toml $(MAIN_BENCHES) --corner $(CORNER)
	$(PYTHON) scripts/plots.py --corner $(CORNER)

plots:
	$(PYTHON) scripts/plots.py --corner $(CORNER)

pytest: logic tables
	$(PYTHON) -m pytest -q tests

signoff: logic layout
	@set -e; for c in $(CONFIGS); do \
	  echo "== signoff run $$c"; \
	  signoff run $$c; \
	done

pending:
	@echo "== signoff/pending (what is not met or not built yet)"; cat signoff/pending

test: preflight pytest signoff pending

r3: logic
	@mkdir -p doc/runs
	signoff sim signoff/tempo_hold.toml offset_r3 --corner tt --samples 2 2>&1 | tee doc/runs/r3.txt

r4: logic
	@mkdir -p doc/runs
	signoff sim signoff/tempo_hold.toml offset_r4 --corner ss_cold --samples 2 2>&1 | tee doc/runs/r4.txt

clean:
	rm -rf build
