tempo_cal d_cosim view: one search with a behavioural comparator, then a frame (tests/test_rtl.py)
* the search must end on code 49 (offset +36 half steps); CAL_DONE at 4250 ns.
* RATE rises inside the search: at CAL_DONE THR rises and a frame starts;
* SKIP from the next CLK fall (4372 ns) to period 7's (6122 ns); VEN, after
* six blank periods, from period 6's fall (5872 ns) to the frame's end (6250 ns).
.param vdd=1.8
.include tempo_cal_cosim.spice
vdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 0 100p 100p 122n 250n)
vstart start 0 pulse(0 {vdd} 600n 100p 100p 250n 1)
vpd pd 0 0
vrate rate 0 pwl(0 0 1u 0 1.0001u {vdd})
bcomp comp 0 v = {vdd} * u(36 - (2 * (32 * u(v(t5) - vdd/2) + 16 * u(v(t4) - vdd/2)
+ + 8 * u(v(t3) - vdd/2) + 4 * u(v(t2) - vdd/2) + 2 * u(v(t1) - vdd/2) + u(v(t0) - vdd/2)) - 63))
xcal vdd 0 clk start pd comp rate en first t5 t4 t3 t2 t1 t0 done skip thr ven tempo_cal
.control
set num_threads=1
tran 1n 6.5u
meas tran t_done when v(done)={vdd/2} rise=last
meas tran t_en when v(en)={vdd/2} fall=1
meas tran t_thr when v(thr)={vdd/2} rise=1
meas tran t_skip_on when v(skip)={vdd/2} rise=1
meas tran t_skip_off when v(skip)={vdd/2} fall=1
meas tran t_ven_on when v(ven)={vdd/2} rise=1
meas tran t_ven_off when v(ven)={vdd/2} fall=1
let half = v(vdd) / 2
let code = 32 * (v(t5) gt half) + 16 * (v(t4) gt half) + 8 * (v(t3) gt half) + 4 * (v(t2) gt half) + 2 * (v(t1) gt half) + (v(t0) gt half)
let code_end = code[length(code) - 1]
let done_us = t_done * 1e6
let en_us = t_en * 1e6
echo "cal_done_us = $&done_us"
echo "cal_en_off_us = $&en_us"
echo "code = $&code_end"
let thr_us = t_thr * 1e6
let skip_on_us = t_skip_on * 1e6
let skip_off_us = t_skip_off * 1e6
let ven_on_us = t_ven_on * 1e6
let ven_off_us = t_ven_off * 1e6
echo "thr_on_us = $&thr_us"
echo "skip_on_us = $&skip_on_us"
echo "skip_off_us = $&skip_off_us"
echo "ven_on_us = $&ven_on_us"
echo "ven_off_us = $&ven_off_us"
.endc
.end
