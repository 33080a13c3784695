* tempo_flip summing-node, flip-around and plate switches
.subckt tempo_flip VDD VSS SUMP SUMN CSP CSN OUTP OUTN VCMI VCMO S1E S1EB S2 S2B
+ PREI PREIB PREC PRECB

* summing-node switches on VCMI
* low-threshold PMOS: a standard one is off at VCMI = 1.11 V at ss_cold.
* PMOS W = 5 um (~2.5 kohm at ss_cold): the plates' track current across it
* left a signal-dependent charge on the summing nodes
* through the pair's Miller capacitance (SFDR 56 dB at ss_cold with W = 2,
* 64.7 dB with 5). Their injection is common-mode (both sides alike)
XSEN1 SUMP S1E VCMI VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.3 as=0.3 pd=2.6 ps=2.6
XSEP1 SUMP S1EB VCMI VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=0.35 ad=1.5 as=1.5 pd=10.6 ps=10.6
XSEN2 SUMN S1E VCMI VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.3 as=0.3 pd=2.6 ps=2.6
XSEP2 SUMN S1EB VCMI VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=0.35 ad=1.5 as=1.5 pd=10.6 ps=10.6
* flip switches, input plate to output over 0.56..1.24 V (VCMO +- 0.25 V
* at the supply ends); low-threshold devices: a standard pair has a dead
* band at mid-scale at ss_cold. In the hold loop with Cs: NMOS W = 12 um,
* 1.0 kohm at mid-scale at ss_cold, for the loop's margin; PMOS W = 10 um
* only, since a wider one raises the third harmonic at ss_cold
XFN1 CSP S2 OUTP VSS sky130_fd_pr__nfet_01v8_lvt W=12 L=0.35 nf=6 ad=1.8 as=1.8 pd=15 ps=15
XFP1 CSP S2B OUTP VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=0.5 nf=5 ad=1.5 as=1.5 pd=12.5 ps=12.5
XFN2 CSN S2 OUTN VSS sky130_fd_pr__nfet_01v8_lvt W=12 L=0.35 nf=6 ad=1.8 as=1.8 pd=15 ps=15
XFP2 CSN S2B OUTN VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=0.5 nf=5 ad=1.5 as=1.5 pd=12.5 ps=12.5
* plate precharge, so that no plate floats into the first track (oxide):
* in power-down on its output (near VDD), so that no voltage stands across
* the off flip switches; in calibration on VCMO. Minimum devices, ~20 ns
* against Cs
XPIN1 CSP PREI OUTP VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.13 as=0.13 pd=1.5 ps=1.5
XPIP1 CSP PREIB OUTP VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.35 ad=0.13 as=0.13 pd=1.5 ps=1.5
XPIN2 CSN PREI OUTN VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.13 as=0.13 pd=1.5 ps=1.5
XPIP2 CSN PREIB OUTN VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.35 ad=0.13 as=0.13 pd=1.5 ps=1.5
XPCN1 CSP PREC VCMO VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.13 as=0.13 pd=1.5 ps=1.5
XPCP1 CSP PRECB VCMO VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.35 ad=0.13 as=0.13 pd=1.5 ps=1.5
XPCN2 CSN PREC VCMO VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.13 as=0.13 pd=1.5 ps=1.5
XPCP2 CSN PRECB VCMO VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.35 ad=0.13 as=0.13 pd=1.5 ps=1.5
* wire loads: ~80 um of metal 2 a line to the drawn core and the OTA
CWIRE_SUMP SUMP VSS 10f
CWIRE_SUMN SUMN VSS 10f
CWIRE_CSP CSP VSS 10f
CWIRE_CSN CSN VSS 10f
.ends tempo_flip
