* tempo_bias: IBIAS mirrors, the OTA's bias lines, VCMI, VCMO, VCMR and the trim DAC's current ITRIM
.subckt tempo_bias VDD VSS IBIAS PD PDB VCMI VCMO ITRIM VBN VBP VPC VNC VCMR

* --- IBIAS diode: 1 unit of the NMOS family, 10 uA in 3.3 um / 1 um
* (gm/ID 12; the OTA's units are 3.45 um, +4% for their lower Vds). No
* cascode: one biased from VNC closed a loop VBN -> VBP -> VNC -> VBN that
* rang at wake
XMB0 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=3.3 L=1 nf=1
+ ad=1 as=1 pd=7.5 ps=7.5
* power-down: the family's gates to ground (IBIAS is 0 then)
XMB0P IBIAS PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1
+ ad=0.12 as=0.12 pd=1.4 ps=1.4
* 20 kohm into VBN: with ~0.5 pF of gates a 10 ns RC that keeps the OTA's
* kickback off the diode (res_high_po, 0.995 kohm/um)
XRBN IBIAS VBN VSS sky130_fd_pr__res_high_po_0p35 W=0.35 L=19.1
XMB0Q VBN PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1
+ ad=0.12 as=0.12 pd=1.4 ps=1.4

* --- VBP: 10 uA (1 NMOS unit) into the PMOS diode, 8.8 um / 1.5 um
* (gm/ID 8); the OTA's folding sources are ~14 of these. Under the diode a
* replica of the OTA's PMOS cascode (gate VPC, 1/7 of its W, body to
* source), so that its Vsd equals the folding sources'
XMB1 VBP VBN VSS VSS sky130_fd_pr__nfet_01v8 W=3.45 L=1 nf=1
+ ad=1 as=1 pd=7.5 ps=7.5
XMB2 BY VBP VDD VDD sky130_fd_pr__pfet_01v8 W=8.8 L=1.5 nf=1
+ ad=2.55 as=2.55 pd=18 ps=18
XMB2C VBD VPC BY BY sky130_fd_pr__pfet_01v8 W=20 L=0.75 nf=3
+ ad=4.1 as=4.1 pd=18 ps=18
* power-down: the diode opened and VBP on ground, so the folding sources
* hold the folding nodes at VDD with no current; at wake the diode pulls
* VBP up at once (no slow 2 pF slew of VBP by 10 uA)
XMB2S VBP PD VBD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1
+ ad=1.16 as=1.16 pd=8.6 ps=8.6
XMB2Q VBP PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1
+ ad=0.12 as=0.12 pd=1.4 ps=1.4

* --- VPC = V(L13) - Vsg(XMB4): the ladder's 13/16 tap less a diode at
* ~1.4 x the OTA's PMOS cascode's current density (body to source): the
* folding sources keep Vsd = 3/16 VDD + a little (0.31 V at 1.62 V, 0.40 V
* at 1.98 V), between their Vdsat + 30 mV and the cascode's at the top of
* the swing at every corner (a Sooch pair starved ss_cold and squeezed
* ss_hot). 2.5 uA (a quarter unit) through the diode, put back into L13 by
* XMB3I from an identical branch, so that the ladder is not loaded (a
* return taken from VBP closed a loop through XMB2C that railed VPC at wake)
XMB3 VPC VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
+ ad=0.29 as=0.29 pd=2.6 ps=2.6
XMB4 VPC VPC V4S V4S sky130_fd_pr__pfet_01v8 W=3.6 L=0.75 nf=1
+ ad=1.04 as=1.04 pd=7.8 ps=7.8
XMB3D V3E VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
+ ad=0.29 as=0.29 pd=2.6 ps=2.6
XMB3E V3E V3E VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=2 nf=1
+ ad=0.87 as=0.87 pd=6.6 ps=6.6
XMB3I L13 V3E VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=2 nf=1
+ ad=0.87 as=0.87 pd=6.6 ps=6.6
* power-down: VPC on ground, the diode's source opened (the OTA's outputs,
* near VDD through the folding sources and the reset switches, would feed
* the ladder into the grounded VPC); at wake the diode pulls VPC up at once.
* XMB4S is 0.5 um long: at 0.15 um it leaked 52 nA at ff_hot from the
* ladder, which rests on VDD in power-down
XMB3P VPC PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1
+ ad=0.12 as=0.12 pd=1.4 ps=1.4
XMB4S V4S PD L13 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1
+ ad=0.58 as=0.58 pd=4.6 ps=4.6

* --- VNC: ~2.2 uA (a VBP-family device at L = 6 um) into a long NMOS
* diode at gm/ID ~4 (Vgs ~1.0 V at tt): ~0.25 V on the OTA's output sinks
* (Vdsat 0.14 V). Power-down: the diode cut at its source and VNC on VDD
* (no current: the sinks are off); at wake the diode pulls it down at once
XMB5 VNC VBP VDD VDD sky130_fd_pr__pfet_01v8 W=8.8 L=6 nf=1
+ ad=2.55 as=2.55 pd=18 ps=18
XMB6 VNC VNC V6S VSS sky130_fd_pr__nfet_01v8 W=0.42 L=3.3 nf=1
+ ad=0.12 as=0.12 pd=1.7 ps=1.7
XMB6S V6S PDB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.6 ps=2.6
XMB5P VNC PDB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1
+ ad=0.12 as=0.12 pd=1.4 ps=1.4

* --- ITRIM = gm_r x dV, 1.9 uA at tt: gm_r is a replica pair's at the OTA
* pair's inversion level, so that ITRIM / gm(pair), the trim step, holds
* with temperature; dV = I_D x R_D (2.25 uA of the NMOS family through
* 21.3 kohm, 48 mV at tt), so that the step holds with the supply too.
* dV across RD, from VCMI (the pair's own common mode) down to VCMT, the
* replica's second gate; XMDN sinks I_D from VCMT and sets it, and XMDP
* puts about the same current into VCMI, so that the ladder carries only
* their difference. RD's body rises 7.5% from -40 to 105 C; I_D, four
* unit-wide devices in series, falls 3.7% (a single device of a quarter
* unit's width, W = 0.86 um, rose 22%), so dV rises 3.5%
XRD VCMI VCMT VSS sky130_fd_pr__res_high_po_0p35 W=0.35 L=20.5
XMDN VCMT VBN MDA VSS sky130_fd_pr__nfet_01v8 W=3.45 L=1 nf=1
+ ad=1 as=1 pd=7.5 ps=7.5
XMDNB MDA VBN MDB VSS sky130_fd_pr__nfet_01v8 W=3.45 L=1 nf=1
+ ad=1 as=1 pd=7.5 ps=7.5
XMDNC MDB VBN MDC VSS sky130_fd_pr__nfet_01v8 W=3.45 L=1 nf=1
+ ad=1 as=1 pd=7.5 ps=7.5
XMDND MDC VBN VSS VSS sky130_fd_pr__nfet_01v8 W=3.45 L=1 nf=1
+ ad=1 as=1 pd=7.5 ps=7.5
XMDP VCMI VBP VDD VDD sky130_fd_pr__pfet_01v8 W=1.3 L=1.5 nf=1
+ ad=0.38 as=0.38 pd=3.2 ps=3.2
* replica pair, gates on VCMI and VCMT: W = 5 um, one finger as the pair's,
* L = 2 um for matching; 2.5 uA each = 1 uA/sq as the pair's 77 uA in
* 40/0.5 (gm/ID ~17). ITRIM = I(A) - I(B) = gm_r x dV less a few % of
* large-signal compression (dV x gm/ID / 2 ~0.4)
XMRA RDA VCMI RS VSS sky130_fd_pr__nfet_01v8 W=5 L=2 nf=1
+ ad=1.45 as=1.45 pd=10.6 ps=10.6
XMRB RDB VCMT RS VSS sky130_fd_pr__nfet_01v8 W=5 L=2 nf=1
+ ad=1.45 as=1.45 pd=10.6 ps=10.6
* tail: half a unit (5 uA); off in power-down with VBN
XMRT RS VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1.65 L=1 nf=1
+ ad=0.48 as=0.48 pd=4.3 ps=4.3
* I(B) mirrored into A's drain, where the diode XMPO takes I(A) - I(B);
* XMPO2 gives it out as ITRIM. Both diodes alike at alike currents, so both
* replica drains sit at VDD - Vsg (equal Vds, no cascode); low-threshold
* PMOS, W/L = 8/2 (16 um2 for matching): with the plain pfet (|Vt| ~1 V)
* the drains fell to 0.5 V and the replica left saturation at ss_cold
XMPB RDB RDB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=2 nf=1
+ ad=2.32 as=2.32 pd=16.6 ps=16.6
XMPB2 RDA RDB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=2 nf=1
+ ad=2.32 as=2.32 pd=16.6 ps=16.6
XMPO RDA RDA VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=2 nf=1
+ ad=2.32 as=2.32 pd=16.6 ps=16.6
XMPO2 V7 RDA VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=2 nf=1
+ ad=2.32 as=2.32 pd=16.6 ps=16.6
* power-down: ITRIM opened (the trim DAC ties it to ground), both diode
* lines on VDD
XMB7S ITRIM PD V7 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.6 ps=2.6
XMPBT RDB PDB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1
+ ad=0.12 as=0.12 pd=1.4 ps=1.4
XMPOT RDA PDB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1
+ ad=0.12 as=0.12 pd=1.4 ps=1.4

* --- ladder: 16 units of 5.625 kohm (0.35 x 4.69 um: 0.995 kohm/um +
* 0.96 kohm heads), 90 kohm, 20 uA at 1.8 V. VCMO at 8/16 (Thevenin
* 22.5 kohm x ~2.2 pF of reset load = 50 ns), VCMI at 11/16 (1.11 V at
* 1.62 V, 1.36 V at 1.98 V). In power-down only the bottom opens, so that
* every tap rests on VDD (the OTA's outputs and VCMO are there too);
* L = 0.5 um for the switch's off leakage at ff_hot (40 pA)
XRL16 VDD L15 VSS sky130_fd_pr__res_high_po_0p35 W=0.35 L=4.69
XRL15 L15 L14 VSS sky130_fd_pr__res_high_po_0p35 W=0.35 L=4.69
XRL14 L14 L13 VSS sky130_fd_pr__res_high_po_0p35 W=0.35 L=4.69
XRL13 L13 L12 VSS sky130_fd_pr__res_high_po_0p35 W=0.35 L=4.69
XRL12 L12 VCMI VSS sky130_fd_pr__res_high_po_0p35 W=0.35 L=4.69
XRL11 VCMI L10 VSS sky130_fd_pr__res_high_po_0p35 W=0.35 L=4.69
XRL10 L10 L9 VSS sky130_fd_pr__res_high_po_0p35 W=0.35 L=4.69
XRL9 L9 VCMO VSS sky130_fd_pr__res_high_po_0p35 W=0.35 L=4.69
XRL8 VCMO L7 VSS sky130_fd_pr__res_high_po_0p35 W=0.35 L=4.69
XRL7 L7 L6 VSS sky130_fd_pr__res_high_po_0p35 W=0.35 L=4.69
XRL6 L6 L5 VSS sky130_fd_pr__res_high_po_0p35 W=0.35 L=4.69
XRL5 L5 L4 VSS sky130_fd_pr__res_high_po_0p35 W=0.35 L=4.69
XRL4 L4 L3 VSS sky130_fd_pr__res_high_po_0p35 W=0.35 L=4.69
XRL3 L3 L2 VSS sky130_fd_pr__res_high_po_0p35 W=0.35 L=4.69
XRL2 L2 L1 VSS sky130_fd_pr__res_high_po_0p35 W=0.35 L=4.69
XRL1 L1 LB VSS sky130_fd_pr__res_high_po_0p35 W=0.35 L=4.69
XSLB LB PDB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1
+ ad=0.58 as=0.58 pd=4.6 ps=4.6

* --- VCMR: VDD/2 for the OTA's CM amplifier's reference only, on its own
* 2 x 450 kohm divider (2 uA), so that the OTA's CM current into VCMO
* while RST is high does not move it; no decoupling. Each half in four
* segments of 112.75 um; in power-down the bottom opens (VCMR on VDD)
XRR2A VDD RT1 VSS sky130_fd_pr__res_high_po_0p35 W=0.35 L=112.75
XRR2B RT1 RT2 VSS sky130_fd_pr__res_high_po_0p35 W=0.35 L=112.75
XRR2C RT2 RT3 VSS sky130_fd_pr__res_high_po_0p35 W=0.35 L=112.75
XRR2D RT3 VCMR VSS sky130_fd_pr__res_high_po_0p35 W=0.35 L=112.75
XRR1A VCMR RB1 VSS sky130_fd_pr__res_high_po_0p35 W=0.35 L=112.75
XRR1B RB1 RB2 VSS sky130_fd_pr__res_high_po_0p35 W=0.35 L=112.75
XRR1C RB2 RB3 VSS sky130_fd_pr__res_high_po_0p35 W=0.35 L=112.75
XRR1D RB3 RB VSS sky130_fd_pr__res_high_po_0p35 W=0.35 L=112.75
XSRB RB PDB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1
+ ad=0.12 as=0.12 pd=1.4 ps=1.4
* body capacitance estimate of the divider (parasitic estimate): Magic's
* sky130A.tech gives poly over field 106.13 aF/um2 and 55.27 aF/um of
* perimeter, 0.148 fF/um at W = 0.35 um; the kit's res_high_po model holds
* the area part (0.037 fF/um, half at each end of each device), so these
* add the perimeter part, 0.111 fF/um: 12.5 fF a segment, half at each
* end (the half at VDD left out)
CBODY_RT1 RT1 VSS 12.5f
CBODY_RT2 RT2 VSS 12.5f
CBODY_RT3 RT3 VSS 12.5f
CBODY_VCMR VCMR VSS 12.5f
CBODY_RB1 RB1 VSS 12.5f
CBODY_RB2 RB2 VSS 12.5f
CBODY_RB3 RB3 VSS 12.5f
CBODY_RB RB VSS 6.2f
.ends tempo_bias
