tempo-hold model block: noise of the sampling network in track and of the hold loop
* 1. track: noise across each Cs, integrated (kT/C and the switches')
*    instrument: each bootstrapped switch stands as its fitted on-resistance RON
* 2. hold: the hold loop of the blocks, differential output noise integrated
*    instrument: DC servo of the floating summing nodes through 10 Gohm
* 3. trim step: the servo's input at codes 100000 and 110000, over 16
.include header.spice
.include cells.spice
.param ph=1 ron=100
.param ktrk={ph==1 ? 1 : 0} khold={ph==0 ? 1 : 0}
VDDO vddo 0 {vdd}
VDDB vddb 0 {vdd}
VDDX vddx 0 {vdd}
IBB vddb ib 10u
VPD pd 0 0
VPDB pdb 0 {vdd}
* the 4 MS/s bias
VTHR thr 0 0
VTHRB thrb 0 {vdd}
VS1 s1 0 0
VS1B s1b 0 {vdd}
VS1E s1e 0 {vdd*ktrk}
VS1EB s1eb 0 {vdd*khold}
VS2 s2 0 {vdd*khold}
VS2B s2b 0 {vdd*ktrk}
VRST rst 0 {vdd*ktrk}
VRSTB rstb 0 {vdd*khold}
VPREI prei 0 0
VPREIB preib 0 {vdd}
VPREC prec 0 0
VPRECB precb 0 {vdd}
VCAL cal_en 0 0
VSTB strobe 0 0
VT5 t5 0 {vdd}
VT4 t4 0 0
VT3 t3 0 0
VT2 t2 0 0
VT1 t1 0 0
VT0 t0 0 0
VIN vin 0 dc 0.9 ac 1
RSP vin inp 200
RSN vin inn 200
RONP inp csp {ron*ktrk + 1e12*khold}
RONN inn csn {ron*ktrk + 1e12*khold}
XB vddb 0 ib pd pdb thr thrb vcmi vcmo itrim vbn vbp vpc vnc vcmr vbnf vbpf tempo_bias
XS vddx 0 inp inn sump sumn csp csn s1 s1 s1b s1b tempo_sampler
XF vddx 0 sump sumn csp csn outp outn vcmi vcmo s1e s1eb s2 s2b prei preib
+ prec precb tempo_flip
XOTA vddo 0 sump sumn outp outn foldp foldn vcmo rst rstb pd pdb vbn vbp vpc
+ vnc vcmr tempo_ota
XDAC vddx 0 itrim t5 t4 t3 t2 t1 t0 cal_en pd pdb foldp foldn vbnf tempo_trimdac
XCOMP vddx 0 outp outn strobe comp tempo_comp
CLP outp 0 1p
CLN outn 0 1p
CWIRE_OUTP outp 0 20f
CWIRE_OUTN outn 0 20f
* differential voltage across the two Cs: (SUMP - CSP) - (SUMN - CSN)
EQ1 nq1 0 sump csp 1
EQ2 nq nq1 csn sumn 1
* DC servo of the floating summing nodes in hold (zero gain in track)
RBP sump sbp 10G
RBN sumn sbn 10G
BSP sbp 0 v = {khold}*(v(vcmi) + 0.75*(v(vcmo) - 0.9) + 0.5*v(vdxf)) + {ktrk}*v(vcmi)
BSN sbn 0 v = {khold}*(v(vcmi) + 0.75*(v(vcmo) - 0.9) - 0.5*v(vdxf)) + {ktrk}*v(vcmi)
BDX vdx 0 v = {100*khold}*v(outp,outn)
RDX vdx vdxf 1e6
CDX vdxf 0 1
.control
set num_threads=1
op
noise v(nq) vin dec 20 10k 10g
setplot noise2
let ktc = onoise_total*1e6
echo "ktc_uv_rms = $&ktc"
alterparam ph = 0
reset
op
let vod = v(outp) - v(outn)
if ( abs(vod) > 0.01 )
  echo "noise: servo missed the hold point, vod = $&vod"
  quit 1
end
let gm_ms = @m.xota.xcore.xm1.msky130_fd_pr__nfet_01v8[gm]*1e3
echo "gm_ms = $&gm_ms"
noise v(outp,outn) vin dec 20 10k 10g
setplot noise4
let hn = onoise_total*1e6
echo "hold_noise_uv_rms = $&hn"
* trim step: the servo's differential input at code 100000 and at 110000
setplot op2
let vx32 = v(vdxf)
set s_vx32 = "$&vx32"
let vddv = v(vddx)
alter vt4 dc = $&vddv
op
let vx48 = v(vdxf)
let vx32 = $s_vx32
let trim_step_mv = abs(vx48 - vx32)/16*1e3
echo "trim_step_mv = $&trim_step_mv"
quit 0
.endc
.end
