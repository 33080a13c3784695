# tempo-hold
#   make main            held error, SFDR and calibration at tt, with plots
#   make test            pytest, `signoff run` on each configuration, signoff/pending
#   make logic           the logic's views, through the OpenROAD flow (make flow)
#   make model           the real-number model bench at CORNER
#   make plots WHOLE=DIR the datasheet's plots from a whole run under DIR
#   make r3 / make r4    R3 and R4 runs (doc/runs/)
#   make crossings       shortest benches at the crossings (doc/runs/crossings.txt)
# CORNER=name picks another corner of the locked limits.
PYTHON ?= python3
CORNER ?= tt
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
MAIN_BENCHES := settle sfdr cal
SIM_DIR = build/signoff/tempo_hold.sim

.PHONY: all logic flow tables main test pytest signoff pending r3 r4 plots clean preflight layout crossings

all: logic

preflight:
	@bash scripts/preflight.sh $(CORNER) $(MAIN_BENCHES)

logic:
	$(MAKE) -C rtl cosim mapped cells leakage

# the logic through the kit's stock OpenROAD flow (flow/run.sh, build/flow)
flow:
	$(MAKE) -C rtl flow

tables:
	$(PYTHON) sizing/gmid.py --out build/sizing

layout:
	$(PYTHON) layout/tempo_sampler.py build/gds/tempo_sampler.gds

main: preflight logic layout
	signoff sim signoff/tempo_hold.toml $(MAIN_BENCHES) --corner $(CORNER)
	$(PYTHON) scripts/plots.py --corner $(CORNER)

# WHOLE=ROOT: the datasheet's four plots from a whole run under ROOT (a CI clone)
DATASHEET_PLOTS := held,spectrum,trim,wake
plots:
	$(PYTHON) scripts/plots.py --corner $(CORNER) $(if $(WHOLE),--whole $(WHOLE) --only $(DATASHEET_PLOTS) --commit $$(git -C $(WHOLE) rev-parse --short HEAD))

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

CROSSINGS := x_ss_cold_198 x_ff_hot_162 x_ff_cold_162 x_ss_hot_lowrc x_ff_cold_highrc
CROSS_BENCHES := loop startup offset settle

crossings: logic layout
	@mkdir -p doc/runs
	@{ echo "# make crossings at commit $$(git rev-parse --short HEAD 2>/dev/null), $$(date +%F): each block's shortest bench at the crossings of crossings/tempo_hold.toml; output of signoff sim as printed"; \
	  for c in $(CROSSINGS); do for b in $(CROSS_BENCHES); do \
	    echo "== signoff sim crossings/tempo_hold.toml $$b --corner $$c --samples 0"; \
	    signoff sim crossings/tempo_hold.toml $$b --corner $$c --samples 0 --out build/signoff/crossings || echo "== FAILED: $$b at $$c"; \
	  done; done; } 2>&1 | tee doc/runs/crossings.txt

clean:
	rm -rf build

.PHONY: model
model: logic layout
	signoff sim signoff/tempo_hold.toml model --corner $(CORNER)
