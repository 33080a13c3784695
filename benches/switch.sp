tempo-hold switch: RATE changes both ways, a search at RATE = 1 and a wake, every sample read while VALID is high
* instrument: a declared offset of ~25 codes below 100000: a 0.9-unit NMOS on the OTA's VBN sinking
* from FOLDN, so that it follows the OTA's bias at both rates and at the wake, as a pair's offset does
* RATE = 1 from the start: a search at RATE = 1, frames from 4.0 us; RATE
* falls at 9.13 us (mid-frame) and rises at 12.13 us, each just after a PH2
* rise, where the logic's synchroniser has just sampled it; PD from 17.3 to
* 18.8 us (mid-frame, IBIAS off); DC input +0.4 V differential
.include circuits/tempo_hold.spice
.include build/logic/tempo_cal_cosim.spice
.include benches/phases.inc
.param tc1=9.13u tc2=12.13u tpd=17.3u trel=18.8u
VDD vdd 0 {vdd}
VPD pd 0 pwl(0 0 {tpd} 0 {tpd+0.1n} {vdd} {trel} {vdd} {trel+0.1n} 0)
IBIAS vdd ibias pwl(0 10u {tpd} 10u {tpd+0.1n} 0 {trel} 0 {trel+0.1n} 10u)
* instrument: the declared offset
XOFF xdut.xcore.foldn xdut.xcore.vbn 0 0 sky130_fd_pr__nfet_01v8 W=3.1 L=1
VRATE rate 0 pwl(0 {vdd} {tc1} {vdd} {tc1+0.1n} 0 {tc2} 0 {tc2+0.1n} {vdd})
VINP sp 0 1.1
VINN sn 0 0.7
RSP sp inp 200
RSN sn inn 200
XPH ph1 ph1e ph2 bench_phases
VCS cal_start 0 pwl(0 0 0.3u 0 0.3001u {vdd} 0.55u {vdd} 0.5501u 0)
XDUT vdd 0 inp inn outp outn ph1 ph1e ph2 ibias pd cal_start cal_done t5 t4 t3 t2 t1 t0 rate valid tempo_hold
COUTP outp 0 1p
COUTN outn 0 1p
.control
set num_threads=1
option reltol=1e-4
save v(vdd) v(outp) v(outn) v(cal_done) v(cal_start) v(valid) v(rate) v(pd) v(xdut.xcore.thra) v(xdut.xcore.xdac.g)
tran 1n 21u 0 5n
let half = v(vdd)[0]/2
let tc1 = 9.13u
let tc2 = 12.13u
let tpd = 17.3u
let trel = 18.8u
let tend = 21u
let vdo = v(outp) - v(outn)
* output, VALID, RATE and PD for the datasheet's plot
wrdata switch_wave.txt vdo v(valid) v(rate) v(pd)
let fails = 0
meas tran tcs when v(cal_start)=half rise=1
let tdone = -1
meas tran tdone when v(cal_done)=half rise=1 from=0.31u
if (tdone < 0) | (tdone > 3.9995u)
  echo "switch: CAL_DONE not high before the first frame at 4.0 us"
  quit 1
end
* settled values: RATE = 1 from the frames at 6.0 and 8.0 us (940 ns
* after their hold edges), RATE = 0 from the reads of the last two periods
* before RATE rises again
meas tran s1a find vdo at=7.061u
meas tran s1b find vdo at=9.061u
let ref1 = (s1a + s1b)/2
meas tran s0a find vdo at=11.676u
meas tran s0b find vdo at=11.926u
let ref0 = (s0a + s0b)/2
* every VALID window: its rise and the last ns before its fall, against the
* settled value of the rate that the logic runs (THRA)
let valid_err_mv = 0
let nwin = 0
let t_good10 = -1
let t_good01 = -1
let n = 1
while n le 40
  let tr = -1
  meas tran tr when v(valid)=half rise=$&n
  if tr < 0
    break
  end
  let tf = -1
  meas tran tf when v(valid)=half fall=1 from=$&tr
  if tf < 0
    let tf = tend
  end
  let tl = tf - 1n
  meas tran hr find vdo at=$&tr
  meas tran hl find vdo at=$&tl
  meas tran th find v(xdut.xcore.thra) at=$&tr
  let ref = ref0
  if th > half
    let ref = ref1
  end
  let er = 1e3*max(abs(hr - ref), abs(hl - ref))
  if er > valid_err_mv
    let valid_err_mv = er
  end
* RATE changes: the first window after each whose sample lies within 0.5 mV
  if (tr > tc1) & (tr < tc2) & (th < half) & (t_good10 < 0) & (er <= 0.5)
    let t_good10 = tr
  end
  if (tr > tc2) & (tr < tpd) & (th > half) & (t_good01 < 0) & (er <= 0.5)
    let t_good01 = tr
  end
  let nwin = nwin + 1
  let n = n + 1
end
if (t_good10 < 0) | (t_good01 < 0)
  echo "switch: no good sample read while VALID is high after a RATE change"
  let t_good10 = 99u
  let t_good01 = 99u
end
let switch10_us = (t_good10 - tc1)*1e6
let switch01_us = (t_good01 - tc2)*1e6
let switch_us = max(switch10_us, switch01_us)
* the wake: the first window after the release
let tw = -1
meas tran tw when v(valid)=half rise=1 from=$&trel
let wake_valid_us = -1
if tw > 0
  let wake_valid_us = (tw - trel)*1e6
end
if nwin < 8
  echo "switch: only $&nwin VALID windows"
  quit 1
end
let ref0_mv = ref0*1e3
let ref1_mv = ref1*1e3
echo "valid_err_mv = $&valid_err_mv"
echo "valid_windows = $&nwin"
echo "switch_us = $&switch_us"
echo "switch10_us = $&switch10_us"
echo "switch01_us = $&switch01_us"
echo "wake_valid_us = $&wake_valid_us"
echo "ref0_mv = $&ref0_mv"
echo "ref1_mv = $&ref1_mv"
.endc
.end
