tempo-hold ron: on-resistance of the bootstrapped input switches over the input range
* the drawn core alone; 1 us hold, then a 100 ns track at each of five input levels
* instrument: each input plate held 5 mV below its input; Ron = 5 mV / mean current
VDD vdd 0 {vdd}
VSUMP sump 0 0.9
VSUMN sumn 0 0.9
* a first period at 0.9 V, so that each measured track follows another;
* the input steps 10 ns into each hold, while the switches are open
VINP inp 0 pwl(0 0.9 1.11u 0.9 1.1101u 0.65 2.21u 0.65 2.2101u 0.775
+ 3.31u 0.775 3.3101u 0.9 4.41u 0.9 4.4101u 1.025 5.51u 1.025 5.5101u 1.15)
VINN inn 0 pwl(0 0.9 1.11u 0.9 1.1101u 1.15 2.21u 1.15 2.2101u 1.025
+ 3.31u 1.025 3.3101u 0.9 4.41u 0.9 4.4101u 0.775 5.51u 0.775 5.5101u 0.65)
* input plates 5 mV below their inputs; the 0 V sources carry the current
ECSP csp xp inp 0 1
VOFP xp 0 -5m
ECSN csn xn inn 0 1
VOFN xn 0 -5m
* phases with 100 ps edges: track from 1 us to 1.1 us in each period
VS1N s1n 0 pulse(0 {vdd-0.4} 1u 0.1n 0.1n 99.9n 1.1u)
VS1P s1p 0 pulse(0.4 {vdd} 1u 0.1n 0.1n 99.9n 1.1u)
VS1B s1b 0 pulse({vdd} 0 1u 0.1n 0.1n 99.9n 1.1u)
VS1BD s1bd 0 pulse({vdd-0.4} 0 1.0004u 0.1n 0.1n 99.9n 1.1u)
XDUT vdd 0 inp inn sump sumn csp csn s1n s1p s1b s1bd tempo_sampler
.control
set num_threads=1
* gear: the trapezoidal rule rings on the plates' current between ideal sources
option method=gear
tran 0.5n 6.6u
* mean current over 40 ns, ending 5 ns before each track ends
meas tran ip1 avg i(vofp) from=2.155u to=2.195u
meas tran ip2 avg i(vofp) from=3.255u to=3.295u
meas tran ip3 avg i(vofp) from=4.355u to=4.395u
meas tran ip4 avg i(vofp) from=5.455u to=5.495u
meas tran ip5 avg i(vofp) from=6.555u to=6.595u
meas tran in1 avg i(vofn) from=2.155u to=2.195u
meas tran in2 avg i(vofn) from=3.255u to=3.295u
meas tran in3 avg i(vofn) from=4.355u to=4.395u
meas tran in4 avg i(vofn) from=5.455u to=5.495u
meas tran in5 avg i(vofn) from=6.555u to=6.595u
let rp = vector(5)
let rn = vector(5)
let rp[0] = 5e-3/abs(ip1)
let rp[1] = 5e-3/abs(ip2)
let rp[2] = 5e-3/abs(ip3)
let rp[3] = 5e-3/abs(ip4)
let rp[4] = 5e-3/abs(ip5)
let rn[0] = 5e-3/abs(in1)
let rn[1] = 5e-3/abs(in2)
let rn[2] = 5e-3/abs(in3)
let rn[3] = 5e-3/abs(in4)
let rn[4] = 5e-3/abs(in5)
* larger and smaller of two: (a + b +- |a - b|)/2
let ron_max_ohm = (vecmax(rp) + vecmax(rn) + abs(vecmax(rp) - vecmax(rn)))/2
let ron_min_ohm = (vecmin(rp) + vecmin(rn) - abs(vecmin(rp) - vecmin(rn)))/2
let vp = vecmax(rp) - vecmin(rp)
let vn = vecmax(rn) - vecmin(rn)
let ron_var_ohm = (vp + vn + abs(vp - vn))/2
echo "ron_inp_ohm at 0.65 to 1.15 V: $&rp"
echo "ron_inn_ohm at 1.15 to 0.65 V: $&rn"
echo "ron_max_ohm = $&ron_max_ohm"
echo "ron_min_ohm = $&ron_min_ohm"
echo "ron_var_ohm = $&ron_var_ohm"
.endc
.end
