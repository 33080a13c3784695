* tempo_sampler bootstrapped input switches and sampling capacitors

* Cs: four 0.25 pF units a side, each its own instance for its own mismatch;
* top plate on the summing node, the bottom plate on the driven input plate
.subckt tempo_cs TOP BOT
XC1 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XC2 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XC3 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XC4 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=11 L=11
.ends tempo_cs

.subckt tempo_sampler VDD VSS INP INN SUMP SUMN CSP CSN S1N S1P S1B S1BD
* P side (nets XBSP_*), bootstrapped after Abo and Gray: CB, charged to VDD
* in hold, stands between the input and the gate in track, so the gate sits
* at VIN + k VDD, k 0.77 to 0.88; every device on the boosted nodes keeps ~0.2 V
* of oxide margin. The N side below is its mirror (nets XBSN_*)
* main switch: W = 16 um for Ron <= 150 ohm at ss_hot (140 ohm extracted)
XMSP INP XBSP_G CSP VSS sky130_fd_pr__nfet_01v8 W=16 L=0.15 nf=8 ad=2.4 as=2.4 pd=24 ps=24
* CB bottom plate to VIN in track; carries CB's charge, 1/8 of MS
XMINP INP XBSP_G XBSP_CBB VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.6 as=0.6 pd=4.6 ps=4.6
* CB bottom plate to ground in hold; its gate S1BD (high a diode under VDD)
* rises ~7 ns after S1B at tt (~35 ns at ss_cold), once the gate is
* discharged, and falls as S1N rises (~2 ns after S1B at tt, ~8 ns at
* ss_cold), once X is down and as the gate rises
XMCBBP XBSP_CBB S1BD VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.6 as=0.6 pd=4.6 ps=4.6
* CB top plate to VDD in hold; well on CBT, so that no junction opens above
* VDD; L = 0.35 um for the off leakage at ff_hot
XMCHGP XBSP_CBT XBSP_G VDD XBSP_CBT sky130_fd_pr__pfet_01v8 W=2 L=0.35 ad=0.6 as=0.6 pd=4.6 ps=4.6
* CB top plate to the gate in track; its gate X starts a diode above CBB,
* hence a low-threshold PMOS; L = 1 um for its off leakage at ff_hot
XMTOPP XBSP_G XBSP_X XBSP_CBT XBSP_CBT sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad=0.6 as=0.6 pd=4.6 ps=4.6
* X down to a diode above CBB at the track start, then onto CBB by XMX2
* once the gate is up; a low-threshold diode, so that XMTOP still turns on
* at ss_cold
XMXDP XBSP_X XBSP_X XBSP_XS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 ad=0.3 as=0.3 pd=2.6 ps=2.6
* its gate S1N high a diode under VDD: CBB is still at ground when it rises
XMX1P XBSP_XS S1N XBSP_CBB VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.3 as=0.3 pd=2.6 ps=2.6
* minimum: it only holds X at CBB in track, and must lose to XMXP at the
* hold edge
XMX2P XBSP_X XBSP_G XBSP_CBB VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* X to VDD in hold; its gate S1P low a diode above ground, hence a
* low-threshold PMOS; W = 4 um, so that X rises and XMTOP lets go of the
* gate within ~1.5 ns of the hold edge at ss_cold
XMXPP XBSP_X S1P VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=2 ad=0.6 as=1.16 pd=4.6 ps=8.6
* ~40 fF on X against the clock edges' kick through XMXP and XMX1 (X rose
* ~0.15 V above VDD at ff_hot without it)
XCXP XBSP_X VSS sky130_fd_pr__cap_mim_m3_1 W=4.5 L=4.5
* gate discharge in hold to a diode (XMGD) above ground; XMG1 keeps XMG2's
* drain below VDD while the gate is boosted. The path opens the main switch
* ~0.5 ns before the flip switches close at ss_cold, where XMG1's gate-source
* is only VDD less the diode: XMG1 a low-threshold device, XMGD wide so that
* its drop stays ~0.7 V at the discharge's peak current, XMG2 8 um so that
* its own drop there stays ~0.13 V
XMG1P XBSP_G VDD XBSP_GM VSS sky130_fd_pr__nfet_01v8_lvt W=12 L=0.15 nf=6 ad=1.8 as=1.8 pd=18 ps=18
XMG2P XBSP_GM S1B XBSP_GS VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=4 ad=1.2 as=1.2 pd=12 ps=12
* wide and standard-threshold: a low-threshold diode left the gate's low
* level under ground at the track start after a long hold at 105 C (oxide
* margin of XMCHG, XMX2, XMG1, XMLG)
XMGDP XBSP_GS XBSP_GS VSS VSS sky130_fd_pr__nfet_01v8 W=32 L=0.15 nf=16 ad=4.8 as=4.8 pd=48 ps=48
* XCG (~75 fF from S1N, one stage ahead of S1B) cancels the kick of XMG2's
* gate on GM at the track start and precharges GM, which XMG1 would
* otherwise charge from the boosted gate; at the hold start it pulls GM down
* as S1N falls, which speeds the discharge at ss_cold
XCGP S1N XBSP_GM sky130_fd_pr__cap_mim_m3_1 W=6 L=6
* leaky low-threshold PMOS: keeps the gate's low level 0.12 V (ss_hot) to
* 0.24 V (ff_hot) up through a power-down of any length
XLGP XBSP_GS VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
* boost capacitor: 0.34 pF against ~80 fF on G and CBT, Vgs of MS 0.77 to
* 0.88 VDD; a larger one eats the oxide margin of MS, MTOP and MX2
XCBP XBSP_CBT XBSP_CBB sky130_fd_pr__cap_mim_m3_1 W=13 L=13
* N side: the same devices
XMSN INN XBSN_G CSN VSS sky130_fd_pr__nfet_01v8 W=16 L=0.15 nf=8 ad=2.4 as=2.4 pd=24 ps=24
XMINN INN XBSN_G XBSN_CBB VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.6 as=0.6 pd=4.6 ps=4.6
XMCBBN XBSN_CBB S1BD VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.6 as=0.6 pd=4.6 ps=4.6
XMCHGN XBSN_CBT XBSN_G VDD XBSN_CBT sky130_fd_pr__pfet_01v8 W=2 L=0.35 ad=0.6 as=0.6 pd=4.6 ps=4.6
XMTOPN XBSN_G XBSN_X XBSN_CBT XBSN_CBT sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad=0.6 as=0.6 pd=4.6 ps=4.6
XMXDN XBSN_X XBSN_X XBSN_XS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 ad=0.3 as=0.3 pd=2.6 ps=2.6
XMX1N XBSN_XS S1N XBSN_CBB VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.3 as=0.3 pd=2.6 ps=2.6
XMX2N XBSN_X XBSN_G XBSN_CBB VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMXPN XBSN_X S1P VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=2 ad=0.6 as=1.16 pd=4.6 ps=8.6
XCXN XBSN_X VSS sky130_fd_pr__cap_mim_m3_1 W=4.5 L=4.5
XMG1N XBSN_G VDD XBSN_GM VSS sky130_fd_pr__nfet_01v8_lvt W=12 L=0.15 nf=6 ad=1.8 as=1.8 pd=18 ps=18
XMG2N XBSN_GM S1B XBSN_GS VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=4 ad=1.2 as=1.2 pd=12 ps=12
XMGDN XBSN_GS XBSN_GS VSS VSS sky130_fd_pr__nfet_01v8 W=32 L=0.15 nf=16 ad=4.8 as=4.8 pd=48 ps=48
XCGN S1N XBSN_GM sky130_fd_pr__cap_mim_m3_1 W=6 L=6
XLGN XBSN_GS VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCBN XBSN_CBT XBSN_CBB sky130_fd_pr__cap_mim_m3_1 W=13 L=13
XCSP SUMP CSP tempo_cs
XCSN SUMN CSN tempo_cs
.ends tempo_sampler
