tempo-hold offset_r3: calibration residual against an injected offset over two trim steps (R3)
* make r3: tt, one sample
* instrument: VINJ in series with SUMP, 0 to 0.70 mV in 0.05 mV steps, one search each in one transient
* then the 64 codes by the nulling servo at VINJ = 0; residual = Vos(found code) + VINJ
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
* CAL_START: one period, from 10 ns, every 4.5 us (one search each)
VCS cal_start 0 pulse(0 {vdd} 10n 100p 100p 250n 4.5u)
* the injected offset, in series with SUMP (adds to the input-referred
* offset): 0.05 mV more at each 4.5 us, moved 1 ns before each CAL_START
VINJ vinj 0 pwl(0 0 4.499u 0 4.5u 0.05m 8.999u 0.05m 9u 0.1m 13.499u 0.1m
+ 13.5u 0.15m 17.999u 0.15m 18u 0.2m 22.499u 0.2m 22.5u 0.25m 26.999u 0.25m
+ 27u 0.3m 31.499u 0.3m 31.5u 0.35m 35.999u 0.35m 36u 0.4m 40.499u 0.4m
+ 40.5u 0.45m 44.999u 0.45m 45u 0.5m 49.499u 0.5m 49.5u 0.55m 53.999u 0.55m
+ 54u 0.6m 58.499u 0.6m 58.5u 0.65m 62.999u 0.65m 63u 0.7m)
BSP sump 0 v=v(vcmi)+v(vserv)/2+v(vinj)
.include benches/offset_setup.inc

.control
set num_threads=1
let half = vddc/2
save v(vserv) v(outp) v(outn) v(cal_done) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
let nv = 15
let vinj_v = vector(nv) * 0.05m
set nv_t = "$&nv"
set codelist = ( )
tran 5n 67.2u
let i = 0
while i < nv
  let tend = i * 4.5u + 4.15u
  let vi = vinj_v[i]
  let done = -1
  meas tran done find v(cal_done) at=$&tend
  if done < half
    echo "offset_r3: CAL_DONE not high for v = $&vi"
    quit 1
  end
  let code = 0
  let w = 1
  foreach b trim0 trim1 trim2 trim3 trim4 trim5
    let bv = -1
    meas tran bv find v($b) at=$&tend
    if bv < 0
      echo "offset_r3: $b not measured"
      quit 1
    end
    if bv > half
      let code = code + w
    end
    let w = w * 2
  end
  set codelist = ( $codelist $&code )
  echo "r3 run: v = $&vi V, code $&code"
  let i = i + 1
end
* VINJ is 0 at t = 0, its DC value in the sweep
alter VMODE dc=1
dc VCODE 0 63 1
let vos = -v(vserv)
if length(vos) ne 64
  echo "offset_r3: servo sweep incomplete"
  quit 1
end
let nv = $nv_t
let vinj_v = vector(nv) * 0.05m
let res = vector(nv)
let rloc = vector(nv)
let cmin = 63
let cmax = 0
let i = 0
foreach cf $codelist
  let c = $cf
  let res[i] = vos[c] + vinj_v[i]
  * the local step: to the neighbour code on the other side of zero (the
  * one that the residual's sign points to); an end code has one neighbour
  let sloc = 0
  if c > 0
    let rn = vos[c - 1] + vinj_v[i]
    if (rn * res[i]) <= 0
      let sloc = abs(vos[c - 1] - vos[c])
    end
  end
  if c < 63
    let rn = vos[c + 1] + vinj_v[i]
    if (rn * res[i]) <= 0
      let sloc = abs(vos[c + 1] - vos[c])
    end
  end
  if sloc > 0
    let rloc[i] = abs(res[i]) / sloc
  else
    * no neighbour across zero: the residual is more than a step
    let rloc[i] = 9
  end
  if c < cmin
    let cmin = c
  end
  if c > cmax
    let cmax = c
  end
  let i = i + 1
end
if i ne nv
  echo "offset_r3: $&i codes for $&nv runs"
  quit 1
end
* mean step over the codes found, one code either side
let lo = cmin - 1
let hi = cmax + 1
if lo < 0
  let lo = 0
end
if hi > 63
  let hi = 63
end
let s = abs(vos[hi] - vos[lo]) / (hi - lo)
let rmean = maximum(abs(res)) / s
let rmax = maximum(rloc)
let s_mv = s * 1e3
print res rloc
echo "r3_residual_max_over_step = $&rmax"
echo "r3_residual_max_over_mean_step = $&rmean"
echo "r3_step_mv = $&s_mv"
.endc
.end
