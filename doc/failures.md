# Design failures

Each design failure met while building tempo-hold: what failed, its cause,
its fix, and the run that showed it. Newest last.

## 2026-12-25 Bootstrap PMOS leaking 0.12 uA at ff_hot
What: an operating point at ff_hot (1.98 V, 105 C) gave 116 nA through
an off pfet_01v8 of W = 1 um, L = 0.15 um; the sampler has four PMOS between
VDD or a boosted node and ground in power-down.
Cause: the 0.15 um pfet_01v8 has a low threshold at the fast corner; at
0.25 um it leaks 10 pA, and pfet_01v8_hvt at 0.15 um leaks 0.36 nA.
Fix: XMCHG, XMTOP and XMXP of the bootstrap at L = 0.35 um; the clock gates
and drivers of tempo_clocks on pfet_01v8_hvt.
Run: ngspice operating points at ff_hot of one pfet_01v8 at L = 0.15, 0.25, 0.35 and 1 um.

## 2026-12-25 gm/ID lookup returned a sub-threshold point for the PMOS (gm/ID tables, tempo_bias, tempo_ota, loop bench)
What: lookup(pfet_01v8, gm_id=18) gave Vsg = 0.86 V, 10 nA/sq.
Cause: the pfet's gm/ID is not monotonic in Vgs (a hump near 0.9 V), so
the branch from the global maximum is not the strong-inversion one.
Fix: lookup uses the branch on which gm/ID rises monotonically as Vgs falls
from VDD, and refuses values outside it.
Run: python3 -c "... gmid.lookup(gmid.load('pfet_01v8','tt',1), 18)"

## 2026-12-25 lvt input pair too poor in matching for the offset budget (gm/ID tables, tempo_bias, tempo_ota, loop bench)
What: sigma(dVgs) 2.1 mV for an nfet_01v8_lvt pair of 18 um2 (R2 allows
1.8 mV for the whole OTA).
Cause: A_VT ~8.9 mV um for lvt at L = 0.5 um against ~4.7 for nfet_01v8.
Fix: pair in nfet_01v8 (W=40 L=0.5, 1.05 mV); VCMI raised to 11/16 VDD to
pay its ~0.11 V more Vgs at ss_cold.
Run: mc/vt2.sp, seeds 1..40, tt.

## 2026-12-25 Output CM 70 mV off, and VCMO dragged during reset (gm/ID tables, tempo_bias, tempo_ota, loop bench)
What: at tt the output CM sat 70 mV below VCMO; the imbalance would have
flowed into VCMO (22.5 kohm) while RST ties the outputs to it.
Cause: mirror errors from unequal Vds (folding sources at Vsd ~0.3 V
against a diode at 1.3 V) and a CM amplifier controlling only 20 uA with
0.17 mS.
Fix: the CM amplifier sets 80 uA of the tail (0.8 mS of tail current per
volt) and takes its reference from VCMR, a separate unloaded VDD/2; a
cascode replica under the VBP diode.
Run: dc/op2.sp at tt, ss_cold, ff_hot.

## 2026-12-25 Folding sources in triode at ss_cold, cascodes squeezed at ss_hot (gm/ID tables, tempo_bias, tempo_ota, loop bench)
What: at ss_cold (1.62 V, -40 C) the PMOS folding sources sat below
Vdsat and the outputs fell to 0.14 V; at ss_hot the gain at +-0.25 V a
side fell to 46.7 dB (80% drop).
Cause: pfet |Vth| ~1.2 V at ss_cold leaves VPC at ~0; a VPC diode (and
then a Sooch pair) gives a drop that grows with temperature faster than
the sources' Vdsat, so hot corners starve the cascode.
Fix: body-tied PMOS cascodes; VPC = 13/16 VDD tap minus a cascode-replica
diode (a VDD ratio spreads least over the corners); lower Vdsat
everywhere (cascodes W=140/56, NMOS family gm/ID 12, sources gm/ID 8).
Left: gain drop 26% at ss_hot (edge 61.9 dB, still >= 54 dB).
Run: loop/run.sh on benches/loop.sp at the five corners.

## 2026-12-25 Narrow PMOS mirrors carried 45% too much (gm/ID tables, tempo_bias, tempo_ota, loop bench)
What: ITRIM 2.89 uA for 2.0 designed (W=1.32 against an 8.8 um diode).
Cause: the pfet's narrow-width effect (another W bin).
Fix: ITRIM, VNC and VPC-return mirrors use the family's finger width with
a longer L, set at tt (ITRIM 2.07 uA).
Run: dc/op2.sp at tt.

## 2026-12-25 Wake: bias rang for ~0.8 us; 14 uA in power-down (gm/ID tables, tempo_bias, tempo_ota, loop bench)
What: after PD release VBP undershot to 0.05 V, VPC rose to 1.3 V, lines
settled only after 500-900 ns; 13.8 uA flowed in PD; later a 16 uA path
appeared in PD.
Cause: (1) a cascode on the IBIAS diode biased from VNC closed a loop
VBN -> VBP -> VNC -> VBN; (2) VNC pulled to VDD in PD through its own
diode; (3) the folding nodes rose at wake and kicked VPC up through the
cascodes' 1.2 pF against a 1 uA pull-down, cutting the VBP diode's
cascode replica; (4) VPC's ladder return taken from VBP made another loop;
(5) in PD the outputs, pulled to VDD, fed the ladder into the grounded VPC
through its diode.
Fix: no cascode on the IBIAS diode; VNC's diode opened in PD; VBP grounded
in PD with its diode opened (the folding nodes then rest at VDD and only
fall at wake); VPC branch 2.5 uA with a return mirrored from VBN; VPC
diode's source opened in PD. Now <= 310 ns to 1 mV (337 ns for VCMO at
ss_cold), PD current 54 nA at ff_hot.
Run: tran/wake2.sp at the five corners.

## 2026-12-25 Reset switches too weak at ss_cold (gm/ID tables, tempo_bias, tempo_ota, loop bench)
What: with RST high the outputs stayed 18 mV off VCMO at ss_cold and the
wake tail lasted ~800 ns.
Cause: at VCMO = 0.81 V only the NMOS of the gate conducts (PMOS |Vth|
1.1 V); W = 1 um was ~20 kohm against the OTA's residual CM current.
Fix: NMOS and PMOS W = 4 um.
Run: tran/wake2.sp at ss_cold.

## 2026-12-25 PD switches leaked 0.39 uA at ff_hot (gm/ID tables, tempo_bias, tempo_ota, loop bench)
What: tempo_bias drew 0.39 uA in PD at ff_hot.
Cause: L = 0.15 um switches standing across the supply.
Fix: L = 0.5 um for every switch that is off in PD.
Run: tran/wake2.sp at ff_hot (now 54 nA for OTA and bias).

## 2026-12-25 Loop bench printed empty figures (gm/ID tables, tempo_bias, tempo_ota, loop bench)
What: `echo "x = $&x"` printed nothing after later analyses.
Cause: vectors belong to the plot of their analysis; after `reset`/`op`
the current plot changed; `meas ... at=` at the sweep's end point fails.
Fix: figures copied into control variables (`set s_x = "$&x"`) when made;
edge AC runs span 50-150 Hz.
Run: signoff sim loop --corner tt on a copy of the configuration (not kept).

## 2026-12-25 Logic over its cell budget with a binary pair counter (calibration logic and its views)
What: the first RTL (pair counter k counting up 0..7, done at 7) mapped to 12
flip-flops and 25 other cells; with the tie cell that the CAL_START edge
store's constant D needs, 26 > 25 (review R12).
Cause: abc's mapping of the up-count and its decode; the constant D input.
Fix: k counts down from 7 (settling) through b+1 (decides TRIM[b]) to 0
(done), saturating: 23 logic cells + 1 conb = 24. The edge store keeps its
value inverted (req_n) so that hold_n's D needs no inverter.
Run: yosys script of rtl/Makefile (make -C rtl cells), variants of the RTL
(not kept) (gen.py, search.py: 1600 random state orders, best 24).

## 2026-12-25 Yosys re-encoded a case-written state register as one-hot (calibration logic and its views)
What: a next-state case table for k mapped to 17 flip-flops.
Cause: synth's fsm pass recodes what it recognises as a state machine.
Fix: synth -nofsm in the mapping script.
Run: (not kept), first pass (all variants 44 cells).

## 2026-12-25 vlnggen wrote ".so" (calibration logic and its views)
What: ngspice vlnggen given only rtl/tempo_cal.sv wrote a library named ".so"
in an "_obj_dir" folder.
Cause: the script names its output after the first argument ending in ".v";
with none, the name is empty (its "verilated" default is not reached).
Fix: rtl/Makefile links build/logic/vlnggen/tempo_cal.v to the source and
passes that; the library's presence is checked (vlnggen exits 0 on failure).
Run: make -C rtl cosim, first try.

## 2026-12-25 Yosys script in the Makefile cut at a backslash (calibration logic and its views)
What: yosys stopped with "No such command: \".
Cause: a recipe line continued with backslash-newline inside single quotes
passes the backslash to the shell.
Fix: the script is a make variable (MAP), joined by make.
Run: make -C rtl cells, first try.

## 2026-12-25 vvp crashed on the bench (calibration logic and its views)
What: vvp (Icarus 13) segfaulted at time 0 on tests/cases/tb_tempo_cal.sv.
Cause: a queue declared in an automatic task, and variables of automatic
tasks initialised in their declarations (queues of structs are refused too).
Fix: samples are packed 9-bit vectors, the expected record is a module-level
queue, declarations carry no initialiser.
Run: iverilog -g2012 in (not kept) (bisected with p.sv).

## 2026-12-25 Netlist bench: outputs stayed unknown after CAL_START (calibration logic and its views)
What: on the Yosys netlist with the kit's Verilog models, every output stayed
x after the first CAL_START.
Cause: the kit's flip-flop UDPs keep the power-up x through the handshake
(req_n's set comes from hold_n, hold_n's D from req_n); real flip-flops power
up 0 or 1, and every such state reaches a search after a CAL_START (checked by
hand, and by the kit-cell view in ngspice, whose operating point picks one).
Fix: the bench (GATES only) forces hold_n to 1 from just before the first
CAL_START edge to just after the next CLK fall. No design change.
Run: iverilog -DGATES ... in (not kept)

## 2026-12-25 Cosim deck found code 50 for 49 (calibration logic and its views)
What: tests/cases/cosim_tempo_cal.sp ended on 50.
Cause: the behavioural comparator's offset (37 half steps) equalled the
trim of code 50 exactly (2c - 63), so u(0) put COMP at vdd/2.
Fix: an even offset (36 half steps), which no code's trim equals.
Run: ngspice -b cosim_tempo_cal.sp in (not kept)

## 2026-12-25 ngspice let with ">" (calibration logic and its views)
What: "ambiguous output redirect", and the vector code was missing.
Cause: in .control, ">" in a let line is taken as output redirection.
Fix: the comparison is written "gt".
Run: same deck.

## 2026-12-25 Comparator latch hysteresis of +-7.9 mV (tempo_comp, tempo_trimdac, offset bench)
What: the first tempo_comp (StrongARM outputs straight into a NAND SR latch) showed +7.9 mV offset on a rising ramp and -7.9 mV on a falling one, with no mismatch.
Cause: the NAND whose other input held it transparent toggled with its StrongARM output, so the Miller capacitance on the two StrongARM outputs depended on the latch state: a memory of the last decision.
Fix: low-threshold inverters between the StrongARM and the latch (now a NOR SR latch); hysteresis < 0.2 mV, offset sigma 3.4 mV over 20 instances.
Run: an ngspice deck (not kept) tt 1 1 nomm +-1 (ramp.sp), tt.

## 2026-12-25 Comparator idle leakage 334 nA at ff_hot (tempo_comp, tempo_trimdac, offset bench)
What: supply current with STROBE low was 334 nA at ff_hot (5.6 nA at tt), against 0.25 uA for all analog leakage in power-down.
Cause: each inverter and NOR of the latch holds one off pfet_01v8 (L = 0.15 um) across the supply; it leaks ~0.1 uA/um at 1.98 V, 105 C.
Fix: logic PMOS are pfet_01v8_hvt; 6.9 nA at ff_hot.
Run: an ngspice deck (not kept) ff_hot (delay.sp).

## 2026-12-25 Trim DAC gate line too slow to wake (first cut, not kept) (tempo_comp, tempo_trimdac, offset bench)
What: with the units' gate line G tied to the ITRIM diode and pulled to VSS in power-down, the trim current would take ~5 us to return after PD release (2 uA of ITRIM slewing ~10 pF of unit gates to 0.95 V), against a 1 us wake.
Cause: 1% unit matching at 0.2 uA needs long, narrow units (W = 0.5 um, L = 40 um: 20 um2 each, 65 of them); their gate charge is far larger than ITRIM can deliver quickly.
Fix: PD opens every steering switch and a transmission gate between the diode's drain (ITRIM) and G; G keeps its charge through power-down. Trim current -5.5% at 200 ns, -1.8% at 1 us after release (code 63).
Run: an ngspice deck (not kept) tt (pd.sp).

## 2026-12-25 Trim DAC hold variants that lost the gate charge (tempo_comp, tempo_trimdac, offset bench)
What: (a) diode of 10 unit instances with its gate on G: -9% at 200 ns after wake; (b) a switch in the common source of all units instead of the gate: -31% at 200 ns.
Cause: (a) the diode's large channel, at 0 V in PD, was shorted to G at wake and took ~1 pF x 0.8 V from it; (b) the floating sources let the diode (drain = gate = G) conduct G's charge away at PD entry and at wake.
Fix: one small diode device (W = 0.55 um, L = 4 um; ratio error +-5% over corners, a global step error only) behind the transmission gate.
Run: an ngspice deck (not kept) tt, earlier versions of gen_trimdac.py.

## 2026-12-25 Trim step 0.424 mV at ss_hot, nominal (limit 0.42) (tempo_comp, tempo_trimdac, offset bench)
What: benches/offset.sp gave a 0.424 mV step at ss_hot with Iu = ITRIM/10.
Cause: the OTA's CM loop takes the DAC's 13 uA common current out of the pair (gm ~8% below the table value), and Iu/ITRIM is 0.97 at ss_hot.
Fix: diode W/L 0.55/4 (11 units' worth): Iu 0.184 uA at tt; step 0.374 mV at ss_hot, 0.258 mV at ff_cold.
Run: signoff sim offset on a copy of the configuration (not kept), --corner ss_hot --samples 0.

## 2026-12-25 Offset bench: DC sweep failed at some seeds (tempo_comp, tempo_trimdac, offset bench)
What: the 64-code servo sweep stopped with "Too many analog/event-driven solution alternations" at node xl.d_comp (tt, seed 2).
Cause: in the DC sweep the comparator's idle latch has no defined state and its output toggled the logic's input bridge.
Fix: the logic's COMP input comes through a B-source that holds it at 0 in the servo mode. The sweep still needs gmin stepping at up to ~40 of its 64 points when the comparator is instanced (even unpowered); it converges, ~10 s.
Run: an ngspice deck (not kept)

## 2026-12-25 Oxide: 2.2 V across the bootstrap at the first track after calibration
What: settle at tt gave vox_margin_mv = -409: 2.21 V at the first PH1 after
the calibration.
Cause: the Cs input plates float through the calibration (input and flip
switches open) and the first track found them far from the input; the
gate, boosted from the input side, then stood more than VDD above the plate
side (review case: oxide at the first track after power-down).
Fix: plate precharge in tempo_sampler: on VCMO through a small transmission
gate in calibration, on its own output (near VDD in power-down) through
another in power-down (controls PREC and PREI from tempo_clocks); a plate at
or above its input puts less than k VDD across the main switch.
Run: signoff sim signoff/tempo_hold.toml settle --corner tt.

## 2026-12-25 Oxide: boost nodes below ground at each track start
What: a bench of one bootstrap (steady clocking, 0.5 V steps) gave
|Vgs| up to 2.2 V at the PH1 rise: CBB dipped to -0.4 V and X, G with it.
Cause: when the top PMOS opens, CB shares charge into the gate before the
bottom plate is tied to the input, so the floating pair falls; X, pulled to
CBB, fell with it; rail-to-rail devices on G and X had no margin at all.
Fix: the bottom-plate switch on a delayed clock (S1BD, ~2 ns, both edges);
the gate discharged to a diode drop (XMGD) above ground; X pulled first to a
diode (XMXD) above CBB, then to CBB by XMX2 (W = 4 um so that X follows CBB
up); 40 fF on X against S1's coupling. Margin 108 to 263 mV at the five
corners in that bench.
Run: a bench of one tempo_bootstrap with 0.5 V steps (not in the
project); then signoff sim ... settle at the five corners.

## 2026-12-25 Oxide figure counted a device that no longer existed
What: vox_margin_mv read -168 mV at tt after the X pull-down was rewired.
Cause: the bench still took G - XS (the old XMX2) as a device voltage; after
the change no device sits between G and XS.
Fix: the bench's list follows the sampler's devices (MS, MIN, MX2, MCHG,
MTOP, MG1 on the boosted nodes); the rail-bound ones are reported apart.
Run: signoff sim signoff/tempo_hold.toml settle --corner tt (107 mV after).

## 2026-12-25 Bootstrap too slow at ss_cold with the diode on X
What: the gate took 37 ns to rise at ss_cold (2 ns at tt).
Cause: with X a diode (~0.7 V at -40 C) above CBB, the standard top PMOS
(|Vth| ~1 V at ss_cold) had ~0.1 V of overdrive.
Fix: XMXD and XMTOP as low-threshold devices (XMTOP L = 1 um: 17 nA off at
ff_hot); 4.5 ns at ss_cold.
Run: a bench of one tempo_bootstrap at ss_cold (not in the project).

## 2026-12-25 Held error 89 mV and SFDR 10 dB at ss_cold
What: settle at ss_cold: held_error_mv = 89.4, gain error -79%; sfdr 10 dB.
Cause: at 1.62 V and -40 C neither device of the summing-node transmission
gates conducted at VCMI = 1.11 V (NMOS Vgs 0.51 V, standard PMOS |Vgs|
1.11 V against |Vth| ~1.1 V), so the summing nodes never reached VCMI.
Fix: the PMOS of those gates is pfet_01v8_lvt (W = 2, L = 0.35 um); held
error 0.47 mV at ss_cold.
Run: signoff run signoff/tempo_hold.toml (first whole run), then
signoff sim signoff/tempo_hold.toml settle --corner ss_cold.

## 2026-12-25 SFDR record of 63,496 samples
What: spectrum.py refused sfdr_samples.txt with 63,496 rows for 64.
Cause: wrdata wrote the 64-sample vector against the transient's time scale
and padded it.
Fix: the samples are copied into a plot of their own with an index scale.
Run: signoff sim signoff/tempo_hold.toml sfdr --corner tt (69.8 dB after).

## 2026-12-25 Bench measures voided: vdd, v(a,b) and ">" in .control
What: cal and settle printed empty figures.
Cause: .param vdd is not a vector in .control; meas cannot find
v(outp,outn); ">" in a let line is an output redirection.
Fix: vdd read from v(vdd); differential vectors made with let; comparisons
written gt, eq.
Run: signoff sim signoff/tempo_hold.toml cal --corner tt.

## 2026-12-25 SFDR 18 dB at ss_cold: flip switches dead at mid-scale
What: sfdr at ss_cold gave 18 dB; the held samples near mid-scale were up to
0.29 V off, while the full-scale steps of the settle bench passed.
Cause: at 1.62 V and -40 C the flip transmission gate had a dead band around
VCMO = 0.81 V: NMOS Vgs 0.81 V and PMOS |Vgs| 0.81 V, both under threshold,
so the plate reached its output only slowly.
Fix: the flip PMOS is pfet_01v8_lvt (W = 8, L = 0.5 um); the held error at
ss_cold fell from 0.47 to 0.10 mV.
Run: a probe of the sfdr deck at ss_cold (not in the project), then
signoff sim signoff/tempo_hold.toml settle --corner ss_cold.

## 2026-12-25 Power-down current 1.15 uA at ff_hot after the flip fix
What: pd at ff_hot: ipd_ua = 1.147 (analog 1.05 uA).
Cause: in power-down the OTA holds the outputs near VDD while the plates
were precharged to the input, so each low-threshold flip PMOS, off, stood
with ~0.9 V across it and leaked ~0.35 uA.
Fix: in power-down the plates are tied to their own outputs (no voltage
across the flip switches); a plate above its input is harmless to the
bootstrap's oxide at wake.
Run: signoff sim signoff/tempo_hold.toml pd --corner ff_hot.

## 2026-12-25 SFDR 56 dB at ss_cold after the flip fix
What: sfdr at ss_cold 56.1 dB, third-harmonic-like residual of ~1 mV.
Cause: in track the plates' current (Cs dVin/dt) dropped ~20 mV a side
across the summing-node switch (W = 2 um, ~6 kohm at ss_cold); the OTA,
driven by that difference against its reset switches, moved its folding
nodes and left a signal-dependent charge on the summing nodes through the
pair's gate-drain capacitance.
Fix: summing-node PMOS W = 5 um; 64.7 dB at ss_cold, 99.5 dB at tt.
Run: signoff sim signoff/tempo_hold.toml sfdr --corner ss_cold.

## 2026-12-25 Trim found at -40 C overtrimmed at 105 C (second review of the plan, case 1)
What: calibrated at -40 C and measured at 105 C with that code, the offset
reached 0.86 mV over 20 seeds at tt (signed sigma 0.364 mV: 3 sigma about
the mean 1.09 mV, against the offset row's 1 mV); the offset bench's own
figure, code found at the corner's temperature then 105 C, gave up to
0.79 mV at ss_cold.
Cause: ITRIM was a fixed copy of IBIAS, so the input-referred step 2 Iu/gm
grew as the pair's gm/ID fell with temperature (0.299 mV at ss_cold,
0.374 at ss_hot): a code that cancels the offset cold cancels ~25% more
hot.
Fix: ITRIM = gm_r x dV from a replica pair at the input pair's current
density (tempo_bias), dV a ratio of the bias ladder: the step now holds
over temperature (0.256 mV ss_cold, 0.253 ss_hot) and the offset at 105 C
with the code found at -40 C is within -0.23..0.17 mV over 20 seeds at tt
(3 sigma 0.35 mV), -0.16..0.31 mV at ss_cold. The first replica used plain
pfet_01v8 diodes, whose ~1 V threshold put the replica drains at 0.5 V,
out of saturation; they are pfet_01v8_lvt. The case stays as the project's
row offset_cal_drift (bench offset_drift).
Run: signoff sim signoff/tempo_hold.toml offset_drift --corner tt
--samples 20 (before and after), the same at ss_cold (after);
signoff sim signoff/tempo_hold.toml offset --samples 0 (all corners).

## 2026-12-25 R3 sweep: every search after the first returned code 31
What: make r3 (tt, two seeds) gave a residual of 3.96 and 10.3 steps: the
first search of each run found its code, every later one code 31 whatever
the injected offset.
Cause: the bench, not the circuit: it ran one transient a value, and the
logic's d_cosim view keeps its state from one analysis to the next while
time restarts at zero, so later searches did not run as the first.
Fix: one transient of 15 searches, 4.5 us apart, each started by its own
CAL_START pulse (the logic restarts on each rising edge); the codes then
follow the injected offset one step each ~0.3 mV. The figure also divided
by the mean step of the codes found, which read 0.503 where the search had
ended on the nearer code (a larger local step); it now divides by the local
step to the neighbour across zero (0.498 and 0.498), the mean-step ratio
printed beside it.
Run: make r3 (doc/runs/r3.txt).

## 2026-12-25 Oxide: rail-bound bootstrap devices past the supply by clock-edge kicks
What: counted over every device of both switches, the oxide margin was
-96 mV at ss_cold and -46 mV at ff_hot (settle bench): XMXP's gate S1 dipped
96 mV below ground as it rose, S1BD overshot 47 mV above VDD as it fell,
and XMX1 held exactly the supply while CBB was still grounded.
Cause: each of these devices holds the whole supply in one phase (a clock
rail on the gate, the other rail on a terminal), and a driver's own input
edge kicks its output through the final stage's gate-drain capacitance
before it switches. Junction areas on tempo_clocks (first attempt) only
took the worst case from -115 to -96 mV.
Fix: their gates now swing a diode drop short of the rail that they would
otherwise hold against the other (S1N for XMX1, S1P for XMXP, S1BD for
XMCBB, tempo_clocks' tc_bsdrv); a capacitor from the driver's own input
(XCC, XCG) cancels the kick at the edge that starts from the diode level;
leaky low-threshold holders keep the diode levels up through a power-down
of any length (S1P, the gate's low level); S1BD rests low in power-down.
Oxide margin over every gate pair of both switches: 118 mV at ss_cold
(settle), and positive at all five corners from a power-down operating
point (a bench of tempo_clocks and tempo_sampler alone, not kept). The MIM capacitors hold the
supply by design and are reported apart (vox_mim_mv).
Run: signoff sim signoff/tempo_hold.toml settle --corner ss_cold.

## 2026-12-25 Held error 13.7 mV at ss_cold: the bootstrap latched on at the hold edge
What: with the first reduced-swing drivers the held error at ss_cold was
13.7 mV; the gate stayed boosted for over 25 ns after the hold edge.
Cause: XMX2 (gate G, W = 4 um) pulled X down harder than XMXP, whose gate
S1P fell slowly through its diode, so XMTOP stayed on and fed CBT into the
gate: a latch that only the slow discharge path broke.
Fix: XMX2 minimum (0.42/0.5 um; it only holds X in track), XMXP a
low-threshold device, S1P's pull-down and diode wide. Held error 0.004 mV
at ss_cold.
Run: signoff sim signoff/tempo_hold.toml settle --corner ss_cold.

## 2026-12-25 Bootstrap slow to turn on at ss_cold with the diode-limited S1N
What: after the reduced-swing drivers the gate rose 59 ns after the track
start at ss_cold (SFDR 57 to 60 dB).
Cause: the low-threshold diode under S1N's PMOS (1/0.5 um) collapsed to
0.86 V when S1N charged XMX1's gates and XCG, and the S1P pull-up was a
high-threshold PMOS that barely conducted at ss_cold, so XMXP kept X up.
Fix: the diode 4/0.35 um, the S1P pull-up a standard PMOS 2/0.35 um; the
gate is up 6 to 7 ns after the track start at ss_cold.
Run: a bench of tempo_clocks and tempo_sampler alone at ss_cold (not kept).

## 2026-12-25 Hold-loop margin 49.6 deg at ss_cold on the real network (D1)
What: built of the blocks themselves (flip transmission gates in series,
MIM units with their bottom plate on the driven side, the off switches,
comparator and trim DAC), the hold loop's differential margin was 55.5 deg
at tt and 49.6 deg at ss_cold against 60 deg; the old bench closed the
loop through ideal capacitors.
Cause: the flip switches' 2.8 to 5.3 kohm across the swing at ss_cold, in
series with Cs, and the folding-node pole (the PMOS cascodes' gate
capacitance), only ~1.7 times above the crossover.
Fix: flip NMOS three times wider (12 um), PMOS cascodes 93/0.5 um at the
same W/L; 66.0 deg at ss_cold, 71.1 deg at tt.
Run: signoff sim signoff/tempo_hold.toml loop --corner ss_cold.

## 2026-12-25 A wider flip PMOS raised the third harmonic at ss_cold
What: with the flip PMOS at 24/0.35 um the third harmonic at ss_cold rose
from -65.7 to -62.1 dBc (sfdr 62.1 dB).
Cause: not proven; it tracked the PMOS W/L. The reset switches' dead band
(next note) may have been the mechanism.
Fix: flip PMOS 10/0.5 um.
Run: signoff sim signoff/tempo_hold.toml sfdr --corner ss_cold.

## 2026-12-25 Output reset switches dead at mid-supply at ss_cold
What: at ss_cold the output reset's standard PMOS was off and its NMOS
alone measured 31 kohm at 0.8 V and 370 kohm at 0.9 V (the comment said
~4 kohm); the outputs were not reset to VCMO within the track.
Cause: VCMO = 0.81 V against a standard PMOS threshold of ~1.1 V and an
NMOS one of ~0.7 V at 1.62 V, -40 C.
Fix: low-threshold PMOS (pfet_01v8_lvt 4/0.35 um), at most 11 kohm over
the range; sfdr at ss_cold 64.8 dB to 70.6 dB (81.5 dB with the present
bootstrap).
Run: signoff sim signoff/tempo_hold.toml sfdr --corner ss_cold.

## 2026-12-25 Slow tail from the CM sense string's body capacitance (D4)
What: with the body-capacitance estimate on R_CM (0.148 fF/um, 34.6 fF a
313 um segment) the held error was 0.32 mV at tt and 0.40 mV at ss_hot.
Cause: the string's taps charge through 313 kohm segments (~90 ns), and
the OTA's CM follows them into the held output.
Fix: a MIM from each tap to its output, sized C_tap (8 - k)/k, so that each
tap steps to its final level; 0.009 mV at tt.
Run: signoff sim signoff/tempo_hold.toml settle --corner tt.

## 2026-12-25 Start-up bench started from the operating point
What: the first start-up bench showed every line settled at once.
Cause: its sources had DC values, so the transient started from the
operating point instead of from the ramp; a far trim code then drove the
open outputs to a rail.
Fix: uic and a supply ramp from 0 V; a code near the middle.
Run: signoff sim signoff/tempo_hold.toml startup --corner ss_cold.

## 2026-12-25 Trim DAC drain pumped above the supply at wake (D2)
What: with NMOS steering switches, a cell's drain that floated near VDD - Vt
while the gate line rose at wake was pushed to 11 V at ss_hot by the units'
channel charge (the model's 40/60 partition), and the cell stayed off for
~150 ns.
Cause: the steering switches were both off in power-down, leaving the
drain on no node.
Fix: low-threshold PMOS steering switches driven by plain inverters and
left as the code holds them, so each cell's drain stays on its folding
node.
Run: a transient of tempo_bias and tempo_trimdac alone at ss_hot (not kept).

## 2026-12-25 Gate-line leakage in power-down (D2)
What: the gate-line buffer's low-threshold output PMOS leaked 41 nA into the
gate line's ground tie at ff_hot; once the ladder rested on VDD in
power-down, XMB4S at L = 0.15 um leaked 52 nA.
Fix: a supply switch on the buffer's mirror; XMB4S at L = 0.5 um.
Run: operating points in power-down at ff_hot.

## 2026-12-25 Trim reference current drifting with temperature (D5)
What: a quarter-unit sink (W = 0.86 to 1 um) for the supply-independent
trim reference rose 22 to 24% from -40 to 105 C.
Cause: the narrow-width effect of the short device.
Fix: four unit-wide devices in series (-3.7% over the range); the
resistor's own +7.5% leaves the step +6.5% from -40 to 105 C, and the
project's row offset_cal_drift holds (3 sigma -0.53/+0.40 mV, 20 seeds, tt).
Run: signoff sim signoff/tempo_hold.toml offset_drift --corner tt.

## 2026-12-25 Offset runs at ff_cold fell back to gmin stepping
What: one offset sample took 130 s at ff_cold.
Cause: NAND gating of the trim DAC's switches with PD made the DC sweep of
the servo fall back to gmin stepping at every code.
Fix: plain inverters, no power-down gating (the gate line on ground turns
the units off); 32 s.
Run: signoff sim signoff/tempo_hold.toml offset --corner ff_cold.

## 2026-12-25 False trim error after wake with the trapezoidal rule
What: after a wake the long units' current stayed 0.5 to 5% off for
microseconds in the wake_sleep bench.
Cause: a charge error of the trapezoidal integration on the units' long
channels at reltol 1e-4; with gear the current returns exactly.
Fix: the wake_sleep bench integrates with gear.
Run: signoff sim signoff/tempo_hold.toml wake_sleep --corner ss_hot.

## 2026-12-25 Gate line not on ground at release
What: the wake_sleep bench's own check failed at ss_hot: the gate line was
still at 3.2 mV when PD was released.
Cause: a weak tie to ground.
Fix: the tie W = 1 um, L = 0.5 um.
Run: signoff sim signoff/tempo_hold.toml wake_sleep --corner ss_hot.

## 2026-12-25 Drawn core: MIM and implant spacing, tap contacts
What: Magic's full rules refused MIMs 1.3 um from the next one's plate
(capm.11, 1.34 um), implants 0.35 um apart (nsdm.1/psdm.1, 0.38 um) and tap
contacts 0.065 um from the tap's ends (licon.7, 0.12 um); after the main
switch was widened, a riser's via pad landed 0.04 um from a strip's via pad
(m2.2).
Fix: 0.2 um plate margin and 1.8 to 2.0 um between MIMs, 0.7 um between
devices, the tap strip redrawn, risers 0.5 um from the strips' vias.
Run: signoff run signoff/tempo_sampler.toml (drc).

## 2026-12-25 Boost lost to the drawn core's routing
What: extracted on-resistance at ss_cold 169 ohm against 130 on the
schematic with the first row order.
Cause: ~30 um routes on G and CBT, ~14 fF more on the boosted nodes.
Fix: the CBT well, XMG1, XMIN and XMS side by side, G in XMTOP's middle
strip; 147 ohm. The main switch then went to 16 um and CB to 13 x 13 um for
the on-resistance at ss_hot: 127.7 ohm there (was 223.7), extracted.
Run: signoff run signoff/tempo_sampler.toml.

## 2026-12-25 SFDR at ss_cold 71.3 dB on the extracted core with the 16 um switch
What: sfdr at ss_cold fell from 83.2 dB (10 um switch) to 71.3 dB on the
extracted core; the schematic keeps 81.3 dB.
Cause: at ss_cold S1BD (high a diode under VDD) rises ~50 ns after S1B,
so the gate and CB's top plate discharge through XMG1 and XMGD alone while
XMTOP is still on; the main switch opens ~151 ns into the period, after the
flip, and ~20 ns of settling remain before the read.
Fix: none at first; the row (62 dB) held with 9 dB to spare. The cause
was later found at the track start instead (the note "Bootstrap turn-on
stalled at ss_cold" below).
Run: signoff sim signoff/tempo_hold.toml sfdr --corner ss_cold.

## 2026-12-25 Combinational loop through the power-down store
What: Yosys's `check -assert` reported a loop in tempo_cal: PD & CAL_EN
drove the hold register's asynchronous set, whose output cleared the search
that makes CAL_EN.
Cause: a gate's output used as an asynchronous control.
Fix: edge stores for CAL_START (req_n) and PD (intr_n), each with one clear
from a register; the search's clear (run_n) is set and released only at CLK
falls; a one-period acknowledge (ack_n) clears req_n. `make -C rtl cells`
runs the loop check.
Run: make -C rtl cells.

## 2026-12-25 A flip-flop with both set and reset
What: read_slang refused a register with two asynchronous loads.
Fix: each edge store has a single clear.
Run: make -C rtl cells.

## 2026-12-25 Outputs launched on the clock's fall failed timing
What: the flow showed -125 ns of setup slack on outputs that change at a CLK
fall, timed against the rise's output delay.
Fix: the output constraints split by launching edge; CAL_FIRST must fall
within 2 ns of a rise (the PH1 rise 2 ns later must not reset the
integrating outputs), the others within 10 ns.
Run: make flow; signoff sim signoff/tempo_hold.toml flow.

## 2026-12-25 The flow's adder cells slowed CAL_FIRST
What: CAL_FIRST came 2.77 ns after the rise at the slow corner, against 2 ns.
Cause: ORFS mapped the pair counter's decrement to adder cells.
Fix: ADDER_MAP_FILE left empty in flow/config.mk.
Run: signoff sim signoff/tempo_hold.toml flow.

## 2026-12-25 Slow corner of the flow
What: -0.034 ns of setup slack at ss, -40 C, 1.60 V while the flow repaired
at ss, 100 C.
Cause: at 1.60 V the cold corner is the slower one.
Fix: the flow's slow corner is ss, -40 C.
Run: signoff sim signoff/tempo_hold.toml flow.

## 2026-12-25 CAL_DONE left floating in the kit-cell view
What: the pd bench stopped with "no such vector v(cal_done)".
Cause: rtl/tempo_cal_views.py dropped the routed netlist's
`assign CAL_DONE = ...`.
Fix: a port assigned from a net takes that net's name; every output must be
driven, or the view is refused.
Run: signoff sim signoff/tempo_hold.toml pd --corner ff_hot.

## 2026-12-25 Offset benches timed to a search that started early
What: "decision 7 not measured" at 3.56 us in the offset benches.
Cause: the old logic started its first search one period early at
power-up; the new one acknowledges CAL_START at a CLK fall and releases the
search at the next, one period later.
Fix: the offset benches run to 3.81 us; wake_sleep's sequence moved one
period later.
Run: signoff sim signoff/tempo_hold.toml offset --samples 0.

## 2026-12-25 A CAL_START lost at power-up
What: the kit-cell view started in a state that dropped the CAL_START at
0.3 us (CAL_DONE at 3.249 us, before a search could end).
Cause: a stale acknowledge from power-up cleared the new request.
Fix: the acknowledge takes only a pending request, for one period; CAL_DONE
then at 3.999 us.
Run: signoff sim signoff/tempo_hold.toml pd --corner ff_hot.

## 2026-12-25 Unknown outputs from the kit's cell models at power-up
What: the reset test on the routed netlist counted x outputs forever.
Cause: the kit's Verilog models start every flip-flop at x, from which the
edge stores' handshake cannot resolve; silicon powers up at 0 or 1.
Fix: the reset test loads a random 0/1 state into each flip-flop through its
own pins, from three fixed seeds, before CAL_START; a test checks that the
count is not zero without that load.
Run: python3 rtl/logic_bench.py.

## 2026-12-25 Folding current below the tail current (D8)
What: the folding sources gave 146 uA a side against a ~155 uA tail (ratio
1.02 to 1.15 over the corners); a flip step steered the pair fully and the
starved side's folding node fell 250 to 330 mV, with per-side slews of
34/61 V/us at ss_hot.
Cause: the folding sources were sized for the quiescent point only.
Fix: 18 folding fingers (W = 148.8 um) and 10 sink units, the cascodes
widened at the same current density, so the ratio is 1.24 to 1.46 over the
corners; the dip is 113 to 188 mV. Clamps were not taken: they would leave
the starved side's cascode without current and the slew asymmetric. Cost:
OTA current 310 to 368 uA at tt, active power 0.70 to 0.80 mW.
Run: a flip step of the hold loop of the blocks (not kept); the model
bench prints the slews (slew_pos_v_us, slew_neg_v_us).

## 2026-12-25 S1BD emptied at once at the track start
What: with an NMOS that emptied S1BD's delay capacitor at the track start,
sfdr at ss_cold fell to 53.8 dB and the gain error to -0.46% on the
extracted core.
Cause: the boost capacitor's bottom plate, released before X had fallen,
floated up ~0.4 V as X discharged into it through XMX1, and the gate was
not up 50 ns later.
Fix: S1BD now falls as S1N rises (XNS, gated by S1N like XMX1), ~2 ns
after S1B at tt and ~8 ns at ss_cold; its rise keeps the RC delay.
Run: signoff sim signoff/tempo_hold.toml sfdr --corner ss_cold.

## 2026-12-25 Bootstrap turn-on stalled at ss_cold on the extracted core
What: at ss_cold the main switch took 30 to 46 ns to turn on at each track
start on the extracted core, and opened after the flip; sfdr 72.9 dB there
against 80.1 dB on the schematic.
Cause: the bottom plate, released ~5 ns after the track start, floated up
under X's discharge, and the gate rose slowly.
Fix: S1BD falls as S1N rises (D9); the switch turns on ~10 ns after the
track start; sfdr at ss_cold 83.9 dB extracted.
Run: signoff sim signoff/tempo_hold.toml sfdr --corner ss_cold.

## 2026-12-25 Model fitted to DC steps
What: fitted to full-scale DC steps with ramps through the hold edge, the
model agreed at tt (0.05 dB) but missed ss_hot by 3.5 dB.
Cause: full-scale steps leave an overload tail (~3.6 uV) that the tone
never sees, and at ss_cold the ramps pushed the outputs +-140 mV off VCMO
in track, so the flips no longer started from VCMO.
Fix: the hold chain runs the 1.9375 MHz tone itself at 16 phases; the fit
takes only the part odd in the tone (phase against phase + pi).
Run: signoff sim signoff/tempo_hold.toml model --corner ss_hot.

## 2026-12-25 Model tail proportional to the slewing time
What: with a settling tail proportional to the slewing time and to the
track deviation, the model gave 110.6 dB at tt against 102.0 dB from the
transistors (gap 8.6 dB).
Cause: the tail's shape over the level was not captured.
Fix: the tail read at 55 ns as odd terms in the level and the track
deviation (S1, S3, S5, D1, D3), decaying with its own time constant; gap
0.26 dB at tt.
Run: signoff sim signoff/tempo_hold.toml model --corner tt.

## 2026-12-25 Histories taken out of the circuit files
- Trim DAC's gate-line buffer: without XBS, the off output side leaked
  ~40 nA at ff_hot into G's tie.
- ITRIM replica: with plain pfet mirrors the drains fell to 0.5 V and the
  replica left saturation at ss_cold.
- Flip NMOS at 4 um: 2.8 kohm at ss_cold, which cost the hold loop ~16 deg;
  12 um now.
- PMOS cascodes at L = 0.75 um: the folding pole sat at ~1.7 x the hold
  loop's unity gain (50 deg at ss_cold); L = 0.5 um now.
- Without ~40 fF on X, the clock edges lifted X ~0.15 V above VDD at ff_hot.
Run: signoff sim signoff/tempo_hold.toml loop and settle at the corners
named, when each was met.

## 2026-12-26 Startup row passed the slow wakes its text rejected (E2)
What: the startup row's text said bias <= 300 ns and OTA CM <= 500 ns
after PD release, but its bench failed a line only past 2.9 us; at ss_cold
VPC settles in 0.54 us, VCMI 0.71, VCMO 0.85 and the output CM 0.92 us.
Cause: the bench's bound was the end of its own window, not the row's.
Fix: the bench bounds every line by 1 us after the release (the wake row's
time) and prints which line misses; the row's text states what it checks;
the 300 ns budget stays unmet on the pending list. A run with each group of
lines held from the release (make wakelines) shows why the wake row holds:
from the second sample on, holding VCMI, VCMO and VCMR moves the held
sample by 15 uV or less.
Run: signoff sim signoff/tempo_hold.toml startup --corner ss_cold (and
ff_hot); make wakelines (doc/runs/wake_lines.txt).

## 2026-12-26 Misuse rows that could not fail (E2)
What: the R8 runs calibrated to code 32 at tt, where any wrong decision
ends within one code of the undisturbed search.
Cause: a die with no offset sits at zero trim, on the first decision's
boundary.
Fix: the misuse bench carries wake_sleep's declared offset (0.9 x IBIAS out
of FOLDN) and refuses a reference code within 8 of zero trim; codes 7, 9
and 5 at tt, ss_cold and ss_hot; rows r8_* at these three corners.
Run: signoff sim signoff/tempo_hold.toml misuse --corner tt (ss_cold, ss_hot).

## 2026-12-26 Oxide window opened 0.75 us after CAL_DONE (E3)
What: settle's oxide figure was taken from 4.75 us; from the CAL_START
edge on, the margin is 24.1 mV at ff_hot (was 24.9) and 65.1 mV at ss_hot
(was 150.2).
Cause: the window left out the calibration and the first tracks after it.
Fix: the window opens at the CAL_START edge; the wake bench's figure, over
its power-downs and wakes, is a row of its own (oxide_wake).
Run: signoff sim signoff/tempo_hold.toml settle --corner ff_hot (ss_hot).

## 2026-12-26 Benches read CAL_DONE's power-up edge (E6)
What: settle printed cal_done_us = 0.00015 and sfdr's guard could not
fail; pd and power never checked the calibration.
Cause: the d_cosim view powers up with CAL_DONE high, so `when
v(cal_done)=half rise=1` found the edge at 0.15 ns.
Fix: settle, sfdr, pd and power take CAL_DONE's first rise after their
CAL_START edge and quit with a message if there is none or if it comes
after 4.75 us; with CAL_START moved to 1.3 us, settle stops with
"calibration not done before the first measured period" and pd with "no
CAL_DONE rise after the CAL_START edge" (PD interrupts that search).
Run: signoff sim signoff/tempo_hold.toml settle --corner tt, on a copy of
the bench with the late CAL_START (not kept).

## 2026-12-26 The kit's Liberty has no tap or fill cell (E4)
What: a sum over the routed block's cells found no tapvpwrvgnd_1 and no
fill_N in sky130_fd_sc_hd__ff_100C_1v95.lib.
Cause: these cells hold no device (their subcircuits in the kit's SPICE
are empty), so the kit gives them no timing or power view.
Fix: benches/pd_liberty.py counts them as the DEF has them and adds nothing
for them only after finding their subcircuit empty in the kit's SPICE; any
other cell that the Liberty lacks stops it.
Run: python3 benches/pd_liberty.py --log tests/cases/pd_liberty/run.log.

## 2026-12-26 make main: silent, over the committed plots, Python unchecked
What: make main printed nothing while its three benches ran, wrote its
plots over doc/plots, and on a machine without numpy, matplotlib or gdstk
stopped at the layout step with an import error.
Cause: one signoff sim for the three benches, which prints at its end;
plots.py wrote into doc/plots by default; preflight checked the tools but
not the Python packages.
Fix: preflight names the missing packages and the pip command before the
build; one signoff sim a bench with a line before each; plots into
build/plots unless PLOTS=doc.
Run: make main (tests/test_make.py).

## 2026-12-26 Wake lines read against their period average
What: the first wake_lines run gave VCMI 9 mV off its settled value from
the second sample to the fifth (1.2 us after the release) at ss_cold.
Cause: each line was compared at a hold edge with its average over a
period, and VCMI's ripple over the period differs from its value at the
hold edge.
Fix: each line is read at each hold edge against its value at the hold edge
before PD (0.9 mV at the second sample); the hold sources still take the
average.
Run: make wakelines.

## 2026-12-26 The thermal bias railed the outputs when it switched
What: at the first frame after a search at RATE = 1 the summing nodes rose
to 2.25 V (a junction above VDD) and the held value was 0.1 V off for 2 us.
Cause: the OTA's VBN (tail, sinks) was switched to its eighth at once,
while VBP, the folding sources' gate on ~3.8 pF, relaxed through its
1.25 uA diode for ~100 ns: the sources kept their full current against an
eighth of sink and tail, and the outputs went to VDD.
Fix: VBN is a unit diode carrying a copy of VBP's diode current (same
device, same cascode), so that the sinks and the tail follow the sources as
VBP relaxes; only VBP's sink is switched (one VBNF unit, or a stack of
eight). The summing nodes now stay within 1.08 to 1.25 V.
Run: a whole-circuit scratch deck at tt, RATE = 1 from the start (a search,
then frames), before and after.

## 2026-12-26 VBPF 40 mV above VBP on the same current density
What: the unscaled PMOS line VBPF, built as VBP's diode at a quarter of its
width and current, sat 40 mV above VBP; VNC fell by 90 mV and the hold
loop's gain by 2.2 dB at 4 MS/s.
Cause: the kit's pfet_01v8 is binned by width; W = 2.2 um and W = 8.8 um
fall in different bins with different thresholds.
Fix: VBPF's diode is XMDP's own size (1.3/1.5 um) carrying I_D from a stack
of four VBNF units, so that XMDP puts back I_D itself; XMB5 widened to
9.1 um for VNC's 2.2 uA. VNC is back within 10 mV at tt, ss_cold and ff_hot,
and the loop bench's RATE = 0 figures within 0.5 dB and 1 deg of before.
Run: an operating-point deck of bias, OTA and trim DAC at tt, ss_cold and
ff_hot against the same deck on the circuits of commit 4f4a22d.

## 2026-12-26 VALID's delay spread 23 to 59 ns
What: VALID's rise, an RC delay on res_high_po and MIM, came 32.8 ns after
its enable at tt, 56.8 and 59.3 ns at the slow corners and 23.5 ns at
ff_cold: at the slow corners past the 55 ns read.
Cause: the resistor's and capacitor's corners, and the threshold inverter's
with the supply, all add.
Fix: a copy of the bias's I_D (VBPF, 2.25 uA, a fixed share of IBIAS)
charges ~100 fF of MIM to the threshold inverter: 31.7 to 47.1 ns.
Run: the delay cell alone with tempo_bias, at the five corners.

## 2026-12-26 A frame counted from a flip without a track after a release
What: at RATE = 1 the first frame after a wake held 0.02 V for 0.39 V.
Cause: released while PH1 was high, the clock gates let that period's PH2
through (its enable is latched while PH2 is low) but not its PH1: the
plates flipped with no track. A stand-in logic, used before the grown logic
was ready, counted that PH2 as the frame's first, and the frame's real
track came 2 us later.
Fix: the logic starts a frame at the first CLK rise after a release, so
that the frame's period 0 always begins with a track (rtl/tempo_cal.sv). A
latch in tempo_clocks that held the first flip and the logic's clock until
the first track was tried and dropped: with the logic's rule it made the
frame start one period late.
Run: a whole-circuit scratch deck at tt, PD released at 7.8 us in PH1.

## 2026-12-26 The trim step 30% larger at the thermal bias (M1), three attempts
What: with the found code, the mean trim step at the thermal bias over that
at 4 MS/s was 1.30 and 1.29 (two seeds at tt); the plan asks for 5%.
Cause: the units' current at the thermal bias rose 19.5% against ITRIM:
(a) the gate-line buffer's offset, from its two sides' unequal drain
voltages, grew from 6 to 11 mV as G fell 0.24 V, and the units there are in
weak inversion; (b) the reference diode (L = 4 um) and the units (2 x 20 um)
mirror differently in weak inversion (+9% with an ideal buffer); (c) the
replica pair sat at a higher inversion level than the OTA's pair, so ITRIM
fell 5% less than gm.
Attempt 1 (the design as first scaled): 1.30.
Attempt 2: buffer at L = 2 um (offset 3 and 6 mV), reference diode at L = 8 um
(+6%), replica pair 7/2 um at the pair's inversion level (ITRIM now tracks gm
to 0.1%): 1.15 and 1.14. The buffer at L = 4 um halved its offset again but
left 45 deg of margin in its loop (row: 60).
Attempt 3: the replica pair in weaker inversion than the OTA's pair (30/2
um, 2.5 uA a side), so that ITRIM falls ~9% more than gm at the thermal bias
and offsets the mirror's rise (the reference diode at 1.2/8 um for the same
unit current): 1.04 at tt, 1.03 at ss_hot, but 1.09 at ff_cold, where the
units' and the replica's slopes in weak inversion differ most. The ratio
stays in the pending list (t_step_ratio); t_offset, the offset at the
thermal bias with the found code, is met with a wide margin.
Run: signoff sim signoff/tempo_hold.toml offset --corner tt --samples 2; an
operating-point deck of bias, OTA and trim DAC with the buffer replaced by
an ideal follower.

## 2026-12-26 A fixed declared offset is 8 times too large at the thermal bias
What: the switch bench's die, 0.9 x IBIAS sunk from FOLDN as wake_sleep's,
held 0.53 V for 0.40 V at RATE = 1, and drifted 15 mV inside a frame.
Cause: the instrument stands for an input pair's offset, whose current is
gm x Vos and so falls with the OTA's bias; a fixed 9 uA is 8 times the
trim's correction at an eighth of the current.
Fix: the declared offset of switch and wake_sleep is a 0.9-unit NMOS on the
OTA's own VBN, sinking from FOLDN, so that it follows the OTA's bias at both
rates and through a wake. (misuse keeps 0.9 x IBIAS: it runs at 4 MS/s only.)
Run: signoff sim signoff/tempo_hold.toml switch --corner tt, before and after.

## 2026-12-26 Input levels changed inside a hold fed through (thermal bench)
What: the thermal bench's droop read 2.5 mV at tt.
Cause: each DC level was set 1 us before its frame's track, in the middle
of the previous frame's hold, and fed through the open input switches.
Fix: each level is set 5 ns before its frame's track, after the previous
frame's measured window.
Run: signoff sim (scratch configuration) thermal --corner tt, before and after.
## 2026-12-26 Model fitted at one tone missed a tone it was not fitted to
What: at 15 cycles in 64 and 0.8 Vpp (benches/sfdr_0v8.sp), the model gave
112.7 dB against 108.6 dB from the transistors at tt (gap 4.2 dB), though it
agreed within 1.2 dB at its own tone.
Cause: at one tone every hold-chain sample lies on one ellipse of level and
slope, where a term in v^3 and one in v s^2 are the same function: the fit
could not part the level's terms from the slope's, and its split held only
at the fitted tone.
Fix: the hold chain runs a second tone of the same level at a sixteenth of
the frequency; each term's linear part (gain, delay) is fitted a tone, its
non-linear part once for both, with a v s^2 term in the sampled value. Gap
0.39 dB at tt, 0.75 dB at ss_hot and 1.49 dB at ss_cold.
Run: signoff sim signoff/tempo_hold.toml sfdr_0v8 --corner tt, and model
--corner tt.

## 2026-12-26 Model left out the lag's level dependence that it had fitted
What: with the two tones, the model gave 89.5 dB at ss_cold against 83.9 dB
from the transistors, though its fits held the hold chain's harmonics within
7.5 uV of 44.6 uV.
Cause: the fit's tracking lag t0 + t2 v^2 (t2 = -0.070 ns/V^2 at ss_cold, a
third harmonic of ~27 uV) was only printed; the model's tracking carried the
part that Ron(v) gives (R2 C / 4, 0.0003 ns/V^2).
Fix: the model takes the rest as TRK_V2S_NS_V2; 82.0 dB at ss_cold.
Run: signoff sim signoff/tempo_hold.toml model --corner ss_cold.

## 2026-12-26 Model sampled 2.7 ns late
What: the model's fundamental at 0.9375 MHz led the transistors' by 0.90 deg
(2.67 ns) at tt.
Cause: the fitted tracking lag less the plates' RC (1.33 ns) was applied as
a delay after the hold edge, but the held value lags its input: the plate's
current through the summing-node switch moves the summing node, so the
charge on Cs lags its plate by that switch's resistance times Cs.
Fix: the summing-node switches open at the drivers' measured delay (0.33 ns
at tt) and the charge lags its plate by SUM_LAG_NS = t0 + that delay - RC
(1.66 ns); the phase agrees within 0.001 deg.
Run: signoff sim signoff/tempo_hold.toml model --corner tt, against the
sfdr_0v8 bench's record.

## 2026-12-26 Model bench's slew taken per output side
What: at ss_cold the falling side's slew came out 3.9 V/us at the second
tone, and the model's held value was still ~66 mV from its settled value at
55 ns (the tail fit missed by 8.2 mV).
Cause: at ss_cold a side's own step carries the output CM's move (the main
switch is still on into the flip), which the differential output does not
see.
Fix: the model takes the differential output's half-step slew for both
sides (57 V/us at ss_cold); the per-side slews are printed for the slew
budget.
Run: signoff sim signoff/tempo_hold.toml model --corner ss_cold.
## 2026-12-26 Thermal-rate logic at 0.68 uA by the Liberty
What: the first routed netlist with RATE, SKIP, THR and VEN leaked 676 nA
by the kit's Liberty at ff, 100 C, 1.95 V against ~500 (21 flip-flops).
Cause: a frame counter, a blank counter and VEN's flip-flops on top of the
search's 14; PD, still the clock of its edge store, got a clock tree of
its own with a bufinv_16 dummy load (24 nA); clkbuf_8 trees, timing-driven
placement buffers (buf_4) and an inv_1 cloned for each PD preset.
Fix: the search's pair counter k, idle once the search ends, counts the
frame and the blank behind a CAL_DONE flip-flop; PD's edge store gave way
to a wait state that PD presets (b, vr); k needs no set (the search is held
over a CLK rise before each release); the flow uses no combinational cell
leaking more than 2.3 nA (NAND, NOR, AOI, OAI and the low-power inverter
remain), no clock tree, no dummy load, no placement buffering: 475 nA, 20
flip-flops.
Run: make -C rtl leakage.

## 2026-12-26 CAL_FIRST 1.3 ns late at ss_cold with a clkbuf_1 clock tree
What: CAL_FIRST fell 3.31 ns after the CLK rise at ss, -40 C against 2 ns.
Cause: two levels of clkbuf_1 put 1.24 ns of insertion before the flip-flops,
and the path timed was done's, through a delay cell the repair had added;
CAL_FIRST falls only when ph rises (where done rises, ph falls).
Fix: no clock tree (LCLK drives the ~20 clock pins of the 50 um core
directly), the 2 ns bound on ph's path alone: setup slack +0.275 ns at ss,
-40 C.
Run: python3 flow/bench.py after make -C rtl flow.

## 2026-12-26 A 15 nA delay cell through the leaky-cell filter
What: the routed netlist held a dlymetal6s2s_1 (15.4 nA).
Cause: flow/leaky_cells.py took cells named dl* for latches and spared them.
Fix: a cell is sequential if its Liberty entry has an ff or latch group.
Run: make -C rtl flow, the netlist's cell list.

## 2026-12-26 The frame after PD cannot always start at the first PH1
What: the rule "a frame starts afresh at the first PH1 after PD release"
cannot be met for a release while PH2 is high or in the 2 ns before PH1.
Cause: the logic sees only LCLK = !PH2G, high in PD, whose first edge after
a release is a fall either way: before the first PH1 (release in PH2 or
just before PH1) or one period before it (release in PH1 or between PH1 and
PH2, where the period has no track). The two cases differ only in time.
Fix: none in the logic; the frame (and VEN's count) starts at the first CLK
rise after release, which precedes the first PH1 for a release in PH1 and
the second PH1 for a release in PH2, so no frame starts on a period without
a track. A frame one period late, not a wrong sample. The clock block could
keep LCLK's gate shut until the first PH1 after release, which would make
the first CLK fall period 0's.
Run: the model bench's releases at four phases (rtl/logic_bench.py).

## 2026-12-26 Netlist reset test read TRIM before it settled
What: the routed netlist ended every search one code high in the reset
test; the RTL did not.
Cause: CAL_DONE is now a flip-flop's output, as fast as TRIM's, and the
bench read TRIM in the time step where CAL_DONE rose.
Fix: the benches read TRIM a settling time after CAL_DONE rises.
Run: python3 rtl/logic_bench.py.

## 2026-12-26 The trim line 2.5 mV off at the first frame after a long sleep at RATE = 1
What: wake_sleep's wake at RATE = 1 read its first frame's sample 1.6 mV
(ss_hot) and 1.1 mV (ff_hot) from its settled value; t_wake_sleep failed.
Cause: VBP, at an eighth of its current in one diode, relaxed with ~110 ns
on ~4.5 pF of gates after the release; VBN (its copy), the replica's tail
and so ITRIM and the trim's gate line G followed it, G still 2.5 mV high at
the read.
Fix: at the thermal bias VBP's diode is four diodes fed 5 uA (two VBNF units
in series), the same eighth of the density at four times the current: its
line settles in ~35 ns. With eight diodes at 10 uA the wake was as good but
the thermal rate's power rose to 0.209 mW against 0.2; with four, 0.189 mW.
Run: signoff sim signoff/tempo_hold.toml wake_sleep --corner ss_hot (error
0.22 mV), power --corner tt.
## 2026-12-26 The model's thermal static transfer ran away
What: the model's record at RATE = 1 over DC levels held values of 1e25 V.
Cause: the model takes each pin as linear between its changes; a level set
once and then constant left the step's slope (0.06 V/ns) in force, and the
plates' tracking extrapolated it over the whole frame.
Fix: the record bench moves each level from the last with a 20 ns time
constant, so that the pins stop changing with no slope left (model/tb_model.sv).
Run: python3 -m pytest tests/test_model.py -k thermal.

## 2026-12-26 One decaying tail missed the thermal hold chain by 7.7 uV
What: the thermal tail fit, (S1 v + S3 v^3) exp(-(t - 440 ns)/tau) from the
reads at 440 and 940 ns, missed the chain's odd part by 7.7 uV, its time
constant at the grid's end (10 us).
Cause: the chain's held value creeps by 1.3 to 1.5 uV from 440 to 940 ns at
both 0.25 and 0.5 V (slower than the frame), while the model's settled
value (the 4 MS/s charge with the thermal gain) sits 4 to 8 uV from the
chain's at 940 ns: one decaying term cannot carry both.
Fix: a settled part C1 v + C3 v^3 beside the decaying one, fitted on reads at
440, 690 and 940 ns (six reads, five terms): miss 0.14 uV at tt, 0.007 to
1.1 uV at the other corners (limit 25 uV). The time constant lands at the
grid's upper end at tt and ff_hot (a creep slower than the frame) and at its
lower end at ss_cold and ss_hot (settled by 690 ns), so the model holds the
decaying part at its 440 ns value before 440 ns.
Run: signoff sim signoff/tempo_hold.toml model at the five corners.

## 2026-12-26 Hold-chain trials outside signoff moved the model's SFDR by 1.7 dB
What: four settings of model/blocks/hold.sp (largest step 0.5 or 1 ns, PWL
input on a 2 ns grid or a sine of a PWL argument), run by hand on the cells
of a tt run and fitted alike, gave sfdr_db 107.3 to 107.7 dB and a slew of
40.4 to 40.8 V/us at tt against 105.83 dB and 43.4 V/us from the model
bench, and seemed to show that any saving moves the SFDR by 1.7 dB.
Cause: the trials ran ngspice without signoff's .spiceinit (ngbehavior=hsa,
ng_nomodcheck, numdgt=10), which the model bench's decks run under; the
hold chain's largest spur is 2.3 to 2.7 uV (5 ppm of the swing), which the
simulator's settings move by ~0.4 uV.
Fix: the settings judged by the model bench itself under signoff, at tt and
ss_cold (the largest spur). The chain's tone is a sine of a PWL argument (a
2 ns grid from 20 ns before to 60 ns after each hold edge, no breakpoints
elsewhere), at most 1 ns a step, reltol 2e-4: 114 to 118 s for the chain
against 184 to 218 s. At tt sfdr_db 105.83 to 105.98 dB, sfdr64_db 105.81 to
105.96, sfdr_0v8_db 110.25 to 110.23, sndr_db 64.156 to 64.157, the chain's
spur 2.72 to 2.67 uV, slew_diff_v_us 43.40 to 43.16; at ss_cold sfdr_db
79.72 to 79.97, sfdr_0v8_db 87.50 to 87.68, the spur 62.7 to 61.3 uV.
Run: signoff sim signoff/tempo_hold.toml model --corner tt and ss_cold,
before and after (and model/blocks/hold.sp by hand under the same
.spiceinit).

## 2026-12-26 One warm-up period moved ss_cold's model SFDR by 2.4 dB
What: with one period at 0 V before the 4 MS/s hold chain's first phase
instead of two, sfdr_db at ss_cold fell from 79.98 to 77.63 dB (the chain's
spur 61 to 76 uV, the track fit's miss at the 5th and 7th 10.7 to 25.6 uV),
while at tt it moved by 0.001 dB; a run at reltol 2e-4 alongside was at
first blamed.
Cause: at ss_cold the bias and CM loops are still settling from the
operating point one period in, and the first phases carry it; the tt check
alone could not show it.
Fix: two warm-up periods again (model/run_model.py, WARMUP); with them
reltol 2e-4 gives 79.97 dB at ss_cold.
Run: signoff sim signoff/tempo_hold.toml model --corner ss_cold with one
and two warm-up periods, each at reltol 1e-4 and 2e-4.

## 2026-12-26 The thermal chain at 20 ns steps moved ss_hot's model t_inl by 40%
What: the thermal hold chain at 20 ns steps after one warm-up period (8 s
less a corner) moved its reads at tt by 0.4 uV or less, but gave the model's
t_inl_mv 0.030 mV at ss_hot against 0.050 mV at 5 ns and two periods.
Cause: at ss_hot the thermal hold is still settling at 440 ns (the chain's
held value moves 163 uV from 440 to 940 ns), and the coarse steps change
that settling; tt's reads hardly move.
Fix: the thermal chain at the thermal bench's own 5 ns and two warm-up
periods (model/run_model.py, HOLD_T_TMAX, WARMUP_T).
Run: signoff sim signoff/tempo_hold.toml model --corner ss_hot with both.

## 2026-12-26 Held error 0.54 mV at ss_cold where the input moves just after the hold edge
What: on the whole circuit with the extracted sampler, samples whose input
stepped full scale 3 to 9 ns after their hold edge were 0.34 to 0.535 mV
from their settled value 55 ns after it at ss_cold, and up to 1.18 mV at
VALID's rise; with the input still through track and hold, 0.036 mV.
Cause: at 1.62 V and -40 C the gate discharged through XMG1 (gate on VDD)
and XMG2 into the XMGD diode, with XMG1's gate-source only VDD less the
diode and XMG2's drop; while X was still low XMTOP kept the boost capacitor
on the gate, and MIN held its bottom plate on the input. The main switches
opened ~30 ns after the hold edge, ~26 ns after the flip switches closed,
and a step in that window drove the flipped plate through 200 ohm and the
switch. The benches had moved the input only where the switches were long
open.
Fix: XMG1 a low-threshold device of 12 um, XMG2 8 um, XMGD 32 um (its drop
~0.7 V at the discharge's peak current), XCG 6 x 6 um (at the hold start
S1N's fall pulls GM down), XMXP 4 um, and in tempo_clocks S1P's pull-down
XN2 12 um with XCP 2 x 2 um, so that X rises and XMTOP lets go of the gate
within ~1.5 ns. The switches open 0.50 ns before the flip switches close at
ss_cold and 1.43 to 1.81 ns before elsewhere (row switch_open_before_flip);
held_error_hold_step 0.010 mV worst (ss_cold), valid_held_error 0.008 mV,
held_error 0.010 mV; sfdr at ss_cold 92.2 dB (84.7 before); the switch's
on-resistance at ss_hot 140.4 ohm (127.7 before) against 150, its spread
22.1 ohm (15.9) against 30.
Run: signoff sim signoff/tempo_hold.toml settle --corner C at the five
corners, sfdr at tt and ss_cold; signoff run signoff/tempo_sampler.toml.

## 2026-12-26 A low-threshold discharge diode put the gate's low level under ground at 105 C
What: with XMGD a low-threshold device (8 to 16 um) and XMG2 8 to 16 um,
the oxide margin was -200 mV (XMLG) at ff_hot and -100 mV at ss_hot in the
settle bench, on the extracted netlist with those devices scaled, while the
switches opened 2.5 ns after the hold edge at ss_cold.
Cause: the low-threshold diode sets the gate's low level ~0.1 V lower after
a long hold at 105 C, and XMG2's wider gate kicks GS and GM down at the
track start, past ground.
Fix: XMGD standard-threshold and wide (32 um) for its drop at the discharge
current; XCG 6 x 6 um on GM. After a 40 us power-down at ss_hot the least
margin is 33 mV (XMXP; 28 mV with the old sizes).
Run: the settle deck on the extracted netlist with the devices scaled, and
a short deck of tempo_clocks, the sampler and tempo_flip with ideal outputs
and a 2 us or 40 us power-down (neither kept).

## 2026-12-26 The first drawn cut of the faster discharge opened after the flip at ss_cold
What: sized on the extracted netlist with the devices scaled (1.1 ns before
the flip at ss_cold), the redrawn sampler opened 2.4 ns after it, and the
switch's on-resistance at ss_hot rose from 127.7 to 148.1 ohm.
Cause: the new routes on G, GM and GS; and at each track start XMG1 (low
threshold) charges GM from the boosted gate up to VDD less its threshold,
so GM's new capacitance took charge from the boost.
Fix: XMG1's source on its outer strips (G on its inner ones), XCG 6 x 6 um,
whose kick at the track start precharges GM; XMXP 4 um and S1P's faster
pull-down (note above). 0.5 ns before the flip at ss_cold, 140.4 ohm at
ss_hot. A wider S1P diode (18 um) gained 0.3 ns more but left XMXP 6 mV of
margin after a long power-down at ss_hot, and was left out.
Run: signoff run signoff/tempo_sampler.toml; the short deck (not kept).

## 2026-12-26 Model bench's track and tail fits missed once the hold chain's spur fell
What: with the switches open before the flip, the model bench stopped at
ss_cold: the track fit's miss moved the 5th harmonic by 11.4 uV at the held
output, against half of the hold chain's largest spur (16.4 uV; 31.4 uV
before the change); with that mended, the tail fit's miss moved the 3rd by
4.64 uV against a quarter of it.
Cause: the tracking lag's level dependence was fitted to v^2 alone, and the
slow tail had no term in the track's deviation beyond dev v^2; the track
fit's misses at the 5th and 7th (10.8 and 8.8 uV before the change) had
stood under the larger spur's limits.
Fix: the lag's level dependence to v^6 (TRK_V4S_NS_V4, TRK_V6S_NS_V6) and a
tail term in dev^3 (TAIL_DEV3), in the fit and in the model. At ss_cold the
track fit misses by 0.95 uV, the tail by 2.72 uV and the deviation, as the
tail carries it, by 3.57 uV against 4.09; the model's SFDR is 90.7 dB there
against the transistors' 92.2 dB, and 104.1 against 104.2 dB at tt.
Run: signoff sim signoff/tempo_hold.toml model --corner C at the five
corners, before and after; the fit run again offline on the first run's
folder.
