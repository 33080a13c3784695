tempo-hold sfdr_0v8: 0.8 Vpp differential tone at 0.9375 MHz, 64 coherent held samples
* the sfdr bench's method at a tone and an amplitude that the model is not
* fitted to: 15 cycles in 64 samples, each read 55 ns after its hold edge
.include circuits/tempo_hold.spice
.include build/logic/tempo_cal_cosim.spice
.include benches/phases.inc
.param fin=0.9375meg
VDD vdd 0 {vdd}
IBIAS vdd ibias 10u
* 0.9 V CM, 0.2 V peak a side, 200 ohm a side
VINP sp 0 sin(0.9 0.2 {fin})
VINN sn 0 sin(0.9 -0.2 {fin})
RSP sp inp 200
RSN sn inn 200
XPH ph1 ph1e ph2 bench_phases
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
save v(vdd) v(outp) v(outn) v(cal_done)
* calibration done by ~4.1 us; samples from the period at 4.75 us
tran 1n 20.75u 0 5n
let vddv = v(vdd)[0]
let half = vddv/2
let vdo = v(outp) - v(outn)
* CAL_DONE's rise after the CAL_START pulse, not its power-up level
let tdone = 1
meas tran tdone when v(cal_done)=half rise=1 from=0.31u
if tdone gt 4.7u
  echo "sfdr_0v8: calibration not done before the first sample"
  quit 1
end
let samples = vector(64)
let k = 0
while k lt 64
  let tk = 4.75u + k*250n + 176n
  meas tran hk find vdo at=$&tk
  let samples[k] = hk
  let k = k + 1
end
setplot new
let idx = vector(64)
let held = tran1.samples
setscale idx
wrdata sfdr_0v8_samples.txt held
.endc
.end
