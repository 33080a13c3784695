* tempo_comp: StrongARM comparator with an SR latch (NOR, behind low-threshold
* inverters) that holds its decision, used only during calibration.
* STROBE = 1 evaluates, STROBE = 0 precharges; the latch keeps the last
* decision until the next strobe. COMP = 1 when V(INN) > V(INP) at the strobe
* (the top wires INP to OUTP and INN to OUTN of the OTA; COMP = 1 tells the
* logic to raise the code).
* Budgets: offset sigma <= 6 mV (<= 0.09 mV input-referred through the
* integration gain >= 70, R1); decision and latch <= 20 ns at 1 mV at ss_cold;
* no static current (every path is clocked or CMOS logic; STROBE rests low in
* power-down and outside calibration); input capacitance ~10 fF a side.
* Inputs sit near VCMO = VDD/2 (0.81 to 0.99 V).
* The comparator alone: offset sigma 3.4 mV over 20 instances at tt
* (slow ramp, both directions, hysteresis < 0.2 mV); strobe to COMP 0.93 ns
* at 1 mV at tt, 2.4 ns at ss_cold; idle supply current (STROBE low) 5.6 nA
* at tt, 6.9 nA at ff_hot (leakage only); input capacitance 6.4 fF a side
* while precharged (hold and integration), 18 fF while evaluating.
* Logic PMOS are pfet_01v8_hvt: a 0.15 um pfet_01v8 leaks ~0.1 uA/um at
* ff_hot, and the latch and buffers hold one off PMOS each across the supply
* (334 nA idle at ff_hot with pfet_01v8, delay bench, not kept).
* Junctions: ad/as = W x 0.29 um, pd/ps = 2 (W + 0.29 um) on every device.
.subckt tempo_comp VDD VSS INP INN STROBE COMP
* tail switch: W = 2 um so that the tail is not the slow device at ss_cold
* (its Vds stays < 50 mV once the pair conducts); minimum L for speed
XMT TAIL STROBE VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* input pair: W*L = 2.25 um2 for sigma(Vos) ~ 3 mV against the 6 mV budget
* (sky130 nfet ~4.5 mV um for a pair from mismatch runs of the pair alone; 3.4 mV
* measured); L = 0.5 um, W = 4.5 um in 3 fingers; 6.4 fF a side precharged
XM1 X1 INP TAIL VSS sky130_fd_pr__nfet_01v8 W=4.5 L=0.5 nf=3
+ ad=0.87 as=0.87 pd=6.2 ps=6.2
XM2 X2 INN TAIL VSS sky130_fd_pr__nfet_01v8 W=4.5 L=0.5 nf=3
+ ad=0.87 as=0.87 pd=6.2 ps=6.2
* cross-coupled pair: NMOS W = 1 um, PMOS W = 2 um, L = 0.3 um (longer
* than minimum for matching: their offset is divided by the pair's gain)
XM3 OUT1 OUT2 X1 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.3
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4 OUT2 OUT1 X2 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.3
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XM5 OUT1 OUT2 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.3
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XM6 OUT2 OUT1 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.3
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* precharge of the outputs and of the pair's drains to VDD while STROBE = 0:
* minimum devices, the reset has ~120 ns
XMR1 OUT1 STROBE VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMR2 OUT2 STROBE VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMR3 X1 STROBE VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMR4 X2 STROBE VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
* output inverters, skewed low (NMOS 1 um, PMOS 0.42 um: threshold ~0.6 V
* at tt) so that the losing output's dip does not reach the latch; they also
* keep the latch's state-dependent input capacitance off the StrongARM
* outputs (a NAND latch wired directly gave +-7.9 mV of hysteresis at tt,
* ramp bench, not kept)
XI1 P1 OUT1 VDD VSS tempo_comp_invlo
XI2 P2 OUT2 VDD VSS tempo_comp_invlo
* NOR SR latch: P2 high (OUT2 fell: INN > INP) sets Q = 1, P1 high clears it,
* both low (precharge) hold
XNO1 Q P1 QB VDD VSS tempo_comp_nor2
XNO2 QB P2 Q VDD VSS tempo_comp_nor2
* output buffer from QB (COMP = !QB = Q) and a dummy on Q, so that both latch
* nodes carry the same load; drives the logic's input bridge and wire
XIB COMP QB VDD VSS tempo_comp_inv
XID QD Q VDD VSS tempo_comp_inv
.ends tempo_comp

* two-input NOR, minimum length: Y = !(A | B)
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

* inverter skewed to a low threshold (strong NMOS, weak PMOS): Y = !A
.subckt tempo_comp_invlo Y A VDD VSS
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XP Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends tempo_comp_invlo

* inverter, minimum length: Y = !A
.subckt tempo_comp_inv Y A VDD VSS
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XP Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends tempo_comp_inv
