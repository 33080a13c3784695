tempo-hold offset drift: calibrate at -40 C, then the found code's offset at 105 C
* one run = one mismatch sample; the bench sets the die temperature itself
.include circuits/tempo_clocks.spice
.include circuits/tempo_bias.spice
.include circuits/tempo_ota.spice
.include circuits/tempo_trimdac.spice
.include circuits/tempo_comp.spice
.include build/logic/tempo_cal_cosim.spice
.include benches/phases.inc

* ---- the deck's own sources: clock, CAL_START and SUMP (the rest of the
* circuit, its sources and the instruments in benches/offset_setup.inc)
XPH ph1 ph1e ph2 bench_phases
VCS cal_start 0 pulse(0 {vdd} 10n 100p 100p 250n 10u)
BSP sump 0 v=v(vcmi)+v(vserv)/2
.include benches/offset_setup.inc

.control
set num_threads=1
let half = vddc/2
* ------------------------------------------------ 1. the search at -40 C
option temp=-40
save v(vserv) v(cal_done) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
* steps of at most 20 ns: the same figures as 5 ns steps (offset, two seeds at
* tt and ss_cold), a sixth less time
tran 5n 3.81u 0 20n
let tend = 3.80u
let fails = 0
let done = -1
meas tran done find v(cal_done) at=$&tend
if done < half
  echo "offset_drift: CAL_DONE not high at 3.80 us"
  let fails = fails + 1
end
let code_found = 0
let w = 1
foreach b trim0 trim1 trim2 trim3 trim4 trim5
  let bv = -1
  meas tran bv find v($b) at=$&tend
  if bv < 0
    let fails = fails + 1
  end
  if bv > half
    let code_found = code_found + w
  end
  let w = w * 2
end
if fails > 0
  echo "offset_drift: $&fails measure(s) failed"
  quit 1
end
set code_t = "$&code_found"
* ------------------------------------------------ 2. the found code's offset
alter VMODE dc=1
alter VCODE dc=$code_t
op
let cold_mv = -v(vserv) * 1e3
set cold_t = "$&cold_mv"
option temp=105
op
let hot_mv = -v(vserv) * 1e3
let cold_mv = $cold_t
let code_found = $code_t
echo "offset_cal_drift_mv = $&hot_mv"
echo "offset_cold_mv = $&cold_mv"
echo "drift_code = $&code_found"
.endc
.end
