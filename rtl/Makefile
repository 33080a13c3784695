# tempo_cal, the calibration logic: two views of the one source, and its tests.
#   make -C rtl cosim   build/logic/tempo_cal.so, build/logic/tempo_cal_cosim.spice
#                       (Verilator through ngspice's vlnggen, for d_cosim)
#   make -C rtl mapped  build/logic/tempo_cal_mapped.v, tempo_cal_stat.txt and
#                       tempo_cal_counts.txt (Yosys to sky130_fd_sc_hd: the
#                       cell budget, and the netlist of the RTL tests)
#   make -C rtl flow    build/flow: the routed netlist (flow/run.sh, ORFS)
#   make -C rtl cells   build/logic/tempo_cal_cells.spice, the routed netlist
#                       as kit cells, for the power benches
#   make -C rtl leakage build/logic/tempo_cal_leakage.txt, the routed netlist's
#                       leakage by the Liberty at ff, 100 C, 1.95 V
#   make -C rtl test    tests/test_rtl.py (Icarus benches, cell counts)
#   make -C rtl clean
# Outputs go to build/logic under the project's root, the flow's to
# build/flow. JOBS bounds Verilator's compile jobs. No view is committed.

ROOT   := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
OUT    := $(ROOT)/build/logic
SRC    := $(ROOT)/rtl/tempo_cal.sv
VIEWS  := $(ROOT)/rtl/tempo_cal_views.py
PYTHON ?= python3
JOBS   ?= 2
PDK_ROOT ?= /opt/pdk
HD     := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LIB    := $(HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
KIT    := $(HD)/spice/sky130_fd_sc_hd.spice
FLOW_RES := $(ROOT)/build/flow/results/sky130hd/tempo_cal/base
LEAK_LIB := $(HD)/lib/sky130_fd_sc_hd__ff_100C_1v95.lib
FLOW_SRC := $(SRC) $(addprefix $(ROOT)/flow/,run.sh config.mk tempo_cal.sdc post_cts.tcl leaky_cells.py)

.PHONY: all cosim mapped flow cells leakage test clean
all: cosim mapped cells leakage

cosim: $(OUT)/tempo_cal.so $(OUT)/tempo_cal_cosim.spice
mapped: $(OUT)/tempo_cal_counts.txt
flow: $(FLOW_RES)/6_final.v
cells: $(OUT)/tempo_cal_cells.spice
leakage: $(OUT)/tempo_cal_leakage.txt

# vlnggen names its output after the first .v file that it is given, hence the
# link tempo_cal.v (Verilator reads it as SystemVerilog). --x-initial 0: every
# register starts at 0, the power-up that tempo_cal_cosim.spice states.
# vlnggen exits 0 even when Verilator fails: the library's presence is checked.
$(OUT)/tempo_cal.so: $(SRC)
	rm -rf $(OUT)/vlnggen $@
	mkdir -p $(OUT)/vlnggen
	ln -s $(SRC) $(OUT)/vlnggen/tempo_cal.v
	cd $(OUT)/vlnggen && ngspice -n vlnggen -- -j $(JOBS) --top-module tempo_cal_cosim \
	    --x-initial 0 -Wall -Wno-DECLFILENAME tempo_cal.v > vlnggen.log 2>&1 < /dev/null || true
	test -f $(OUT)/vlnggen/tempo_cal.so || { tail -30 $(OUT)/vlnggen/vlnggen.log; exit 1; }
	mv $(OUT)/vlnggen/tempo_cal.so $@

$(OUT)/tempo_cal_cosim.spice: $(VIEWS)
	mkdir -p $(OUT)
	$(PYTHON) $(VIEWS) cosim $@

# abc needs TMPDIR=/tmp on this host. lpflow cells are power-gating cells, not
# for a plain netlist. The constant input of the CAL_START edge store becomes a
# conb tie cell, counted with the other cells. check -assert fails the build on
# a combinational loop, a multiple driver or an undriven input.
MAP := read_slang $(SRC) --top tempo_cal; \
       synth -top tempo_cal -flatten -nofsm; \
       check -assert; \
       dfflibmap -liberty $(LIB) -dont_use *lpflow*; \
       abc -liberty $(LIB) -dont_use *lpflow*; \
       hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO; \
       opt_clean; \
       tee -q -o $(OUT)/tempo_cal_stat.txt stat -liberty $(LIB); \
       write_verilog -noattr $(OUT)/tempo_cal_mapped.v

$(OUT)/tempo_cal_mapped.json: $(SRC)
	mkdir -p $(OUT)
	TMPDIR=/tmp yosys -q -l $(OUT)/yosys.log -p '$(MAP); write_json $@'

$(OUT)/tempo_cal_counts.txt: $(OUT)/tempo_cal_mapped.json $(VIEWS)
	$(PYTHON) $(VIEWS) count $< > $@
	cat $@

# The flow writes 6_final.v last of its results; the DEF comes with it.
$(FLOW_RES)/6_final.v: $(FLOW_SRC)
	$(ROOT)/flow/run.sh

$(OUT)/tempo_cal_cells.spice: $(FLOW_RES)/6_final.v $(VIEWS) | $(OUT)/tempo_cal_counts.txt
	mkdir -p $(OUT)
	$(PYTHON) $(VIEWS) cells $< $(FLOW_RES)/6_final.def $(KIT) $@

$(OUT)/tempo_cal_leakage.txt: $(FLOW_RES)/6_final.v $(VIEWS)
	mkdir -p $(OUT)
	$(PYTHON) $(VIEWS) leakage $< $(FLOW_RES)/6_final.def $(LEAK_LIB) > $@
	cat $@

test:
	cd $(ROOT) && $(PYTHON) -m pytest -q -p no:cacheprovider tests/test_rtl.py

clean:
	rm -rf $(OUT)
