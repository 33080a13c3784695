# tempo-hold: review table

The findings of the design review of the plan (R1 to R12) and the cases of
the second review of the plan (issue 4), each with the test or run that
shows it and its latest result. "Run" names the command that made the
figure; `signoff run` is `signoff run signoff/tempo_hold.toml`, and
`signoff sim BENCH CORNER` is `signoff sim signoff/tempo_hold.toml BENCH
--corner CORNER`. Figures are schematic (nothing is drawn yet); "signoff
run (commit 42ec3d4)" is the whole run of 2026-12-25 at that commit.

## Design review of the plan

| finding | test or run | latest result | run |
|---|---|---|---|
| R1 comparator read stale at the edge that reset it | offset bench prints comp_margin_ns (capture edge minus latched COMP valid, least of the six decisions, > 0) and code_err_lsb (<= 1) | comp_margin_ns 123.06 to 123.49 over 20 seeds at tt; code_err_lsb -1 to 0 | signoff run (commit 42ec3d4) |
| R2 trim-step window narrower than the gm spread | `python3 sizing/budget.py` prints step and reach at the five corners; trim_step and trim_cover rows with 20 seeds | budget.py: nominal step 0.272 (ss_hot) to 0.369 mV (ff_cold), reach >= 8.43 mV against 7.02 mV needed; benches: trim_step 0.345 mV worst of 20 seeds at tt; trim_cover -0.483 (3 sigma about the mean) | signoff run (commit 42ec3d4); `python3 sizing/budget.py` |
| R3 one-sided residual; 100000 not zero trim | half-step cell in tempo_trimdac; `make r3` (offset_r3: a DC source in series with one input, 0 to 0.7 mV in 0.05 mV increments, one search each in one transient, each on its own CAL_START; residual over the local step to the neighbour code across zero; tt, two seeds; recorded in doc/runs/r3.txt) | largest residual 0.498 of the local step (two seeds; 0.493 and 0.503 of the mean step of the codes found); codes follow the injected offset one step each ~0.3 mV | `make r3` |
| R4 offset measured in unity feedback at the wrong CM | offset bench uses the nulling servo at VCMI; `make r4` compares both methods at ss_cold (doc/runs/r4.txt) | servo and unity feedback differ by -0.009 and +0.005 mV (two seeds, ss_cold) while their CM differs (1.10 against 0.81 to 0.83 V) | `make r4` |
| R5 summing nodes in hold are not at VCMI | settle prints sum_cm_v at every corner | sum_cm_v 1.201 V tt (VCMI 1.24 V), 0.984 ss_hot to 1.431 ff_cold | signoff run |
| R6 wake: fourth sample too late; one release phase | wake bench releases at four phases (one 2 ns after a hold edge) and prints the worst wake_us; clock gates reopen only while their phase is low (tempo_clocks) | wake_us 0.436 us worst (ss_cold, release phase 0), 0.366 elsewhere; all four phases measured at every corner | signoff run |
| R7 CM sense memory after power-down | outputs and CM sense node tied to VCMO in PD and each PH1 (tempo_ota); wake prints the output CM at the first three samples | output CM at the first three samples after wake within -81 to +67 mV of VCMO (first sample), -28 to -10 mV by the third | signoff run |
| R8 PD mid-search; CAL_START during PD | RTL: tests/test_rtl.py (Icarus bench tests/cases/tb_tempo_cal.sv: PD at six points of a search, CAL_START inside PD, trim kept, restart) | tests/test_rtl.py passes (PD at six points, CAL_START in PD, trim kept, restart); the whole-circuit misuse runs are not built (signoff/pending: review_r8_misuse) | `make pytest` |
| R9 gain budget with resistive CM sensing | loop bench prints gain_mid_db and gain_edge_db at every corner | gain_mid_db 64.5 to 67.1, gain_edge_db 61.9 (ss_hot) to 66.5; the drop over the swing 25.9% at ss_hot against the plan's 20% (signoff/pending: budget_ota_gain_drop) | signoff run |
| R10 settling budget assumed one pole | loop bench prints tau_ns; held_error at every corner | tau_ns 1.33 (ff_cold) to 2.00 (ss_hot); held_error 0.104 mV worst (ss_cold) | signoff run |
| R11 SFDR allocations summed to -62.3 dBc | sfdr bench at every corner | sfdr 64.6 dB worst (ss_cold), 96.0 dB at tt | signoff run |
| R12 power-down budget left out drivers | pd bench prints ipd_logic_ua, ipd_clocks_ua, ipd_analog_ua | at ff_hot: ipd_analog_ua 0.317, ipd_logic_ua 0.016, ipd_clocks_ua 0.080, ipd_ua 0.413 (the analog share over the plan's 0.25 uA: signoff/pending, budget_pd_analog) | signoff run |

## Second review of the plan (issue 4)

| case | held for the plan? | what was done | latest result | run |
|---|---|---|---|---|
| 1 trim found cold no longer cancels the offset hot | yes: the trim was a current from the fixed IBIAS, its input-referred value I/gm moved with temperature (calibrated at -40 C, measured at 105 C: 3 sigma 1.09 mV at tt over 20 seeds) | fixed: ITRIM follows the input pair's gm (tempo_bias: a replica pair at the pair's current density, driven by a ratio of the bias ladder); the bench offset_drift calibrates at -40 C and measures at 105 C, and the project's row offset_cal_drift judges it (3 sigma about the mean, at most 1 mV) | offset at 105 C with the code found at -40 C: -0.23 to 0.17 mV over 20 seeds at tt, 3 sigma about the mean 0.348 mV (before: -0.60 to 0.86 mV, 3 sigma 1.09 mV); -0.16 to 0.31 mV at ss_cold | signoff run (commit 42ec3d4); `signoff sim ... offset_drift --corner ss_cold --samples 20` |
| 2 oxide at the first track after power-down | yes: in power-down (and in calibration) the Cs input plates floated, and the first track put more than VDD across the main switch (seen also after calibration: -409 mV at tt) | fixed: in power-down each plate is tied to its own output (near VDD there), in calibration to VCMO, so the first track never finds a plate far below its input; the wake bench measures the oxide margin through four power-downs and wakes | wake bench, four power-downs and wakes: vox_margin_mv 45.1 mV worst (ff_hot); settle 64.4 mV worst (ff_hot) | signoff run (commit 42ec3d4) |
| 3 CAL_START held high kept the search in reset | yes, for a level reset | fixed: the search starts on CAL_START's rising edge (an edge store clocked by CAL_START, acknowledged on the logic clock); the cal bench also holds CAL_START high for 8 us | cal bench: CAL_START held high for 8 us, CAL_DONE 3.698 us after its rising edge at every corner (one-period pulse: 3.448 us) | signoff run (commit 42ec3d4) |

## Departures from the plan, with their reasons

- The logic clock rises at each PH2 fall (tempo_clocks' LCLK = !PH2 gated),
  2 ns before the PH1 rise that the plan names: the trial bit and CAL_FIRST
  then settle before PH1 rises, so no runt output reset starts a second
  period. The capture is 126 ns after the strobe instead of 128 ns, and the
  strobe comes 2 ns after the PH1 fall (with PH2's rise).
- The oxide row (settle.vox_margin_mv) counts the bootstrap devices that
  touch the nodes rising above VDD (the gate G and the boost capacitor's top
  plate CBT: MS, MIN, MX2, MCHG, MTOP, MG1). The rail-bound devices, whose
  nodes lie between the rails, see the supply itself when their gate is at
  one rail and a terminal at the other, and a few tens of mV more at the
  clock edges; that figure is reported as vox_rail_margin_mv, and stays
  below zero (listed in signoff/pending as a project row).
- The Cs input plates are precharged (case 2 above).
- The trim current follows the input pair's gm (case 1 above): ITRIM comes
  from a replica pair in tempo_bias instead of a fixed IBIAS mirror.
- The rows with mismatch samples (offset_cal, trim_step, trim_cover,
  offset_cal_drift) are run by `signoff run` with 20 seeds at the typical
  corner only (the tool runs samples at its typical corner), not at all
  five; 20 seeds at ss_cold were run by `signoff sim` (offset_drift, this
  issue) and recorded in doc/failures.md.
