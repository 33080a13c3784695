tempo-hold settle: held error 55 ns after the hold edge, full-scale steps
* after calibration; -FS to +FS and back, each measured hold stretched to 500 ns;
* then twelve samples whose input steps full scale 3 to 40 ns after their hold edge
.include circuits/tempo_hold.spice
.include build/logic/tempo_cal_cosim.spice
.include benches/phases.inc
VDD vdd 0 {vdd}
IBIAS vdd ibias 10u
* input: -FS until 5.65 us, +FS for the first stretched sample, -FS again
* from 6.45 us and +FS from 7.2 us (input switches are open then); then
* from 7.25 us samples alternate +FS and -FS, and each one's input moves to
* the next level t = 3, 3, 5, 5, 7, 7, 9, 9, 15, 15, 40, 40 ns after its
* hold edge (7.371 us + k x 250 ns), 1 ns edges
VINP sp 0 pwl(0 0.65 5.65u 0.65 5.651u 1.15 6.45u 1.15 6.451u 0.65 7.2u 0.65 7.201u 1.15
+ 7.374u 1.15 7.375u 0.65 7.624u 0.65 7.625u 1.15 7.876u 1.15 7.877u 0.65
+ 8.126u 0.65 8.127u 1.15 8.378u 1.15 8.379u 0.65 8.628u 0.65 8.629u 1.15
+ 8.880u 1.15 8.881u 0.65 9.130u 0.65 9.131u 1.15 9.386u 1.15 9.387u 0.65
+ 9.636u 0.65 9.637u 1.15 9.911u 1.15 9.912u 0.65 10.161u 0.65 10.162u 1.15)
VINN sn 0 pwl(0 1.15 5.65u 1.15 5.651u 0.65 6.45u 0.65 6.451u 1.15 7.2u 1.15 7.201u 0.65
+ 7.374u 0.65 7.375u 1.15 7.624u 1.15 7.625u 0.65 7.876u 0.65 7.877u 1.15
+ 8.126u 1.15 8.127u 0.65 8.378u 0.65 8.379u 1.15 8.628u 1.15 8.629u 0.65
+ 8.880u 0.65 8.881u 1.15 9.130u 1.15 9.131u 0.65 9.386u 0.65 9.387u 1.15
+ 9.636u 1.15 9.637u 0.65 9.911u 0.65 9.912u 1.15 10.161u 1.15 10.162u 0.65)
RSP sp inp 200
RSN sn inn 200
* 23 normal periods (calibration, the blank of VALID after it and a -FS
* sample), then two periods whose hold lasts 626 ns, starting at 5.75 us and
* 6.5 us
XPH ph1a ph1ea ph2a bench_phases np=23
* twelve normal periods from 7.25 us, added in series to the ones above
XPHT ph1t ph1et ph2t bench_phases td=7.25u np=12
EPH1 ph1b ph1a ph1t 0 1
EPH1E ph1eb ph1ea ph1et 0 1
EPH2 ph2b ph2a ph2t 0 1
VPH1S ph1 ph1b pwl(0 0 5.75u 0 5.7501u {vdd} 5.872u {vdd} 5.8721u 0 6.5u 0 6.5001u {vdd} 6.622u {vdd} 6.6221u 0)
VPH1ES ph1e ph1eb pwl(0 0 5.75u 0 5.7501u {vdd} 5.871u {vdd} 5.8711u 0 6.5u 0 6.5001u {vdd} 6.621u {vdd} 6.6211u 0)
VPH2S ph2 ph2b pwl(0 0 5.874u 0 5.8741u {vdd} 6.498u {vdd} 6.4981u 0 6.624u 0 6.6241u {vdd} 7.248u {vdd} 7.2481u 0)
VPD pd 0 0
VCS cal_start 0 pwl(0 0 0.3u 0 0.3001u {vdd} 0.55u {vdd} 0.5501u 0)
* RATE = 0: 4 MS/s
VRATE rate 0 0
XDUT vdd 0 inp inn outp outn ph1 ph1e ph2 ibias pd cal_start cal_done t5 t4 t3 t2 t1 t0 rate valid tempo_hold
COUTP outp 0 1p
COUTN outn 0 1p
* instrument: the main switch's threshold at the lowest input level, a
* replica finger (2/0.15 um) at 100 nA a square with its source at 0.65 V
VTHS vths 0 0.65
ITH vdd vthg 1.33u
XMTH vthg vthg vths 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.control
set num_threads=1
option reltol=1e-4
save v(vdd) v(outp) v(outn) v(inp) v(inn) v(cal_start) v(cal_done) v(valid) v(xdut.xcore.sump) v(xdut.xcore.sumn) v(xdut.xcore.s1n) v(xdut.xcore.s1p) v(xdut.xcore.s1b)
save v(xdut.xcore.s1bd) v(xdut.xcore.csp) v(xdut.xcore.xs.xbsp_g) v(xdut.xcore.xs.xbsp_cbt) v(xdut.xcore.xs.xbsp_cbb) v(xdut.xcore.xs.xbsp_x) v(xdut.xcore.xs.xbsp_xs) v(xdut.xcore.xs.xbsp_gm) v(xdut.xcore.xs.xbsp_gs)
save v(xdut.xcore.s2) v(vthg)
save v(xdut.xcore.csn) v(xdut.xcore.xs.xbsn_g) v(xdut.xcore.xs.xbsn_cbt) v(xdut.xcore.xs.xbsn_cbb) v(xdut.xcore.xs.xbsn_x) v(xdut.xcore.xs.xbsn_xs) v(xdut.xcore.xs.xbsn_gm) v(xdut.xcore.xs.xbsn_gs)
tran 1n 10.25u 0 5n
let vddv = v(vdd)[0]
let half = vddv/2
let vdo = v(outp) - v(outn)
* CAL_DONE's rise after the CAL_START edge (the logic powers up with it high),
* before the -FS sample that starts the measured step (period at 4.75 us)
let tcs = -1
let tdone = -1
meas tran tcs when v(cal_start)=half rise=1
meas tran tdone when v(cal_done)=half rise=1 from=$&tcs
if (tcs < 0) | (tdone < 0)
  echo "settle: no CAL_DONE rise after the CAL_START edge"
  quit 1
end
if tdone > 4.75u
  echo "settle: calibration not done before the first measured period (4.75 us)"
  quit 1
end
* held samples 55 ns after the hold edges (PH1E falls at 5.121 and 5.871 us)
meas tran h1 find vdo at=5.926u
meas tran f1 find vdo at=6.371u
meas tran h2 find vdo at=6.676u
meas tran f2 find vdo at=7.121u
let e1 = abs(h1 - f1)
let e2 = abs(h2 - f2)
let held_error_mv = 1e3*((e1 + e2 + abs(e1 - e2))/2)
* VALID in the two measured holds: its rise after the hold edge, and the
* held sample at that rise against the settled value
let tv1 = -1
let tv2 = -1
meas tran tv1 when v(valid)=half rise=1 from=5.85u
meas tran tv2 when v(valid)=half rise=1 from=6.6u
if (tv1 < 0) | (tv2 < 0) | (tv1 > 6.35u) | (tv2 > 7.05u)
  echo "settle: VALID does not rise in a measured hold"
  quit 1
end
meas tran g1 find vdo at=$&tv1
meas tran g2 find vdo at=$&tv2
let valid_err_mv = 1e3*max(abs(g1 - f1), abs(g2 - f2))
let valid_rise_ns = 1e9*max(tv1 - 5.871u, tv2 - 6.621u)
* the samples whose input steps after their hold edge, against the settled
* value of their level (f1 for +FS, f2 for -FS): at 55 ns and at VALID's
* rise; and the time from the main switches' opening (the gate less the
* lower of its input and plate sides falls under the replica's threshold
* for the last time) to the flip switches' closing (S2 at half the supply)
let vth_ms = v(vthg) - 0.65
let ovp = v(xdut.xcore.xs.xbsp_g) - (v(inp) + v(xdut.xcore.csp) - abs(v(inp) - v(xdut.xcore.csp)))/2 - vth_ms
let ovn = v(xdut.xcore.xs.xbsn_g) - (v(inn) + v(xdut.xcore.csn) - abs(v(inn) - v(xdut.xcore.csn)))/2 - vth_ms
let ovs = (ovp + ovn + abs(ovp - ovn))/2
let k = 0
let held_step_error_mv = 0
let open_before_flip_ns = 1e3
let open_ns = 0
foreach tns 3 5 7 9 15 40
  let pair_mv = 0
  repeat 2
    let th = 7.371u + k*250n
    let tr = th + 55n
    let ref = f1
    if k/2 - floor(k/2) > 0.25
      let ref = f2
    end
    let hs = 1e3
    let tv = -1
    meas tran hs find vdo at=$&tr
    meas tran tv when v(valid)=half rise=1 from=$&th
    if (hs > 100) | (tv < th) | (tv > th + 120n)
      echo "settle: no held value or no VALID rise in the step sample at $&th s"
      quit 1
    end
    meas tran gs find vdo at=$&tv
    let topen = -1
    let tflip = -1
    let twin = th + 60n
    meas tran topen when ovs=0 fall=last from=$&th to=$&twin
    meas tran tflip when v(xdut.xcore.s2)=half rise=1 from=$&th
    if (topen < th) | (tflip < th)
      echo "settle: no opening of the main switches or no flip in the step sample at $&th s"
      quit 1
    end
    let open_ns = max(open_ns, 1e9*(topen - th))
    let open_before_flip_ns = min(open_before_flip_ns, 1e9*(tflip - topen))
    let es_mv = 1e3*abs(hs - ref)
    let pair_mv = max(pair_mv, es_mv)
    let valid_err_mv = max(valid_err_mv, 1e3*abs(gs - ref))
    let valid_rise_ns = max(valid_rise_ns, 1e9*(tv - th))
    let k = k + 1
  end
  echo "held_step_{$tns}ns_mv = $&pair_mv"
  let held_step_error_mv = max(held_step_error_mv, pair_mv)
end
let gain_error_pct = 100*((f1 - f2)/1.0 - 1)
meas tran cm1 find v(xdut.xcore.sump) at=5.926u
meas tran cm2 find v(xdut.xcore.sumn) at=5.926u
let sum_cm_v = (cm1 + cm2)/2
wrdata settle_wave.txt vdo
* oxide from the CAL_START edge to the end: the calibration and every track
* after it (benches/oxide.inc, included after this block)
let vox_from = tcs
let vox_to = 10.25u
echo "held_error_mv = $&held_error_mv"
echo "held_step_error_mv = $&held_step_error_mv"
echo "switch_open_ns = $&open_ns"
echo "open_before_flip_ns = $&open_before_flip_ns"
echo "valid_err_mv = $&valid_err_mv"
echo "valid_rise_ns = $&valid_rise_ns"
echo "sum_cm_v = $&sum_cm_v"
echo "gain_error_pct = $&gain_error_pct"
let settle_cal_us = (tdone - tcs)*1e6
echo "cal_done_us = $&settle_cal_us"
.endc
.include benches/oxide.inc
.end
