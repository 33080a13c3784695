tempo-hold model block: Cs, the plates' load, the feedback factor and the integration gain
* 1. the sampler alone, its switches open: Cs from plate to summing node at 1 MHz
* 2. track: each plate's capacitance to ground, differential, summing nodes on VCMI, 1 MHz
* 3. hold: beta = v(sum)/v(out) for a differential current into the outputs, 1 MHz
* 4. calibration: the OTA's outputs over its inputs at 1 MHz, as an integrator
* instrument: DC servo of the floating summing nodes in hold (through 10 Gohm)
* instrument: AC sources in series with the OTA's inputs (zero but in 4)
.include header.spice
.include cells.spice

* phase: hold (ph=0), track (ph=1), calibration integration (ph=2)
.param ph=0
.param ktrk={ph==1 ? 1 : 0} kcal={ph==2 ? 1 : 0} khold={ph==0 ? 1 : 0}

VDDO vddo 0 {vdd}
VDDB vddb 0 {vdd}
VDDX vddx 0 {vdd}
IBB vddb ib 10u
VPD pd 0 0
VPDB pdb 0 {vdd}
* the 4 MS/s bias
VTHR thr 0 0
VTHRB thrb 0 {vdd}
VS1 s1 0 {vdd*ktrk}
VS1B s1b 0 {vdd*(1 - ktrk)}
VS1E s1e 0 {vdd*(1 - khold)}
VS1EB s1eb 0 {vdd*khold}
VS2 s2 0 {vdd*khold}
VS2B s2b 0 {vdd*(1 - khold)}
VRST rst 0 {vdd*ktrk}
VRSTB rstb 0 {vdd*(1 - ktrk)}
VPREI prei 0 0
VPREIB preib 0 {vdd}
VPREC prec 0 {vdd*kcal}
VPRECB precb 0 {vdd*(1 - kcal)}
VCAL cal_en 0 {vdd*kcal}
VSTB strobe 0 0
VT5 t5 0 {vdd}
VT4 t4 0 0
VT3 t3 0 0
VT2 t2 0 0
VT1 t1 0 0
VT0 t0 0 0
VIN vin 0 0.9
RSP vin inp 200
RSN vin inn 200

* the hold chain's blocks, wired as in tempo_hold_core
XB vddb 0 ib pd pdb thr thrb vcmi vcmo itrim vbn vbp vpc vnc vcmr vbnf vbpf tempo_bias
XS vddx 0 inp inn sump sumn csp csn s1 s1 s1b s1b tempo_sampler
XF vddx 0 sump sumn csp csn outp outn vcmi vcmo s1e s1eb s2 s2b prei preib
+ prec precb tempo_flip
XCORE vddo 0 gp gn outp outn foldp foldn vcmo rst rstb pd pdb vbn vbp vpc vnc
+ cms vtc tempo_ota_core
XCMFB vddo 0 cms vcmr vtc vbn pd pdb tempo_ota_cmfb
XDAC vddx 0 itrim t5 t4 t3 t2 t1 t0 cal_en pd pdb foldp foldn vbnf tempo_trimdac
XCOMP vddx 0 outp outn strobe comp tempo_comp
CLP outp 0 1p
CLN outn 0 1p
CWIRE_OUTP outp 0 20f
CWIRE_OUTN outn 0 20f
VPP gp sump dc 0 ac 0
VPN gn sumn dc 0 ac 0
IOP 0 outp dc 0 ac 0
ION 0 outn dc 0 ac 0
IXP 0 csp dc 0 ac 0
IXN 0 csn dc 0 ac 0

* a second sampler, alone, switches open: its plate and summing node on sources
XSC vddx 0 vin vin tcs 0 bcs 0 0 0 vddx vddx tempo_sampler
VTCS tcs 0 dc 0.9 ac 0
VBCS bcs 0 dc 0.9 ac 0

* DC servo of the floating summing nodes in hold (zero gain elsewhere)
RBP sump sbp 10G
RBN sumn sbn 10G
BSP sbp 0 v = {khold}*(v(vcmi) + 0.75*(v(vcmo) - 0.9) + 0.5*v(vdxf)) + {1 - khold}*v(vcmi)
BSN sbn 0 v = {khold}*(v(vcmi) + 0.75*(v(vcmo) - 0.9) - 0.5*v(vdxf)) + {1 - khold}*v(vcmi)
BDX vdx 0 v = {100*khold}*v(outp,outn)
RDX vdx vdxf 1e6
CDX vdxf 0 1

.control
set num_threads=1
let w1 = 2*pi*1e6

* ================= 1. Cs, and the summing node's and the plate's own capacitance
op
alter vtcs acmag = 1
ac lin 1 1meg 1meg
let cs_pf = imag(i(vbcs))/w1*1e12
let c_top_pf = -imag(i(vtcs))/w1*1e12 - cs_pf
set s_cs = "$&cs_pf"
set s_ctop = "$&c_top_pf"
alter vtcs acmag = 0

* ================= 3. hold: the feedback factor
let vod = v(outp) - v(outn)
if ( abs(vod) > 0.01 )
  echo "network: servo missed the hold point, vod = $&vod"
  quit 1
end
alter iop acmag = 1
alter ion acmag = -1
ac lin 1 1meg 1meg
let beta = real(v(sump,sumn)/v(outp,outn))
set s_beta = "$&beta"
alter iop acmag = 0
alter ion acmag = 0

* ================= 2. track: the plate's capacitance to AC ground
alterparam ph = 1
reset
op
alter ixp acmag = 1
alter ixn acmag = -1
ac lin 1 1meg 1meg
let c_plate_pf = imag(2/v(csp,csn))/w1*1e12
set s_cpl = "$&c_plate_pf"
alter ixp acmag = 0
alter ixn acmag = 0

* ================= 4. calibration: output over input, an integrator
alterparam ph = 2
reset
op
alter vpp acmag = 1
alter vpn acmag = -1
ac lin 1 1meg 1meg
let h = v(outp,outn)/v(gp,gn)
let int_gain = 250e-9*w1/abs(imag(1/h))
let int_load_pf = @m.xcore.xm1.msky130_fd_pr__nfet_01v8[gm]*250e-9/int_gain*1e12
let int_pole_khz = abs(real(1/h)/imag(1/h))*1e3
set s_ig = "$&int_gain"
set s_il = "$&int_load_pf"
set s_ip = "$&int_pole_khz"

echo "cs_pf = $s_cs"
echo "c_top_pf = $s_ctop"
echo "c_plate_pf = $s_cpl"
echo "beta = $s_beta"
echo "int_gain = $s_ig"
echo "int_load_pf = $s_il"
echo "int_pole_khz = $s_ip"
quit 0
.endc
.end
