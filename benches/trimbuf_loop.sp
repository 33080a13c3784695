tempo-hold trimbuf_loop: loop gain of the trim DAC's gate-line buffer, AC
* instrument: series source VINJ at the buffer's input GF, T = -v(g)/v(gf)
.include circuits/tempo_bias.spice
.include circuits/tempo_ota.spice
.include circuits/tempo_trimdac.spice
VDD vdd 0 {vdd}
IBIAS vdd ibias 10u
VPD pd 0 0
VPDB pdb 0 {vdd}
* the 4 MS/s bias
VTHR thr 0 0
VTHRB thrb 0 {vdd}
VRST rst 0 0
VRSTB rstb 0 {vdd}
VT5 t5 0 {vdd}
VT0 t0 0 0
VCE ce 0 0
XB vdd 0 ibias pd pdb thr thrb vcmi vcmo itrim vbn vbp vpc vnc vcmr vbnf vbpf tempo_bias
XO vdd 0 vcmi vcmi outp outn foldp foldn vcmo rst rstb pd pdb vbn vbp vpc vnc vcmr tempo_ota
XCORE vdd 0 itrim g t5 t0 t0 t0 t0 t0 ce pd pdb foldp foldn tempo_trimdac_core
XBUF vdd 0 itrim gf g pd pdb vbnf tempo_trimdac_buf
VINJ gf g dc 0 ac 1
CLP outp 0 1p
CLN outn 0 1p
.control
set num_threads=1
save v(g) v(gf)
ac dec 40 10 1g
let t = -v(g)/v(gf)
let tdb = db(t)
let tph = 180*cph(t)/pi
let ugf = -1
let ph = 999
let dc = -999
meas ac ugf when tdb=0 fall=1
if ugf < 0
  echo "trimbuf_loop: the loop gain does not cross unity"
  quit 1
end
meas ac ph find tph at=$&ugf
meas ac dc find tdb at=10
if (ph > 900) | (dc < -900)
  echo "trimbuf_loop: a measure failed"
  quit 1
end
let pm = 180 + ph
let ugf_mhz = ugf/1e6
let tau_ns = 1e9/(2*pi*ugf)
echo "trimbuf_pm_deg = $&pm"
echo "trimbuf_ugf_mhz = $&ugf_mhz"
echo "trimbuf_dc_db = $&dc"
echo "trimbuf_tau_ns = $&tau_ns"
.endc
.end
