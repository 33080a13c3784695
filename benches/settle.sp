tempo-hold settle: held error 55 ns after the hold edge, full-scale steps
* after calibration; -FS to +FS and back, each measured hold stretched to 500 ns
.include circuits/tempo_hold.spice
.include build/logic/tempo_cal_cosim.spice
.include benches/phases.inc
VDD vdd 0 {vdd}
IBIAS vdd ibias 10u
* input: -FS until 5.65 us, +FS for the first stretched sample, -FS again
* from 6.45 us (input switches are open then)
VINP sp 0 pwl(0 0.65 5.65u 0.65 5.651u 1.15 6.45u 1.15 6.451u 0.65)
VINN sn 0 pwl(0 1.15 5.65u 1.15 5.651u 0.65 6.45u 0.65 6.451u 1.15)
RSP sp inp 200
RSN sn inn 200
* 23 normal periods (calibration, the blank of VALID after it and a -FS
* sample), then two periods whose hold lasts 626 ns, starting at 5.75 us and
* 6.5 us
XPH ph1a ph1ea ph2a bench_phases np=23
VPH1S ph1 ph1a pwl(0 0 5.75u 0 5.7501u {vdd} 5.872u {vdd} 5.8721u 0 6.5u 0 6.5001u {vdd} 6.622u {vdd} 6.6221u 0)
VPH1ES ph1e ph1ea pwl(0 0 5.75u 0 5.7501u {vdd} 5.871u {vdd} 5.8711u 0 6.5u 0 6.5001u {vdd} 6.621u {vdd} 6.6211u 0)
VPH2S ph2 ph2a pwl(0 0 5.874u 0 5.8741u {vdd} 6.498u {vdd} 6.4981u 0 6.624u 0 6.6241u {vdd} 7.248u {vdd} 7.2481u 0)
VPD pd 0 0
VCS cal_start 0 pwl(0 0 0.3u 0 0.3001u {vdd} 0.55u {vdd} 0.5501u 0)
* RATE = 0: 4 MS/s
VRATE rate 0 0
XDUT vdd 0 inp inn outp outn ph1 ph1e ph2 ibias pd cal_start cal_done t5 t4 t3 t2 t1 t0 rate valid tempo_hold
COUTP outp 0 1p
COUTN outn 0 1p
.control
set num_threads=1
option reltol=1e-4
save v(vdd) v(outp) v(outn) v(inp) v(inn) v(cal_start) v(cal_done) v(valid) v(xdut.xcore.sump) v(xdut.xcore.sumn) v(xdut.xcore.s1n) v(xdut.xcore.s1p) v(xdut.xcore.s1b)
save v(xdut.xcore.s1bd) v(xdut.xcore.csp) v(xdut.xcore.xs.xbsp_g) v(xdut.xcore.xs.xbsp_cbt) v(xdut.xcore.xs.xbsp_cbb) v(xdut.xcore.xs.xbsp_x) v(xdut.xcore.xs.xbsp_xs) v(xdut.xcore.xs.xbsp_gm) v(xdut.xcore.xs.xbsp_gs)
save v(xdut.xcore.csn) v(xdut.xcore.xs.xbsn_g) v(xdut.xcore.xs.xbsn_cbt) v(xdut.xcore.xs.xbsn_cbb) v(xdut.xcore.xs.xbsn_x) v(xdut.xcore.xs.xbsn_xs) v(xdut.xcore.xs.xbsn_gm) v(xdut.xcore.xs.xbsn_gs)
tran 1n 7.25u 0 5n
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
let gain_error_pct = 100*((f1 - f2)/1.0 - 1)
meas tran cm1 find v(xdut.xcore.sump) at=5.926u
meas tran cm2 find v(xdut.xcore.sumn) at=5.926u
let sum_cm_v = (cm1 + cm2)/2
wrdata settle_wave.txt vdo
* oxide from the CAL_START edge to the end: the calibration and every track
* after it (benches/oxide.inc, included after this block)
let vox_from = tcs
let vox_to = 7.25u
echo "held_error_mv = $&held_error_mv"
echo "valid_err_mv = $&valid_err_mv"
echo "valid_rise_ns = $&valid_rise_ns"
echo "sum_cm_v = $&sum_cm_v"
echo "gain_error_pct = $&gain_error_pct"
let settle_cal_us = (tdone - tcs)*1e6
echo "cal_done_us = $&settle_cal_us"
.endc
.include benches/oxide.inc
.end
