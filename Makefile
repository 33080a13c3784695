# tempo-hold
#   make main            held error, SFDR and calibration at tt, with plots in build/plots
#   make test            pytest, `signoff run` on each configuration, signoff/pending
#   make logic           the logic's views, through the OpenROAD flow (make flow)
#   make model           the real-number model bench at CORNER
#   make plots WHOLE=DIR the datasheet's plots from a whole run under DIR, in build/plots
#   make r3 / make r4    R3 and R4 runs (doc/runs/)
#   make wakelines       what the held sample waits for at a wake (doc/runs/)
#   make crossings       shortest benches at the crossings (doc/runs/crossings.txt)
# CORNER=name picks another corner of the locked limits; PLOTS=doc writes the
# plots over the committed ones in doc/plots.
PYTHON ?= python3
CORNER ?= tt
PLOTS ?= build
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
MAIN_BENCHES := settle sfdr cal
MAIN_OUT := build/signoff/main
# the Python packages that each target imports (preflight names what is missing)
MAIN_PY := numpy matplotlib gdstk
TEST_PY := numpy matplotlib gdstk pytest

.PHONY: all logic flow tables main test pytest signoff pending r3 r4 plots clean preflight layout crossings wakelines

all: logic

preflight:
	@PYTHON=$(PYTHON) bash scripts/preflight.sh --python "$(TEST_PY)" $(CORNER) $(MAIN_BENCHES)

logic:
	$(MAKE) -C rtl cosim mapped cells leakage

# the logic through the kit's stock OpenROAD flow (flow/run.sh, build/flow)
flow:
	$(MAKE) -C rtl flow

tables:
	$(PYTHON) sizing/gmid.py --out build/sizing

layout:
	$(PYTHON) layout/tempo_sampler.py build/gds/tempo_sampler.gds

# the preflight, then the build, then one bench at a time with its result
# lines; each bench's runs in build/signoff/main/BENCH
main:
	@PYTHON=$(PYTHON) bash scripts/preflight.sh --python "$(MAIN_PY)" $(CORNER) $(MAIN_BENCHES)
	@echo "== make main: the logic's two views through the OpenROAD flow (make logic, about a minute), the drawn sampler (make layout)"
	@$(MAKE) --no-print-directory logic layout
	@set -e; n=0; for b in $(MAIN_BENCHES); do n=$$((n + 1)); \
	  case $$b in \
	    settle) what="held error after full-scale steps, oxide margin; 10.25 us simulated, about 3 min";; \
	    sfdr) what="64 held samples of a 1.9375 MHz tone; 20.75 us simulated, about 5 min";; \
	    cal) what="CAL_START to CAL_DONE; 9.6 us simulated, about 1 min";; \
	    *) what="";; \
	  esac; \
	  echo "== make main: bench $$b at $(CORNER), $$n of $(words $(MAIN_BENCHES)) ($$what)"; \
	  signoff sim signoff/tempo_hold.toml $$b --corner $(CORNER) --out $(MAIN_OUT)/$$b; \
	done
	@echo "== make main: plots into $(PLOTS)/plots"
	@$(PYTHON) scripts/plots.py --corner $(CORNER) --out $(PLOTS)/plots --commit $$(git rev-parse --short HEAD)

# WHOLE=ROOT: the datasheet's four plots from a whole run under ROOT (a CI clone)
DATASHEET_PLOTS := held,spectrum,trim,wake,rate
plots:
	$(PYTHON) scripts/plots.py --corner $(CORNER) --out $(PLOTS)/plots $(if $(WHOLE),--whole $(WHOLE) --only $(DATASHEET_PLOTS) --commit $$(git -C $(WHOLE) rev-parse --short HEAD))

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

wakelines: logic layout
	@mkdir -p doc/runs
	@{ echo "# make wakelines at commit $$(git rev-parse --short HEAD 2>/dev/null), $$(date +%F): benches/wake_lines.sp at ss_cold and ff_hot; output of signoff sim as printed"; \
	  for c in ss_cold ff_hot; do \
	    echo "== signoff sim signoff/tempo_hold.toml wake_lines --corner $$c"; \
	    signoff sim signoff/tempo_hold.toml wake_lines --corner $$c --out build/signoff/wake_lines_$$c || echo "== FAILED: wake_lines at $$c"; \
	    grep -E "^wl_" build/signoff/wake_lines_$$c/spec/wake_lines/$$c/run.log || true; \
	  done; } 2>&1 | tee doc/runs/wake_lines.txt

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
