* tempo_hold differential track-and-hold with offset calibration

* one supply pin a branch (VDDA analog, VDDL logic, VDDC clocks); the deck
* includes one of the logic's two views (make logic)
.subckt tempo_hold_core VDDA VDDL VDDC VSS INP INN OUTP OUTN PH1 PH1E PH2 IBIAS PD
+ CAL_START CAL_DONE TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 RATE VALID
* clock gating and drivers, strobe, output reset, logic clock, PD buffers,
* the thermal-rate frame's gating, VALID
XCLK VDDC VSS PH1 PH1E PH2 PD CAL_EN CAL_FIRST S1N S1P S1B S1E S1EB S2 S2B RST
+ RSTB STROBE LCLK PDA PDBA PREI PREIB PREC PRECB S1BD SKIP VEN THR VALID THRA
+ THRBA VBPF tempo_clocks
* calibration logic: SAR search, trim register, the thermal rate's frame
* (one of its two views)
XCAL VDDL VSS LCLK CAL_START PD COMP RATE CAL_EN CAL_FIRST TRIM5 TRIM4 TRIM3
+ TRIM2 TRIM1 TRIM0 CAL_DONE SKIP THR VEN tempo_cal
* bias lines, VCMI, VCMO, the trim DAC's current; THRA = 1: the thermal bias
XBIAS VDDA VSS IBIAS PDA PDBA THRA THRBA VCMI VCMO ITRIM VBN VBP VPC VNC VCMR
+ VBNF VBPF tempo_bias
* sampler: bootstrapped switches and Cs (the drawn core)
XS VDDA VSS INP INN SUMP SUMN CSP CSN S1N S1P S1B S1BD tempo_sampler
* summing-node, flip-around and plate switches
XF VDDA VSS SUMP SUMN CSP CSN OUTP OUTN VCMI VCMO S1E S1EB S2 S2B PREI PREIB
+ PREC PRECB tempo_flip
* folded-cascode OTA with resistive CM sensing
XOTA VDDA VSS SUMP SUMN OUTP OUTN FOLDP FOLDN VCMO RST RSTB PDA PDBA VBN VBP
+ VPC VNC VCMR tempo_ota
* trim DAC into the folding nodes
XDAC VDDA VSS ITRIM TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CAL_EN PDA PDBA FOLDP
+ FOLDN VBNF tempo_trimdac
* comparator on the OTA outputs: COMP = 1 when OUTN > OUTP (raise the code)
XCOMP VDDA VSS OUTP OUTN STROBE COMP tempo_comp
* wire load of each output's routing to its pin
CWIRE_OUTP OUTP VSS 20f
CWIRE_OUTN OUTN VSS 20f
.ends tempo_hold_core

* the cell with one supply
.subckt tempo_hold VDD VSS INP INN OUTP OUTN PH1 PH1E PH2 IBIAS PD CAL_START
+ CAL_DONE TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 RATE VALID
XCORE VDD VDD VDD VSS INP INN OUTP OUTN PH1 PH1E PH2 IBIAS PD CAL_START CAL_DONE
+ TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 RATE VALID tempo_hold_core
.ends tempo_hold
