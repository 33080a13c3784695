* offset benches' circuit: clocks, OTA, comparator, trim DAC, bias and logic
* mode 0: search; mode 1: forced code and nulling servo (R4)

* ---- bench sources: supply, 10 uA bias, power-down off
VDD vdd 0 {vdd}
IBIAS vdd ibias 10u
VPD pd 0 0
VMODE mode 0 0
VCODE vcode 0 32
VTHR vthr 0 0
* RATE = 0 (the search always runs at the 4 MS/s bias)
VRATE rate 0 0

* ---- instrument: forced code in mode 1 (VCODE's bits, CAL_EN = 0); COMP
* reaches the logic in mode 0 only, since the idle latch is bistable at DC
BT5 d5 0 v=v(mode)>0.5 ? v(vdd)*(floor(v(vcode)/32+1m)-2*floor(v(vcode)/64+1m)) : v(trim5)
BT4 d4 0 v=v(mode)>0.5 ? v(vdd)*(floor(v(vcode)/16+1m)-2*floor(v(vcode)/32+1m)) : v(trim4)
BT3 d3 0 v=v(mode)>0.5 ? v(vdd)*(floor(v(vcode)/8+1m)-2*floor(v(vcode)/16+1m)) : v(trim3)
BT2 d2 0 v=v(mode)>0.5 ? v(vdd)*(floor(v(vcode)/4+1m)-2*floor(v(vcode)/8+1m)) : v(trim2)
BT1 d1 0 v=v(mode)>0.5 ? v(vdd)*(floor(v(vcode)/2+1m)-2*floor(v(vcode)/4+1m)) : v(trim1)
BT0 d0 0 v=v(mode)>0.5 ? v(vdd)*(floor(v(vcode)+1m)-2*floor(v(vcode)/2+1m)) : v(trim0)
BCE dce 0 v=v(mode)>0.5 ? 0 : v(cal_en)
* the bias's rate: the logic's in mode 0; VTHR's in mode 1 (0: 4 MS/s, 1: the
* thermal bias)
BTH dthr 0 v=v(mode)>0.5 ? v(vdd)*v(vthr) : v(thro)
BTHB dthrb 0 v=v(vdd) - v(dthr)
BCL compl 0 v=v(mode)>0.5 ? 0 : v(comp)

* ---- instrument: nulling servo in mode 1, VSERVO = 10 (OUTP - OUTN), < 1 uV
* residual at the input; SUMP is the including deck's
BSERV vserv 0 v=v(mode)>0.5 ? 10*(v(outp)-v(outn)) : 0
BSN sumn 0 v=v(vcmi)-v(vserv)/2

* ---- the blocks, wired as in tempo_hold_core (the sampler and flip
* switches left out: the summing nodes are the bench's)
XCLK vdd 0 ph1 ph1e ph2 pd cal_en cal_first s1n s1p s1b s1e s1eb s2 s2b rst rstb
+ strobe lclk pda pdba prei preib prec precb s1bd skip ven thr valid thro thrbo vbpf
+ tempo_clocks
XL vdd 0 lclk cal_start pd compl rate cal_en cal_first trim5 trim4 trim3 trim2 trim1
+ trim0 cal_done skip thr ven tempo_cal
XB vdd 0 ibias pda pdba dthr dthrb vcmi vcmo itrim vbn vbp vpc vnc vcmr vbnf vbpf
+ tempo_bias
XO vdd 0 sump sumn outp outn foldp foldn vcmo rst rstb pda pdba vbn vbp vpc vnc vcmr tempo_ota
XT vdd 0 itrim d5 d4 d3 d2 d1 d0 dce pda pdba foldp foldn vbnf tempo_trimdac
XC vdd 0 outp outn strobe comp tempo_comp
* each output drives the SAR's 1 pF
CLP outp 0 1p
CLN outn 0 1p
.csparam vddc={vdd}
