* tempo_clocks clock gating and switch drivers

* inverter, sized by the NMOS's W (PMOS twice as wide); NMOS L = 0.15 um,
* PMOS high-threshold here and below, for the off leakage at ff_hot
.subckt tc_inv VDD VSS A Y wn=0.5 wp=1
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 W={wn} L=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XP Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt W={wp} L=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends tc_inv

.subckt tc_nand2 VDD VSS A B Y
XN1 Y A M VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2 M B VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP1 Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP2 Y B VDD VDD sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends tc_nand2

.subckt tc_nor2 VDD VSS A B Y
XN1 Y A VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XN2 Y B VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XP1 Y A M VDD sky130_fd_pr__pfet_01v8_hvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP2 M B VDD VDD sky130_fd_pr__pfet_01v8_hvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends tc_nor2

* clock gate: a latch transparent while CK is low, then GCK = CK & Q, so
* that no runt pulse leaves it (R6)
.subckt tc_icg VDD VSS CK EN GCK
XI0 VDD VSS CK CKB tc_inv
* forward clocked inverter, on while CK = 0
XP1 P1 EN VDD VDD sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP2 NB CK P1 VDD sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2 NB CKB N1 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XN1 N1 EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XI1 VDD VSS NB Q tc_inv
* feedback clocked inverter, on while CK = 1
XP3 P3 Q VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XP4 NB CKB P3 VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XN4 NB CK N3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XN3 N3 Q VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XA VDD VSS CK Q GN tc_nand2
XI2 VDD VSS GN GCK tc_inv
.ends tc_icg

* driver: Y = A through two stages, YB = !A through three; fan-out ~3 a
* stage, wf = 3 into up to ~60 fF
.subckt tc_drv VDD VSS A Y YB wf=3
XI1 VDD VSS A A1 tc_inv wn={wf/3} wp={2*wf/3}
XI2 VDD VSS A1 Y tc_inv wn={wf} wp={2*wf}
XI3 VDD VSS A B1 tc_inv wn={wf/6} wp={wf/3}
XI4 VDD VSS B1 B2 tc_inv wn={wf/3} wp={2*wf/3}
XI5 VDD VSS B2 YB tc_inv wn={wf} wp={2*wf}
.ends tc_drv

* bootstrap drivers from A (gated PH1, high = track). The gates of the
* bootstraps' rail-bound devices swing a diode drop short of one rail, so
* that none holds the whole supply and an edge's kick has margin:
*   S1N  0 .. VDD - a PMOS diode   (XMX1)
*   S1P  an NMOS diode .. VDD      (XMXP)
*   S1B  0 .. VDD                  (XMG2)
*   S1BD 0 .. VDD - a PMOS diode   (XMCBB), rising after S1B, falling as
*        S1N rises
.subckt tc_bsdrv VDD VSS A PD S1N S1P S1B S1BD
* AB drives the S1N and S1P final stages, ~25 fF
XI1 VDD VSS A AB tc_inv wn=2 wp=4
* S1N: inverter whose PMOS source hangs under a low-threshold diode (high
* ~0.5 V under VDD at ss_cold, ~0.1 V at ff_hot after a track); low in PD
XDN VHN VHN VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* small final stage: two XMX1 gates and XCG, ~25 fF; the diode 4/0.35 um so
* that its drop stays ~0.5 V while S1N charges at ss_cold
XN1 S1N AB VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XP1 S1N AB VHN VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* S1P: inverter whose NMOS source stands on a low-threshold diode; low in
* hold and in PD, where the leaky XLP keeps it ~0.1 V up at ff_hot. XN2 and
* the diode wide, so that X rises promptly at the hold edge (XN2 12 um: S1P
* down ~1 ns after the edge at ss_cold; a wider diode would lower S1P's
* level after a long sleep, XMXP's oxide margin). XCC (~20 fF from A, one
* stage ahead of AB) cancels the kick of XN2's and XP2's gates at the track
* start; XCP (8 fF) steadies it
XDP VLP VLP VSS VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XN2 S1P AB VLP VSS sky130_fd_pr__nfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XP2 S1P AB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLP S1P VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCC A S1P sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XCP S1P VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
* S1B: three stages into the two XMG2 gates and XRD, ~40 fF
XI3 VDD VSS A B1 tc_inv wn=0.5 wp=1
XI4 VDD VSS B1 B2 tc_inv wn=1 wp=2
XI5 VDD VSS B2 S1B tc_inv wn=2 wp=4
* S1BD: its rise delayed by XRD and XCD (30 kohm, 80 fF), so that at the
* hold start the gate is discharged before the plate is grounded (D9).
* XRD is fed by a pull-up alone, so that at the track start only XNS
* empties XCD: as S1N rises, promptly at tt, slowly at ss_cold, so that the
* plate stays grounded while X falls (a floating plate stalls the turn-on)
* and opens as the gate rises
XPU SBU B2 VDD VDD sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRD SBU DLY VSS sky130_fd_pr__res_high_po_0p35 W=0.35 L=30
* body capacitance of XRD, a parasitic estimate: the poly edge's
* 0.111 fF/um (Magic's sky130A.tech), which the kit's model leaves out
CBODY_RD1 SBU VSS 1.65f
CBODY_RD2 DLY VSS 1.65f
XCD DLY VSS sky130_fd_pr__cap_mim_m3_1 W=6 L=6
* gate S1N, as XMX1's: ~0.5 ns at tt, ~8 ns at ss_cold (S1N a diode under VDD)
XNS DLY S1N VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XID1 VDD VSS DLY DLYB tc_inv
* S1BD = !DLYB & !PD: a NOR whose PMOS stack hangs under a low-threshold
* diode, so that its high level stays under VDD (the leaky XLD holds it
* ~50 mV down at ff_hot); 100 fF and small pull-downs keep the kick at its
* fall small
XDD VHD VHD VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP3 PM3 PD VHD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP4 S1BD DLYB PM3 VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN3 S1BD DLYB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN4 S1BD PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLD S1BD VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XCDD S1BD VSS sky130_fd_pr__cap_mim_m3_1 W=7 L=7
.ends tc_bsdrv

* VALID's rise delay: VR's rise lets a copy of the bias's I_D (VBPF, 2.25 uA,
* a fixed share of IBIAS) charge C (MIM, ~100 fF) to the threshold inverter,
* ~38 ns; its fall at once (XN discharges C). XP opens the source outside VR,
* so that no current flows with VBPF on ground in power-down
.subckt tc_vdly VDD VSS VR VBPF Y
XI0 VDD VSS VR VRB tc_inv
XPS VS VBPF VDD VDD sky130_fd_pr__pfet_01v8 W=1.3 L=1.5 ad=0.38 as=0.38 pd=3.2 ps=3.2
XP VC VRB VS VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XC VC VSS sky130_fd_pr__cap_mim_m3_1 W=7 L=7
XN VC VRB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* threshold inverter, small: C's slow edge crosses it once a period
XNT YB VC VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPT YB VC VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI1 VDD VSS YB Y tc_inv wn=1 wp=2
.ends tc_vdly

.subckt tempo_clocks VDD VSS PH1 PH1E PH2 PD CAL_EN CAL_FIRST S1N S1P S1B S1E S1EB S2 S2B RST RSTB STROBE
+ LCLK PDO PDBO PREI PREIB PREC PRECB S1BD SKIP VEN THR VALID THRO THRBO VBPF
XIPD VDD VSS PD PDB tc_inv
XICE VDD VSS CAL_EN CALB tc_inv
XIF VDD VSS CAL_FIRST FIRSTB tc_inv
* enables: ENS = !PD & !CAL_EN; ENK = !PD & !SKIP (no track in the
* skipped periods of a thermal-rate frame); ENT = ENK & !CAL_EN
XNR VDD VSS PD CAL_EN ENS_ tc_nor2
XIE1 VDD VSS ENS_ ENSB tc_inv
XIE2 VDD VSS ENSB ENS tc_inv
XNK VDD VSS PD SKIP ENK tc_nor2
XIK VDD VSS ENK PDSK tc_inv
XNT VDD VSS PDSK CAL_EN ENT_ tc_nor2
XIT1 VDD VSS ENT_ ENTB tc_inv
XIT2 VDD VSS ENTB ENT tc_inv
* the gates: S1G off in PD, calibration and skipped periods, S2G in PD and
* calibration, S1EG and PH1G in PD and skipped periods, PH2G in PD
XG1 VDD VSS PH1 ENT S1G tc_icg
XG1E VDD VSS PH1E ENK S1EG tc_icg
XG1P VDD VSS PH1 ENK PH1G tc_icg
XG2 VDD VSS PH2 ENS S2G tc_icg
XG2P VDD VSS PH2 PDB PH2G tc_icg
* flip switches: S2X = S2G | (SKIP & ENS), closed through a thermal-rate
* frame's skipped periods; SKIP changes only while PH2 is high
XA7 VDD VSS SKIP ENS SKN tc_nand2
XI8 VDD VSS S2G S2GB tc_inv
XA8 VDD VSS S2GB SKN S2X tc_nand2
* VALID = VEN & S2X, its rise delayed past the read
XA9 VDD VSS VEN S2X VRN tc_nand2
XI9 VDD VSS VRN VR tc_inv
XVD VDD VSS VR VBPF VALID tc_vdly
* the thermal bias's control lines, static
XITH VDD VSS THR THRBO tc_inv
XITH2 VDD VSS THRBO THRO tc_inv
* S1E = S1EG | (CAL_EN & !PD)
XA1 VDD VSS CAL_EN PDB CPN tc_nand2
XI1E VDD VSS S1EG S1EGB tc_inv
XA2 VDD VSS S1EGB CPN S1ER tc_nand2
* RST = PD | (PH1G & (CALB | CAL_FIRST)); RSTB its complement
XN3 VDD VSS CAL_EN FIRSTB RENB tc_nand2
XA3 VDD VSS PH1G RENB RN tc_nand2
XA4 VDD VSS RN PDB RSTR tc_nand2
* STROBE = PH2G & CAL_EN & !CAL_FIRST: the second period of a decision (R1)
XA5 VDD VSS CAL_EN FIRSTB SEN_ tc_nand2
XI5 VDD VSS SEN_ SEN tc_inv
XA6 VDD VSS PH2G SEN STBN tc_nand2
XI6 VDD VSS STBN STROBE tc_inv wn=1 wp=2
* LCLK = !PH2G: the logic steps at each PH2 fall, settled before PH1 rises;
* high in PD, so no edge on entry or exit
XI7 VDD VSS PH2G LCLK tc_inv wn=1 wp=2
* drivers (equal chains for S1 and S1E keep PH1E ahead of PH1)
XBS VDD VSS S1G PD S1N S1P S1B S1BD tc_bsdrv
XD1E VDD VSS S1ER S1E S1EB tc_drv
* flip switches: ~150 fF of gates a line
XD2 VDD VSS S2X S2 S2B tc_drv wf=6
XDR VDD VSS RSTR RST RSTB tc_drv
* PD for bias, OTA, trim DAC: static lines, one stage each way
XIPO VDD VSS PDB PDO tc_inv wn=1 wp=2
XIPB VDD VSS PD PDBO tc_inv wn=1 wp=2
* plate precharge: PREI = PD, PREC = CAL_EN & !PD
XIPI VDD VSS PDB PREI tc_inv
XIPIB VDD VSS PD PREIB tc_inv
XIPC VDD VSS CPN PREC tc_inv
XIPCB VDD VSS PREC PRECB tc_inv
.ends tempo_clocks
