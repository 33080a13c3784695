* tempo_flip: summing-node, flip-around and plate switches of the sampler
.subckt tempo_flip VDD VSS SUMP SUMN CSP CSN OUTP OUTN VCMI VCMO S1E S1EB S2 S2B
+ PREI PREIB PREC PRECB
* summing-node switches on VCMI (11/16 VDD: 1.11 V at 1.62 V, 1.36 V at
* 1.98 V): transmission gates whose PMOS is a low-threshold device, since at
* ss_cold a standard pfet (|Vth| ~1.1 V) with |Vgs| = 1.11 V stayed off and
* the summing nodes never reached VCMI. W = 5 um (~2.5 kohm at ss_cold): in
* track the plates' current (Cs dVin/dt, ~3 uA a side for the full-scale
* tone) drops across it, and the OTA, driven by that difference against its
* reset switches, left a signal-dependent charge on the summing nodes
* through the pair's Miller capacitance (SFDR 56 dB at ss_cold with W = 2,
* 64.7 dB with 5). Their injection is common-mode (both sides alike)
XSEN1 SUMP S1E VCMI VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.3 as=0.3 pd=2.6 ps=2.6
XSEP1 SUMP S1EB VCMI VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=0.35 ad=1.5 as=1.5 pd=10.6 ps=10.6
XSEN2 SUMN S1E VCMI VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.3 as=0.3 pd=2.6 ps=2.6
XSEP2 SUMN S1EB VCMI VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=0.35 ad=1.5 as=1.5 pd=10.6 ps=10.6
* flip switches, input plate to output over 0.56..1.24 V (VCMO +- 0.25 V
* at the supply ends): transmission gates of low-threshold devices, since at
* ss_cold (1.62 V, -40 C) a standard pair has a dead band at mid-scale (NMOS
* Vgs and PMOS |Vgs| ~0.81 V, both under threshold). Each is in series with
* Cs inside the hold loop, where its resistance makes a pole with the
* summing node. NMOS W = 12 um: 1.0 kohm at mid-scale at ss_cold (2.8 with
* 4 um, which cost the loop ~16 deg there). PMOS W = 10 um only: a wider one
* raised the third harmonic at ss_cold, ~0.7 dB for each 4 um more. At most
* 3.3 kohm over the swing at ss_cold (at +0.14 V), 1.8 at ss_hot, 1.2 at
* tt. In power-down the plates sit on their outputs (below), so no voltage
* stands across these switches and their off leakage costs nothing
XFN1 CSP S2 OUTP VSS sky130_fd_pr__nfet_01v8_lvt W=12 L=0.35 nf=6 ad=1.8 as=1.8 pd=15 ps=15
XFP1 CSP S2B OUTP VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=0.5 nf=5 ad=1.5 as=1.5 pd=12.5 ps=12.5
XFN2 CSN S2 OUTN VSS sky130_fd_pr__nfet_01v8_lvt W=12 L=0.35 nf=6 ad=1.8 as=1.8 pd=15 ps=15
XFP2 CSN S2B OUTN VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=0.5 nf=5 ad=1.5 as=1.5 pd=12.5 ps=12.5
* plate precharge, so that the first track after a power-down or a
* calibration finds no floating plate (oxide): in power-down each plate is
* tied to its output, which the OTA holds near VDD there (off flip switches
* would otherwise leak from the output to a plate at a lower level, ~0.35 uA
* each at ff_hot); in calibration it sits on VCMO. A plate at or above its
* input puts less than k VDD across the main switch at the first track; one
* on VCMO, within 0.25 V of the input, as in steady clocking. Minimum
* devices: ~20 kohm, 20 ns against Cs.
XPIN1 CSP PREI OUTP VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.13 as=0.13 pd=1.5 ps=1.5
XPIP1 CSP PREIB OUTP VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.35 ad=0.13 as=0.13 pd=1.5 ps=1.5
XPIN2 CSN PREI OUTN VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.13 as=0.13 pd=1.5 ps=1.5
XPIP2 CSN PREIB OUTN VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.35 ad=0.13 as=0.13 pd=1.5 ps=1.5
XPCN1 CSP PREC VCMO VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.13 as=0.13 pd=1.5 ps=1.5
XPCP1 CSP PRECB VCMO VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.35 ad=0.13 as=0.13 pd=1.5 ps=1.5
XPCN2 CSN PREC VCMO VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.13 as=0.13 pd=1.5 ps=1.5
XPCP2 CSN PRECB VCMO VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.35 ad=0.13 as=0.13 pd=1.5 ps=1.5
* schematic wire loads of the routing between the drawn core, these switches
* and the OTA's gates (~80 um of metal 2 a line, ~0.12 fF/um), until drawn
CWIRE_SUMP SUMP VSS 10f
CWIRE_SUMN SUMN VSS 10f
CWIRE_CSP CSP VSS 10f
CWIRE_CSN CSN VSS 10f
.ends tempo_flip
