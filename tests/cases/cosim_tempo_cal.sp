tempo_cal d_cosim view: one search with a behavioural comparator (tests/test_rtl.py)
* the search must end on code 49 (offset +36 half steps); CAL_DONE at 4250 ns
.param vdd=1.8
.include tempo_cal_cosim.spice
vdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 0 100p 100p 122n 250n)
vstart start 0 pulse(0 {vdd} 600n 100p 100p 250n 1)
vpd pd 0 0
bcomp comp 0 v = {vdd} * u(36 - (2 * (32 * u(v(t5) - vdd/2) + 16 * u(v(t4) - vdd/2)
+ + 8 * u(v(t3) - vdd/2) + 4 * u(v(t2) - vdd/2) + 2 * u(v(t1) - vdd/2) + u(v(t0) - vdd/2)) - 63))
xcal vdd 0 clk start pd comp en first t5 t4 t3 t2 t1 t0 done tempo_cal
.control
set num_threads=1
tran 1n 5u
meas tran t_done when v(done)={vdd/2} rise=last
meas tran t_en when v(en)={vdd/2} fall=1
let half = v(vdd) / 2
let code = 32 * (v(t5) gt half) + 16 * (v(t4) gt half) + 8 * (v(t3) gt half) + 4 * (v(t2) gt half) + 2 * (v(t1) gt half) + (v(t0) gt half)
let code_end = code[length(code) - 1]
let done_us = t_done * 1e6
let en_us = t_en * 1e6
echo "cal_done_us = $&done_us"
echo "cal_en_off_us = $&en_us"
echo "code = $&code_end"
.endc
.end
