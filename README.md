# tempo-hold

tempo-hold is a differential track-and-hold on SKY130 (1.8 V devices) in front
of the 10-bit telemetry SAR that samples supply droop and die temperature. It
holds a 1 Vpp differential input to within 0.5 mV in 55 ns at 4 MS/s, sleeps
between telemetry bursts with its trim kept, and nulls its own amplifier
offset once at power-up with a 6-bit successive-approximation trim. The
supply is 1.62 to 1.98 V over -40 to 105 C. For the die's temperature, which
moves in milliseconds, RATE = 1 selects a thermal rate: one sample every
eight periods of the same clock (500 kS/s) at an eighth of the OTA's current,
read from 440 ns after the hold edge; VALID tells the SAR which held samples
it may take, at both rates.

The whole circuit works at the five corners of the locked limits and over
20 mismatch seeds at each, at both rates, and its core, the two bootstrapped
switches with their sampling capacitors, is drawn (`layout/tempo_sampler.py`),
checked (DRC, LVS) and extracted: every whole-circuit bench simulates the
extracted core. A real-number SystemVerilog model (`model/`), whose parameters
come from block simulations at each corner, carries the long records; the
calibration and frame logic has its own bench around the model and goes
through the kit's stock OpenROAD flow (`flow/`). `signoff run` judges each
row of the specification and the project's own rows; what is not met stands
in `signoff/pending`, which CI prints. The user's guide is the datasheet,
`doc/datasheet.md`.

## Block diagram

```
            IBIAS PD                     CAL_START RATE     CAL_DONE TRIM[5:0]
              |    |                          |     |           ^      ^
          +---v----v---+  bias, VCMI, VCMO  +-v-----v-----------+------+---+
          | tempo_bias |------------------->| tempo_cal (SV, d_cosim):     |
          | THR: OTA/8 |                    | search, trim, frame, VEN     |
          +-----^------+                    +--^-----+-----+--------+------+
                | THR                     COMP |     |     | SKIP,  | TRIM
                |                              |     |     | VEN    |
 PH1 PH1E PH2 --+-> tempo_clocks: gated phases, CAL_EN, strobe, logic clock,
                    the frame's gating (SKIP), VALID = VEN & hold, its rise
                    delayed past the read ---------------------------------> VALID
                                  |            COMP|   CAL_EN      | TRIM
INP -200R-> +---------------+  +--v-----------+  SUMP  +-----------+  +----v--------+
INN -200R-> | tempo_sampler |--| tempo_flip   |------->| tempo_ota |<-| tempo_trimdac|
            | (drawn): 2x   |  | summing-node,|<-------| folded    |  +-------------+
            | bootstrapped  |  | flip-around  |  OUTP  | cascode + |---> OUTP (1 pF)
            | switch, 2x Cs |  | and plate    |  OUTN  | R-CMFB    |---> OUTN (1 pF)
            | (MIM)         |  | switches     |        +-----+-----+
            +---------------+  +--------------+              v
                                                       +-----------+
                                                       | tempo_comp|--> COMP (cal only)
                                                       +-----------+
```

One block a file in `circuits/` (hand-written SPICE, each device's size with
its reason beside it), the top `circuits/tempo_hold.spice`, the calibration
and frame logic in `rtl/tempo_cal.sv` (synthesisable SystemVerilog, two views built by
make: a d_cosim view through Verilator and a sky130_fd_sc_hd netlist), and
the drawn core in `layout/tempo_sampler.py` (gdstk; `make layout` writes
build/gds/tempo_sampler.gds, which signoff checks and extracts).

## Results

<!-- results: written by scripts/results_table.py -->
Figures of `signoff run signoff/tempo_hold.toml in .ci/run, commit dd3752d, 2026-12-26`. Worst is over the corners the row names, and over the 20 mismatch seeds where it has them; "no corner" marks a bench that no corner bears on (the logic's and the flow's). The last column says what the row's bench simulates: a circuit with the sampler as its extracted layout (the other blocks as schematics), schematics only, the real-number model, or the logic.

| row | limit | at tt | worst | where | all met | source |
|---|---|---|---|---|---|---|
| held_error | <= 0.5 mV | 0.0031 | 0.0099 | ss_cold | yes | extracted sampler |
| sfdr | >= 62 dB | 104.2 | 88.41 | ss_hot | yes | extracted sampler |
| offset_cal | <= 1 mV | | 0.1889 | ff_hot sample 17 | yes | schematic |
| trim_step | <= 0.5 mV | | 0.3611 | ff_hot sample 17 | yes | schematic |
| trim_cover | >= -1 and <= 1  | | -0.5528 | ss_cold, 3sigma of 20 samples | yes | schematic |
| cal_time | <= 10 us | 3.698 | 3.698 | ss_cold | yes | extracted sampler |
| wake | <= 1 us | 0.366 | 0.436 | ss_cold | yes | extracted sampler |
| trim_kept | >= 1  | 1 | 1 | tt | yes | extracted sampler |
| oxide | >= 0 mV | 115.9 | 26.34 | ff_hot | yes | extracted sampler |
| pd_current | <= 1 uA | | 0.4551 | ff_hot | yes | extracted sampler |
| active_power | <= 1.6 mW | 0.8267 | 0.8267 | tt | yes | extracted sampler |
| hold_loop_pm | >= 60 deg | 70.71 | 65.84 | ss_cold | yes | extracted sampler |
| cmfb_pm | >= 45 deg | 80.32 | 80.32 | tt | yes | extracted sampler |
| sfdr_model | >= 62 dB | 104.1 | 88.67 | ss_hot | yes | model (block simulations, extracted sampler) |
| logic_bench | <= 0  | | 0 | no corner | yes | logic (RTL and routed netlist, Icarus) |
| logic_reset | <= 0  | | 0 | no corner | yes | logic (RTL and routed netlist, Icarus) |
| flow_drc | <= 0  | | 0 | no corner | yes | routed logic (OpenROAD, OpenSTA) |
| flow_setup | >= 0 ns | | 0.275 | no corner | yes | routed logic (OpenROAD, OpenSTA) |
| flow_hold | >= 0 ns | | 0.12 | no corner | yes | routed logic (OpenROAD, OpenSTA) |
| offset_cal_stretch (stretch) | <= 0.5 mV | | 0.1889 | ff_hot sample 17 | yes | schematic |
| sndr_model (stretch) | >= 58 dB | 64.16 | 62.89 | ss_hot | yes | model (block simulations, extracted sampler) |
| sfdr_tt (stretch) | >= 62  | 104.2 | 104.2 | tt | yes | extracted sampler |
| sfdr64_model_tt (stretch) | >= 62  | 104.2 | 104.2 | tt | yes | model (block simulations, extracted sampler) |
| offset_cal_drift (project's row) | >= -1 and <= 1 mV | | 0.8069 | tt, 3sigma of 20 samples | yes | schematic |
| r8_pd_restart (project's row) | >= 7 and <= 7  | 7 | 7 | tt | yes | extracted sampler |
| r8_pd_code (project's row) | >= -1 and <= 1  | 0 | 0 | tt | yes | extracted sampler |
| r8_pdstart_reset (project's row) | >= 1  | 1 | 1 | tt | yes | extracted sampler |
| r8_pdstart_restart (project's row) | >= 7 and <= 7  | 7 | 7 | tt | yes | extracted sampler |
| r8_pdstart_code (project's row) | >= -1 and <= 1  | 0 | 0 | tt | yes | extracted sampler |
| cmfb_pm_track (project's row) | >= 45 deg | 67.18 | 67.18 | tt | yes | extracted sampler |
| cmfb_pm_cal (project's row) | >= 45 deg | 72.6 | 70.24 | ss_cold | yes | extracted sampler |
| startup (project's row) | >= 1  | | 1 | ss_cold | yes | extracted sampler |
| offset_cal_supply (project's row) | >= -1 and <= 1 mV | | -0.3818 | tt, 3sigma of 20 samples | yes | schematic |
| wake_sleep (project's row) | <= 1 us | 0.436 | 0.553 | ff_hot | yes | extracted sampler |
| wake_sleep_trim_kept (project's row) | >= 1  | 1 | 1 | tt | yes | extracted sampler |
| oxide_wake (project's row) | >= 0 mV | 201.1 | 50.78 | ff_hot | yes | extracted sampler |
| pd_current_liberty (project's row) | <= 1 uA | | 0.9012 | ff_hot | yes | extracted sampler, the logic's share by the kit's Liberty |
| trim_buffer_pm (project's row) | >= 60 deg | 74.78 | 72.51 | ff_hot | yes | schematic |
| valid_read (project's row) | <= 55 ns | 38.55 | 49.33 | ss_hot | yes | extracted sampler |
| valid_held_error (project's row) | <= 0.5 mV | 0.0064 | 0.008 | ff_hot | yes | extracted sampler |
| held_error_hold_step (project's row) | <= 0.5 mV | 0.0038 | 0.01 | ss_cold | yes | extracted sampler |
| switch_open_before_flip (project's row) | >= 0 ns | 1.708 | 0.499 | ss_cold | yes | extracted sampler |
| t_held_error (project's row) | <= 0.5 mV | 0.0008 | 0.0179 | ss_hot | yes | extracted sampler |
| t_droop (project's row) | <= 0.25 mV | 0.0019 | 0.019 | ss_hot | yes | extracted sampler |
| t_inl (project's row) | <= 0.5 mV | 0.004847 | 0.07585 | ss_hot | yes | extracted sampler |
| t_oxide (project's row) | >= 0 mV | 115.9 | 20.46 | ff_hot | yes | extracted sampler |
| t_valid_held (project's row) | <= 0.5 mV | 0.0011 | 0.026 | ss_hot | yes | extracted sampler |
| t_power (project's row) | <= 0.2 mW | 0.1889 | 0.1889 | tt | yes | extracted sampler |
| t_offset (project's row) | <= 1 mV | | 0.7767 | ss_cold sample 18 | yes | schematic |
| t_step_ratio (project's row) | >= 0.95 and <= 1.05  | | 1.34 | ff_hot sample 17 | no | schematic |
| t_switch (project's row) | <= 3 us | 2.03 | 2.04 | ss_cold | yes | extracted sampler |
| t_valid (project's row) | <= 0.5 mV | 0.3684 | 0.3684 | tt | yes | extracted sampler |
| t_wake (project's row) | <= 1 us | 0.771 | 0.771 | tt | yes | extracted sampler |
| t_wake_sleep (project's row) | <= 1 us | 0.688 | 0.688 | tt | yes | extracted sampler |
| t_loop_pm (project's row) | >= 60 deg | 76.9 | 76.56 | ss_cold | yes | extracted sampler |
| t_cmfb_pm (project's row) | >= 45 deg | 87.71 | 82.08 | ss_cold | yes | extracted sampler |
| held_error_tt (project's row) | <= 0.5 mV | 0.0031 | 0.0031 | tt | yes | extracted sampler |
| t_inl_model (stretch) (project's row) | <= 0.5 mV | 0.005006 | 0.04818 | ss_hot | yes | model (block simulations, extracted sampler) |
| sfdr_model_ff_hot (project's row) | >= 62 dB | | 104.6 | ff_hot | yes | model (block simulations, extracted sampler) |
| sfdr_0v8_tt (stretch) (project's row) | >= 62 dB | 109.2 | 109.2 | tt | yes | extracted sampler |
| sfdr_0v8_model_tt (stretch) (project's row) | >= 62 dB | 109.3 | 109.3 | tt | yes | model (block simulations, extracted sampler) |
<!-- end of results -->

Each row, its corners and its samples are as `signoff run` judged them; the
mismatch rows have 20 seeds at each corner they name. The rows marked
"project's row" are the project's own (signoff/tempo_hold.toml): the offset
held over temperature and over the supply, the misuse runs of design review
R8, the CM loop outside the hold phase, the start-up, the wake after a sleep
of any length on a die far from zero trim, the trim DAC's gate-line buffer,
the power-down current with the logic counted by the kit's Liberty, VALID
at 4 MS/s, the held error where the input moves just after the hold edge
and the main switches' opening before the flip (held_error_hold_step,
switch_open_before_flip), the thermal rate's rows (t_...), and two rows that aim the
planted faults at one corner (held_error_tt, sfdr_model_ff_hot). The one row
not met, t_step_ratio (the trim step at the thermal bias against that at 4
MS/s), stands in `signoff/pending` with its three recorded attempts
(doc/runs/t_step_ratio/); the row it serves, t_offset, is met.

At RATE = 1 the real-number model's static transfer (t_inl_model, model
bench) gives 0.0050 mV at tt against the transistors' t_inl of 0.0048 mV
(thermal bench), 0.048 against 0.076 mV at ss_hot and 0.0070 against 0.0068
mV at ff_hot (the whole run above). The drawn core has its own configuration, `signoff/tempo_sampler.toml`
(DRC, LVS, extraction and the switch's on-resistance: 140.4 ohm and 22.1 ohm
of spread worst, at ss_hot, against 150 and 30; `signoff run` in `.ci/run`,
commit dd3752d), which ends in SIGNOFF PASS.
What is not met, the architecture's budgets, stands in `signoff/pending`,
which CI prints.

Held error, SFDR and oxide margin, schematic against extracted core (mV, dB, mV):

| corner | held error, schematic | held error, extracted | SFDR, schematic | SFDR, extracted | oxide margin, schematic | oxide margin, extracted |
|---|---|---|---|---|---|---|
| tt | 0.0012 | 0.0011 | 102.91 | 103.25 | 115.0 | 195.4 |
| ss_cold | 0.0320 | 0.0511 | 82.79 | 83.89 | 88.2 | 106.8 |
| ss_hot | 0.0135 | 0.0176 | 89.79 | 89.90 | 88.6 | 150.2 |
| ff_cold | 0.0015 | 0.0018 | 110.20 | 113.30 | 130.3 | 230.4 |
| ff_hot | 0.0025 | 0.0036 | 103.05 | 103.73 | 12.8 | 24.9 |

Both columns are of the circuits of commit 29460d8, before the thermal
rate: extracted, that commit's whole run; schematic, `signoff sim
signoff/tempo_hold.toml settle|sfdr --corner C --schematic`. This
comparison was not run again on the circuits of this README's results. The
oxide margin is thinnest at ff_hot, set by XMCBB (S1BD's creep towards VDD
through a hold) on both netlists.

![held output at tt](doc/plots/held_output.png)
![spectrum of 64 held samples at tt](doc/plots/spectrum.png)
![the drawn sampler](doc/plots/layout.png)

The first two plots are of the whole run above (`make plots WHOLE=DIR
PLOTS=doc` with DIR the clone that `.ci/run` ran in, commit dd3752d,
extracted core); `make main` draws them again from its own run into
build/plots, and over these only with `PLOTS=doc`. The layout's picture names
its own commit and command. The datasheet (`doc/datasheet.md`) has these
and the trim transfer, the wake after a power-down and a change of RATE
with VALID.

## Tools this project needs

- `signoff`, the tested sign-off command of this machine (`signoff help`):
  the project's sign-off. It runs the benches at the corners of the locked
  limits (`signoff/tempo_hold.limits.toml`, a copy never edited) and judges
  every row; for the drawn core (`signoff/tempo_sampler.toml`, kind analog)
  it also runs DRC (KLayout's deck and Magic's full rules), LVS (Magic and
  netgen) and the capacitance extraction that the whole-circuit benches
  simulate. Its last line is the verdict, and only **SIGNOFF PASS** is
  signed off; SIGNOFF OPEN means every miss is on `signoff/pending`.
- ngspice 45 (with XSPICE d_cosim and vlnggen), Verilator, Yosys (read_slang
  built in), Icarus Verilog, Magic, netgen and KLayout (called by signoff),
  OpenROAD and OpenSTA with the stock OpenROAD flow scripts (ORFS) at
  `FLOW_HOME` (default /opt/orfs/flow), Python 3 with numpy, pytest,
  matplotlib and gdstk.
- The SKY130 kit under `PDK_ROOT` (sky130A: sky130_fd_pr, sky130_fd_sc_hd).

## Two commands on a fresh machine

    make main     # the main job: held error, SFDR and calibration at tt,
                  # with build/plots/held_output.png and build/plots/spectrum.png
    make test     # the tests: sizing, measurement and logic tests (pytest),
                  # `signoff run` on each configuration in signoff/, then
                  # signoff/pending

`bash .ci/run` installs what they use (Debian and Python packages) and runs
`make test`. `make main CORNER=ss_hot` runs the main job at another corner.
A bad input stops with a clear message before anything is built: an unknown
corner or bench, `PDK_ROOT` unset or holding no sky130A, a missing tool or
OpenROAD flow, or a missing Python package (numpy, matplotlib and gdstk for
`make main`, and pytest for `make test`). The check installs nothing: it
names the missing packages and the command that installs them (`python3 -m
pip install ...`), so that your Python is changed only when you choose.

`make main` first checks, then builds the logic's views through the OpenROAD
flow (about a minute) and the drawn sampler, then runs settle (about 3 min
on one core), sfdr (about 5 min) and cal (about 1 min) one at a time. Before
each bench it prints a line `== make main: bench NAME at CORNER, N of 3
(...)`, and after it the bench's figures and one line for each row it
judges (`row held_error, met ...`). Each bench's run folder is
build/signoff/main/NAME; the plots go to build/plots, each titled with its
bench, corner and commit. `make main PLOTS=doc` writes them over the
committed ones in doc/plots instead.

Other targets: `make logic` (the logic through the stock OpenROAD flow into
build/flow, and both logic views: d_cosim and the routed netlist as kit
cells), `make model` (the real-number model's bench at `CORNER`), `make
layout` (the drawn core's GDS), `make plots WHOLE=DIR` (the datasheet's
plots from a whole run under DIR), `make tables` (gm/ID tables into
build/sizing), `python3 sizing/budget.py` (the error budget, trim step and
reach at the five corners), `make r3` and `make r4` (design review runs),
`make crossings` (each block's shortest bench at the crossings of the
specification's ranges beyond the five corners) and `make wakelines` (what
the held sample waits for at a wake: one group of bias lines at a time held
at its settled value), the last four recorded in doc/runs/, and `make -C
rtl leakage` (the routed logic's leakage by the kit's Liberty).

## Benches (benches/, plain ngspice decks; figures printed `name = value`)

Run times are those of each run in `.ci/run` at commit dd3752d (8 runs at a
time on 8 cores; `.ci/run` took 79 min 33 s in all, the build and the
OpenROAD flow included). That machine ran each bench about twice as slowly
as the one of the run at commit 4a5571e (43 min 35 s): that commit's settle
bench took 254 s at ss_cold on it, against 108 to 120 s a corner in that
commit's run. The whole-circuit transients take steps of at most
5 ns between clock edges, the offset benches' searches of at most 20 ns.

| bench | what it measures | simulated time | run time a corner |
|---|---|---|---|
| settle | whole circuit after calibration; held error 55 ns after the hold edge for -FS to +FS and back, VALID's rise and the sample there; then twelve full-scale samples whose input steps 3 to 40 ns after their hold edge, read at 55 ns and at VALID's rise, and the main switches' opening against the flip's closing; oxide margin over every gate pair of both bootstraps from the CAL_START edge (`benches/oxide.inc`), summing-node CM, gain error | 10.25 us | 270 to 364 s |
| sfdr | whole circuit after calibration; 64 coherent held samples of a 1.9375 MHz tone, spectrum by `benches/spectrum.py` | 20.75 us | 893 to 1113 s |
| offset | OTA, comparator, trim DAC, bias, clocks and logic: the search, then every code's offset by a nulling servo (R4), then the found code's offset and the step at the thermal bias (t_offset, t_step_ratio); 20 mismatch seeds at every corner | 3.81 us + 66 DC points | 29 to 93 s a seed |
| offset_drift | as offset: the search at -40 C, then the found code's offset at 105 C (the project's row offset_cal_drift); 20 seeds at tt | 3.81 us + 2 DC points | 27 to 42 s a seed |
| offset_supply | as offset: the search at 1.98 V, then the found code's offset at 1.62 V (D5; the project's row offset_cal_supply); 20 seeds at tt | 3.81 us + 2 DC points | 31 to 54 s a seed |
| cal | whole circuit: CAL_START to CAL_DONE, one-period pulse and a held CAL_START | 9.6 us | 92 to 126 s |
| wake | whole circuit: calibrate, then four power-downs released at four phases; oxide margin through them (oxide_wake) | 14.95 us | 399 to 468 s |
| wake_sleep | whole circuit on a die calibrated ~25 codes from zero trim (a declared offset instrument on the OTA's VBN), two power-downs at 4 MS/s and one at RATE = 1 standing for a sleep of any length (D2, M2) | 17.4 us | 784 to 818 s |
| pd | whole circuit, the logic as its routed netlist in kit cells: supply current in power-down, per branch; the logic's share by the kit's Liberty (`benches/pd_liberty.py`, E4) | 7.25 us | 238 s |
| power | whole circuit, the logic as its routed netlist in kit cells: power at 4 MS/s, then at 500 kS/s over a whole frame (t_power) | 10.25 us | 323 s |
| misuse | whole circuit on a die ~27 codes from zero trim (0.9 x IBIAS from FOLDN): PD in the middle of a search, CAL_START inside PD (R8, E2); tt, ss_cold, ss_hot | 15.3 us | 178 to 240 s |
| thermal | whole circuit at RATE = 1: a search, ten frames at DC levels (held error at 440 ns after full-scale steps both ways, droop to the frame's end, static transfer over nine levels, VALID's rise), then four power-downs entered in mid-frame and released at four phases (t_wake); oxide through all of it | 31.2 us | 658 to 820 s |
| switch | whole circuit on a die ~25 codes from zero trim: a search at RATE = 1, RATE changes both ways just after the synchroniser's sample, a power-down at RATE = 1; every sample read while VALID is high against the settled value of its rate (t_valid), the first good one after each change (t_switch); tt, ss_cold, ff_hot | 21 us | 400 to 484 s |
| loop | the hold loop built of the blocks (sampler in hold, flip switches, OTA, trim DAC, comparator, bias): differential margin at mid-swing and the swing's edges, CM margin in hold, track and calibration, gain, tau, the bias loops' damping; all of it again in hold at the thermal bias | AC | 26 to 39 s |
| startup | bias, OTA, trim DAC and comparator from a supply ramp and from PD release: each line's settling time, every line within 2 mV by 1 us after release | 11.5 us | 19 to 20 s |
| trimbuf_loop | the trim DAC's gate-line buffer: its loop's phase margin | AC | 1 to 2 s |
| model (command) | block simulations at the corner (ron, loop with its thermal-bias section, `model/blocks/network.sp`: Cs, beta, the plates' and the integration load; `model/blocks/noise.sp`; `model/blocks/hold.sp`: two tones and the clock drivers' delays, and a thermal chain of DC frames held by SKIP), the fits with their misses held below the hold chain's spur, and the real-number model in Icarus: 1024-point SFDR and SNDR, the 64-point SFDR of the sfdr and sfdr_0v8 benches, and at RATE = 1 the static transfer over the thermal bench's nine levels (t_inl_model) | 1024 + 2 x 64 model periods, 9 frames | 337 to 382 s |
| sfdr_0v8 | as sfdr, at a tone and an amplitude that the model is not fitted to: 64 coherent held samples of a 0.9375 MHz tone at 0.8 Vpp (15 cycles in 64); the model against it (goal model_sfdr_gap_0v8_db); tt only | 20.75 us | 731 s |
| logic (command, no corner) | `rtl/logic_bench.py`: the self-checking bench around the model (the search and the thermal rate, against `tests/cases/rate_rules.sv`), the reset test and the power-up test (E1) on the RTL and the routed netlist, in Icarus | digital | 26 s |
| flow (command, no corner) | `flow/bench.py`: the router's violations and OpenSTA's setup and hold slack of the routed logic at ss and ff, -40 and 100 C, 5% derate (`make flow` routes it in the build, about a minute) | none | seconds |
| ron (signoff/tempo_sampler.toml) | the drawn sampler alone: on-resistance and its spread over 0.65 to 1.15 V | 6.6 us | the whole configuration, DRC and LVS included, seconds |
| offset_r3, offset_r4 | R3 and R4 runs (make targets, not rows) | 67.2 us + 64 DC points (R3) | minutes |

## Files

`circuits/` blocks (and `circuits/gen/`, the generator of the trim DAC's
unit listing), `layout/` (the drawn core and its picture), `rtl/` logic, its
Makefile and its bench (`rtl/logic_bench.py`), `flow/` (the OpenROAD flow's
configuration, constraints and its timing bench), `model/` (the real-number
model, its record bench and the model bench with its block decks),
`benches/`, `sizing/` (gm/ID tables, the budget script,
`design.toml` with the chosen sizes), `signoff/` (configurations, locked
limits, pending list), `crossings/` (the configuration of `make
crossings`), `tests/` (pytest, cases, planted faults), `doc/` (the datasheet
`doc/datasheet.md`, review table `doc/design_review.rst`, design failures,
plots, recorded runs),
`scripts/`.
