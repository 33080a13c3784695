tempo-hold loop: hold loop and CM loop of the blocks themselves, loop gains by double injection
* instrument: Middlebrook double-injection probes (Tian's form), at each pair gate and at the CM tail gate
* instrument: DC servo of the floating summing nodes in hold (through 10 Gohm; mid-swing or +-0.25 V a side)
* instrument: AC current probes into VBP and ITRIM (the bias loops)
* phases: hold, track, calibration integration; hold again at the thermal bias (RATE = 1)
.include circuits/tempo_bias.spice
.include circuits/tempo_sampler.spice
.include circuits/tempo_flip.spice
.include circuits/tempo_ota.spice
.include circuits/tempo_trimdac.spice
.include circuits/tempo_comp.spice

* phase: hold (ph=0), track (ph=1), calibration integration (ph=2)
.param ph=0 vtarget=0 cxs=0 cxp=0 thr=0
.param ktrk={ph==1 ? 1 : 0} kcal={ph==2 ? 1 : 0} khold={ph==0 ? 1 : 0}
.param kservo={ph==0 ? 100 : 0}

* --- supplies: OTA, bias, the other blocks
VDDO vddo 0 {vdd}
VDDB vddb 0 {vdd}
VDDX vddx 0 {vdd}
IBB vddb ib 10u

* --- static controls at the phase's levels
VPD pd 0 0
VPDB pdb 0 {vdd}
VTHR thr 0 {vdd*thr}
VTHRB thrb 0 {vdd*(1 - thr)}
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

* --- source: 0.9 V through 200 ohm a side
VIN vin 0 0.9
RSP vin inp 200
RSN vin inn 200

* --- the blocks
XB vddb 0 ib pd pdb thr thrb vcmi vcmo itrim vbn vbp vpc vnc vcmr vbnf vbpf tempo_bias
XS vddx 0 inp inn sump sumn csp csn s1 s1 s1b s1b tempo_sampler
XF vddx 0 sump sumn csp csn outp outn vcmi vcmo s1e s1eb s2 s2b prei preib
+ prec precb tempo_flip
XCORE vddo 0 gp gn outp outn foldp foldn vcmo rst rstb pd pdb vbn vbp vpc vnc
+ cms vtcr tempo_ota_core
XCMFB vddo 0 cms vcmr vtcd vbn pd pdb tempo_ota_cmfb
XDAC vddx 0 itrim t5 t4 t3 t2 t1 t0 cal_en pd pdb foldp foldn vbnf tempo_trimdac
XCOMP vddx 0 outp outn strobe comp tempo_comp
CLP outp 0 1p
CLN outn 0 1p
CWIRE_OUTP outp 0 20f
CWIRE_OUTN outn 0 20f
* what-if wiring of the drawn sampler (zero but in the what-if run)
CX_SUMP sump 0 {cxs}
CX_SUMN sumn 0 {cxs}
CX_CSP csp 0 {cxp}
CX_CSN csn 0 {cxp}

* --- probes (0 V at DC; AC magnitudes set by alter in .control)
VPP gp sump dc 0 ac 0
IPP 0 gp dc 0 ac 0
VPN gn sumn dc 0 ac 0
IPN 0 gn dc 0 ac 0
VPCM vtcr vtcd dc 0 ac 0
IPCM 0 vtcr dc 0 ac 0
IZB 0 vbp dc 0 ac 0
IZT 0 itrim dc 0 ac 0

* --- DC servo of the floating summing nodes (SUMP up lowers OUTP)
RBP sump sbp 10G
RBN sumn sbn 10G
BSP sbp 0 v = v(vcmi) + 0.75*(v(vcmo) - 0.9) + 0.5*v(vdxf)
BSN sbn 0 v = v(vcmi) + 0.75*(v(vcmo) - 0.9) - 0.5*v(vdxf)
BDX vdx 0 v = {kservo}*(v(outp,outn) - {vtarget})
RDX vdx vdxf 1e6
CDX vdxf 0 1

.control
set num_threads=1
set fail = 0

* ================= hold, mid-swing
op
let iq_ua = -i(vddo)*1e6
let ibias_ua = (-i(vddb))*1e6
let gm_ms = @m.xcore.xm1.msky130_fd_pr__nfet_01v8[gm]*1e3
let vod_mid = v(outp) - v(outn)
let vocm_mid = ((v(outp) + v(outn))/2 - v(vcmr))*1e3
set s_iq = "$&iq_ua"
set s_ib = "$&ibias_ua"
set s_gm = "$&gm_ms"
set s_vocm = "$&vocm_mid"
if ( abs(vod_mid) > 0.01 )
  echo "loop: servo missed the mid point, vod = $&vod_mid"
  set fail = 1
end

* ----- differential loop
alter vpp acmag = 1
alter vpn acmag = -1
ac dec 20 100 10g
let tv = -v(sump)/v(gp)
let adc_db = db(v(outp,outn)/v(gp,gn))
let gain_mid_db = -999
meas ac gain_mid_db find adc_db at=100
if ( gain_mid_db < 0 )
  set fail = 1
end
set s_gmid = "$&gain_mid_db"
set pv = $curplot
alter vpp acmag = 0
alter vpn acmag = 0
alter ipp acmag = 1
alter ipn acmag = -1
ac dec 20 100 10g
let ti = i(vpp)/(1 - i(vpp))
let td = ({$pv}.tv*ti - 1)/({$pv}.tv + ti + 2)
let td_db = db(td)
let td_ph = 180/pi*cph(td)
let fu_d = -1
meas ac fu_d when td_db=0
if ( fu_d <= 0 )
  echo "loop: no unity crossing of the differential loop gain"
  set fail = 1
  let fu_d = 1
end
let ph_d = 999
meas ac ph_d find td_ph at=$&fu_d
if ( ph_d > 0 )
  set fail = 1
end
let pm_mid = 180 + ph_d
let tau_ns = 1e9/(2*pi*fu_d)
let t0_db = td_db[0]
set s_pmd = "$&pm_mid"
set s_tau = "$&tau_ns"
set s_t0 = "$&t0_db"
alter ipp acmag = 0
alter ipn acmag = 0

* ----- CM loop
alter vpcm acmag = 1
ac dec 20 100 10g
let tv = -v(vtcd)/v(vtcr)
set pv = $curplot
alter vpcm acmag = 0
alter ipcm acmag = 1
ac dec 20 100 10g
let ti = i(vpcm)/(1 - i(vpcm))
let tc = ({$pv}.tv*ti - 1)/({$pv}.tv + ti + 2)
let tc_db = db(tc)
let tc_ph = 180/pi*cph(tc)
let fu_c = -1
meas ac fu_c when tc_db=0
if ( fu_c <= 0 )
  echo "loop: no unity crossing of the CM loop gain (hold)"
  set fail = 1
  let fu_c = 1
end
let ph_c = 999
meas ac ph_c find tc_ph at=$&fu_c
if ( ph_c > 0 )
  set fail = 1
end
let pm_cm_deg = 180 + ph_c
let fu_cm_mhz = fu_c/1e6
let tc0_db = tc_db[0]
set s_pmc = "$&pm_cm_deg"
set s_fuc = "$&fu_cm_mhz"
set s_tc0 = "$&tc0_db"

* ----- bias loops: VBP's impedance peaking over its 100 Hz value; G over
* ITRIM as a two-pole low-pass, |H| = |H(0)|/(2 zeta) at -90 deg, printed as
* the equivalent two-pole phase margin
alter vpcm acmag = 0
alter ipcm acmag = 0
alter izb acmag = 1
ac dec 40 100 10g
let zb = abs(v(vbp))
let vbp_peak_db = db(vecmax(zb)/zb[0])
set s_zb = "$&vbp_peak_db"
alter izb acmag = 0
alter izt acmag = 1
ac dec 40 100 10g
let ht = v(xdac.g)
let ht_ph = 180/pi*(cph(ht) - cph(ht)[0])
let ht_mag = abs(ht)/abs(ht[0])
let f90t = -1
meas ac f90t when ht_ph=-90
if ( f90t <= 0 )
  echo "loop: no -90 deg point of the trim DAC loop's response"
  set fail = 1
  let f90t = 1e3
end
meas ac ht90 find ht_mag at=$&f90t
let zt = 1/(2*ht90)
let pm_trim_loop_deg = 180/pi*atan(2*zt/sqrt(sqrt(1 + 4*zt^4) - 2*zt^2))
set s_pmt = "$&pm_trim_loop_deg"
alter izt acmag = 0

* ================= hold, mid-swing, with the what-if wiring
alterparam cxs = 20f
alterparam cxp = 50f
reset
op
alter vpp acmag = 1
alter vpn acmag = -1
ac dec 20 100 10g
let tv = -v(sump)/v(gp)
set pv = $curplot
alter vpp acmag = 0
alter vpn acmag = 0
alter ipp acmag = 1
alter ipn acmag = -1
ac dec 20 100 10g
let ti = i(vpp)/(1 - i(vpp))
let tw = ({$pv}.tv*ti - 1)/({$pv}.tv + ti + 2)
let tw_db = db(tw)
let tw_ph = 180/pi*cph(tw)
let fu_w = -1
meas ac fu_w when tw_db=0
if ( fu_w <= 0 )
  echo "loop: no unity crossing of the what-if loop gain"
  set fail = 1
  let fu_w = 1
end
let ph_w = 999
meas ac ph_w find tw_ph at=$&fu_w
if ( ph_w > 0 )
  set fail = 1
end
let pm_diff_wire_deg = 180 + ph_w
set s_pmw = "$&pm_diff_wire_deg"
alterparam cxs = 0
alterparam cxp = 0

* ================= hold, edges of the swing: +-0.25 V a side
* (DC gain, and the loop gain again: the flip switches' resistance and the
* cascodes' headroom move with the level)
alterparam vtarget = 0.5
reset
op
let vod_p = v(outp) - v(outn)
set s_vodp = "$&vod_p"
alter vpp acmag = 1
alter vpn acmag = -1
ac dec 20 100 10g
let tv = -v(sump)/v(gp)
let adcp_db = db(v(outp,outn)/v(gp,gn))
let gain_edgep_db = -999
meas ac gain_edgep_db find adcp_db at=100
set s_gep = "$&gain_edgep_db"
set pv = $curplot
alter vpp acmag = 0
alter vpn acmag = 0
alter ipp acmag = 1
alter ipn acmag = -1
ac dec 20 100 10g
let ti = i(vpp)/(1 - i(vpp))
let te = ({$pv}.tv*ti - 1)/({$pv}.tv + ti + 2)
let te_db = db(te)
let te_ph = 180/pi*cph(te)
let fu_ep = -1
meas ac fu_ep when te_db=0
if ( fu_ep <= 0 )
  echo "loop: no unity crossing of the loop gain at +0.25 V a side"
  set fail = 1
  let fu_ep = 1
end
let ph_ep = 999
meas ac ph_ep find te_ph at=$&fu_ep
if ( ph_ep > 0 )
  set fail = 1
end
let pm_ep = 180 + ph_ep
set s_pmep = "$&pm_ep"
alterparam vtarget = -0.5
reset
op
let vod_n = v(outp) - v(outn)
set s_vodn = "$&vod_n"
alter vpp acmag = 1
alter vpn acmag = -1
ac dec 20 100 10g
let tv = -v(sump)/v(gp)
let adcn_db = db(v(outp,outn)/v(gp,gn))
let gain_edgen_db = -999
meas ac gain_edgen_db find adcn_db at=100
set s_gen = "$&gain_edgen_db"
set pv = $curplot
alter vpp acmag = 0
alter vpn acmag = 0
alter ipp acmag = 1
alter ipn acmag = -1
ac dec 20 100 10g
let ti = i(vpp)/(1 - i(vpp))
let te = ({$pv}.tv*ti - 1)/({$pv}.tv + ti + 2)
let te_db = db(te)
let te_ph = 180/pi*cph(te)
let fu_en = -1
meas ac fu_en when te_db=0
if ( fu_en <= 0 )
  echo "loop: no unity crossing of the loop gain at -0.25 V a side"
  set fail = 1
  let fu_en = 1
end
let ph_en = 999
meas ac ph_en find te_ph at=$&fu_en
if ( ph_en > 0 )
  set fail = 1
end
let pm_en = 180 + ph_en
set s_pmen = "$&pm_en"
alterparam vtarget = 0

* ================= track: CM loop with the outputs and CMS on VCMO
alterparam ph = 1
reset
op
let vtrk = (v(outp) + v(outn))/2 - v(vcmo)
set s_vtrk = "$&vtrk"
alter vpcm acmag = 1
ac dec 20 100 10g
let tv = -v(vtcd)/v(vtcr)
set pv = $curplot
alter vpcm acmag = 0
alter ipcm acmag = 1
ac dec 20 100 10g
let ti = i(vpcm)/(1 - i(vpcm))
let tk = ({$pv}.tv*ti - 1)/({$pv}.tv + ti + 2)
let tk_db = db(tk)
let tk_ph = 180/pi*cph(tk)
let fu_k = -1
meas ac fu_k when tk_db=0
if ( fu_k <= 0 )
  echo "loop: no unity crossing of the CM loop gain (track)"
  set fail = 1
  let fu_k = 1
end
let ph_k = 999
meas ac ph_k find tk_ph at=$&fu_k
if ( ph_k > 0 )
  set fail = 1
end
let pm_cm_track_deg = 180 + ph_k
let fu_cm_track_mhz = fu_k/1e6
let tk0_db = tk_db[0]
set s_pmk = "$&pm_cm_track_deg"
set s_fuk = "$&fu_cm_track_mhz"
set s_tk0 = "$&tk0_db"

* ================= calibration integration: CM loop, outputs free
alterparam ph = 2
reset
op
alter vpcm acmag = 1
ac dec 20 100 10g
let tv = -v(vtcd)/v(vtcr)
set pv = $curplot
alter vpcm acmag = 0
alter ipcm acmag = 1
ac dec 20 100 10g
let ti = i(vpcm)/(1 - i(vpcm))
let tq = ({$pv}.tv*ti - 1)/({$pv}.tv + ti + 2)
let tq_db = db(tq)
let tq_ph = 180/pi*cph(tq)
let fu_q = -1
meas ac fu_q when tq_db=0
if ( fu_q <= 0 )
  echo "loop: no unity crossing of the CM loop gain (calibration)"
  set fail = 1
  let fu_q = 1
end
let ph_q = 999
meas ac ph_q find tq_ph at=$&fu_q
if ( ph_q > 0 )
  set fail = 1
end
let pm_cm_cal_deg = 180 + ph_q
set s_pmq = "$&pm_cm_cal_deg"

* ================= hold at the thermal bias (RATE = 1): differential loop
* at mid-swing and at +-0.25 V a side, CM loop at mid-swing
alterparam ph = 0
alterparam thr = 1
set s_pmdt = 999
set s_gedt = 999
foreach tg 0 0.5 -0.5
  alterparam vtarget = $tg
  reset
  op
  let tgv = $tg
  let vod_t = v(outp) - v(outn)
  if ( abs(vod_t - tgv) > 0.01 )
    echo "loop: servo missed $tg V at the thermal bias, vod = $&vod_t"
    set fail = 1
  end
  if tgv = 0
    let iq_t_ua = -i(vddo)*1e6
    let ibias_t_ua = -i(vddb)*1e6
    let gm_t_ms = @m.xcore.xm1.msky130_fd_pr__nfet_01v8[gm]*1e3
    set s_iqt = "$&iq_t_ua"
    set s_ibt = "$&ibias_t_ua"
    set s_gmt = "$&gm_t_ms"
  end
  alter vpp acmag = 1
  alter vpn acmag = -1
  ac dec 20 100 10g
  let tv = -v(sump)/v(gp)
  let adct_db = db(v(outp,outn)/v(gp,gn))
  let gt_db = -999
  meas ac gt_db find adct_db at=100
  if ( gt_db < 0 )
    set fail = 1
  end
  let tgv = $tg
  let gemin = $s_gedt
  if tgv = 0
    set s_gt0 = "$&gt_db"
  else
    if gt_db < gemin
      set s_gedt = "$&gt_db"
    end
  end
  set pv = $curplot
  alter vpp acmag = 0
  alter vpn acmag = 0
  alter ipp acmag = 1
  alter ipn acmag = -1
  ac dec 20 100 10g
  let ti = i(vpp)/(1 - i(vpp))
  let tt = ({$pv}.tv*ti - 1)/({$pv}.tv + ti + 2)
  let tt_db = db(tt)
  let tt_ph = 180/pi*cph(tt)
  let fu_t = -1
  meas ac fu_t when tt_db=0
  if ( fu_t <= 0 )
    echo "loop: no unity crossing of the loop gain at the thermal bias, $tg V"
    set fail = 1
    let fu_t = 1
  end
  let ph_t = 999
  meas ac ph_t find tt_ph at=$&fu_t
  if ( ph_t > 0 )
    set fail = 1
  end
  alter ipp acmag = 0
  alter ipn acmag = 0
  let pmk = 180 + ph_t
  let pmmin = $s_pmdt
  if pmk < pmmin
    set s_pmdt = "$&pmk"
  end
  let tgv = $tg
  if tgv = 0
    let tau_t_ns = 1e9/(2*pi*fu_t)
    set s_taut = "$&tau_t_ns"
    alter vpcm acmag = 1
    ac dec 20 100 10g
    let tv = -v(vtcd)/v(vtcr)
    set pv = $curplot
    alter vpcm acmag = 0
    alter ipcm acmag = 1
    ac dec 20 100 10g
    let ti = i(vpcm)/(1 - i(vpcm))
    let tct = ({$pv}.tv*ti - 1)/({$pv}.tv + ti + 2)
    let tct_db = db(tct)
    let tct_ph = 180/pi*cph(tct)
    let fu_ct = -1
    meas ac fu_ct when tct_db=0
    if ( fu_ct <= 0 )
      echo "loop: no unity crossing of the CM loop gain at the thermal bias"
      set fail = 1
      let fu_ct = 1
    end
    let ph_ct = 999
    meas ac ph_ct find tct_ph at=$&fu_ct
    if ( ph_ct > 0 )
      set fail = 1
    end
    alter ipcm acmag = 0
    let pm_cm_t_deg = 180 + ph_ct
    set s_pmct = "$&pm_cm_t_deg"
  end
end
alterparam vtarget = 0
alterparam thr = 0

* ================= figures
let vodp = $s_vodp
let vodn = $s_vodn
let gep = $s_gep
let gen = $s_gen
if ( abs(vodp - 0.5) > 0.01 )
  echo "loop: servo missed +0.5 V, vod = $s_vodp"
  set fail = 1
end
if ( abs(vodn + 0.5) > 0.01 )
  echo "loop: servo missed -0.5 V, vod = $s_vodn"
  set fail = 1
end
if ( gep < 0 )
  set fail = 1
end
if ( gen < 0 )
  set fail = 1
end
let gain_edge_db = gep
if ( gen < gep )
  let gain_edge_db = gen
end
let gmid = $s_gmid
let pm_diff_mid_deg = $s_pmd
let pm_ep = $s_pmep
let pm_en = $s_pmen
let pm_diff_edge_deg = pm_ep
if ( pm_en < pm_ep )
  let pm_diff_edge_deg = pm_en
end
let pm_diff_deg = pm_diff_mid_deg
if ( pm_diff_edge_deg < pm_diff_mid_deg )
  let pm_diff_deg = pm_diff_edge_deg
end
let gain_drop_pct = 100*(1 - 10^((gain_edge_db - gmid)/20))

if ( $fail > 0 )
  echo "pm_diff_deg = failed"
  quit 1
end
echo "pm_diff_deg = $&pm_diff_deg"
echo "pm_diff_mid_deg = $&pm_diff_mid_deg"
echo "pm_diff_edge_deg = $&pm_diff_edge_deg"
echo "pm_cm_deg = $s_pmc"
echo "pm_cm_track_deg = $s_pmk"
echo "pm_cm_cal_deg = $s_pmq"
echo "pm_diff_wire_deg = $s_pmw"
echo "gain_mid_db = $s_gmid"
echo "gain_edge_db = $&gain_edge_db"
echo "gain_drop_pct = $&gain_drop_pct"
echo "tau_ns = $s_tau"
echo "gm_ms = $s_gm"
echo "iq_ua = $s_iq"
echo "ibias_ua = $s_ib"
echo "fu_cm_mhz = $s_fuc"
echo "fu_cm_track_mhz = $s_fuk"
echo "loop_dc_db = $s_t0"
echo "cm_loop_dc_db = $s_tc0"
echo "cm_track_dc_db = $s_tk0"
echo "vbp_peak_db = $s_zb"
echo "pm_trim_loop_deg = $s_pmt"
echo "vocm_mid_mv = $s_vocm"
echo "pm_diff_t_deg = $s_pmdt"
echo "pm_cm_t_deg = $s_pmct"
echo "gain_mid_t_db = $s_gt0"
echo "gain_edge_t_db = $s_gedt"
echo "tau_t_ns = $s_taut"
echo "gm_t_ms = $s_gmt"
echo "iq_t_ua = $s_iqt"
echo "ibias_t_ua = $s_ibt"
quit 0
.endc
.end
