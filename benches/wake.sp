tempo-hold wake: PD release to the first held sample within 0.5 mV of its settled value
* calibrate, then four power-downs of 0.75 us released at four phases (R6)
* DC input +0.4 V differential; the settled value from two samples before the first PD
.include circuits/tempo_hold.spice
.include build/logic/tempo_cal_cosim.spice
.include benches/phases.inc
.param ph0=-10n ph1=60n ph2=123n ph3=190n
.param tr0={5.75u+ph0} tr1={8.25u+ph1} tr2={10.75u+ph2} tr3={13.25u+ph3}
VDD vdd 0 {vdd}
VPD pd 0 pwl(0 0 {tr0-0.75u} 0 {tr0-0.75u+0.1n} {vdd} {tr0} {vdd} {tr0+0.1n} 0
+ {tr1-0.75u} 0 {tr1-0.75u+0.1n} {vdd} {tr1} {vdd} {tr1+0.1n} 0
+ {tr2-0.75u} 0 {tr2-0.75u+0.1n} {vdd} {tr2} {vdd} {tr2+0.1n} 0
+ {tr3-0.75u} 0 {tr3-0.75u+0.1n} {vdd} {tr3} {vdd} {tr3+0.1n} 0)
* 10 uA bias, off while PD is high
IBIAS vdd ibias pwl(0 10u {tr0-0.75u} 10u {tr0-0.75u+0.1n} 0 {tr0} 0 {tr0+0.1n} 10u
+ {tr1-0.75u} 10u {tr1-0.75u+0.1n} 0 {tr1} 0 {tr1+0.1n} 10u
+ {tr2-0.75u} 10u {tr2-0.75u+0.1n} 0 {tr2} 0 {tr2+0.1n} 10u
+ {tr3-0.75u} 10u {tr3-0.75u+0.1n} 0 {tr3} 0 {tr3+0.1n} 10u)
VINP sp 0 1.1
VINN sn 0 0.7
RSP sp inp 200
RSN sn inn 200
XPH ph1 ph1e ph2 bench_phases
VCS cal_start 0 pwl(0 0 0.3u 0 0.3001u {vdd} 0.55u {vdd} 0.5501u 0)
* RATE = 0: 4 MS/s
VRATE rate 0 0
XDUT vdd 0 inp inn outp outn ph1 ph1e ph2 ibias pd cal_start cal_done t5 t4 t3 t2 t1 t0 rate valid tempo_hold
COUTP outp 0 1p
COUTN outn 0 1p
.control
set num_threads=1
option reltol=1e-4
save v(vdd) v(pd) v(outp) v(outn) v(cal_done) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0)
* for the oxide margin through the power-downs and wakes (benches/oxide.inc)
save v(inp) v(inn) v(xdut.xcore.s1n) v(xdut.xcore.s1p) v(xdut.xcore.s1b) v(xdut.xcore.s1bd) v(xdut.xcore.csp) v(xdut.xcore.csn)
save v(xdut.xcore.xs.xbsp_g) v(xdut.xcore.xs.xbsp_cbt) v(xdut.xcore.xs.xbsp_cbb) v(xdut.xcore.xs.xbsp_x) v(xdut.xcore.xs.xbsp_xs) v(xdut.xcore.xs.xbsp_gm) v(xdut.xcore.xs.xbsp_gs)
save v(xdut.xcore.xs.xbsn_g) v(xdut.xcore.xs.xbsn_cbt) v(xdut.xcore.xs.xbsn_cbb) v(xdut.xcore.xs.xbsn_x) v(xdut.xcore.xs.xbsn_xs) v(xdut.xcore.xs.xbsn_gm) v(xdut.xcore.xs.xbsn_gs)
tran 1n 14.95u 0 5n
let vddv = v(vdd)[0]
let half = vddv/2
let vdo = v(outp) - v(outn)
* output and PD for the datasheet's plot
wrdata wake_wave.txt vdo v(pd)
* the calibration must have ended before the settled value's first track
let d0 = -1
meas tran d0 find v(cal_done) at=4.5u
if d0 < half
  echo "wake: CAL_DONE not high at 4.5 us, before the settled value is read"
  quit 1
end
meas tran r1 find vdo at=4.676u
meas tran r2 find vdo at=4.926u
let vref = (r1 + r2)/2
* trim code and CAL_DONE before the first power-down and after the last wake
meas tran a5 find v(t5) at=4.9u
meas tran a4 find v(t4) at=4.9u
meas tran a3 find v(t3) at=4.9u
meas tran a2 find v(t2) at=4.9u
meas tran a1 find v(t1) at=4.9u
meas tran a0 find v(t0) at=4.9u
meas tran ad find v(cal_done) at=4.9u
meas tran b5 find v(t5) at=14.9u
meas tran b4 find v(t4) at=14.9u
meas tran b3 find v(t3) at=14.9u
meas tran b2 find v(t2) at=14.9u
meas tran b1 find v(t1) at=14.9u
meas tran b0 find v(t0) at=14.9u
meas tran bd find v(cal_done) at=14.9u
let codea = 32*(a5 gt half) + 16*(a4 gt half) + 8*(a3 gt half) + 4*(a2 gt half) + 2*(a1 gt half) + (a0 gt half)
let codeb = 32*(b5 gt half) + 16*(b4 gt half) + 8*(b3 gt half) + 4*(b2 gt half) + 2*(b1 gt half) + (b0 gt half)
let trim_kept = (codea eq codeb) * (ad gt half) * (bd gt half)
* each release: the five hold edges after it
let worst = 0
let worst_phase = 0
let j = 0
while j lt 4
  if j eq 0
    let trel = 5.75u - 10n
  end
  if j eq 1
    let trel = 8.25u + 60n
  end
  if j eq 2
    let trel = 10.75u + 123n
  end
  if j eq 3
    let trel = 13.25u + 190n
  end
* first period start after the release
  let p0 = 250n*ceil(trel/250n + 1e-6)
  let good_from = 5
  let n = 4
  while n ge 0
    let tk = p0 + n*250n + 176n
    meas tran hk find vdo at=$&tk
    if abs(hk - vref) gt 0.5m
      break
    end
    let good_from = n
    let n = n - 1
  end
  if good_from gt 4
    let wk = 99
  else
    let wk = (p0 + good_from*250n + 176n - trel)*1e6
  end
  if wk gt worst
    let worst = wk
    let worst_phase = j
  end
  if j eq 0
    let p00 = p0
  end
  if j eq 0
    let wake_phase0_us = wk
  end
  if j eq 1
    let wake_phase1_us = wk
  end
  if j eq 2
    let wake_phase2_us = wk
  end
  if j eq 3
    let wake_phase3_us = wk
  end
  let j = j + 1
end
* output CM at the first three samples after the first release (R7)
let vcm = (v(outp) + v(outn))/2
let tq0 = p00 + 176n
let tq1 = p00 + 426n
let tq2 = p00 + 676n
meas tran cq0 find vcm at=$&tq0
meas tran cq1 find vcm at=$&tq1
meas tran cq2 find vcm at=$&tq2
let wake_cm0_mv = 1e3*(cq0 - half)
let wake_cm1_mv = 1e3*(cq1 - half)
let wake_cm2_mv = 1e3*(cq2 - half)
echo "wake_cm0_mv = $&wake_cm0_mv"
echo "wake_cm1_mv = $&wake_cm1_mv"
echo "wake_cm2_mv = $&wake_cm2_mv"
echo "wake_phase0_us = $&wake_phase0_us"
echo "wake_phase1_us = $&wake_phase1_us"
echo "wake_phase2_us = $&wake_phase2_us"
echo "wake_phase3_us = $&wake_phase3_us"
echo "wake_us = $&worst"
echo "wake_worst_phase = $&worst_phase"
echo "trim_kept = $&trim_kept"
* oxide from the first power-down to the end (benches/oxide.inc)
let vox_from = 5.0u
let vox_to = 14.95u
.endc
.include benches/oxide.inc
.end
