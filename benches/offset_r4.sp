tempo-hold offset_r4: raw offset by the nulling servo against unity feedback (R4)
* make r4: ss_cold, first mismatch sample
* mode 0: nulling servo, VSERVO = 100 (OUTP - OUTN), Vos = -VSERVO
* mode 1: unity feedback, SUMP = OUTP, SUMN = OUTN, Vos = -(OUTP - OUTN)(1 + 1/A)
.include circuits/tempo_bias.spice
.include circuits/tempo_ota.spice
.include circuits/tempo_trimdac.spice
.include circuits/tempo_comp.spice

VDD vdd 0 {vdd}
IBIAS vdd ibias 10u
VPD pd 0 0
VPDB pdb 0 {vdd}
* the 4 MS/s bias
VTHR thr 0 0
VTHRB thrb 0 {vdd}
VRST rst 0 0
VRSTB rstb 0 {vdd}
VSTB strobe 0 0
* code 100000 (zero trim), CAL_EN = 0
VT5 t5 0 {vdd}
VT0 t0 0 0
VCE ce 0 0
VMODE mode 0 0
BSERV vserv 0 v=v(mode)>0.5 ? 0 : 100*(v(outp)-v(outn))
BSP sump 0 v=v(mode)>0.5 ? v(outp) : v(vcmi)+v(vserv)/2
BSN sumn 0 v=v(mode)>0.5 ? v(outn) : v(vcmi)-v(vserv)/2

XB vdd 0 ibias pd pdb thr thrb vcmi vcmo itrim vbn vbp vpc vnc vcmr vbnf vbpf tempo_bias
XO vdd 0 sump sumn outp outn foldp foldn vcmo rst rstb pd pdb vbn vbp vpc vnc vcmr tempo_ota
XT vdd 0 itrim t5 t0 t0 t0 t0 t0 ce pd pdb foldp foldn vbnf tempo_trimdac
XC vdd 0 outp outn strobe comp tempo_comp
CLP outp 0 1p
CLN outn 0 1p

.control
set num_threads=1
op
let vs = -v(vserv)
let cm_s = v(sump)/2 + v(sumn)/2
set vs_t = "$&vs"
set cms_t = "$&cm_s"
alter VMODE dc=1
op
let vu = -(v(outp) - v(outn))
let cm_u = v(sump)/2 + v(sumn)/2
let vs = $vs_t
let cm_s = $cms_t
if (abs(vs) > 0.1) | (abs(vu) > 0.1)
  echo "offset_r4: an operating point did not null (servo $&vs V, unity $&vu V)"
  quit 1
end
let diff_mv = (vu - vs) * 1e3
let vs_mv = vs * 1e3
let vu_mv = vu * 1e3
echo "r4_diff_mv = $&diff_mv"
echo "r4_servo_mv = $&vs_mv"
echo "r4_unity_mv = $&vu_mv"
echo "r4_cm_servo_v = $&cm_s"
echo "r4_cm_unity_v = $&cm_u"
.endc
.end
