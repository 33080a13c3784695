tempo-hold offset: calibration search, then each trim code's offset by a nulling servo
* one run = one mismatch sample
* 1. transient: the search, summing nodes on VCMI
* 2. DC sweep of the 64 codes: forced code and nulling servo (R4), Vos(c) = -VSERVO(c)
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
* CAL_START: one period, from 10 ns
VCS cal_start 0 pulse(0 {vdd} 10n 100p 100p 250n 10u)
BSP sump 0 v=v(vcmi)+v(vserv)/2
.include benches/offset_setup.inc

.control
set num_threads=1
let half = vddc/2
* ------------------------------------------------ 1. the search
save v(vcmi) v(vserv) v(lclk) v(strobe) v(comp) v(cal_done) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(xc.p1) v(xc.p2)
* steps of at most 20 ns: the same figures as 5 ns steps (offset, two seeds at
* tt and ss_cold), a sixth less time
tran 5n 3.81u 0 20n
let tend = 3.80u
let fails = 0
let done = -1
meas tran done find v(cal_done) at=$&tend
if done < half
  echo "offset: CAL_DONE not high at 3.80 us"
  let fails = fails + 1
end
* the found code from the logic's outputs
let code_found = 0
let k = 0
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
* comparator margin: strobes 2..7 against the next logic clock rise; COMP
* valid when p1 + p2 crosses VDD/2, or at COMP's own edge in that window
let pdec = v(xc.p1) + v(xc.p2)
let margin = 1
let n = 2
while n <= 7
  let ts = -1
  meas tran ts when v(strobe)=$&half rise=$&n
  let tcap = -1
  meas tran tcap when v(lclk)=$&half rise=1 td=$&ts
  let tdec = -1
  meas tran tdec when pdec=$&half rise=1 td=$&ts
  if (ts < 0) | (tcap < 0) | (tdec < 0)
    echo "offset: decision $&n not measured"
    let fails = fails + 1
  else
    let tb = tcap - 0.2n
    let ca = -1
    let cb = -1
    meas tran ca find v(comp) at=$&ts
    meas tran cb find v(comp) at=$&tb
    let tval = tdec
    if (ca > half) ne (cb > half)
      let tedge = -1
      meas tran tedge when v(comp)=$&half cross=1 td=$&ts
      if tedge > tval
        let tval = tedge
      end
    end
    if tcap - tval < margin
      let margin = tcap - tval
    end
  end
  let n = n + 1
end
* keep the search's results across the change of plot
set fails_t = "$&fails"
set code_t = "$&code_found"
set margin_t = "$&margin"
* ------------------------------------------------ 2. the servo sweep
alter VMODE dc=1
dc VCODE 0 63 1
let fails = $fails_t
let code_found = $code_t
let margin = $margin_t
let vos = -v(vserv)
if length(vos) ne 64
  echo "offset: servo sweep incomplete"
  let fails = fails + 1
end
if fails > 0
  echo "offset: $&fails measure(s) failed"
  quit 1
end
* trim transfer for the datasheet's plot: code, Vos
wrdata trim_transfer.txt vos
let dv = vos[1,63] - vos[0,62]
let step_max = maximum(abs(dv))
let vraw = vos[32]
let r_hi = vos[63] - vraw
let r_lo = vos[0] - vraw
* the side whose correction has the opposite sign to the raw offset
let reach = abs(r_hi)
if (r_hi * vraw) > 0
  let reach = abs(r_lo)
end
let rr = vraw / reach
let ocal = abs(vos[code_found])
let best = 0
let avos = abs(vos)
let c = 0
while c < 64
  if avos[c] < avos[best]
    let best = c
  end
  let c = c + 1
end
let cerr = code_found - best
let ocal_mv = ocal * 1e3
let step_mv = step_max * 1e3
let raw_mv = vraw * 1e3
let mean_mv = abs(vos[63] - vos[0]) / 63 * 1e3
let margin_ns = margin * 1e9
echo "offset_cal_mv = $&ocal_mv"
echo "trim_step_max_mv = $&step_mv"
echo "raw_over_reach = $&rr"
echo "offset_raw_mv = $&raw_mv"
echo "trim_step_mean_mv = $&mean_mv"
echo "comp_margin_ns = $&margin_ns"
echo "code_err_lsb = $&cerr"
echo "trim_code = $&code_found"
* the thermal bias (RATE = 1): the found code's offset, and the step from
* the found code to the far end of the range (0 or 63), against the same
* at 4 MS/s, by the same servo; VCMI at both rates
let vcmi_sweep = v(vcmi)
let vcmi0_mv = vcmi_sweep[$&code_found]*1e3
let far = 63*(code_found lt 32)
let step0_mv = abs(vos[$&far] - vos[$&code_found])/abs(far - code_found)*1e3
set vcmi0_t = "$&vcmi0_mv"
set step0_t = "$&step0_mv"
set cf_t = "$&code_found"
set far_t = "$&far"
alter VTHR dc=1
alter VCODE dc=$cf_t
op
let vos_t = -v(vserv)
let t_offset_mv = abs(vos_t)*1e3
let vcmi_t_mv = v(vcmi)*1e3
set tos_t = "$&t_offset_mv"
set vcmit_t = "$&vcmi_t_mv"
set vost_t = "$&vos_t"
alter VCODE dc=$far_t
op
let vfar_t = -v(vserv)
let vos_t = $vost_t
let cf = $cf_t
let far = $far_t
let t_step_mv = abs(vfar_t - vos_t)/abs(far - cf)*1e3
let step0_mv = $step0_t
let t_step_ratio = t_step_mv/step0_mv
echo "t_offset_mv = $tos_t"
echo "t_step_mv = $&t_step_mv"
echo "step_mv = $&step0_mv"
echo "t_step_ratio = $&t_step_ratio"
echo "vcmi_mv = $vcmi0_t"
echo "vcmi_t_mv = $vcmit_t"
alter VTHR dc=0
* the found code at 105 C: the same servo, one point
option temp=105
alter VMODE dc=1
alter VCODE dc=$cf_t
op
let vhot = -v(vserv)
let hot_mv = abs(vhot) * 1e3
echo "offset_cal_at_105c_mv = $&hot_mv"
.endc
.end
