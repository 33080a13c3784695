tempo-hold: design review table
===============================

Each finding of the design reviews, with its severity, the fix (or the
reason for none), the test or run that covers it and its latest result.
"Whole run" is ``signoff run signoff/tempo_hold.toml`` at the commit that
the README's results name; ``sim BENCH C`` is ``signoff sim
signoff/tempo_hold.toml BENCH --corner C``. Figures are from the extracted
core where the run simulates the drawn sampler (every whole-circuit bench),
and from the schematic otherwise.

Design review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 22 8 30 20 20

   * - Failing case
     - Severity
     - Fix
     - Test or run
     - Latest result
   * - R1 Comparator read stale at the edge that reset it
     - high
     - Two periods a decision; strobe at the PH1 fall that ends 250 ns of integration, the latch holds, capture 128 ns later
     - offset bench: comp_margin_ns (> 0) and code_err_lsb (within 1), 20 seeds at every corner
     - comp_margin_ns 121.4 to 123.7 ns and code_err_lsb -1 to +1 over 20 seeds at each of the five corners (whole run); the logic bench's 17 offsets land within one step on the model
   * - R2 Trim-step window narrower than the spread of gm
     - high
     - Raw offset sigma <= 1.8 mV (large pair, folding devices at low gm/ID); step <= 0.42 mV nominal at ss_hot, >= 0.23 mV at ff_cold
     - python3 sizing/budget.py; rows trim_step and trim_cover, 20 seeds at every corner
     - budget.py: nominal step 0.277 (ff_hot) to 0.388 mV (ss_cold), reach >= 8.59 mV against 7.02 mV needed; trim_step 0.413 mV worst (ss_cold seed 6), trim_cover 3 sigma -0.45 (ff_cold) over 20 seeds at every corner (whole run); the model bench's nominal step 0.265 (ff_cold) to 0.334 mV (ss_hot)
   * - R3 One-sided residual; 100000 not zero trim
     - medium
     - Half-step cell: on the deciding side in calibration, on the side that makes 100000 zero afterwards
     - make r3 (doc/runs/r3.txt)
     - Largest residual 0.560 of the local step over two seeds at tt (seed 2, step 0.279 mV; seed 1: 0.478), 0.06 of a step (17 uV) past the half step: the comparator's input-referred error, inside its 0.09 mV share of the offset budget; the offset rows are met (make r3 at 29460d8, doc/runs/r3.txt)
   * - R4 Offset measured in unity feedback at the wrong CM
     - medium
     - Nulling servo with the input CM at VCMI and the output CM held by the CMFB
     - make r4 (doc/runs/r4.txt)
     - Servo and unity feedback differ by -0.017 and -0.006 mV (two seeds, ss_cold) while their input CM differs (1.11 to 1.12 V against 0.81 to 0.84 V) (make r4 at 29460d8, doc/runs/r4.txt)
   * - R5 Summing nodes in hold are not at VCMI
     - medium
     - VCMI = 11/16 VDD keeps the pair's margins at both supply ends; the CM difference enters the offset budget
     - settle bench: sum_cm_v at every corner
     - sum_cm_v 1.224 V at tt, 0.996 (ss_cold) to 1.458 V (ff_cold) (whole run)
   * - R6 Wake: fourth sample too late; one release phase
     - high
     - First good sample at the third hold edge at latest; clock gates reopen only while their phase is low
     - wake bench: four release phases, worst wake_us
     - wake_us 0.436 us worst (ss_cold, released 10 ns before a PH1 rise: the first sample after the release 113 mV off, the second good), 0.366 at the other corners; all four phases measured at every corner (whole run)
   * - R7 CM sense memory after power-down
     - medium
     - Outputs and CM sense node tied to VCMO in PD and each PH1
     - wake bench: wake_cm0/1/2_mv at the first three samples
     - output CM at the first sample after wake -187 mV (ff_hot) to -384 mV (ff_cold) from VCMO, -10 to -42 mV by the third (whole run); the wake row is met
   * - R8 PD in the middle of a search; CAL_START in PD
     - high
     - A search that PD interrupts restarts from its first step; CAL_START resets in PD and the search starts after wake
     - misuse bench (whole circuit, tt): rows r8_pd_restart, r8_pd_code, r8_pdstart_reset, r8_pdstart_restart, r8_pdstart_code; logic bench (row logic_bench): PD at seven points of a search and CAL_START inside PD, on the model; tests/test_rtl.py
     - misuse bench at tt: 7 strobes after each release (a whole search), codes equal to an undisturbed search's, CAL_DONE low in PD after a CAL_START there (rows r8_*, whole run); logic bench: failures 0 of 1011 checks (whole run)
   * - R9 Gain budget with resistive CM sensing
     - medium
     - R_CM 2.5 Mohm a side with its body capacitance counted; A >= 56 dB mid-swing, >= 54 dB at the swing's edge
     - loop bench: gain_mid_db, gain_edge_db, gain_drop_pct at every corner
     - gain_mid_db 62.2 (ss_hot) to 64.5, gain_edge_db 58.8 (ss_hot) to 64.2; the drop over the swing 32.5% at ss_hot against the architecture's 20% (signoff/pending: budget_ota_gain_drop) (whole run, extracted sampler)
   * - R10 Settling budget assumed one pole
     - medium
     - tau <= 5 ns at ss_hot with the real load
     - loop bench: tau_ns; row held_error at every corner
     - tau_ns 1.30 (ff_cold) to 1.92 (ss_hot); held_error 0.010 mV worst (ss_cold) (whole run)
   * - R11 SFDR allocations summed in phase to -62.3 dBc
     - medium
     - Tracking and injection <= -80 dBc, gain and settling <= -78 dBc
     - sfdr bench at every corner; the model's 1024-point record (row sfdr_model)
     - sfdr 88.4 dB worst (ss_hot), 104.2 dB at tt, on the extracted core; the model 88.7 dB worst (ss_hot), 104.1 dB at tt (whole run)
   * - R12 Power-down budget left out the drivers
     - medium
     - <= 13 flip-flops and <= 25 other cells; stacked or long off devices in the drivers; the pd bench counts the logic's routed netlist
     - pd bench at ff_hot: ipd_logic_ua, ipd_clocks_ua, ipd_analog_ua; make -C rtl cells
     - at ff_hot: ipd_ua 0.442, ipd_clocks_ua 0.321 (over the architecture's 0.1 uA: signoff/pending budget_pd_clocks), ipd_analog_ua 0.096, ipd_logic_ua 0.025 with the routed netlist (whole run); 14 flip-flops and 26 other cells (signoff/pending budget_logic_cells)

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 22 8 30 20 20

   * - Failing case
     - Severity
     - Fix
     - Test or run
     - Latest result
   * - 1 A trim found at -40 C overtrims at 105 C
     - high
     - ITRIM from a replica pair at the input pair's current density (the step follows gm with temperature)
     - offset_drift bench: the project's row offset_cal_drift, 20 seeds at tt
     - 3 sigma about the mean -0.36/+0.38 mV over 20 seeds at tt (whole run; the step drifts +6.5% from -40 to 105 C with the supply-independent reference, D5)
   * - 2 Oxide at the first track after a power-down
     - high
     - In power-down each Cs input plate is tied to its own output, in calibration to VCMO
     - wake bench: vox_margin_mv through four power-downs; wake_sleep bench
     - wake bench vox_margin_mv 50.8 mV worst (ff_hot) through four power-downs; wake_sleep after a sleep of any length (whole run)
   * - 3 CAL_START held high kept the search in reset
     - medium
     - The search starts on CAL_START's rising edge
     - cal bench: cal_done_held_us (CAL_START held for 8 us); logic bench (CAL_START held high, on the model); the planted logic fault (tests/faults/cal_start_level_holds_search.patch)
     - cal_done_held_us 3.698 us at every corner, as a one-period pulse (the search starts one period later since CAL_START's edge is synchronised); the logic bench counts 90 failures with the fault, 0 without (whole run)

Design review of the first cut
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 22 8 30 20 20

   * - Failing case
     - Severity
     - Fix
     - Test or run
     - Latest result
   * - D1 Hold-loop margin shown on an idealised network
     - high
     - Loop bench built of the blocks (sampler in hold, flip switches, MIM units, trim DAC, comparator, bias); flip NMOS three times wider, PMOS cascodes 93/0.5 um for the folding-node pole; CM loop shown in hold, track and calibration; bias loops' damping; start-up from a ramp and from PD release
     - loop bench at every corner (rows hold_loop_pm, cmfb_pm, cmfb_pm_track, cmfb_pm_cal); startup bench at ss_cold and ff_hot (row startup); trimbuf_loop (row trim_buffer_pm)
     - hold_loop_pm 66.9 deg worst (ss_cold), 71.0 at tt, on the extracted core; cmfb_pm >= 78.1 deg, cmfb_pm_track >= 62.5, cmfb_pm_cal >= 67.0 deg; startup 1 at ss_cold and ff_hot; trim_buffer_pm >= 95.3 deg (whole run). Before: 49.6 deg at ss_cold on the real network
   * - D2 Trim lost in a long power-down
     - high
     - The trim DAC's gate line is driven by a buffer from its reference diode and tied to ground in power-down, so a sleep of any length ends in one state; every bias node rests on a rail in power-down
     - wake_sleep bench on a die calibrated 25 to 28 codes from zero, at tt, ss_hot and ff_hot (rows wake_sleep, wake_sleep_trim_kept)
     - wake_sleep 0.553 us at tt, ss_hot and ff_hot on a die 25 to 28 codes from zero (calibrated codes 7, 5, 4), gate line within 0.48 mV of ground at each release, trim kept (whole run)
   * - D3 Oxide figure left out the rail-bound devices
     - medium
     - The figure counts every MOS device of both switches and each gate pair (gs, gd, gb); the rail-bound gates swing a diode drop short of one rail (S1N, S1P, S1BD), capacitors from the drivers' inputs cancel the edge kicks, leaky holders keep the levels through a power-down; the departure and the vox_rail_margin row are gone
     - settle and wake benches: vox_margin_mv (row oxide), each device's margin vox_DEVICE_mv, the MIMs' vox_mim_mv (reported)
     - vox_margin_mv over every gate pair: 26.3 mV worst (ff_hot, XMCBB), 66.3 to 159.2 elsewhere (settle); wake 50.8 mV worst (ff_hot) (whole run). Before: -96 mV at ss_cold. The MIMs hold the supply plus up to 71 mV (vox_mim_mv, reported; XCX, from the kick through the wider XMXP)
   * - D4 Junction areas and resistor body capacitance missing
     - medium
     - Areas on every device of tempo_clocks; edge capacitance (0.111 fF/um, the part that the kit's res_high_po model leaves out) on R_CM, the VCMR divider and the S1BD delay resistor, with MIM compensation of R_CM's taps
     - settle, loop and wake benches; failure notes give what moved
     - R_CM's edge capacitance moved the CM hold margin +4 to 8 deg and, until its taps were compensated, held error to 0.40 mV at ss_hot (doc/failures.md); tempo_clocks' junctions took the oxide kick from -115 to -96 mV at ss_cold
   * - D5 Trim step followed the supply
     - medium
     - ITRIM's reference is a current of the IBIAS family through res_high_po, not a ratio of VDD
     - offset_supply bench: calibrated at 1.98 V, measured at 1.62 V, 20 seeds at tt (row offset_cal_supply)
     - offset_cal_supply 3 sigma -0.36/+0.38 mV over 20 seeds at tt (whole run); the first cut gave -1.04/+1.06 mV on the same bench
   * - D6 Ideal sources between IP blocks in the offset benches
     - medium
     - tempo_clocks drives the strobe, the output reset and the logic clock; the nulling servo and the forced code are declared instruments
     - offset, offset_drift, offset_supply benches (benches/offset_setup.inc)
     - offset_cal 0.184 mV worst, trim_step 0.413 mV worst, trim_cover within +-0.45 over 20 seeds at each corner, through tempo_clocks (whole run)
   * - D7 No tests of the measurement code
     - medium
     - Known-answer tone and spur tests, the worst pick in both orders, missing and garbled input; spectrum.py weights the Nyquist bin right and refuses non-finite samples; results_table.py refuses an unparsed value
     - tests/test_measure.py (make pytest)
     - 24 cases pass (make pytest)
   * - D8 Folding current below the tail current
     - medium
     - Folding sources 18 fingers and sinks 10 units (the cascodes at the same current density): folding over tail 1.24 (ff_hot) to 1.46 (ss_cold); not clamps, which leave the starved side's cascode without current
     - model bench: slew_pos_v_us and slew_neg_v_us from a flip step of the hold chain of the blocks, fed to the model; loop bench (gain, margins, iq_ua); held_error at every corner
     - folding-node dip at a full-scale flip 51 (ss_cold) to 188 mV (ff_hot), was 66 to 329 mV (a flip step of the hold loop of the blocks, not kept); model bench per-side slews rising/falling 43.7/43.7 V/us at tt, 46.6/48.4 ff_cold, 43.8/45.8 ff_hot, 44.9/41.1 ss_cold and 41.3/38.6 ss_hot; held_error 0.010 mV worst; the slew budget (50 V/us a side) and the OTA current (368 uA at tt against 340) stay unmet (signoff/pending budget_ota_slew, budget_ota_current) (whole run)
   * - D9 S1BD lags S1B on both edges
     - low
     - S1BD's rise keeps its RC delay (the gate discharged before the plate is grounded); at the track start it falls as S1N rises (XNS), ~2 ns after S1B at tt and ~8 ns at ss_cold; the sampler's comment corrected
     - settle bench (oxide, held error) and sfdr bench at every corner; the charge conducted from the input to ground through XMCBB at the track start (a run of the bootstrap alone, not kept)
     - charge through XMCBB 57 to 72 fC at every corner (was 350 to 821 fC at tt, ss_hot and the ff corners), the rest X's own discharge; sfdr at ss_cold 92.2 dB (72.9 before this fix) on the extracted core; oxide 26.3 mV worst (ff_hot) (whole run)

Design review of the signed-off circuit
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 22 8 30 20 20

   * - Failing case
     - Severity
     - Fix
     - Test or run
     - Latest result
   * - E1 A CAL_START in power-down lost at power-up; CAL_DONE then on an uncalibrated code
     - high
     - PD presets the CAL_START edge store's acknowledge, so that no power-up state of it holds a request off; PD's old edge store is gone (PD presets a wait state, and a search that PD stopped is held at the first CLK fall after the wake and restarts whole); CAL_DONE a flip-flop of its own
     - logic bench (row logic_bench): tests/cases/tb_powerup.sv on the RTL and the routed netlist: every state of the 14 registers that PD and CAL_START force (2^14, the other six random) holds its forced value after PD and the pulse; for all 2^6 states of the six free registers (k, r1, rq, hf) times 4 patterns of the forced ones, PD released at 8 phases, CAL_START given in PD before any clock edge: a whole search (7 strobes, CAL_DONE on the offset's code within 4.5 us, no unknown output)
     - logic bench: 250,625 power-up checks and 0 failures on the RTL and the routed netlist (logic_bench 0, logic_reset 0, whole run); with the acknowledge's preset removed (a scratch copy, not kept) 16,203 failures, searches of 0 strobes ending on code 63 where 21 was expected. Left: with PD low and the clock already running at power-up, a stale acknowledge can still drop a CAL_START edge in the first period; the datasheet asks for CAL_START once supply and IBIAS are up
   * - E2 The startup row passed the slow wakes its text rejected; the misuse rows could not fail
     - medium
     - The startup row states what it checks: every line within 2 mV by 1 us after release (the wake row's time; was 2.9 us), naming the line that misses; the architecture's 300 ns stays in the pending list (budget_bias_wake); make wakelines (benches/wake_lines.sp) shows why the wake row holds with VCMI at 0.71 us: from the second sample on, holding the CM references at their settled values moves the held sample by 15 uV or less. The misuse runs carry wake_sleep's declared offset (0.9 x IBIAS out of FOLDN), quit if the reference code lies within 8 codes of zero trim, and run at tt, ss_cold and ss_hot
     - startup bench at ss_cold and ff_hot (row startup); misuse bench at tt, ss_cold and ss_hot (rows r8_*); make wakelines (doc/runs/wake_lines.txt)
     - startup 1 at ss_cold and ff_hot, every line within 2 mV by 0.92 us at ss_cold (whole run); a copy with a 900 ns bound fails ("a line settles 915.9 ns after the release", not kept); misuse on a die 27 codes from zero trim: 7 strobes after each release, code error 0 at tt, ss_cold and ss_hot (whole run); make wakelines at ss_cold and ff_hot (doc/runs/wake_lines.txt)
   * - E3 The oxide row left out the calibration and the first tracks after it; the wake bench's oxide judged by no row
     - medium
     - settle's oxide window runs from the CAL_START edge to the end; the wake bench's figure is the row oxide_wake; the thermal bench's window covers its search, its frames and its wakes (row t_oxide)
     - settle (row oxide), wake (row oxide_wake), thermal (row t_oxide), every corner
     - oxide 26.3 mV worst (ff_hot, XMCBB), 66.3 at ss_hot, 123.2 at ss_cold (24.9, 150.2 and 106.8 over the late window before this fix); oxide_wake 50.8 mV worst (ff_hot); t_oxide 20.5 mV worst (ff_hot, through the thermal rate's long holds) (whole run)
   * - E4 The power-down margin rested on a logic leakage that the kit's Liberty puts 15 times higher
     - medium
     - The pd bench's post script benches/pd_liberty.py sums cell_leakage_power of every cell of the routed netlist at ff, 100 C, 1.95 V (and each cell's leakiest state, reported) and prints the power-down current with the logic's share so counted; the grown logic is held to few flip-flops and low-leakage cells (flow/leaky_cells.py keeps cells above 2.3 nA out), no clock tree
     - pd bench at ff_hot (rows pd_current and pd_current_liberty); the datasheet's power-down table
     - pd_current 0.454 uA (logic 0.029 uA as transistors); pd_current_liberty 0.900 uA with the logic's 0.475 uA by the Liberty (20 flip-flops, 80 other cells, no clock buffer); 1.28 uA if every cell sat in its leakiest state at once (reported, no row) (whole run, ff_hot)
   * - E5 Model agreed with the transistors partly by construction
     - medium
     - Cs, each plate's capacitance, beta and the integration gain from model/blocks/network.sp, and the sample's and flip's timing from the clock drivers in the hold chain, at each corner (the cap corner moves Cs); the hold chain at a second tone (1 Vpp at a sixteenth of 1.9375 MHz), which parts the level's terms from the slope's; each fit's miss, as it moves a harmonic at the held output, below a quarter of the hold chain's largest spur at that spur's harmonic and half of it at the 5th and 7th; the model compared at 15 cycles in 64 and 0.8 Vpp with a transistor deck of its own (benches/sfdr_0v8.sp)
     - model bench at every corner (it fails on a fit that misses); sfdr_0v8 bench and the model's sfdr_0v8_db at tt (rows sfdr_0v8_tt and sfdr_0v8_model_tt, goal model_sfdr_gap_0v8_db <= 3 dB); planted fault tests/faults/ota_pmos_cascode_min_length.patch on sfdr_model
     - Cs 0.915 to 1.173 pF, beta 0.845 to 0.881, integration gain 174 to 276 (was 1 pF, 0.75 and a 1.5 pF load at every corner); worst miss at the spur's harmonic 7.07 uV against 11.15 (ss_cold) and 0.37 against 0.81 uV (tt), at the 5th and 7th 7.47 against 22.29 (ss_cold) and 0.87 against 1.56 uV (ff_hot) (was 100 uV); at 0.8 Vpp transistors 108.55 dB, model 108.94 dB at tt (gap 0.39 dB), 96.55/97.30 at ss_hot, 93.90/92.42 at ss_cold; at the fitted tone the model within 1.92 dB of the transistors at every corner; the fault gives 61.38 dB at ff_hot and 61.36 dB at ss_hot against 62 (signoff sim at commit e916e64)
   * - E6 Benches checked the calibration's end at the power-up edge
     - medium
     - settle, sfdr, pd, power (and the new thermal, switch and sfdr_0v8 benches) take CAL_DONE's rise after their own CAL_START edge and quit with a message if there is none or it comes after the first measured period
     - the benches' cal_done_us at every corner they run; a copy of settle and pd with CAL_START moved to 1.3 us (not kept) stopped with the message
     - cal_done_us 3.698 us at every corner in settle, sfdr, pd, power, thermal and switch (whole run)

Design review of the modes
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 22 8 30 20 20

   * - Failing case
     - Severity
     - Fix
     - Test or run
     - Latest result
   * - M1 At RATE = 1 the trim step fell to an eighth
     - high
     - Only the replica pair's tail scales with the OTA (on VBN); dV's current I_D, the current that XMDP puts back into VCMI (now a mirror of I_D itself, from VBPF), the cascode lines and the trim buffer's tail stay on the unscaled lines VBNF and VBPF; the replica pair at 30/2 um and the reference diode at 1.2/8 um, the buffer at L = 2 um, so that the units' current follows gm between the rates
     - offset bench, 20 seeds at every corner: t_offset (the found code's offset at the thermal bias), t_step_ratio (the two rates' steps), vcmi_mv and vcmi_t_mv
     - t_offset 0.78 mV worst (ss_cold) over 20 seeds at each corner, 0.64 at tt; VCMI equal at both rates to the printed digit (1246.37 mV, tt seed 1); t_step_ratio 0.86 to 1.34 over the seeds and corners, out of its 5% (signoff/pending, three attempts in doc/runs/t_step_ratio/) (whole run); offset_cal_drift 3 sigma -0.72/+0.81 mV (was -0.36/+0.38), the replica pair's weaker inversion tracking gm less well over temperature
   * - M2 The wake row could not hold at RATE = 1
     - high
     - A frame starts at the first CLK rise after a release, so that its period 0 begins with a track; the trim buffer's tail stays at full current on VBNF; VBP at the thermal bias from four diodes at 5 uA, so that the OTA's bias, the replica and the trim's gate line return in ~35 ns
     - thermal bench: four power-downs at RATE = 1, entered in mid-frame, released at four phases (row t_wake, every corner); wake_sleep's RATE = 1 wake on a die ~25 codes out after a sleep of any length (row t_wake_sleep, tt, ss_hot, ff_hot)
     - t_wake 0.771 us at every corner (all four phases within 0.19 mV at tt); t_wake_sleep 0.688 us at tt, ss_hot and ff_hot (0.08 to 0.22 mV off at the read; 1.1 to 1.6 mV with VBP's thermal diode at an eighth of the current, doc/failures.md) (whole run)
   * - M3 VALID ignored the rate and the trim's return
     - high
     - VALID = VEN & hold in tempo_clocks, its rise delayed 32 to 47 ns by a copy of I_D charging a MIM: high from before the 55 ns read at RATE = 0 and from the second period's PH2 at RATE = 1 (285 to 300 ns after the hold edge) to the hold's end; the logic holds VEN low in a search, in PD, two periods after a wake and six after a change of rate or a search's end
     - switch bench: every sample read while VALID is high through a search at RATE = 1, RATE changes both ways and a wake, die ~25 codes out (row t_valid at tt, t_switch at tt, ss_cold, ff_hot); settle (rows valid_read, valid_held_error) and thermal (row t_valid_held) at every corner; the logic bench's VALID period by period
     - t_valid 0.368 mV (tt); t_switch 2.03 us (tt), 2.04 (ss_cold), 2.03 (ff_hot); valid_read 34.8 to 49.3 ns after the hold edge; valid_held_error 0.008 mV worst (ff_hot, with the held_error_hold_step row's samples); t_valid_held 0.026 mV worst (ss_hot) (whole run); the logic bench's VALID checks, 0 failures
   * - M4 A slot just after PD release moved the code outward
     - high
     - not built yet: background recalibration (BGCAL) comes after the thermal rate
     - bg_wake on the whole circuit (tt, ss_hot) and 20 periodic bursts in the logic bench, when BGCAL is built
     - not built yet
   * - M5 The tracker wrapped at the ends of the code range
     - medium
     - not built yet: background recalibration (BGCAL)
     - the logic bench with offsets at and past both ends of the reach, when BGCAL is built
     - not built yet

Found after the reviews
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 22 8 30 20 20

   * - Failing case
     - Severity
     - Fix
     - Test or run
     - Latest result
   * - Input moving just after the hold edge
     - medium
     - Faster gate discharge and X pull-up
     - settle: held_error_hold_step, switch_open_before_flip
     - 0.010 mV worst; switches open 0.50 ns before the flip (ss_cold) (whole run)
