tempo-hold cal: CAL_START rising to CAL_DONE rising, whole circuit
* a one-period CAL_START pulse, then CAL_START held high for 8 us
.include circuits/tempo_hold.spice
.include build/logic/tempo_cal_cosim.spice
.include benches/phases.inc
VDD vdd 0 {vdd}
* 10 uA bias from the bench, sunk by the block's diode-connected NMOS
IBIAS vdd ibias 10u
* signal sources: 0.9 V CM, 200 ohm a side; inputs at mid-scale
VINP sp 0 0.9
VINN sn 0 0.9
RSP sp inp 200
RSN sn inn 200
XPH ph1 ph1e ph2 bench_phases
VPD pd 0 0
* first start at 0.3 us (one period), second at 4.8 us, held 8 us
VCS cal_start 0 pwl(0 0 0.3u 0 0.3001u {vdd} 0.55u {vdd} 0.5501u 0 4.8u 0 4.8001u {vdd} 12.8u {vdd})
* RATE = 0: 4 MS/s
VRATE rate 0 0
XDUT vdd 0 inp inn outp outn ph1 ph1e ph2 ibias pd cal_start cal_done t5 t4 t3 t2 t1 t0 rate valid tempo_hold
COUTP outp 0 1p
COUTN outn 0 1p
.control
set num_threads=1
save v(vdd) v(cal_done) v(cal_start) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0)
tran 1n 9.6u 0 5n
let vddv = v(vdd)[0]
let half = vddv/2
meas tran tstart1 when v(cal_start)=half rise=1
meas tran tdone1 when v(cal_done)=half rise=1 from=0.31u
meas tran tstart2 when v(cal_start)=half rise=2
meas tran tdone2 when v(cal_done)=half rise=1 from=4.81u
let cal_done_us = (tdone1 - tstart1)*1e6
let cal_done_held_us = (tdone2 - tstart2)*1e6
meas tran c5 find v(t5) at=4.6u
meas tran c4 find v(t4) at=4.6u
meas tran c3 find v(t3) at=4.6u
meas tran c2 find v(t2) at=4.6u
meas tran c1 find v(t1) at=4.6u
meas tran c0 find v(t0) at=4.6u
let code = 32*(c5 gt half) + 16*(c4 gt half) + 8*(c3 gt half) + 4*(c2 gt half) + 2*(c1 gt half) + (c0 gt half)
echo "cal_done_us = $&cal_done_us"
echo "cal_done_held_us = $&cal_done_held_us"
echo "trim_code = $&code"
.endc
.end
