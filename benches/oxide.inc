* oxide margin of both bootstrapped switches over [vox_from, vox_to]
* |Vgs|, |Vgd|, |Vgb| of every MOS; gate-bulk shielded where the gate stands beyond both terminals
* vox_mim_mv: supply minus the largest plate voltage of XCX, XCB, XCG
.control
define mx(pa,pb) ((pa)+(pb)+abs((pa)-(pb)))/2
define mn(pa,pb) ((pa)+(pb)-abs((pa)-(pb)))/2
define vn(td,tg,ts,tb) mx(mx(abs((tg)-(ts)),abs((tg)-(td))), (((tg) gt (ts)) | ((tg) gt (td)))*mn(abs((tg)-(tb)),mx(abs((tg)-(ts)),abs((tg)-(td)))) + (1-(((tg) gt (ts)) | ((tg) gt (td))))*abs((tg)-(tb)))
define vp(td,tg,ts,tb) mx(mx(abs((tg)-(ts)),abs((tg)-(td))), (((ts) gt (tg)) | ((td) gt (tg)))*mn(abs((tg)-(tb)),mx(abs((tg)-(ts)),abs((tg)-(td)))) + (1-(((ts) gt (tg)) | ((td) gt (tg))))*abs((tg)-(tb)))
let z0 = 0*time
let kvd = v(vdd)
let ks1n = v(xdut.xcore.s1n)
let ks1p = v(xdut.xcore.s1p)
let ks1b = v(xdut.xcore.s1b)
let ks1bd = v(xdut.xcore.s1bd)
let pvi = v(inp)
let pvo = v(xdut.xcore.csp)
let nvi = v(inn)
let nvo = v(xdut.xcore.csn)
foreach nd g cbt cbb x xs gm gs
  let p$nd = v(xdut.xcore.xs.xbsp_$nd)
  let n$nd = v(xdut.xcore.xs.xbsn_$nd)
end
* each MOS: drain, gate, source, bulk
let e_ms = mx(vn(pvi,pg,pvo,z0),vn(nvi,ng,nvo,z0))
let e_min = mx(vn(pvi,pg,pcbb,z0),vn(nvi,ng,ncbb,z0))
let e_mcbb = mx(vn(pcbb,ks1bd,z0,z0),vn(ncbb,ks1bd,z0,z0))
let e_mchg = mx(vp(pcbt,pg,kvd,pcbt),vp(ncbt,ng,kvd,ncbt))
let e_mtop = mx(vp(pg,px,pcbt,pcbt),vp(ng,nx,ncbt,ncbt))
let e_mxd = mx(vn(px,px,pxs,z0),vn(nx,nx,nxs,z0))
let e_mx1 = mx(vn(pxs,ks1n,pcbb,z0),vn(nxs,ks1n,ncbb,z0))
let e_mx2 = mx(vn(px,pg,pcbb,z0),vn(nx,ng,ncbb,z0))
let e_mxp = mx(vp(px,ks1p,kvd,kvd),vp(nx,ks1p,kvd,kvd))
let e_mg1 = mx(vn(pg,kvd,pgm,z0),vn(ng,kvd,ngm,z0))
let e_mg2 = mx(vn(pgm,ks1b,pgs,z0),vn(ngm,ks1b,ngs,z0))
let e_mlg = mx(vp(pgs,kvd,kvd,kvd),vp(ngs,kvd,kvd,kvd))
let e_mgd = mx(vn(pgs,pgs,z0,z0),vn(ngs,ngs,z0,z0))
let e_cx = mx(abs(px-z0),abs(nx-z0))
let e_cb = mx(abs(pcbt-pcbb),abs(ncbt-ncbb))
let vox_worst = 0
foreach dv ms min mcbb mchg mtop mxd mx1 mx2 mxp mg1 mg2 mgd mlg
  let e_dev = e_{$dv}
  meas tran w_dev max e_dev from=$&vox_from to=$&vox_to
  let m_dev = 1e3*(v(vdd)[0] - w_dev)
  echo "vox_{$dv}_mv = $&m_dev"
  if w_dev > vox_worst
    let vox_worst = w_dev
  end
end
let vox_margin_mv = 1e3*(v(vdd)[0] - vox_worst)
echo "vox_margin_mv = $&vox_margin_mv"
let e_cg = mx(abs(ks1n-pgm),abs(ks1n-ngm))
let e_mim = mx(mx(e_cx, e_cb), e_cg)
meas tran w_mim max e_mim from=$&vox_from to=$&vox_to
let vox_mim_mv = 1e3*(v(vdd)[0] - w_mim)
echo "vox_mim_mv = $&vox_mim_mv"
.endc
