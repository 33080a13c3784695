tempo-hold thermal: the 500 kS/s rate (RATE = 1), held error at 440 ns, droop, static transfer, wake, oxide
* RATE = 1 from the start: the search (at the 4 MS/s bias), then ten frames
* of eight periods from 4.0 us, one DC level each: -FS, +FS, -FS (the two
* full-scale steps), then -0.375 V to +0.375 V in 0.125 V steps; then four
* power-downs of 0.74 to 0.94 us (IBIAS off), each entered in mid-frame and
* released at one of four phases, the first frame after each read 440 ns
* after its hold edge against the last level's settled value
.include circuits/tempo_hold.spice
.include build/logic/tempo_cal_cosim.spice
.include benches/phases.inc
.param t0=4u tf=2u
.param tq4=24.9u tq5=26.35u tq6=27.85u tq7=29.35u
.param tr4={25.65u-10n} tr5={27.1u+60n} tr6={28.6u+123n} tr7={30.1u+190n}
VDD vdd 0 {vdd}
VPD pd 0 pwl(0 0 {tq4} 0 {tq4+0.1n} {vdd} {tr4} {vdd} {tr4+0.1n} 0
+ {tq5} 0 {tq5+0.1n} {vdd} {tr5} {vdd} {tr5+0.1n} 0
+ {tq6} 0 {tq6+0.1n} {vdd} {tr6} {vdd} {tr6+0.1n} 0
+ {tq7} 0 {tq7+0.1n} {vdd} {tr7} {vdd} {tr7+0.1n} 0)
* 10 uA bias, off while PD is high
IBIAS vdd ibias pwl(0 10u {tq4} 10u {tq4+0.1n} 0 {tr4} 0 {tr4+0.1n} 10u
+ {tq5} 10u {tq5+0.1n} 0 {tr5} 0 {tr5+0.1n} 10u
+ {tq6} 10u {tq6+0.1n} 0 {tr6} 0 {tr6+0.1n} 10u
+ {tq7} 10u {tq7+0.1n} 0 {tr7} 0 {tr7+0.1n} 10u)
* input: each level set 5 ns before its frame's track, after the previous
* frame's measured window (a level changed inside a hold feeds through the
* open switches)
VINP sp 0 pwl(0 0.65 {t0+1*tf-5n} 0.65 {t0+1*tf-4n} 1.15
+ {t0+2*tf-5n} 1.15 {t0+2*tf-4n} 0.65 {t0+3*tf-5n} 0.65 {t0+3*tf-4n} 0.7125
+ {t0+4*tf-5n} 0.7125 {t0+4*tf-4n} 0.775 {t0+5*tf-5n} 0.775 {t0+5*tf-4n} 0.8375
+ {t0+6*tf-5n} 0.8375 {t0+6*tf-4n} 0.9 {t0+7*tf-5n} 0.9 {t0+7*tf-4n} 0.9625
+ {t0+8*tf-5n} 0.9625 {t0+8*tf-4n} 1.025 {t0+9*tf-5n} 1.025 {t0+9*tf-4n} 1.0875)
BINN sn 0 v=1.8 - v(sp)
RSP sp inp 200
RSN sn inn 200
XPH ph1 ph1e ph2 bench_phases
VRATE rate 0 {vdd}
VCS cal_start 0 pwl(0 0 0.3u 0 0.3001u {vdd} 0.55u {vdd} 0.5501u 0)
XDUT vdd 0 inp inn outp outn ph1 ph1e ph2 ibias pd cal_start cal_done t5 t4 t3 t2 t1 t0 rate valid tempo_hold
COUTP outp 0 1p
COUTN outn 0 1p
.control
set num_threads=1
option reltol=1e-4
save v(vdd) v(outp) v(outn) v(inp) v(inn) v(pd) v(cal_done) v(cal_start) v(valid) v(xdut.xcore.s1n) v(xdut.xcore.s1p) v(xdut.xcore.s1b)
save v(xdut.xcore.s1bd) v(xdut.xcore.csp) v(xdut.xcore.xs.xbsp_g) v(xdut.xcore.xs.xbsp_cbt) v(xdut.xcore.xs.xbsp_cbb) v(xdut.xcore.xs.xbsp_x) v(xdut.xcore.xs.xbsp_xs) v(xdut.xcore.xs.xbsp_gm) v(xdut.xcore.xs.xbsp_gs)
save v(xdut.xcore.csn) v(xdut.xcore.xs.xbsn_g) v(xdut.xcore.xs.xbsn_cbt) v(xdut.xcore.xs.xbsn_cbb) v(xdut.xcore.xs.xbsn_x) v(xdut.xcore.xs.xbsn_xs) v(xdut.xcore.xs.xbsn_gm) v(xdut.xcore.xs.xbsn_gs)
tran 1n 31.2u 0 5n
let vddv = v(vdd)[0]
let half = vddv/2
let vdo = v(outp) - v(outn)
* the search: CAL_DONE's rise after CAL_START's, before the first frame
meas tran tcs when v(cal_start)=half rise=1
let tdone = -1
meas tran tdone when v(cal_done)=half rise=1 from=0.31u
if (tdone < 0) | (tdone > 3.9995u)
  echo "thermal: CAL_DONE not high before the first frame at 4.0 us"
  quit 1
end
let cal_done_us = (tdone - tcs)*1e6
* each frame k tracks at 4.0 + 2k us (S1N high) and not in its next period
let fails = 0
let held_error_mv = 0
let droop_mv = 0
let valid_err_mv = 0
let valid_late = 0
let hv = vector(10)
let fv = vector(10)
let k = 0
while k lt 10
  let tk = 4u + k*2u
  let tq1 = tk + 60n
  let tq2 = tk + 310n
  meas tran q1 find v(xdut.xcore.s1n) at=$&tq1
  meas tran q2 find v(xdut.xcore.s1n) at=$&tq2
  if (q1 < half/2) | (q2 > half/2)
    echo "thermal: frame $&k does not track at $&tk alone"
    let fails = fails + 1
  end
  let th = tk + 121n + 440n
  let tset = tk + 121n + 940n
  let tend = tk + 1990n
  meas tran hk find vdo at=$&th
  meas tran fk find vdo at=$&tset
  meas tran xk max vdo from=$&th to=$&tend
  meas tran nk min vdo from=$&th to=$&tend
  let hv[k] = hk
  let fv[k] = fk
  if k ge 1
    let dk = 1e3*max(abs(xk - hk), abs(nk - hk))
    if dk > droop_mv
      let droop_mv = dk
    end
*   VALID: high at the read, and the sample at its rise against the settled value
    let tva = tk + 250n
    let tvr = -1
    meas tran tvr when v(valid)=half rise=1 from=$&tva
    if (tvr < 0) | (tvr > th)
      let valid_late = valid_late + 1
    else
      meas tran vk find vdo at=$&tvr
      let ek = 1e3*abs(vk - fk)
      if ek > valid_err_mv
        let valid_err_mv = ek
      end
    end
  end
  let k = k + 1
end
if fails > 0
  quit 1
end
* full-scale steps both ways: frames 1 and 2
let e1 = 1e3*abs(hv[1] - fv[1])
let e2 = 1e3*abs(hv[2] - fv[2])
let held_error_mv = max(e1, e2)
* static transfer: levels -0.5 (frame 2), -0.375 .. 0.375 (frames 3 to 9), 0.5 (frame 1)
let xin = vector(9)
let yout = vector(9)
let j = 0
while j lt 9
  let xin[j] = -0.5 + 0.125*j
  let j = j + 1
end
let yout[0] = fv[2]
let yout[8] = fv[1]
let j = 1
while j lt 8
  let yout[j] = fv[j + 2]
  let j = j + 1
end
let mx = mean(xin)
let my = mean(yout)
let slope = mean((xin - mx)*(yout - my))/mean((xin - mx)*(xin - mx))
let res = yout - my - slope*(xin - mx)
let inl_mv = 1e3*vecmax(abs(res))
let gain_error_pct = 100*(slope - 1)
* the wakes: each release's first frame, read 440 ns after its hold edge,
* against the last level's settled value (frame 9, 940 ns after its edge)
let vref = fv[9]
let wake_t_us = 0
let j = 4
while j lt 8
  if j eq 4
    let trel = 25.65u - 10n
  end
  if j eq 5
    let trel = 27.1u + 60n
  end
  if j eq 6
    let trel = 28.6u + 123n
  end
  if j eq 7
    let trel = 30.1u + 190n
  end
  let p0 = 250n*ceil(trel/250n + 1e-6)
  let tk = p0 + 561n
  meas tran wk find vdo at=$&tk
  let ek = 1e3*abs(wk - vref)
  let uk = 99
  if ek le 0.5
    let uk = (tk - trel)*1e6
  end
  echo "wake_t_err$&j = $&ek"
  if uk > wake_t_us
    let wake_t_us = uk
  end
  let j = j + 1
end
echo "held_error_mv = $&held_error_mv"
echo "droop_mv = $&droop_mv"
echo "inl_mv = $&inl_mv"
echo "gain_error_pct = $&gain_error_pct"
echo "valid_err_mv = $&valid_err_mv"
echo "valid_late = $&valid_late"
echo "cal_done_us = $&cal_done_us"
echo "wake_t_us = $&wake_t_us"
* oxide from CAL_START through the search, every frame and the wakes (benches/oxide.inc)
let vox_from = 0.3u
let vox_to = 31.2u
.endc
.include benches/oxide.inc
.end
