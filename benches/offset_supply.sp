tempo-hold offset supply: calibrate at 1.98 V, then the found code's offset at 1.62 V
* one run = one mismatch sample; the bench sets the supply itself
.include circuits/tempo_clocks.spice
.include circuits/tempo_bias.spice
.include circuits/tempo_ota.spice
.include circuits/tempo_trimdac.spice
.include circuits/tempo_comp.spice
.include build/logic/tempo_cal_cosim.spice

* ---- the deck's own sources: the bench clock of benches/phases.inc and
* CAL_START, both swinging to the bench's supply, and SUMP
VU1 u1 0 pulse(0 1 0 100p 100p 121.9n 250n)
VU1E u1e 0 pulse(0 1 0 100p 100p 120.9n 250n)
VU2 u2 0 pulse(0 1 124n 100p 100p 123.9n 250n)
VUC uc 0 pulse(0 1 10n 100p 100p 250n 10u)
BPH1 ph1 0 v=v(vdd)*v(u1)
BPH1E ph1e 0 v=v(vdd)*v(u1e)
BPH2 ph2 0 v=v(vdd)*v(u2)
BCS cal_start 0 v=v(vdd)*v(uc)
BSP sump 0 v=v(vcmi)+v(vserv)/2
.include benches/offset_setup.inc

.control
set num_threads=1
let half = 0.9
* ------------------------------------------------ 1. the search at 1.98 V
alter VDD dc=1.98
save v(vserv) v(cal_done) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
* steps of at most 20 ns: the same figures as 5 ns steps (offset, two seeds at
* tt and ss_cold), a sixth less time
tran 5n 3.81u 0 20n
let tend = 3.80u
let fails = 0
let done = -1
meas tran done find v(cal_done) at=$&tend
if done < half
  echo "offset_supply: CAL_DONE not high at 3.80 us"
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
  echo "offset_supply: $&fails measure(s) failed"
  quit 1
end
set code_t = "$&code_found"
* ------------------------------------------------ 2. the found code's offset
alter VMODE dc=1
alter VCODE dc=$code_t
op
let hi_mv = -v(vserv) * 1e3
set hi_t = "$&hi_mv"
alter VDD dc=1.62
op
let lo_mv = -v(vserv) * 1e3
let hi_mv = $hi_t
let code_found = $code_t
echo "offset_cal_supply_mv = $&lo_mv"
echo "offset_cal_hi_mv = $&hi_mv"
echo "supply_code = $&code_found"
.endc
.end
