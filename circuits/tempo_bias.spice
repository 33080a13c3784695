* tempo_bias bias lines, common-mode references and the trim current
.subckt tempo_bias VDD VSS IBIAS PD PDB THR THRB VCMI VCMO ITRIM VBN VBP VPC
+ VNC VCMR VBNF VBPF

* IBIAS diode
* 10 uA at gm/ID 12; the OTA's units are 3.45 um, +4% for their lower Vds.
* No cascode: one biased from VNC closed a loop that rang at wake
XMB0 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=3.3 L=1 nf=1
+ ad=1 as=1 pd=7.5 ps=7.5
* power-down: the family's gates to ground
XMB0P IBIAS PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1
+ ad=0.12 as=0.12 pd=1.4 ps=1.4
* 20 kohm into VBNF: with ~0.5 pF of gates, 10 ns that keep the OTA's
* kickback off the diode
XRBN IBIAS VBNF VSS sky130_fd_pr__res_high_po_0p35 W=0.35 L=19.1
XMB0Q VBNF PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1
+ ad=0.12 as=0.12 pd=1.4 ps=1.4

* VBP, the folding sources' gate: 10 uA into the PMOS diode at gm/ID 8,
* their density; under it a replica of the OTA's PMOS cascode, so that its
* Vsd equals theirs. At the thermal bias (THR = 1) 5 uA (two VBNF units in
* series) into four such diodes, an eighth of the density: VBP's line
* (~4.5 pF) settles in ~35 ns after a wake or a change of rate (~110 ns with
* an eighth of the current in one diode). Each sink through a switch at its
* drain, where its drop only shortens Vds
XMB1 B1D VBNF VSS VSS sky130_fd_pr__nfet_01v8 W=3.45 L=1 nf=1
+ ad=1 as=1 pd=7.5 ps=7.5
XSW1 VBP THRB B1D VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.6 ps=4.6
XMB1HA B1H VBNF MB1H VSS sky130_fd_pr__nfet_01v8 W=3.45 L=1 nf=1
+ ad=1 as=1 pd=7.5 ps=7.5
XMB1HB MB1H VBNF VSS VSS sky130_fd_pr__nfet_01v8 W=3.45 L=1 nf=1
+ ad=1 as=1 pd=7.5 ps=7.5
XSW1H VBP THR B1H VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.6 ps=4.6
XMB2 BY VBP VDD VDD sky130_fd_pr__pfet_01v8 W=8.8 L=1.5 nf=1
+ ad=2.55 as=2.55 pd=18 ps=18
XMB2C VBD VPC BY BY sky130_fd_pr__pfet_01v8 W=20 L=0.75 nf=3
+ ad=4.1 as=4.1 pd=18 ps=18
* the three more diodes of the thermal bias, switched in at their drain
XMB2W BYW VBP VDD VDD sky130_fd_pr__pfet_01v8 W=26.4 L=1.5 nf=3
+ ad=7.7 as=7.7 pd=33 ps=33
XMB2WC VBW VPC BYW BYW sky130_fd_pr__pfet_01v8 W=60 L=0.75 nf=9
+ ad=12.3 as=12.3 pd=55 ps=55
XSW2W VBD THRB VBW VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.6 ps=8.6
* power-down: the diode opened and VBP on ground (the folding nodes rest
* at VDD with no current), so that at wake the diode pulls VBP up at once
XMB2S VBP PD VBD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1
+ ad=1.16 as=1.16 pd=8.6 ps=8.6
XMB2Q VBP PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1
+ ad=0.12 as=0.12 pd=1.4 ps=1.4

* VBN, the OTA's tail, sinks and CM amplifier and the replica's tail: a unit
* diode carrying a copy of VBP's diode current (same device, same cascode),
* so that the sinks follow the folding sources through a change of rate,
* as VBP's line relaxes (an instant VBN left the sources at full current
* and railed the outputs). Opened and on ground in power-down
XMBX BYX VBP VDD VDD sky130_fd_pr__pfet_01v8 W=8.8 L=1.5 nf=1
+ ad=2.55 as=2.55 pd=18 ps=18
XMBXC VBXD VPC BYX BYX sky130_fd_pr__pfet_01v8 W=20 L=0.75 nf=3
+ ad=4.1 as=4.1 pd=18 ps=18
XMBXS VBN PD VBXD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1
+ ad=1.16 as=1.16 pd=8.6 ps=8.6
XMBND VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 W=3.45 L=1 nf=1
+ ad=1 as=1 pd=7.5 ps=7.5
XMBNQ VBN PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1
+ ad=0.12 as=0.12 pd=1.4 ps=1.4

* VBPF: a PMOS diode of XMDP's size carrying I_D (four VBNF units in series,
* as I_D's), so that XMDP puts back I_D itself; unscaled, for the lines that
* keep their current at the thermal bias (XMDP and VNC's XMB5); power-down as
* VBP's
XMBF1 VBPF VBNF MFA VSS sky130_fd_pr__nfet_01v8 W=3.45 L=1 nf=1
+ ad=1 as=1 pd=7.5 ps=7.5
XMBF1B MFA VBNF MFB VSS sky130_fd_pr__nfet_01v8 W=3.45 L=1 nf=1
+ ad=1 as=1 pd=7.5 ps=7.5
XMBF1C MFB VBNF MFC VSS sky130_fd_pr__nfet_01v8 W=3.45 L=1 nf=1
+ ad=1 as=1 pd=7.5 ps=7.5
XMBF1D MFC VBNF VSS VSS sky130_fd_pr__nfet_01v8 W=3.45 L=1 nf=1
+ ad=1 as=1 pd=7.5 ps=7.5
XMBF2 BYF VBPF VDD VDD sky130_fd_pr__pfet_01v8 W=1.3 L=1.5 nf=1
+ ad=0.38 as=0.38 pd=3.2 ps=3.2
XMBF2C VBFD VPC BYF BYF sky130_fd_pr__pfet_01v8 W=3 L=0.75 nf=1
+ ad=0.87 as=0.87 pd=6.6 ps=6.6
XMBF2S VBPF PD VBFD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.6 ps=2.6
XMBF2Q VBPF PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1
+ ad=0.12 as=0.12 pd=1.4 ps=1.4

* VPC
* the ladder's 13/16 tap less a diode at ~1.4 x the PMOS cascode's density:
* the folding sources keep Vsd = 3/16 VDD + a little at every corner.
* 2.5 uA through the diode, put back into L13 by XMB3I from an identical
* branch, so that the ladder is not loaded
XMB3 VPC VBNF VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
+ ad=0.29 as=0.29 pd=2.6 ps=2.6
XMB4 VPC VPC V4S V4S sky130_fd_pr__pfet_01v8 W=3.6 L=0.75 nf=1
+ ad=1.04 as=1.04 pd=7.8 ps=7.8
XMB3D V3E VBNF VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
+ ad=0.29 as=0.29 pd=2.6 ps=2.6
XMB3E V3E V3E VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=2 nf=1
+ ad=0.87 as=0.87 pd=6.6 ps=6.6
XMB3I L13 V3E VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=2 nf=1
+ ad=0.87 as=0.87 pd=6.6 ps=6.6
* power-down: VPC on ground and the diode's source opened, so that the
* ladder does not feed it; XMB4S L = 0.5 um for its off leakage at ff_hot
XMB3P VPC PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1
+ ad=0.12 as=0.12 pd=1.4 ps=1.4
XMB4S V4S PD L13 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1
+ ad=0.58 as=0.58 pd=4.6 ps=4.6

* VNC
* ~2.2 uA into a long NMOS diode at gm/ID ~4: ~0.25 V on the OTA's output
* sinks (Vdsat 0.14 V). Power-down: the diode cut at its source, VNC on VDD
XMB5 VNC VBPF VDD VDD sky130_fd_pr__pfet_01v8 W=9.1 L=6 nf=1
+ ad=2.64 as=2.64 pd=18.8 ps=18.8
XMB6 VNC VNC V6S VSS sky130_fd_pr__nfet_01v8 W=0.42 L=3.3 nf=1
+ ad=0.12 as=0.12 pd=1.7 ps=1.7
XMB6S V6S PDB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.6 ps=2.6
XMB5P VNC PDB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1
+ ad=0.12 as=0.12 pd=1.4 ps=1.4

* ITRIM
* gm_r x dV, 1.9 uA at tt: gm_r is a replica pair's at the OTA pair's
* inversion level, so that the trim step ITRIM / gm holds with temperature;
* dV = I_D x R_D (2.25 uA through 21.3 kohm, 48 mV), so that it holds with
* the supply. XMDP puts about I_D into VCMI, so that the ladder carries only
* the difference. I_D from four unit devices in series: -3.7% from -40 to
* 105 C against RD's +7.5%
XRD VCMI VCMT VSS sky130_fd_pr__res_high_po_0p35 W=0.35 L=20.5
XMDN VCMT VBNF MDA VSS sky130_fd_pr__nfet_01v8 W=3.45 L=1 nf=1
+ ad=1 as=1 pd=7.5 ps=7.5
XMDNB MDA VBNF MDB VSS sky130_fd_pr__nfet_01v8 W=3.45 L=1 nf=1
+ ad=1 as=1 pd=7.5 ps=7.5
XMDNC MDB VBNF MDC VSS sky130_fd_pr__nfet_01v8 W=3.45 L=1 nf=1
+ ad=1 as=1 pd=7.5 ps=7.5
XMDND MDC VBNF VSS VSS sky130_fd_pr__nfet_01v8 W=3.45 L=1 nf=1
+ ad=1 as=1 pd=7.5 ps=7.5
XMDP VCMI VBPF VDD VDD sky130_fd_pr__pfet_01v8 W=1.3 L=1.5 nf=1
+ ad=0.38 as=0.38 pd=3.2 ps=3.2
* replica pair: 2.5 uA each in 30/2 um, weaker inversion than the OTA's
* pair, so that ITRIM falls ~9% more than gm at the thermal bias and offsets
* the trim DAC's mirror, whose weak-inversion units there gain ~12% on ITRIM;
* L = 2 um for matching
* for matching
XMRA RDA VCMI RS VSS sky130_fd_pr__nfet_01v8 W=30 L=2 nf=3
+ ad=4.35 as=4.35 pd=33 ps=33
XMRB RDB VCMT RS VSS sky130_fd_pr__nfet_01v8 W=30 L=2 nf=3
+ ad=4.35 as=4.35 pd=33 ps=33
* tail: half a unit, 5 uA
XMRT RS VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1.65 L=1 nf=1
+ ad=0.48 as=0.48 pd=4.3 ps=4.3
* I(B) mirrored into A's drain, where XMPO takes I(A) - I(B), given out by
* XMPO2; equal diodes give both drains one Vds. Low-threshold PMOS, so that
* the replica stays in saturation at ss_cold; 16 um2 for matching
XMPB RDB RDB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=2 nf=1
+ ad=2.32 as=2.32 pd=16.6 ps=16.6
XMPB2 RDA RDB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=2 nf=1
+ ad=2.32 as=2.32 pd=16.6 ps=16.6
XMPO RDA RDA VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=2 nf=1
+ ad=2.32 as=2.32 pd=16.6 ps=16.6
XMPO2 V7 RDA VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=2 nf=1
+ ad=2.32 as=2.32 pd=16.6 ps=16.6
* power-down: ITRIM opened, both diode lines on VDD
XMB7S ITRIM PD V7 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.6 ps=2.6
XMPBT RDB PDB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1
+ ad=0.12 as=0.12 pd=1.4 ps=1.4
XMPOT RDA PDB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1
+ ad=0.12 as=0.12 pd=1.4 ps=1.4

* ladder
* 16 units of 5.625 kohm, 20 uA at 1.8 V; VCMO at 8/16 (22.5 kohm x ~2.2 pF
* of reset load = 50 ns), VCMI at 11/16. In power-down the bottom opens and
* every tap rests on VDD; L = 0.5 um for the switch's off leakage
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

* VCMR
* VDD/2 for the CM amplifier's reference alone, on its own 2 x 450 kohm
* (2 uA), so that the OTA's CM current into VCMO does not move it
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
* body capacitance of the divider, a parasitic estimate: the poly edge's
* 0.111 fF/um (Magic's sky130A.tech), which the kit's model leaves out;
* 12.5 fF a segment, half at each end
CBODY_RT1 RT1 VSS 12.5f
CBODY_RT2 RT2 VSS 12.5f
CBODY_RT3 RT3 VSS 12.5f
CBODY_VCMR VCMR VSS 12.5f
CBODY_RB1 RB1 VSS 12.5f
CBODY_RB2 RB2 VSS 12.5f
CBODY_RB3 RB3 VSS 12.5f
CBODY_RB RB VSS 6.2f
.ends tempo_bias
