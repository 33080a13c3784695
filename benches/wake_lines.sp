tempo-hold wake_lines: what the held sample waits for at a wake, the bias lines free or held
* calibrate, then one power-down of 0.75 us released 10 ns before a period
* (the wake bench's first release); DC input +0.4 V differential
* four runs of the same circuit and stimulus, one group of lines held in each
* from the release on at its average over the period before the power-down:
*   1 none
*   2 the CM references VCMI, VCMO and VCMR
*   3 the current lines VBN, VBP, VPC and VNC
*   4 the trim DAC's gate line G
* instrument: each held line through a switch (1 ohm on, open until the
* release) from a source set to that average
.include circuits/tempo_hold.spice
.include build/logic/tempo_cal_cosim.spice
.include benches/phases.inc
.param tpd=4.99u trel=5.74u
VDD vdd 0 {vdd}
VPD pd 0 pwl(0 0 {tpd} 0 {tpd+0.1n} {vdd} {trel} {vdd} {trel+0.1n} 0)
IBIAS vdd ibias pwl(0 10u {tpd} 10u {tpd+0.1n} 0 {trel} 0 {trel+0.1n} 10u)
VINP sp 0 1.1
VINN sn 0 0.7
RSP sp inp 200
RSN sn inn 200
XPH ph1 ph1e ph2 bench_phases
VCS cal_start 0 pwl(0 0 0.3u 0 0.3001u {vdd} 0.55u {vdd} 0.5501u 0)
* RATE = 0: 4 MS/s
VRATE rate 0 0
XDUT vdd 0 inp inn outp outn ph1 ph1e ph2 ibias pd cal_start cal_done t5 t4 t3 t2 t1 t0 rate valid tempo_hold
COUTP outp 0 1p
COUTN outn 0 1p

* instrument: hold switches, closed from the release when their group is enabled
.model swhold sw vt=0.5 vh=0.1 ron=1 roff=1e12
VREL rel 0 pwl(0 0 {trel} 0 {trel+0.1n} 1)
VENCM encm 0 dc 0
VENB enb 0 dc 0
VENG eng 0 dc 0
BCTCM ctcm 0 v = v(rel)*v(encm)
BCTB ctb 0 v = v(rel)*v(enb)
BCTG ctg 0 v = v(rel)*v(eng)
SHVCMI xdut.xcore.vcmi hvcmi ctcm 0 swhold
VHVCMI hvcmi 0 dc 0
SHVCMO xdut.xcore.vcmo hvcmo ctcm 0 swhold
VHVCMO hvcmo 0 dc 0
SHVCMR xdut.xcore.vcmr hvcmr ctcm 0 swhold
VHVCMR hvcmr 0 dc 0
SHVBN xdut.xcore.vbn hvbn ctb 0 swhold
VHVBN hvbn 0 dc 0
SHVBP xdut.xcore.vbp hvbp ctb 0 swhold
VHVBP hvbp 0 dc 0
SHVPC xdut.xcore.vpc hvpc ctb 0 swhold
VHVPC hvpc 0 dc 0
SHVNC xdut.xcore.vnc hvnc ctb 0 swhold
VHVNC hvnc 0 dc 0
SHG xdut.xcore.xdac.g hg ctg 0 swhold
VHG hg 0 dc 0

.control
set num_threads=1
option reltol=1e-4
save v(vdd) v(outp) v(outn) v(cal_start) v(cal_done)
save v(xdut.xcore.vcmi) v(xdut.xcore.vcmo) v(xdut.xcore.vcmr) v(xdut.xcore.vbn) v(xdut.xcore.vbp)
save v(xdut.xcore.vpc) v(xdut.xcore.vnc) v(xdut.xcore.xdac.g) v(xdut.xcore.xota.vtc)
set lines = ( vcmi vcmo vcmr vbn vbp vpc vnc xdac.g xota.vtc )
set names = ( vcmi vcmo vcmr vbn vbp vpc vnc g vtc )
set pres = ( )
set phs = ( )
set errs = ( )
foreach ri 1 2 3 4
  if $ri = 2
    alter vencm dc = 1
  end
  if $ri = 3
    alter vencm dc = 0
    alter venb dc = 1
  end
  if $ri = 4
    alter venb dc = 0
    alter veng dc = 1
  end
  tran 1n 6.95u 0 5n
  let half = v(vdd)[0]/2
  let vdo = v(outp) - v(outn)
  let vcm = (v(outp) + v(outn))/2
* the calibration must have ended before the settled value is read
  let tcs = -1
  let tdone = -1
  meas tran tcs when v(cal_start)=half rise=1
  meas tran tdone when v(cal_done)=half rise=1 from=$&tcs
  if (tcs < 0) | (tdone < 0) | (tdone > 4.5u)
    echo "wake_lines: run $ri: no CAL_DONE rise after the CAL_START edge before 4.5 us"
    quit 1
  end
  let r1 = -99
  let r2 = -99
  meas tran r1 find vdo at=4.676u
  meas tran r2 find vdo at=4.926u
  if (r1 < -9) | (r2 < -9)
    echo "wake_lines: run $ri: the settled value was not read"
    quit 1
  end
  let vref = (r1 + r2)/2
* run 1: each line's average over the period before PD, which the hold
* sources take, and its value at that period's hold edge (4.871 us), against
* which each later hold edge is read
  if $ri = 1
    foreach ln $lines
      let lv = v(xdut.xcore.$ln)
      let pre = -99
      let ph = -99
      meas tran pre avg lv from=4.74u to=4.99u
      meas tran ph find lv at=4.871u
      if (pre < -9) | (ph < -9)
        echo "wake_lines: $ln not read before PD"
        quit 1
      end
      set pres = ( $pres "$&pre" )
      set phs = ( $phs "$&ph" )
    end
    let ocm_ph = -99
    meas tran ocm_ph find vcm at=4.871u
    if ocm_ph < -9
      echo "wake_lines: output CM not read before PD"
      quit 1
    end
    set phs = ( $phs "$&ocm_ph" )
    alter vhvcmi dc = $pres[1]
    alter vhvcmo dc = $pres[2]
    alter vhvcmr dc = $pres[3]
    alter vhvbn dc = $pres[4]
    alter vhvbp dc = $pres[5]
    alter vhvpc dc = $pres[6]
    alter vhvnc dc = $pres[7]
    alter vhg dc = $pres[8]
  end
* the first five samples after the release: held error against the settled
* value, and in run 1 each line's distance at the sample's hold edge from its
* value at the hold edge before PD
  foreach n 0 1 2 3 4
    let tk = 5.75u + $n*250n + 176n
    let th = 5.75u + $n*250n + 121n
    let hk = -99
    meas tran hk find vdo at=$&tk
    if hk < -9
      echo "wake_lines: run $ri: sample $n not read"
      quit 1
    end
    let err_mv = 1e3*(hk - vref)
    set errs = ( $errs "$&err_mv" )
    echo "wl_run{$ri}_err{$n}_mv = $&err_mv"
    if $ri = 1
      let k = 1
      foreach ln $lines
        let lv = v(xdut.xcore.$ln)
        let lk = -99
        meas tran lk find lv at=$&th
        if lk < -9
          echo "wake_lines: $ln not read at sample $n"
          quit 1
        end
        let dl_mv = 1e3*(lk - $phs[$&k])
        set nm = $names[$&k]
        echo "wl_run1_{$nm}{$n}_mv = $&dl_mv"
        let k = k + 1
      end
      let ck = -99
      meas tran ck find vcm at=$&th
      let dcm_mv = 1e3*(ck - $phs[10])
      echo "wl_run1_ocm{$n}_mv = $&dcm_mv"
    end
  end
end
* what holding each group changed in each held sample (uV)
foreach n 1 2 3 4 5
  let ia = $n
  let m = $n - 1
  foreach rj 2 3 4
    let ib = $n + 5*($rj - 1)
    let db = 1e3*($errs[$&ib] - $errs[$&ia])
    echo "wl_run{$rj}_minus_run1_{$&m}_uv = $&db"
  end
end
quit 0
.endc
.end
