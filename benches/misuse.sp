tempo-hold misuse: power-down in the middle of a search, and CAL_START inside a power-down
* 1. undisturbed search (reference code)
* 2. PD in the middle of a search
* 3. CAL_START pulse inside a PD
* on a die calibrated far from zero trim by a declared offset, where a wrong
* early decision moves the code by many steps
.include circuits/tempo_hold.spice
.include build/logic/tempo_cal_cosim.spice
.include benches/phases.inc
VDD vdd 0 {vdd}
VPD pd 0 pwl(0 0 5.6u 0 5.6001u {vdd} 6.35u {vdd} 6.3501u 0 10.6u 0 10.6001u {vdd} 11.35u {vdd} 11.3501u 0)
* 10 uA bias, off while PD is high (VIBS senses it for the instrument)
IBIAS vdd ibs pwl(0 10u 5.6u 10u 5.6001u 0 6.35u 0 6.3501u 10u 10.6u 10u 10.6001u 0 11.35u 0 11.3501u 10u)
VIBS ibs ibias 0
* instrument: a declared offset, 0.9 x IBIAS out of FOLDN (~25 codes below
* 100000); it follows IBIAS through power-down and wake
FOFF xdut.xcore.foldn 0 VIBS 0.9
VCS cal_start 0 pwl(0 0 0.3u 0 0.3001u {vdd} 0.55u {vdd} 0.5501u 0 4.3u 0 4.3001u {vdd} 4.55u {vdd} 4.5501u 0
+ 10.85u 0 10.8501u {vdd} 11.1u {vdd} 11.1001u 0)
VINP sp 0 0.9
VINN sn 0 0.9
RSP sp inp 200
RSN sn inn 200
XPH ph1 ph1e ph2 bench_phases
* RATE = 0: 4 MS/s
VRATE rate 0 0
XDUT vdd 0 inp inn outp outn ph1 ph1e ph2 ibias pd cal_start cal_done t5 t4 t3 t2 t1 t0 rate valid tempo_hold
COUTP outp 0 1p
COUTN outn 0 1p
.control
set num_threads=1
save v(vdd) v(cal_done) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0) v(xdut.xcore.strobe)
tran 2n 15.3u 0 5n
let half = v(vdd)[0]/2
let fails = 0
* the code at time tc, from the trim outputs
let codes = vector(3)
let tcs = vector(3)
let tcs[0] = 4.2u
let tcs[1] = 10.5u
let tcs[2] = 15.25u
let j = 0
while j lt 3
  let tc = tcs[j]
  let code = 0
  let w = 32
  foreach b t5 t4 t3 t2 t1 t0
    let bv = -1
    meas tran bv find v($b) at=$&tc
    if bv lt 0
      let fails = fails + 1
    end
    if bv gt half
      let code = code + w
    end
    let w = w/2
  end
  let codes[j] = code
  let j = j + 1
end
* CAL_DONE after each search, and the strobes between each release and it
let td2 = -1
let td3 = -1
meas tran td2 when v(cal_done)=half rise=1 from=6.35u
meas tran td3 when v(cal_done)=half rise=1 from=11.35u
let dlow = -1
meas tran dlow find v(cal_done) at=11.3u
if (td2 lt 0) | (td3 lt 0) | (dlow lt 0)
  echo "misuse: CAL_DONE did not rise after a release"
  let fails = fails + 1
end
let nst = vector(2)
let rel = vector(2)
let rel[0] = 6.35u
let rel[1] = 11.35u
let dn = vector(2)
let dn[0] = td2
let dn[1] = td3
let j = 0
while j lt 2
  let n = 0
  let k = 1
  while k le 12
    let ts = -1
    let trl = rel[j]
    meas tran ts when v(xdut.xcore.strobe)=half rise=$&k td=$&trl
    if (ts gt 0) & (ts lt dn[j])
      let n = n + 1
    end
    let k = k + 1
  end
  let nst[j] = n
  let j = j + 1
end
if fails gt 0
  echo "misuse: $&fails measure(s) failed"
  quit 1
end
let r8_ref_code = codes[0]
* the instrument must take the die far from zero trim: a wrong first
* decision, the one nearest the wake, then moves the code by 8 or more
let r8_ref_from_zero = 32 - r8_ref_code
if abs(r8_ref_from_zero) < 8
  echo "misuse: reference code $&r8_ref_code, less than 8 codes from zero trim"
  quit 1
end
echo "r8_ref_from_zero = $&r8_ref_from_zero"
let r8_pd_code_err_lsb = codes[1] - codes[0]
let r8_pdstart_code_err_lsb = codes[2] - codes[0]
let r8_pd_strobes = nst[0]
let r8_pdstart_strobes = nst[1]
let r8_pdstart_done_low = dlow lt half
echo "r8_ref_code = $&r8_ref_code"
echo "r8_pd_code_err_lsb = $&r8_pd_code_err_lsb"
echo "r8_pd_strobes = $&r8_pd_strobes"
echo "r8_pdstart_done_low = $&r8_pdstart_done_low"
echo "r8_pdstart_code_err_lsb = $&r8_pdstart_code_err_lsb"
echo "r8_pdstart_strobes = $&r8_pdstart_strobes"
.endc
.end
