* tempo_hold: differential track-and-hold for a 10-bit SAR, 1 Vpp
* differential held to 0.5 mV in 55 ns at 4 MS/s, one-shot offset
* calibration, power-down that keeps the trim (specification; architecture,
* Top cell). The logic (tempo_cal) is not in this file: a deck includes one
* view of it, the d_cosim view (build/logic/tempo_cal_cosim.spice) or the
* kit-cell view (build/logic/tempo_cal_cells.spice), both built by
* `make logic` from rtl/tempo_cal.sv.
*
* tempo_hold_core has one supply pin a branch (VDDA analog, VDDL logic,
* VDDC clocks) so that the power-down bench can put a 0 V source in each;
* tempo_hold is the cell of the architecture, with the one VDD domain.
*
* Ports (architecture, Top cell):
*   VDD, VSS       1.62 to 1.98 V, one domain, the trim register included
*   INP, INN       signal, 0.9 V CM, each through the bench's 200 ohm
*   OUTP, OUTN     held signal, CM = VCMO = VDD/2, each into 1 pF
*   PH1, PH1E, PH2 bench phases: track, early sampling phase, hold
*   IBIAS          10 uA from the bench into a diode-connected NMOS
*   PD             1 = power-down; trim and CAL_DONE keep their state
*   CAL_START      its rising edge resets the search and starts it
*   CAL_DONE       rises when the search ends; stays high through PD
*   TRIM5..TRIM0   trim code, MSB first, offset binary (100000 = zero trim)

.subckt tempo_hold_core VDDA VDDL VDDC VSS INP INN OUTP OUTN PH1 PH1E PH2 IBIAS PD
+ CAL_START CAL_DONE TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
* clock gating and drivers, strobe, output reset, logic clock, PD buffers
XCLK VDDC VSS PH1 PH1E PH2 PD CAL_EN CAL_FIRST S1N S1P S1B S1E S1EB S2 S2B RST
+ RSTB STROBE LCLK PDA PDBA PREI PREIB PREC PRECB S1BD tempo_clocks
* calibration logic: SAR search and trim register (one of its two views)
XCAL VDDL VSS LCLK CAL_START PD COMP CAL_EN CAL_FIRST TRIM5 TRIM4 TRIM3 TRIM2
+ TRIM1 TRIM0 CAL_DONE tempo_cal
* bias lines, VCMI, VCMO, the trim DAC's current
XBIAS VDDA VSS IBIAS PDA PDBA VCMI VCMO ITRIM VBN VBP VPC VNC VCMR tempo_bias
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
+ FOLDN tempo_trimdac
* comparator on the OTA outputs: COMP = 1 when OUTN > OUTP (raise the code)
XCOMP VDDA VSS OUTP OUTN STROBE COMP tempo_comp
* schematic wire load of each output (routing to the pins) until drawn
CWIRE_OUTP OUTP VSS 20f
CWIRE_OUTN OUTN VSS 20f
.ends tempo_hold_core

.subckt tempo_hold VDD VSS INP INN OUTP OUTN PH1 PH1E PH2 IBIAS PD CAL_START
+ CAL_DONE TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
XCORE VDD VDD VDD VSS INP INN OUTP OUTN PH1 PH1E PH2 IBIAS PD CAL_START CAL_DONE
+ TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 tempo_hold_core
.ends tempo_hold
