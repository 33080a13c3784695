tempo-hold startup: bias, OTA with its CM loop, trim DAC and comparator from a supply ramp and from PD release
* supply and IBIAS ramp from 0 in 0.5 us; PD from 8 to 8.5 us; end at 11.5 us
* static controls at the track levels, following the supply
* settled: within 2 mV of the DC operating point of the same circuit, by
* 7 us after the ramp (before PD) and by 1 us after the release (the wake row)
.include circuits/tempo_bias.spice
.include circuits/tempo_sampler.spice
.include circuits/tempo_flip.spice
.include circuits/tempo_ota.spice
.include circuits/tempo_trimdac.spice
.include circuits/tempo_comp.spice

.param tr=0.5u tpd=8u trel=8.5u tend=11.5u

* --- supplies (OTA, bias, the other blocks) and IBIAS
VDDO vddo 0 dc {vdd} pwl(0 0 {tr} {vdd})
VDDB vddb 0 dc {vdd} pwl(0 0 {tr} {vdd})
VDDX vddx 0 dc {vdd} pwl(0 0 {tr} {vdd})
IBB vddb ib dc 10u pwl(0 0 {tr} 10u {tpd} 10u {tpd+1n} 0 {trel} 0 {trel+1n} 10u)

* --- controls, following the supply
VPD pd 0 dc 0 pwl(0 0 {tpd} 0 {tpd+0.1n} {vdd} {trel} {vdd} {trel+0.1n} 0)
BPDB pdb 0 v = v(vddx) - v(pd)
* the 4 MS/s bias, following the supply
VTHR thr 0 0
BTHRB thrb 0 v = v(vddx)
BS1E s1e 0 v = v(pdb)
BS1EB s1eb 0 v = v(pd)
VS1 s1 0 0
BS1B s1b 0 v = v(vddx)
VS2 s2 0 0
BS2B s2b 0 v = v(vddx)
BRST rst 0 v = v(vddx)
VRSTB rstb 0 0
BPREI prei 0 v = v(pd)
BPREIB preib 0 v = v(pdb)
VPREC prec 0 0
BPRECB precb 0 v = v(vddx)
VCAL cal_en 0 0
VSTB strobe 0 0
BT5 t5 0 v = v(vddx)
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
XOTA vddo 0 sump sumn outp outn foldp foldn vcmo rst rstb pd pdb vbn vbp vpc
+ vnc vcmr tempo_ota
XDAC vddx 0 itrim t5 t4 t3 t2 t1 t0 cal_en pd pdb foldp foldn vbnf tempo_trimdac
XCOMP vddx 0 outp outn strobe comp tempo_comp
CLP outp 0 1p
CLN outn 0 1p
CWIRE_OUTP outp 0 20f
CWIRE_OUTN outn 0 20f

.control
set num_threads=1
set fail = 0
option reltol=1e-4
* lines and their names
set lines = ( v(vbn) v(vbp) v(vpc) v(vnc) v(vcmi) v(vcmo) v(vcmr) v(itrim) v(xdac.g) v(xota.vtc) (v(outp)+v(outn))/2 )
set names = ( vbn vbp vpc vnc vcmi vcmo vcmr itrim g vtc ocm )

* ================= operating point (full supply, PD = 0)
op
set refs = ( )
foreach n $lines
  let x = $n
  set refs = ( $refs "$&x" )
end
let iota_op = -i(vddo)*1e6
let ibias_op = -i(vddb)*1e6
let ocm_off_mv = ((v(outp) + v(outn))/2 - v(vcmr))*1e3
set s_iota = "$&iota_op"
set s_ibias = "$&ibias_op"
set s_ocm = "$&ocm_off_mv"
* a zero-current solution would pass the settling checks: refuse it
if ( iota_op < 150 )
  echo "startup: OTA at $s_iota uA at its operating point"
  set fail = 1
end
if ( ibias_op < 30 )
  echo "startup: bias at $s_ibias uA at its operating point"
  set fail = 1
end
if ( abs(ocm_off_mv) > 150 )
  echo "startup: output CM $s_ocm mV off VCMR at the operating point"
  set fail = 1
end

* ================= supply ramp, power-down, release (from all nodes at 0 V)
tran 1n 11.5u 0 2n uic
let iota_op = $s_iota
let ibias_op = $s_ibias
let tr = 0.5u
let tpd = 8u
let trel = 8.5u
let nt = length(time)
let win_r = (time gt tr) * (time lt tpd)
let win_w = time gt trel
let ok = 1
let t_ramp_max_ns = 0
let t_wake_max_ns = 0
let t_bias_wake_ns = 0
set trs = ( )
set tws = ( )
let k = 1
foreach n $lines
  set nm = $names[$&k]
  let wv = $n
  let ref = $refs[$&k]
  let outb = abs(wv - ref) gt 2m
  let tlr = (vecmax(outb*win_r*time) - tr)*1e9
  let tlw = (vecmax(outb*win_w*time) - trel)*1e9
  if ( tlr < 0 )
    let tlr = 0
  end
  if ( tlw < 0 )
    let tlw = 0
  end
  let fin_err_mv = (wv[nt - 1] - ref)*1e3
  if ( abs(fin_err_mv) > 2 )
    echo "startup: $nm ends $&fin_err_mv mV off its operating point"
    let ok = 0
  end
  if ( tlr > t_ramp_max_ns )
    let t_ramp_max_ns = tlr
  end
  if ( tlw > t_wake_max_ns )
    let t_wake_max_ns = tlw
  end
  if ( k < 8 )
    if ( tlw > t_bias_wake_ns )
      let t_bias_wake_ns = tlw
    end
  end
  set trs = ( $trs "$&tlr" )
  set tws = ( $tws "$&tlw" )
  let k = k + 1
end
* back in band 0.5 us before PD, and within the wake row's 1 us after the
* release; the architecture's 300 ns for the bias is a budget, reported
if ( t_ramp_max_ns > 7000 )
  echo "startup: a line settles $&t_ramp_max_ns ns after the ramp, past 7 us"
  let ok = 0
end
if ( t_wake_max_ns > 1000 )
  echo "startup: a line settles $&t_wake_max_ns ns after the release, past 1 us"
  let ok = 0
end
* currents at the end of the run, as at the operating point
let iota_end = -i(vddo)[nt - 1]*1e6
let ibias_end = -i(vddb)[nt - 1]*1e6
if ( abs(iota_end/iota_op - 1) > 0.02 )
  echo "startup: OTA current $&iota_end uA at the end"
  let ok = 0
end
if ( abs(ibias_end/ibias_op - 1) > 0.02 )
  echo "startup: bias current $&ibias_end uA at the end"
  let ok = 0
end
* comparator: precharged nodes at VDD, latch at a definite state
let vddf = v(vddx)[nt - 1]
let cmin = v(xcomp.out1)[nt - 1]
if ( v(xcomp.out2)[nt - 1] < cmin )
  let cmin = v(xcomp.out2)[nt - 1]
end
if ( v(xcomp.x1)[nt - 1] < cmin )
  let cmin = v(xcomp.x1)[nt - 1]
end
if ( v(xcomp.x2)[nt - 1] < cmin )
  let cmin = v(xcomp.x2)[nt - 1]
end
let comp_pre_mv = (vddf - cmin)*1e3
let comp_latch_v = abs(v(xcomp.q)[nt - 1] - v(xcomp.qb)[nt - 1])
if ( comp_pre_mv > 20 )
  let ok = 0
end
if ( comp_latch_v < 0.9*vddf )
  let ok = 0
end
* overshoot after PD release: damping of the VBP diode loop and the CM loop
let vbp_ovs_mv = (vecmax(v(vbp)*win_w) - $refs[2])*1e3
let ocmw = (v(outp) + v(outn))/2*win_w + 10*(1 - win_w)
let ocm_uds_mv = ($refs[11] - vecmin(ocmw))*1e3
let startup_ok = ok

if ( $fail > 0 )
  echo "startup_ok = failed"
  quit 1
end
let k = 1
foreach nm $names
  echo "t_{$nm}_ramp_ns = $trs[$&k]"
  let k = k + 1
end
let k = 1
foreach nm $names
  echo "t_{$nm}_wake_ns = $tws[$&k]"
  let k = k + 1
end
echo "t_ramp_max_ns = $&t_ramp_max_ns"
echo "t_wake_max_ns = $&t_wake_max_ns"
echo "t_bias_wake_ns = $&t_bias_wake_ns"
echo "vbp_overshoot_mv = $&vbp_ovs_mv"
echo "ocm_undershoot_mv = $&ocm_uds_mv"
echo "comp_precharge_mv = $&comp_pre_mv"
echo "iota_ua = $s_iota"
echo "ibias_ua = $s_ibias"
echo "ocm_offset_mv = $s_ocm"
echo "startup_ok = $&startup_ok"
quit 0
.endc
.end
