* tempo_comp StrongARM comparator with a latch that holds its decision

.subckt tempo_comp VDD VSS INP INN STROBE COMP
* STROBE high evaluates, low precharges; COMP = 1 when INN > INP
* tail switch: W = 2 um, so that it is not the slow device at ss_cold
XMT TAIL STROBE VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* input pair: W*L 2.25 um2 for 3.4 mV offset sigma against 6 mV
XM1 X1 INP TAIL VSS sky130_fd_pr__nfet_01v8 W=4.5 L=0.5 nf=3
+ ad=0.87 as=0.87 pd=6.2 ps=6.2
XM2 X2 INN TAIL VSS sky130_fd_pr__nfet_01v8 W=4.5 L=0.5 nf=3
+ ad=0.87 as=0.87 pd=6.2 ps=6.2
* cross-coupled pair: L = 0.3 um for matching (divided by the pair's gain)
XM3 OUT1 OUT2 X1 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.3
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4 OUT2 OUT1 X2 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.3
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XM5 OUT1 OUT2 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.3
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XM6 OUT2 OUT1 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.3
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* precharge to VDD: minimum devices, the reset has ~120 ns
XMR1 OUT1 STROBE VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMR2 OUT2 STROBE VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMR3 X1 STROBE VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMR4 X2 STROBE VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
* inverters skewed low (threshold ~0.6 V at tt), so that the losing output's
* dip does not reach the latch; they keep the latch's state-dependent load
* off the StrongARM outputs (hysteresis < 0.2 mV)
XI1 P1 OUT1 VDD VSS tempo_comp_invlo
XI2 P2 OUT2 VDD VSS tempo_comp_invlo
* NOR SR latch: P2 sets Q, P1 clears it, both low hold
XNO1 Q P1 QB VDD VSS tempo_comp_nor2
XNO2 QB P2 Q VDD VSS tempo_comp_nor2
* output buffer, and a dummy on Q so that both latch nodes carry one load
XIB COMP QB VDD VSS tempo_comp_inv
XID QD Q VDD VSS tempo_comp_inv
.ends tempo_comp

* two-input NOR; high-threshold PMOS here and below, for the off leakage at
* ff_hot
.subckt tempo_comp_nor2 Y A B VDD VSS
XN1 Y A VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XN2 Y B VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XP1 M A VDD VDD sky130_fd_pr__pfet_01v8_hvt W=2 L=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XP2 Y B M VDD sky130_fd_pr__pfet_01v8_hvt W=2 L=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends tempo_comp_nor2

* inverter skewed to a low threshold
.subckt tempo_comp_invlo Y A VDD VSS
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XP Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends tempo_comp_invlo

* inverter
.subckt tempo_comp_inv Y A VDD VSS
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XP Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends tempo_comp_inv
