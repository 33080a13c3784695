tempo-hold power: power at 4 MS/s and at 500 kS/s from the supply, clocks and bias
* after calibration, full-scale 1.9375 MHz tone, averaged over four periods
* at RATE = 0; then RATE = 1 from 5.88 us (frames from 6.25 us), averaged
* over the whole frame after the first
.include circuits/tempo_hold.spice
.include build/logic/tempo_cal_cells.spice
VDD vdd 0 {vdd}
IBIAS vdd ibias 10u
VINP sp 0 sin(0.9 0.25 1.9375meg)
VINN sn 0 sin(0.9 -0.25 1.9375meg)
RSP sp inp 200
RSN sn inn 200
* the bench clock (as benches/phases.inc), written out to read each source's power
VPH1 ph1 0 pulse(0 {vdd} 0 100p 100p 121.9n 250n)
VPH1E ph1e 0 pulse(0 {vdd} 0 100p 100p 120.9n 250n)
VPH2 ph2 0 pulse(0 {vdd} 124n 100p 100p 123.9n 250n)
VPD pd 0 0
VCS cal_start 0 pwl(0 0 0.3u 0 0.3001u {vdd} 0.55u {vdd} 0.5501u 0)
* RATE = 0 (4 MS/s) until 5.88 us, just after a PH2 rise, then 1 (500 kS/s)
VRATE rate 0 pwl(0 0 5.88u 0 5.8801u {vdd})
XDUT vdd 0 inp inn outp outn ph1 ph1e ph2 ibias pd cal_start cal_done t5 t4 t3 t2 t1 t0 rate valid tempo_hold
COUTP outp 0 1p
COUTN outn 0 1p
.control
set num_threads=1
save v(vdd) i(vdd) i(vph1) i(vph1e) i(vph2) v(ph1) v(ph1e) v(ph2) v(cal_start) v(cal_done)
tran 1n 10.25u 0 5n
let vddv = v(vdd)[0]
let half = vddv/2
* CAL_DONE's rise after the CAL_START edge, before the measured periods
let tcs = -1
let tdone = -1
meas tran tcs when v(cal_start)=half rise=1
meas tran tdone when v(cal_done)=half rise=1 from=$&tcs
if (tcs < 0) | (tdone < 0)
  echo "power: no CAL_DONE rise after the CAL_START edge"
  quit 1
end
if tdone > 4.75u
  echo "power: calibration not done before the measured periods (4.75 us)"
  quit 1
end
let cal_done_us = (tdone - tcs)*1e6
echo "cal_done_us = $&cal_done_us"
let psup = -v(vdd)*i(vdd)
let pclk = -(v(ph1)*i(vph1) + v(ph1e)*i(vph1e) + v(ph2)*i(vph2))
meas tran ps avg psup from=4.75u to=5.75u
meas tran pc avg pclk from=4.75u to=5.75u
let p_active_mw = (ps + pc)*1e3
let p_clock_pins_uw = pc*1e6
meas tran pst avg psup from=8.25u to=10.25u
meas tran pct avg pclk from=8.25u to=10.25u
let p_thermal_mw = (pst + pct)*1e3
echo "p_active_mw = $&p_active_mw"
echo "p_clock_pins_uw = $&p_clock_pins_uw"
echo "p_thermal_mw = $&p_thermal_mw"
.endc
.end
