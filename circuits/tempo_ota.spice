* tempo_ota folded-cascode OTA with resistive CM sensing
.subckt tempo_ota VDD VSS SUMP SUMN OUTP OUTN FOLDP FOLDN VCMO RST RSTB PD PDB
+ VBN VBP VPC VNC VCMR
* core and CM amplifier, joined at CMS (CM sense) and VTC (controlled tail
* gate): two cells, so that the CM loop can be broken at VTC
XCORE VDD VSS SUMP SUMN OUTP OUTN FOLDP FOLDN VCMO RST RSTB PD PDB VBN VBP
+ VPC VNC CMS VTC tempo_ota_core
XCMFB VDD VSS CMS VCMR VTC VBN PD PDB tempo_ota_cmfb
.ends tempo_ota

* core
.subckt tempo_ota_core VDD VSS SUMP SUMN OUTP OUTN FOLDP FOLDN VCMO RST RSTB
+ PD PDB VBN VBP VPC VNC CMS VTC

* input pair
* gm/ID 16 at 67 uA, 1.25 mS; W*L 20 um2 for 1.05 mV sigma (nfet_01v8: lvt
* matches half as well), its higher Vgs paid by VCMI = 11/16 VDD
XM1 FOLDP SUMP TAIL VSS sky130_fd_pr__nfet_01v8 W=40 L=0.5 nf=8
+ ad=11.6 as=11.6 pd=50 ps=50
XM2 FOLDN SUMN TAIL VSS sky130_fd_pr__nfet_01v8 W=40 L=0.5 nf=8
+ ad=11.6 as=11.6 pd=50 ps=50

* tail: 8 units of the VBN family, 80 uA
XMT TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 W=27.6 L=1 nf=8
+ ad=8 as=8 pd=40 ps=40
* plus 8 x XMND from the CM loop (~55 uA, up to ~160 uA), so that the tail
* is 2 (I_fold - I_sink) whatever the mirrors' errors; L = 0.5, gm/ID 10
XMTC TAIL VTC VSS VSS sky130_fd_pr__nfet_01v8 W=9.12 L=0.5 nf=8
+ ad=2.6 as=2.6 pd=20 ps=20

* folding sources
* 175 uA, 1.3 x the tail (D8): a flip kick that steers the pair fully
* leaves each cascode on; gm/ID 8, Vdsat 0.21 V for the headroom at 1.62 V
XMP3 FOLDP VBP VDD VDD sky130_fd_pr__pfet_01v8 W=148.8 L=1.5 nf=18
+ ad=43 as=43 pd=168 ps=168
XMP4 FOLDN VBP VDD VDD sky130_fd_pr__pfet_01v8 W=148.8 L=1.5 nf=18
+ ad=43 as=43 pd=168 ps=168

* PMOS cascodes
* 103 uA at gm/ID 14: Vdsat 0.11 V for the top of the swing at ss_hot;
* L = 0.5 keeps the folding node's pole ~3 x above the hold loop's unity gain.
* Body tied to source, so that VPC stays above ground at ss_cold
XMP5 OUTP VPC FOLDP FOLDP sky130_fd_pr__pfet_01v8 W=132.9 L=0.5 nf=20
+ ad=38.6 as=38.6 pd=157 ps=157
XMP6 OUTN VPC FOLDN FOLDN sky130_fd_pr__pfet_01v8 W=132.9 L=0.5 nf=20
+ ad=38.6 as=38.6 pd=157 ps=157

* NMOS cascodes
* 103 uA at gm/ID 16: Vdsat 0.1 V at the bottom of the swing at ss_hot
XMN7 OUTP VNC NSP VSS sky130_fd_pr__nfet_01v8 W=80 L=1 nf=17
+ ad=23 as=23 pd=100 ps=100
XMN8 OUTN VNC NSN VSS sky130_fd_pr__nfet_01v8 W=80 L=1 nf=17
+ ad=23 as=23 pd=100 ps=100

* output sinks
* 10 units of the VBN family, 103 uA at gm/ID 12; W*L 34.5 um2
XMN9 NSP VBN VSS VSS sky130_fd_pr__nfet_01v8 W=34.5 L=1 nf=10
+ ad=10 as=10 pd=46 ps=46
XMN10 NSN VBN VSS VSS sky130_fd_pr__nfet_01v8 W=34.5 L=1 nf=10
+ ad=10 as=10 pd=46 ps=46

* CM sensing
* R_CM 2.5 Mohm a side in 8 segments of 313 um, for A = gm (Rout // R_CM)
* >= 56 dB; C_CM 100 fF (MIM 7 x 7 um) passes the CM above ~0.6 MHz
XRCP1 OUTP CP1 VSS sky130_fd_pr__res_high_po_0p35 W=0.35 L=313
XRCP2 CP1 CP2 VSS sky130_fd_pr__res_high_po_0p35 W=0.35 L=313
XRCP3 CP2 CP3 VSS sky130_fd_pr__res_high_po_0p35 W=0.35 L=313
XRCP4 CP3 CP4 VSS sky130_fd_pr__res_high_po_0p35 W=0.35 L=313
XRCP5 CP4 CP5 VSS sky130_fd_pr__res_high_po_0p35 W=0.35 L=313
XRCP6 CP5 CP6 VSS sky130_fd_pr__res_high_po_0p35 W=0.35 L=313
XRCP7 CP6 CP7 VSS sky130_fd_pr__res_high_po_0p35 W=0.35 L=313
XRCP8 CP7 CMS VSS sky130_fd_pr__res_high_po_0p35 W=0.35 L=313
XRCN1 OUTN CN1 VSS sky130_fd_pr__res_high_po_0p35 W=0.35 L=313
XRCN2 CN1 CN2 VSS sky130_fd_pr__res_high_po_0p35 W=0.35 L=313
XRCN3 CN2 CN3 VSS sky130_fd_pr__res_high_po_0p35 W=0.35 L=313
XRCN4 CN3 CN4 VSS sky130_fd_pr__res_high_po_0p35 W=0.35 L=313
XRCN5 CN4 CN5 VSS sky130_fd_pr__res_high_po_0p35 W=0.35 L=313
XRCN6 CN5 CN6 VSS sky130_fd_pr__res_high_po_0p35 W=0.35 L=313
XRCN7 CN6 CN7 VSS sky130_fd_pr__res_high_po_0p35 W=0.35 L=313
XRCN8 CN7 CMS VSS sky130_fd_pr__res_high_po_0p35 W=0.35 L=313
XCCP OUTP CMS sky130_fd_pr__cap_mim_m3_1 W=7 L=7
XCCN OUTN CMS sky130_fd_pr__cap_mim_m3_1 W=7 L=7
* body capacitance of R_CM, a parasitic estimate: the poly edge's
* 0.111 fF/um (Magic's sky130A.tech), which the kit's model leaves out;
* 34.6 fF a segment, half at each end
CBODY_P0 OUTP VSS 17.3f
CBODY_P1 CP1 VSS 34.6f
CBODY_P2 CP2 VSS 34.6f
CBODY_P3 CP3 VSS 34.6f
CBODY_P4 CP4 VSS 34.6f
CBODY_P5 CP5 VSS 34.6f
CBODY_P6 CP6 VSS 34.6f
CBODY_P7 CP7 VSS 34.6f
CBODY_N0 OUTN VSS 17.3f
CBODY_N1 CN1 VSS 34.6f
CBODY_N2 CN2 VSS 34.6f
CBODY_N3 CN3 VSS 34.6f
CBODY_N4 CN4 VSS 34.6f
CBODY_N5 CN5 VSS 34.6f
CBODY_N6 CN6 VSS 34.6f
CBODY_N7 CN7 VSS 34.6f
CBODY_CMS CMS VSS 34.6f
* tap compensation: C_k = C_tap (8 - k)/k from tap k to the output puts each
* tap at its final level at once (uncompensated, the taps' ~45 fF left a
* ~90 ns tail of 0.4 mV in the held output); bottom plate on the output
XCKP1 CP1 OUTP sky130_fd_pr__cap_mim_m3_1 W=12.5 L=12.5
XCKP2 CP2 OUTP sky130_fd_pr__cap_mim_m3_1 W=8.1 L=8.1
XCKP3 CP3 OUTP sky130_fd_pr__cap_mim_m3_1 W=6 L=6
XCKP4 CP4 OUTP sky130_fd_pr__cap_mim_m3_1 W=4.6 L=4.6
XCKP5 CP5 OUTP sky130_fd_pr__cap_mim_m3_1 W=3.55 L=3.55
XCKP6 CP6 OUTP sky130_fd_pr__cap_mim_m3_1 W=2.6 L=2.6
XCKP7 CP7 OUTP sky130_fd_pr__cap_mim_m3_1 W=1.65 L=1.65
XCKN1 CN1 OUTN sky130_fd_pr__cap_mim_m3_1 W=12.5 L=12.5
XCKN2 CN2 OUTN sky130_fd_pr__cap_mim_m3_1 W=8.1 L=8.1
XCKN3 CN3 OUTN sky130_fd_pr__cap_mim_m3_1 W=6 L=6
XCKN4 CN4 OUTN sky130_fd_pr__cap_mim_m3_1 W=4.6 L=4.6
XCKN5 CN5 OUTN sky130_fd_pr__cap_mim_m3_1 W=3.55 L=3.55
XCKN6 CN6 OUTN sky130_fd_pr__cap_mim_m3_1 W=2.6 L=2.6
XCKN7 CN7 OUTN sky130_fd_pr__cap_mim_m3_1 W=1.65 L=1.65

* output reset to VCMO
* low-threshold PMOS: a standard one is off at VCMO = 0.81 V at ss_cold;
* W = 4 um: <= 11 kohm over 0.7 to 1.1 V at ss_cold, ~4 fC of charge a side
XSRPN OUTP RST VCMO VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.6 ps=8.6
XSRPP OUTP RSTB VCMO VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ ad=1.16 as=1.16 pd=8.6 ps=8.6
XSRNN OUTN RST VCMO VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.6 ps=8.6
XSRNP OUTN RSTB VCMO VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ ad=1.16 as=1.16 pd=8.6 ps=8.6
XSRCN CMS RST VCMO VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.6 ps=2.6
XSRCP CMS RSTB VCMO VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1
+ ad=0.29 as=0.29 pd=2.6 ps=2.6
.ends tempo_ota_core

* CM amplifier
.subckt tempo_ota_cmfb VDD VSS CMS VCMR VTC VBN PD PDB
* pair: low threshold for headroom at CMS = 0.81 V; 5 uA a side at gm/ID 20.
* Reference VCMR, not VCMO, so that the loop also nulls the OTA's CM
* current while RST ties the outputs to VCMO
XMC1 CD1 CMS CT VSS sky130_fd_pr__nfet_01v8_lvt W=12.6 L=1 nf=4
+ ad=3.6 as=3.6 pd=16 ps=16
XMC2 CD2 VCMR CT VSS sky130_fd_pr__nfet_01v8_lvt W=12.6 L=1 nf=4
+ ad=3.6 as=3.6 pd=16 ps=16
* tail: 1 unit of the VBN family, 10 uA
XMCT CT VBN VSS VSS sky130_fd_pr__nfet_01v8 W=3.45 L=1 nf=1
+ ad=1 as=1 pd=7.5 ps=7.5
* diode loads, 5 uA at gm/ID 12
XMPD1 CD1 CD1 VDD VDD sky130_fd_pr__pfet_01v8 W=3.8 L=0.5 nf=1
+ ad=1.1 as=1.1 pd=8.2 ps=8.2
XMPD2 CD2 CD2 VDD VDD sky130_fd_pr__pfet_01v8 W=3.8 L=0.5 nf=1
+ ad=1.1 as=1.1 pd=8.2 ps=8.2
* mirror x2 into the controlled tail's diode
XMPM VTC CD1 VDD VDD sky130_fd_pr__pfet_01v8 W=7.6 L=0.5 nf=2
+ ad=2.2 as=2.2 pd=10 ps=10
* 10 uA at gm/ID 10; the tail's XMTC is 8 of it
XMND VTC VTC VSS VSS sky130_fd_pr__nfet_01v8 W=1.14 L=0.5 nf=1
+ ad=0.33 as=0.33 pd=3 ps=3

* power-down: the mirror lines parked; L = 0.5 um for the off leakage at
* ff_hot
XPD1 CD1 PDB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1
+ ad=0.12 as=0.12 pd=1.4 ps=1.4
XPD2 CD2 PDB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1
+ ad=0.12 as=0.12 pd=1.4 ps=1.4
XPD3 VTC PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1
+ ad=0.12 as=0.12 pd=1.4 ps=1.4
.ends tempo_ota_cmfb
