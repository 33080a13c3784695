* tempo_trimdac 6-bit binary current trim into the OTA's folding nodes

* gate-line buffer: a follower from the reference diode's gate VGD onto the
* units' gate line G (~10 pF), which is on ground in power-down and must be
* back within the wake; output side 8 x the input side, so that it slews G
* up at 8 x its tail current. GF, its inverting input, is tied to G outside
.subckt tempo_trimdac_buf VDD VSS VGD GF G PD PDB VBNF
* tail: 10.5 uA from IBIAS's unscaled family, so that G slews as fast at
* the thermal bias as at 4 MS/s
XBT TAIL VBNF VSS VSS sky130_fd_pr__nfet_01v8 W=3.6 L=1
+ ad=1.04 as=1.04 pd=7.8 ps=7.8
* pair: low threshold, so that the tail keeps ~0.4 V over its Vdsat at
* ss_cold; both sides at one density (1:8); L = 2 um halves the offset that
* the two sides' unequal drain voltages leave (3 mV at 4 MS/s, 6 mV at the
* thermal bias), which moves the units' current between the two rates
XBM1 PM VGD TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
+ ad=1.16 as=1.16 pd=8.6 ps=8.6
XBM2 G GF TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=32 L=2 nf=8
+ ad=4.64 as=4.64 pd=40 ps=40
* mirror 1:8: low-threshold PMOS, so that the input side's drain stays
* ~0.3 V above the tail at ss_cold
XBP1 PM PM VS VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2
+ ad=1.16 as=1.16 pd=8.6 ps=8.6
XBP2 G PM VS VDD sky130_fd_pr__pfet_01v8_lvt W=32 L=2 nf=8
+ ad=4.64 as=4.64 pd=40 ps=40
* the mirror's supply, open in power-down: the off output side leaked
* ~40 nA at ff_hot; L = 0.35 um for its own leakage, < 10 mV at ~80 uA
XBS VS PD VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.35 nf=2
+ ad=1.16 as=1.16 pd=9.2 ps=9.2
* power-down: mirror gate to VDD, tail and G to ground
XBPM PM PDB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5
+ ad=0.12 as=0.12 pd=1.4 ps=1.4
XBPT TAIL PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5
+ ad=0.12 as=0.12 pd=1.4 ps=1.4
XBPG G PD VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5
+ ad=0.29 as=0.29 pd=2.6 ps=2.6
.ends tempo_trimdac_buf

* DAC: 6 binary cells, a fixed cell and a half-step cell (R3); code 32 is
* zero trim: I(FOLDN) - I(FOLDP) = 2 (c - 32) Iu, less Iu while CAL_EN = 1
.subckt tempo_trimdac_core VDD VSS ITRIM G TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CAL_EN PD PDB FOLDP FOLDN
* reference diode: ITRIM (2.26 uA at tt) into 11 x the units' W/L less a
* short-channel ratio, Iu = 0.18 uA at tt; L = 8 um, so that the ratio moves
* only 6% between the two rates' inversion levels (L = 4 um: 9%) while the
* node stays small for the wake
XDI ITRIM ITRIM VSS VSS sky130_fd_pr__nfet_01v8 W=1.2 L=8
+ ad=0.35 as=0.35 pd=2.9 ps=2.9
* power-down: ITRIM to ground
XDIP ITRIM PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5
+ ad=0.12 as=0.12 pd=1.4 ps=1.4

* steering controls, low = on: GNk = !TRIMk (cell k to FOLDN), GPk = TRIMk
* (to FOLDP), GHP = !CAL_EN (half cell to FOLDP), GHD = CAL_EN (to VDD).
* Not gated by PD: with G on ground no unit conducts, and each cell's drain
* stays on its folding node through its switch
XIT0 GN0 TRIM0 VDD VSS tempo_trimdac_inv
XIP0 GP0 GN0 VDD VSS tempo_trimdac_inv
XIT1 GN1 TRIM1 VDD VSS tempo_trimdac_inv
XIP1 GP1 GN1 VDD VSS tempo_trimdac_inv
XIT2 GN2 TRIM2 VDD VSS tempo_trimdac_inv
XIP2 GP2 GN2 VDD VSS tempo_trimdac_inv
XIT3 GN3 TRIM3 VDD VSS tempo_trimdac_inv
XIP3 GP3 GN3 VDD VSS tempo_trimdac_inv
XIT4 GN4 TRIM4 VDD VSS tempo_trimdac_inv
XIP4 GP4 GN4 VDD VSS tempo_trimdac_inv
XIT5 GN5 TRIM5 VDD VSS tempo_trimdac_inv
XIP5 GP5 GN5 VDD VSS tempo_trimdac_inv
XIC GHP CAL_EN VDD VSS tempo_trimdac_inv
XICP GHD GHP VDD VSS tempo_trimdac_inv

* units: two W = 0.5 um L = 20 um in series, sigma(I)/I 0.54% at tt.
* Steering switches: low-threshold PMOS, which hold each cell's drain on its
* folding node in both directions, also while G rises at wake

* binary cell 0: 1 unit; switches W = 0.5 um
XU0_0A N0 G MU0_0 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20
+ ad=0.15 as=0.15 pd=1.6 ps=1.6
XU0_0B MU0_0 G VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20
+ ad=0.15 as=0.15 pd=1.6 ps=1.6
XS0N FOLDN GN0 N0 VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=0.5
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XS0P FOLDP GP0 N0 VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=0.5
+ ad=0.145 as=0.145 pd=1.58 ps=1.58

* binary cell 1: 2 units; switches W = 0.5 um
XU1_0A N1 G MU1_0 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20
+ ad=0.15 as=0.15 pd=1.6 ps=1.6
XU1_0B MU1_0 G VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20
+ ad=0.15 as=0.15 pd=1.6 ps=1.6
XU1_1A N1 G MU1_1 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20
+ ad=0.15 as=0.15 pd=1.6 ps=1.6
XU1_1B MU1_1 G VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20
+ ad=0.15 as=0.15 pd=1.6 ps=1.6
XS1N FOLDN GN1 N1 VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=0.5
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XS1P FOLDP GP1 N1 VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=0.5
+ ad=0.145 as=0.145 pd=1.58 ps=1.58

* binary cell 2: 4 units; switches W = 0.5 um
XU2_0A N2 G MU2_0 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20
+ ad=0.15 as=0.15 pd=1.6 ps=1.6
XU2_0B MU2_0 G VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20
+ ad=0.15 as=0.15 pd=1.6 ps=1.6
XU2_1A N2 G MU2_1 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20
+ ad=0.15 as=0.15 pd=1.6 ps=1.6
XU2_1B MU2_1 G VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20
+ ad=0.15 as=0.15 pd=1.6 ps=1.6
XU2_2A N2 G MU2_2 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20
+ ad=0.15 as=0.15 pd=1.6 ps=1.6
XU2_2B MU2_2 G VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20
+ ad=0.15 as=0.15 pd=1.6 ps=1.6
XU2_3A N2 G MU2_3 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20
+ ad=0.15 as=0.15 pd=1.6 ps=1.6
XU2_3B MU2_3 G VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20
+ ad=0.15 as=0.15 pd=1.6 ps=1.6
XS2N FOLDN GN2 N2 VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=0.5
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XS2P FOLDP GP2 N2 VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=0.5
+ ad=0.145 as=0.145 pd=1.58 ps=1.58

* binary cell 3: 8 units; switches W = 0.5 um
XU3_0A N3 G MU3_0 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20
+ ad=0.15 as=0.15 pd=1.6 ps=1.6
XU3_0B MU3_0 G VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20
+ ad=0.15 as=0.15 pd=1.6 ps=1.6
XU3_1A N3 G MU3_1 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20
+ ad=0.15 as=0.15 pd=1.6 ps=1.6
XU3_1B MU3_1 G VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20
+ ad=0.15 as=0.15 pd=1.6 ps=1.6
XU3_2A N3 G MU3_2 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20
+ ad=0.15 as=0.15 pd=1.6 ps=1.6
XU3_2B MU3_2 G VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20
+ ad=0.15 as=0.15 pd=1.6 ps=1.6
XU3_3A N3 G MU3_3 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20
+ ad=0.15 as=0.15 pd=1.6 ps=1.6
XU3_3B MU3_3 G VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20
+ ad=0.15 as=0.15 pd=1.6 ps=1.6
XU3_4A N3 G MU3_4 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20
+ ad=0.15 as=0.15 pd=1.6 ps=1.6
XU3_4B MU3_4 G VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20
+ ad=0.15 as=0.15 pd=1.6 ps=1.6
XU3_5A N3 G MU3_5 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20
+ ad=0.15 as=0.15 pd=1.6 ps=1.6
XU3_5B MU3_5 G VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20
+ ad=0.15 as=0.15 pd=1.6 ps=1.6
XU3_6A N3 G MU3_6 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20
+ ad=0.15 as=0.15 pd=1.6 ps=1.6
XU3_6B MU3_6 G VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20
+ ad=0.15 as=0.15 pd=1.6 ps=1.6
XU3_7A N3 G MU3_7 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20
+ ad=0.15 as=0.15 pd=1.6 ps=1.6
XU3_7B MU3_7 G VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20
+ ad=0.15 as=0.15 pd=1.6 ps=1.6
XS3N FOLDN GN3 N3 VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=0.5
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XS3P FOLDP GP3 N3 VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=0.5
+ ad=0.145 as=0.145 pd=1.58 ps=1.58

* binary cell 4: 16 units; switches W = 1 um
XU4_0A N4 G MU4_0 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20
+ ad=0.15 as=0.15 pd=1.6 ps=1.6
XU4_0B MU4_0 G VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20
+ ad=0.15 as=0.15 pd=1.6 ps=1.6
XU4_1A N4 G MU4_1 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20
+ ad=0.15 as=0.15 pd=1.6 ps=1.6
XU4_1B MU4_1 G VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20
+ ad=0.15 as=0.15 pd=1.6 ps=1.6
XU4_2A N4 G MU4_2 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20
+ ad=0.15 as=0.15 pd=1.6 ps=1.6
XU4_2B MU4_2 G VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20
+ ad=0.15 as=0.15 pd=1.6 ps=1.6
XU4_3A N4 G MU4_3 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20
+ ad=0.15 as=0.15 pd=1.6 ps=1.6
XU4_3B MU4_3 G VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20
+ ad=0.15 as=0.15 pd=1.6 ps=1.6
XU4_4A N4 G MU4_4 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20
+ ad=0.15 as=0.15 pd=1.6 ps=1.6
XU4_4B MU4_4 G VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20
+ ad=0.15 as=0.15 pd=1.6 ps=1.6
XU4_5A N4 G MU4_5 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20
+ ad=0.15 as=0.15 pd=1.6 ps=1.6
XU4_5B MU4_5 G VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20
+ ad=0.15 as=0.15 pd=1.6 ps=1.6
XU4_6A N4 G MU4_6 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20
+ ad=0.15 as=0.15 pd=1.6 ps=1.6
XU4_6B MU4_6 G VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20
+ ad=0.15 as=0.15 pd=1.6 ps=1.6
XU4_7A N4 G MU4_7 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20
+ ad=0.15 as=0.15 pd=1.6 ps=1.6
XU4_7B MU4_7 G VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20
+ ad=0.15 as=0.15 pd=1.6 ps=1.6
XU4_8A N4 G MU4_8 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20
+ ad=0.15 as=0.15 pd=1.6 ps=1.6
XU4_8B MU4_8 G VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20
+ ad=0.15 as=0.15 pd=1.6 ps=1.6
XU4_9A N4 G MU4_9 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20
+ ad=0.15 as=0.15 pd=1.6 ps=1.6
XU4_9B MU4_9 G VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20
+ ad=0.15 as=0.15 pd=1.6 ps=1.6
XU4_10A N4 G MU4_10 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20
+ ad=0.15 as=0.15 pd=1.6 ps=1.6
XU4_10B MU4_10 G VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20
+ ad=0.15 as=0.15 pd=1.6 ps=1.6
XU4_11A N4 G MU4_11 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20
+ ad=0.15 as=0.15 pd=1.6 ps=1.6
XU4_11B MU4_11 G VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20
+ ad=0.15 as=0.15 pd=1.6 ps=1.6
XU4_12A N4 G MU4_12 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20
+ ad=0.15 as=0.15 pd=1.6 ps=1.6
XU4_12B MU4_12 G VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20
+ ad=0.15 as=0.15 pd=1.6 ps=1.6
XU4_13A N4 G MU4_13 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20
+ ad=0.15 as=0.15 pd=1.6 ps=1.6
XU4_13B MU4_13 G VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20
+ ad=0.15 as=0.15 pd=1.6 ps=1.6
XU4_14A N4 G MU4_14 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20
+ ad=0.15 as=0.15 pd=1.6 ps=1.6
XU4_14B MU4_14 G VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20
+ ad=0.15 as=0.15 pd=1.6 ps=1.6
XU4_15A N4 G MU4_15 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20
+ ad=0.15 as=0.15 pd=1.6 ps=1.6
XU4_15B MU4_15 G VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20
+ ad=0.15 as=0.15 pd=1.6 ps=1.6
XS4N FOLDN GN4 N4 VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XS4P FOLDP GP4 N4 VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* binary cell 5: 32 units; switches W = 2 um
XU5_0A N5 G MU5_0 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20
+ ad=0.15 as=0.15 pd=1.6 ps=1.6
XU5_0B MU5_0 G VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20
+ ad=0.15 as=0.15 pd=1.6 ps=1.6
XU5_1A N5 G MU5_1 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20
+ ad=0.15 as=0.15 pd=1.6 ps=1.6
XU5_1B MU5_1 G VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20
+ ad=0.15 as=0.15 pd=1.6 ps=1.6
XU5_2A N5 G MU5_2 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20
+ ad=0.15 as=0.15 pd=1.6 ps=1.6
XU5_2B MU5_2 G VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20
+ ad=0.15 as=0.15 pd=1.6 ps=1.6
XU5_3A N5 G MU5_3 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20
+ ad=0.15 as=0.15 pd=1.6 ps=1.6
XU5_3B MU5_3 G VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20
+ ad=0.15 as=0.15 pd=1.6 ps=1.6
XU5_4A N5 G MU5_4 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20
+ ad=0.15 as=0.15 pd=1.6 ps=1.6
XU5_4B MU5_4 G VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20
+ ad=0.15 as=0.15 pd=1.6 ps=1.6
XU5_5A N5 G MU5_5 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20
+ ad=0.15 as=0.15 pd=1.6 ps=1.6
XU5_5B MU5_5 G VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20
+ ad=0.15 as=0.15 pd=1.6 ps=1.6
XU5_6A N5 G MU5_6 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20
+ ad=0.15 as=0.15 pd=1.6 ps=1.6
XU5_6B MU5_6 G VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20
+ ad=0.15 as=0.15 pd=1.6 ps=1.6
XU5_7A N5 G MU5_7 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20
+ ad=0.15 as=0.15 pd=1.6 ps=1.6
XU5_7B MU5_7 G VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20
+ ad=0.15 as=0.15 pd=1.6 ps=1.6
XU5_8A N5 G MU5_8 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20
+ ad=0.15 as=0.15 pd=1.6 ps=1.6
XU5_8B MU5_8 G VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20
+ ad=0.15 as=0.15 pd=1.6 ps=1.6
XU5_9A N5 G MU5_9 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20
+ ad=0.15 as=0.15 pd=1.6 ps=1.6
XU5_9B MU5_9 G VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20
+ ad=0.15 as=0.15 pd=1.6 ps=1.6
XU5_10A N5 G MU5_10 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20
+ ad=0.15 as=0.15 pd=1.6 ps=1.6
XU5_10B MU5_10 G VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20
+ ad=0.15 as=0.15 pd=1.6 ps=1.6
XU5_11A N5 G MU5_11 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20
+ ad=0.15 as=0.15 pd=1.6 ps=1.6
XU5_11B MU5_11 G VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20
+ ad=0.15 as=0.15 pd=1.6 ps=1.6
XU5_12A N5 G MU5_12 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20
+ ad=0.15 as=0.15 pd=1.6 ps=1.6
XU5_12B MU5_12 G VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20
+ ad=0.15 as=0.15 pd=1.6 ps=1.6
XU5_13A N5 G MU5_13 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20
+ ad=0.15 as=0.15 pd=1.6 ps=1.6
XU5_13B MU5_13 G VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20
+ ad=0.15 as=0.15 pd=1.6 ps=1.6
XU5_14A N5 G MU5_14 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20
+ ad=0.15 as=0.15 pd=1.6 ps=1.6
XU5_14B MU5_14 G VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20
+ ad=0.15 as=0.15 pd=1.6 ps=1.6
XU5_15A N5 G MU5_15 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20
+ ad=0.15 as=0.15 pd=1.6 ps=1.6
XU5_15B MU5_15 G VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20
+ ad=0.15 as=0.15 pd=1.6 ps=1.6
XU5_16A N5 G MU5_16 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20
+ ad=0.15 as=0.15 pd=1.6 ps=1.6
XU5_16B MU5_16 G VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20
+ ad=0.15 as=0.15 pd=1.6 ps=1.6
XU5_17A N5 G MU5_17 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20
+ ad=0.15 as=0.15 pd=1.6 ps=1.6
XU5_17B MU5_17 G VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20
+ ad=0.15 as=0.15 pd=1.6 ps=1.6
XU5_18A N5 G MU5_18 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20
+ ad=0.15 as=0.15 pd=1.6 ps=1.6
XU5_18B MU5_18 G VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20
+ ad=0.15 as=0.15 pd=1.6 ps=1.6
XU5_19A N5 G MU5_19 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20
+ ad=0.15 as=0.15 pd=1.6 ps=1.6
XU5_19B MU5_19 G VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20
+ ad=0.15 as=0.15 pd=1.6 ps=1.6
XU5_20A N5 G MU5_20 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20
+ ad=0.15 as=0.15 pd=1.6 ps=1.6
XU5_20B MU5_20 G VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20
+ ad=0.15 as=0.15 pd=1.6 ps=1.6
XU5_21A N5 G MU5_21 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20
+ ad=0.15 as=0.15 pd=1.6 ps=1.6
XU5_21B MU5_21 G VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20
+ ad=0.15 as=0.15 pd=1.6 ps=1.6
XU5_22A N5 G MU5_22 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20
+ ad=0.15 as=0.15 pd=1.6 ps=1.6
XU5_22B MU5_22 G VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20
+ ad=0.15 as=0.15 pd=1.6 ps=1.6
XU5_23A N5 G MU5_23 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20
+ ad=0.15 as=0.15 pd=1.6 ps=1.6
XU5_23B MU5_23 G VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20
+ ad=0.15 as=0.15 pd=1.6 ps=1.6
XU5_24A N5 G MU5_24 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20
+ ad=0.15 as=0.15 pd=1.6 ps=1.6
XU5_24B MU5_24 G VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20
+ ad=0.15 as=0.15 pd=1.6 ps=1.6
XU5_25A N5 G MU5_25 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20
+ ad=0.15 as=0.15 pd=1.6 ps=1.6
XU5_25B MU5_25 G VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20
+ ad=0.15 as=0.15 pd=1.6 ps=1.6
XU5_26A N5 G MU5_26 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20
+ ad=0.15 as=0.15 pd=1.6 ps=1.6
XU5_26B MU5_26 G VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20
+ ad=0.15 as=0.15 pd=1.6 ps=1.6
XU5_27A N5 G MU5_27 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20
+ ad=0.15 as=0.15 pd=1.6 ps=1.6
XU5_27B MU5_27 G VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20
+ ad=0.15 as=0.15 pd=1.6 ps=1.6
XU5_28A N5 G MU5_28 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20
+ ad=0.15 as=0.15 pd=1.6 ps=1.6
XU5_28B MU5_28 G VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20
+ ad=0.15 as=0.15 pd=1.6 ps=1.6
XU5_29A N5 G MU5_29 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20
+ ad=0.15 as=0.15 pd=1.6 ps=1.6
XU5_29B MU5_29 G VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20
+ ad=0.15 as=0.15 pd=1.6 ps=1.6
XU5_30A N5 G MU5_30 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20
+ ad=0.15 as=0.15 pd=1.6 ps=1.6
XU5_30B MU5_30 G VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20
+ ad=0.15 as=0.15 pd=1.6 ps=1.6
XU5_31A N5 G MU5_31 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20
+ ad=0.15 as=0.15 pd=1.6 ps=1.6
XU5_31B MU5_31 G VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20
+ ad=0.15 as=0.15 pd=1.6 ps=1.6
XS5N FOLDN GN5 N5 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XS5P FOLDP GP5 N5 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* fixed cell: 1 unit, always from FOLDP (through a switch, so that its drain
* sits as the others')
XUFA NF G MUF VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20
+ ad=0.15 as=0.15 pd=1.6 ps=1.6
XUFB MUF G VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20
+ ad=0.15 as=0.15 pd=1.6 ps=1.6
XSF FOLDP VSS NF VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=0.5
+ ad=0.145 as=0.145 pd=1.58 ps=1.58

* half-step cell: 1 unit, from FOLDP while CAL_EN = 1, into VDD while 0
XUHA NH G MUH VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20
+ ad=0.15 as=0.15 pd=1.6 ps=1.6
XUHB MUH G VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20
+ ad=0.15 as=0.15 pd=1.6 ps=1.6
XSHP FOLDP GHP NH VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=0.5
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XSHD VDD GHD NH VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=0.5
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends tempo_trimdac_core

.subckt tempo_trimdac VDD VSS ITRIM TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CAL_EN PD PDB FOLDP FOLDN
+ VBNF
XCORE VDD VSS ITRIM G TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CAL_EN PD PDB FOLDP FOLDN tempo_trimdac_core
XBUF VDD VSS ITRIM G G PD PDB VBNF tempo_trimdac_buf
.ends tempo_trimdac

* inverter; high-threshold PMOS for the off leakage at ff_hot
.subckt tempo_trimdac_inv Y A VDD VSS
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XP Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends tempo_trimdac_inv

* (this listing is written by circuits/gen/gen_trimdac.py)
