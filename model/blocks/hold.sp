tempo-hold model block: the hold chain of the blocks, clocked, its input and rate from INPUT
* blocks wired as in tempo_hold_core; CAL_EN and CAL_FIRST low, as after a calibration
* instrument: the trim code forced to 100000
* INPUT (written by model/run_model.py): the bench phases, the input pins VINP and VINN, SKIP
* and THR: at 4 MS/s a tone at one of sixteen phases each period, SKIP and THR low; at the
* thermal bias DC levels, one a frame, SKIP holding the flip switches through each frame
.include header.spice
.include cells.spice
.include INPUT
VDD vdd 0 {vdd}
IBB vdd ib 10u
RSP sp inp 200
RSN sn inn 200
VPD pd 0 0
VCAL cal_en 0 0
VCF cal_first 0 0
* VALID unused
VVEN ven 0 0
VT5 t5 0 {vdd}
VT4 t4 0 0
VT3 t3 0 0
VT2 t2 0 0
VT1 t1 0 0
VT0 t0 0 0
XCLK vdd 0 ph1 ph1e ph2 pd cal_en cal_first s1n s1p s1b s1e s1eb s2 s2b rst
+ rstb strobe lclk pda pdba prei preib prec precb s1bd skip ven thr valid thra
+ thrba vbpf tempo_clocks
XB vdd 0 ib pda pdba thra thrba vcmi vcmo itrim vbn vbp vpc vnc vcmr vbnf vbpf
+ tempo_bias
XS vdd 0 inp inn sump sumn csp csn s1n s1p s1b s1bd tempo_sampler
XF vdd 0 sump sumn csp csn outp outn vcmi vcmo s1e s1eb s2 s2b prei preib
+ prec precb tempo_flip
XOTA vdd 0 sump sumn outp outn foldp foldn vcmo rst rstb pda pdba vbn vbp
+ vpc vnc vcmr tempo_ota
XDAC vdd 0 itrim t5 t4 t3 t2 t1 t0 cal_en pda pdba foldp foldn vbnf tempo_trimdac
XCOMP vdd 0 outp outn strobe comp tempo_comp
COUTP outp 0 1p
COUTN outn 0 1p
CWIRE_OUTP outp 0 20f
CWIRE_OUTN outn 0 20f
.control
set num_threads=1
option reltol=RELTOL
save v(outp) v(outn) v(sump) v(sumn) v(vcmo) v(vdd) v(ph1e) v(ph2) v(s1e) v(s1eb) v(s2) v(s2b)
tran 1n TSTOP 0 TMAX
* the clock drivers' delays in the first tracked period from TCLK: PH1E's fall to the
* summing-node switches' gates, PH2's rise to the flip switches' gates, at half the supply
let vh = v(vdd)[0]/2
let tph1e = -1
let ts1e = -1
let ts1eb = -1
let tph2 = -1
let ts2 = -1
let ts2b = -1
meas tran tph1e when v(ph1e)=vh fall=1 from=TCLK
meas tran ts1e when v(s1e)=vh fall=1 from=TCLK
meas tran ts1eb when v(s1eb)=vh rise=1 from=TCLK
meas tran tph2 when v(ph2)=vh rise=1 from=TCLK
meas tran ts2 when v(s2)=vh rise=1 from=TCLK
meas tran ts2b when v(s2b)=vh fall=1 from=TCLK
if ( tph1e < 0 or ts1e < 0 or ts1eb < 0 or tph2 < 0 or ts2 < 0 or ts2b < 0 )
  echo "hold: a clock edge after TCLK was not found"
  quit 1
end
let s1e_delay_ns = (ts1e - tph1e)*1e9
let s1eb_delay_ns = (ts1eb - tph1e)*1e9
let s2_delay_ns = (ts2 - tph2)*1e9
let s2b_delay_ns = (ts2b - tph2)*1e9
echo "s1e_delay_ns = $&s1e_delay_ns"
echo "s1eb_delay_ns = $&s1eb_delay_ns"
echo "s2_delay_ns = $&s2_delay_ns"
echo "s2b_delay_ns = $&s2b_delay_ns"
set wr_singlescale
set wr_vecnames
wrdata WAVE v(outp) v(outn) v(sump) v(sumn) v(vcmo)
quit 0
.endc
.end
