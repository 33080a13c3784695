tempo-hold wake_sleep: wake after a power-down of any length, on a die calibrated far from zero trim, at both rates
* instrument: a declared offset of ~25 codes below 100000: a 0.9-unit NMOS on the OTA's VBN sinking
* from FOLDN, so that it follows the OTA's bias at both rates and at the wake, as a pair's offset does
* each release checks that G is on ground (a sleep of any length); two at
* 4 MS/s, then RATE = 1 from 10.13 us and a third, read 440 ns after the
* first frame's hold edge
* integration by gear: the trapezoidal rule's charge error moves the DAC's long units
.include circuits/tempo_hold.spice
.include build/logic/tempo_cal_cosim.spice
.include benches/phases.inc
.param tp1=4.70u tr1=5.99u tp2=7.25u tr2=8.623u tp3=15.3u tr3=16.623u
VDD vdd 0 {vdd}
VPD pd 0 pwl(0 0 {tp1} 0 {tp1+0.1n} {vdd} {tr1} {vdd} {tr1+0.1n} 0
+ {tp2} 0 {tp2+0.1n} {vdd} {tr2} {vdd} {tr2+0.1n} 0
+ {tp3} 0 {tp3+0.1n} {vdd} {tr3} {vdd} {tr3+0.1n} 0)
* 10 uA bias, off while PD is high
IBIAS vdd ibias pwl(0 10u {tp1} 10u {tp1+0.1n} 0 {tr1} 0 {tr1+0.1n} 10u
+ {tp2} 10u {tp2+0.1n} 0 {tr2} 0 {tr2+0.1n} 10u
+ {tp3} 10u {tp3+0.1n} 0 {tr3} 0 {tr3+0.1n} 10u)
* instrument: the declared offset
XOFF xdut.xcore.foldn xdut.xcore.vbn 0 0 sky130_fd_pr__nfet_01v8 W=3.1 L=1
VINP sp 0 1.1
VINN sn 0 0.7
RSP sp inp 200
RSN sn inn 200
XPH ph1 ph1e ph2 bench_phases
VCS cal_start 0 pwl(0 0 0.3u 0 0.3001u {vdd} 0.55u {vdd} 0.5501u 0)
* RATE = 0 (4 MS/s) until 10.13 us, just after a PH2 rise, then 1 (500 kS/s)
VRATE rate 0 pwl(0 0 10.13u 0 10.1301u {vdd})
XDUT vdd 0 inp inn outp outn ph1 ph1e ph2 ibias pd cal_start cal_done t5 t4 t3 t2 t1 t0 rate valid tempo_hold
COUTP outp 0 1p
COUTN outn 0 1p
.control
set num_threads=1
option reltol=1e-4 method=gear
save v(vdd) v(outp) v(outn) v(cal_done) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0) v(xdut.xcore.xdac.g)
tran 1n 17.4u
let half = v(vdd)[0]/2
let fails = 0
let vdo = v(outp) - v(outn)
let r1 = -99
let r2 = -99
* the calibration must have ended before the settled value's first track
let d0 = -1
meas tran d0 find v(cal_done) at=4.25u
if d0 < half
  echo "wake_sleep: CAL_DONE not high at 4.25 us, before the settled value is read"
  let fails = fails + 1
end
meas tran r1 find vdo at=4.426u
meas tran r2 find vdo at=4.676u
let vref = (r1 + r2)/2
* trim code and CAL_DONE before the first power-down and after the last wake
let codea = 0
let codeb = 0
let w = 1
foreach b t0 t1 t2 t3 t4 t5
  let xa = -1
  let xb = -1
  meas tran xa find v($b) at=4.65u
  meas tran xb find v($b) at=17.35u
  if (xa < 0) | (xb < 0)
    let fails = fails + 1
  end
  let codea = codea + w*(xa gt half)
  let codeb = codeb + w*(xb gt half)
  let w = w * 2
end
let da = -1
let db = -1
meas tran da find v(cal_done) at=4.65u
meas tran db find v(cal_done) at=17.35u
let trim_kept = (codea eq codeb) * (da gt half) * (db gt half)
* G at each release: the long-sleep state (ground)
let g1 = 9
let g2 = 9
let g3 = 9
meas tran g1 find v(xdut.xcore.xdac.g) at=5.99u
meas tran g2 find v(xdut.xcore.xdac.g) at=8.623u
meas tran g3 find v(xdut.xcore.xdac.g) at=16.623u
let g_release_mv = 1e3*max(max(abs(g1), abs(g2)), abs(g3))
if g_release_mv > 1
  echo "wake_sleep: G not on ground at a release ($&g_release_mv mV): the sleep is too short to stand for a long one"
  let fails = fails + 1
end
* each release: the five hold edges after it
let worst = 0
let j = 0
while j lt 2
  if j eq 0
    let trel = 5.99u
  end
  if j eq 1
    let trel = 8.623u
  end
  let p0 = 250n*ceil(trel/250n + 1e-6)
  let good_from = 5
  let n = 4
  while n ge 0
    let tk = p0 + n*250n + 176n
    let hk = -99
    meas tran hk find vdo at=$&tk
    if hk < -9
      let fails = fails + 1
    end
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
  end
  if j eq 0
    let wake_phase0_us = wk
  end
  if j eq 1
    let wake_phase1_us = wk
  end
  let j = j + 1
end
if (r1 < -9) | (r2 < -9)
  let fails = fails + 1
end
* RATE = 1: the settled value from the frames at 12.5 and 14.5 us, read 440
* ns after their hold edges; the wake's first frame starts at 16.75 us
let u1 = -99
let u2 = -99
let h3 = -99
meas tran u1 find vdo at=13.061u
meas tran u2 find vdo at=15.061u
meas tran h3 find vdo at=17.311u
if (u1 < -9) | (u2 < -9) | (h3 < -9)
  let fails = fails + 1
end
let vref1 = (u1 + u2)/2
let wake_t_us = 99
if abs(h3 - vref1) le 0.5m
  let wake_t_us = 17.311 - 16.623
end
let wake_t_err_mv = 1e3*abs(h3 - vref1)
if fails > 0
  echo "wake_sleep: $&fails measure(s) failed"
  quit 1
end
let ref_mv = vref*1e3
echo "wake_ref_mv = $&ref_mv"
echo "g_release_mv = $&g_release_mv"
echo "wake_phase0_us = $&wake_phase0_us"
echo "wake_phase1_us = $&wake_phase1_us"
echo "wake_us = $&worst"
echo "wake_t_us = $&wake_t_us"
echo "wake_t_err_mv = $&wake_t_err_mv"
echo "trim_kept = $&trim_kept"
echo "sleep_code = $&codea"
.endc
.end
