tempo_cal d_cosim view: one search with a behavioural comparator (tests/test_rtl.py)
* The test copies build/logic/tempo_cal_cosim.spice next to this deck with
* $ROOT written in. Clock as the plan's PH1 (250 ns, high 122 ns, 100 ps edges);
* CAL_START rises at 600 ns; the comparator says whether an offset of +36 half
* trim steps is still above the trim of the present code, 2c - 63 half steps,
* so the search must end on c = 49. The Verilator model powers up idle; the
* CAL_START edge holds the search, is taken at the CLK fall at 622 ns and the
* search released at the next fall, 872 ns: its first period ends at the
* rise at 1000 ns and CAL_DONE rises 13 periods later, at 4250 ns, plus 210 ps
* of bridge and model delays and half the 100 ps edge.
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
