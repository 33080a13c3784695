* tempo_sampler: two bootstrapped NMOS input switches and their Cs

* One bootstrapped switch (after Abo and Gray): CB is charged to VDD in hold
* and put between the input and the main switch's gate in track, so the gate
* sits at VIN + k VDD with k = CB/(CB + Cgate) ~ 0.88.
* Oxide: G and CBT rise above VDD; every device on them keeps |Vgs|, |Vgd|
* ~0.2 V under the supply (G's low level is a diode, XMGD, above ground). The
* gates of the rail-bound devices (XMX1, XMXP, XMCBB) swing a diode drop
* short of one rail (S1N, S1P, S1BD from tempo_clocks), so that none of them
* holds the whole supply and a clock edge's kick has margin.

* Cs: four 0.25 pF units a side (11 x 11 um each, 2 fF/um2), drawn unit by
* unit so that each unit gets its own mismatch; top plate (c0) on the summing
* node, the bottom plate with its larger parasitic on the driven input plate.
.subckt tempo_cs TOP BOT
XC1 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XC2 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XC3 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XC4 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=11 L=11
.ends tempo_cs

.subckt tempo_sampler VDD VSS INP INN SUMP SUMN CSP CSN S1N S1P S1B S1BD
* P side (nets XBSP_*); the N side below is its mirror (nets XBSN_*)
* main switch: Ron <= 150 ohm and varying <= 30 ohm over 0.65 to 1.15 V at
* every corner; ss_hot is the worst (least mobility, Vsb up to 1.15 V):
* W = 16 um gives 128 ohm there on the extracted core, 10 um gave 224
* (ron.sp). A wider gate is slower to fall at the hold edge at ss_cold,
* where sfdr drops from 83 dB (10 um) to 71 dB (16 um)
XMSP INP XBSP_G CSP VSS sky130_fd_pr__nfet_01v8 W=16 L=0.15 nf=8 ad=2.4 as=2.4 pd=24 ps=24
* CB bottom plate to VIN in track; carries CB's charge, 1/8 of MS
XMINP INP XBSP_G XBSP_CBB VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.6 as=0.6 pd=4.6 ps=4.6
* CB bottom plate to ground in hold (S1BD: S1B delayed, ~2 ns at tt and
* ~50 ns at ss_cold, high a diode under VDD); W = 2 holds CBB against CB's top plate sharing charge into G
* at the track start
XMCBBP XBSP_CBB S1BD VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.6 as=0.6 pd=4.6 ps=4.6
* CB top plate to VDD in hold; well on CBT so that no junction opens above VDD;
* L = 0.35 um: a 0.15 um pfet leaks ~0.1 uA at ff_hot (power-down budget)
XMCHGP XBSP_CBT XBSP_G VDD XBSP_CBT sky130_fd_pr__pfet_01v8 W=2 L=0.35 ad=0.6 as=0.6 pd=4.6 ps=4.6
* CB top plate to the gate in track; its gate X starts a diode above CBB, so
* |Vgs| ~ VDD - 0.4 V at the track start, hence a low-threshold PMOS: the
* standard one (|Vth| ~1 V at ss_cold) took 37 ns to raise the gate there,
* this one 4.5 ns; L = 1 um keeps its off leakage at 17 nA at ff_hot
XMTOPP XBSP_G XBSP_X XBSP_CBT XBSP_CBT sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad=0.6 as=0.6 pd=4.6 ps=4.6
* X down to a diode drop above CBB at the start of track (CBT still at VDD),
* then, once the gate is up, onto CBB itself, which then follows the input:
* |Vgs| of XMTOP = G - CBB = k VDD in track. The diode is a low-threshold
* device (~0.4 V): enough oxide margin, and XMTOP still turns on at ss_cold
XMXDP XBSP_X XBSP_X XBSP_XS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 ad=0.3 as=0.3 pd=2.6 ps=2.6
* S1N's high level is a diode under VDD: CBB is still at ground when it rises
XMX1P XBSP_XS S1N XBSP_CBB VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.3 as=0.3 pd=2.6 ps=2.6
* minimum: it only holds X at CBB in track; a wider one (4 um) won against
* XMXP at the hold edge at ss_cold and kept XMTOP, and the gate, on
XMX2P XBSP_X XBSP_G XBSP_CBB VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* X to VDD in hold: XMTOP off. S1P's low level is a diode above ground, so
* a low-threshold PMOS (|Vgs| = VDD - 0.5 V at ss_cold still turns it on)
XMXPP XBSP_X S1P VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.6 ps=4.6
* ~40 fF on X: the clock edges, coupled through XMXP and XMX1, lifted X
* ~0.15 V above VDD at the track start without it (ff_hot)
XCXP XBSP_X VSS sky130_fd_pr__cap_mim_m3_1 W=4.5 L=4.5
* gate discharge in hold to a diode drop (XMGD) above ground; XMG1 (gate at
* VDD) keeps XMG2's drain below VDD while the gate is boosted
XMG1P XBSP_G VDD XBSP_GM VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.6 as=0.6 pd=4.6 ps=4.6
XMG2P XBSP_GM S1B XBSP_GS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.6 as=0.6 pd=4.6 ps=4.6
XMGDP XBSP_GS XBSP_GS VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.6 ps=8.6
* XCG (~8 fF from S1N, which rises one stage before S1B falls) cancels the
* downward kick that XMG2's gate gives GM, and through XMG1 the gate, at the
* track start
XCGP S1N XBSP_GM sky130_fd_pr__cap_mim_m3_1 W=2 L=2
* leaky low-threshold PMOS: keeps the gate's low level ~0.15 V up through a
* long power-down, where the diode alone creeps to ground (~40 nA at ff_hot)
XLGP XBSP_GS VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
* boost capacitor: 0.34 pF against ~70 fF of gates and wiring on G and CBT
* (the 16 um switch's ~30 fF among them): Vgs of MS in track 0.79 VDD
* (ff_hot) to 0.87 VDD (ss_cold) on the extracted core; a larger one eats
* the oxide margin of MS, MTOP and MX2, which see ~k VDD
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
XMXPN XBSN_X S1P VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.6 ps=4.6
XCXN XBSN_X VSS sky130_fd_pr__cap_mim_m3_1 W=4.5 L=4.5
XMG1N XBSN_G VDD XBSN_GM VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.6 as=0.6 pd=4.6 ps=4.6
XMG2N XBSN_GM S1B XBSN_GS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.6 as=0.6 pd=4.6 ps=4.6
XMGDN XBSN_GS XBSN_GS VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.6 ps=8.6
XCGN S1N XBSN_GM sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XLGN XBSN_GS VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCBN XBSN_CBT XBSN_CBB sky130_fd_pr__cap_mim_m3_1 W=13 L=13
XCSP SUMP CSP tempo_cs
XCSN SUMN CSN tempo_cs
.ends tempo_sampler
