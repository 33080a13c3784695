tempo-hold pd: supply current in power-down, logic as kit cells, bench bias off
* after calibration; PD with the clocks running and IBIAS off, averaged over four periods
* a 0 V source in each supply branch: analog, logic, clocks
.include circuits/tempo_hold.spice
.include build/logic/tempo_cal_cells.spice
.include benches/phases.inc
VDD vdd 0 {vdd}
VBA vdd vdda 0
VBL vdd vddl 0
VBC vdd vddc 0
VPD pd 0 pwl(0 0 4.75u 0 4.7501u {vdd})
IBIAS vdd ibias pwl(0 10u 4.75u 10u 4.7501u 0)
VINP sp 0 0.9
VINN sn 0 0.9
RSP sp inp 200
RSN sn inn 200
XPH ph1 ph1e ph2 bench_phases
VCS cal_start 0 pwl(0 0 0.3u 0 0.3001u {vdd} 0.55u {vdd} 0.5501u 0)
* RATE = 0: 4 MS/s
VRATE rate 0 0
XDUT vdda vddl vddc 0 inp inn outp outn ph1 ph1e ph2 ibias pd cal_start cal_done t5 t4 t3 t2 t1 t0 rate valid tempo_hold_core
COUTP outp 0 1p
COUTN outn 0 1p
.control
set num_threads=1
save v(vdd) i(vba) i(vbl) i(vbc) v(cal_start) v(cal_done)
tran 1n 7.25u 0 5n
let vddv = v(vdd)[0]
let half = vddv/2
* CAL_DONE's rise after the CAL_START edge, before PD rises at 4.75 us
let tcs = -1
let tdone = -1
meas tran tcs when v(cal_start)=half rise=1
meas tran tdone when v(cal_done)=half rise=1 from=$&tcs
if (tcs < 0) | (tdone < 0)
  echo "pd: no CAL_DONE rise after the CAL_START edge"
  quit 1
end
if tdone > 4.75u
  echo "pd: calibration not done before the power-down (4.75 us)"
  quit 1
end
let cal_done_us = (tdone - tcs)*1e6
echo "cal_done_us = $&cal_done_us"
meas tran ia avg i(vba) from=6.25u to=7.25u
meas tran il avg i(vbl) from=6.25u to=7.25u
meas tran ic avg i(vbc) from=6.25u to=7.25u
let ipd_analog_ua = ia*1e6
let ipd_logic_ua = il*1e6
let ipd_clocks_ua = ic*1e6
let ipd_ua = (ia + il + ic)*1e6
echo "ipd_ua = $&ipd_ua"
echo "ipd_analog_ua = $&ipd_analog_ua"
echo "ipd_logic_ua = $&ipd_logic_ua"
echo "ipd_clocks_ua = $&ipd_clocks_ua"
.endc
.end
