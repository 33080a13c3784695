* bench clock: PH1 0-122 ns, PH1E 0-121 ns, PH2 124-248 ns of 250 ns, 100 ps edges
* td delays the first edge; np (0 = for ever) stops it after np periods
.subckt bench_phases PH1 PH1E PH2 td=0 np=0
VPH1 PH1 0 pulse(0 {vdd} {td} 100p 100p 121.9n 250n {np})
VPH1E PH1E 0 pulse(0 {vdd} {td} 100p 100p 120.9n 250n {np})
VPH2 PH2 0 pulse(0 {vdd} {td+124n} 100p 100p 123.9n 250n {np})
.ends bench_phases
