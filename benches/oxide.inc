* The oxide invariant of the bootstrapped switches, for the settle and wake
* benches: a .control block that runs after the including deck's own, on its
* transient, over the window [vox_from, vox_to] that the deck sets. It needs
* the deck to save v(vdd), v(inp), v(inn), v(xdut.xcore.s1), .s1b, .s1bd and
* the nodes g cbt cbb x xs gm gs of xdut.xcore.xs.xbsp and .xbsn and the
* plates xdut.xcore.csp, .csn.
* Prints vox_margin_mv: supply minus the largest |Vgs| or |Vgd| of the
* devices that touch the nodes rising above VDD (G, CBT): MS, MIN, MX2, MCHG,
* MTOP, MG1 of both sides (the invariant); and vox_rail_margin_mv, the same
* for the rail-bound devices (MCBB, MX1, MXP, MG2 and the two diodes), whose
* nodes lie between the rails, reported apart.
.control
let ks1 = v(xdut.xcore.s1)
let ks1b = v(xdut.xcore.s1b)
let ks1bd = v(xdut.xcore.s1bd)
let kvd = v(vdd)[0] + 0*time
let pg = v(xdut.xcore.xs.xbsp_g)
let pcbt = v(xdut.xcore.xs.xbsp_cbt)
let pcbb = v(xdut.xcore.xs.xbsp_cbb)
let px = v(xdut.xcore.xs.xbsp_x)
let pxs = v(xdut.xcore.xs.xbsp_xs)
let pgm = v(xdut.xcore.xs.xbsp_gm)
let pgs = v(xdut.xcore.xs.xbsp_gs)
let pvi = v(inp)
let pvo = v(xdut.xcore.csp)
let ng = v(xdut.xcore.xs.xbsn_g)
let ncbt = v(xdut.xcore.xs.xbsn_cbt)
let ncbb = v(xdut.xcore.xs.xbsn_cbb)
let nx = v(xdut.xcore.xs.xbsn_x)
let nxs = v(xdut.xcore.xs.xbsn_xs)
let ngm = v(xdut.xcore.xs.xbsn_gm)
let ngs = v(xdut.xcore.xs.xbsn_gs)
let nvi = v(inn)
let nvo = v(xdut.xcore.csn)
let wst = 0*time
foreach st pg-pvi pg-pvo pg-pcbb pg-kvd pg-pcbt px-pg px-pcbt kvd-pgm ng-nvi ng-nvo ng-ncbb ng-kvd ng-ncbt nx-ng nx-ncbt kvd-ngm
  let est = abs($st)
  let wst = (wst + est + abs(wst - est))/2
end
let wrl = 0*time
foreach st ks1bd-pcbb ks1bd ks1-pxs ks1-pcbb ks1-px ks1-kvd ks1b-pgm ks1b-pgs px-pxs pgs ks1bd-ncbb ks1-nxs ks1-ncbb ks1-nx ks1b-ngm ks1b-ngs nx-nxs ngs
  let est = abs($st)
  let wrl = (wrl + est + abs(wrl - est))/2
end
meas tran vox_max max wst from=$&vox_from to=$&vox_to
meas tran vox_rail max wrl from=$&vox_from to=$&vox_to
let vox_margin_mv = 1e3*(v(vdd)[0] - vox_max)
let vox_rail_margin_mv = 1e3*(v(vdd)[0] - vox_rail)
echo "vox_margin_mv = $&vox_margin_mv"
echo "vox_rail_margin_mv = $&vox_rail_margin_mv"
.endc
