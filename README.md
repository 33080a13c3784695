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
Figures of `signoff run signoff/tempo_hold.toml in .ci/run, commit 29460d8, 2026-12-26`. Worst is over the corners the row names, and over the 20 mismatch seeds where it has them. The last column says what the row's bench simulates: a circuit with the sampler as its extracted layout (the other blocks as schematics), schematics only, the real-number model, or the logic.

| row | limit | at tt | worst | where | all met | source |
|---|---|---|---|---|---|---|
| held_error | <= 0.5 mV | 0.0011 | 0.0511 | ss_cold | yes | extracted sampler |
| sfdr | >= 62 dB | 103.2 | 83.89 | ss_cold | yes | extracted sampler |
| offset_cal | <= 1 mV | | 0.1843 | ss_hot sample 19 | yes | schematic |
| trim_step | <= 0.5 mV | | 0.4127 | ss_cold sample 6 | yes | schematic |
| trim_cover | >= -1 and <= 1  | | -0.4453 | ff_cold, 3sigma of 20 samples | yes | schematic |
| cal_time | <= 10 us | 3.698 | 3.698 | ss_cold | yes | extracted sampler |
| wake | <= 1 us | 0.436 | 0.436 | tt | yes | extracted sampler |
| trim_kept | >= 1  | 1 | 1 | tt | yes | extracted sampler |
| oxide | >= 0 mV | 195.4 | 24.92 | ff_hot | yes | extracted sampler |
| pd_current | <= 1 uA | | 0.4422 | ff_hot | yes | extracted sampler |
| active_power | <= 1.6 mW | 0.8045 | 0.8045 | tt | yes | extracted sampler |
| hold_loop_pm | >= 60 deg | 70.96 | 66.94 | ss_cold | yes | extracted sampler |
| cmfb_pm | >= 45 deg | 78.08 | 78.08 | tt | yes | extracted sampler |
| sfdr_model | >= 62 dB | 104.4 | 86.77 | ss_cold | yes | model (block simulations, extracted sampler) |
| logic_bench | <= 0  | 0 | 0 | tt | yes | logic (RTL and routed netlist, Icarus) |
| logic_reset | <= 0  | 0 | 0 | tt | yes | logic (RTL and routed netlist, Icarus) |
| flow_drc | <= 0  | 0 | 0 | tt | yes | routed logic (OpenROAD, OpenSTA) |
| flow_setup | >= 0 ns | 0.205 | 0.205 | tt | yes | routed logic (OpenROAD, OpenSTA) |
| flow_hold | >= 0 ns | 0.104 | 0.104 | tt | yes | routed logic (OpenROAD, OpenSTA) |
| offset_cal_stretch (stretch) | <= 0.5 mV | | 0.1843 | ss_hot sample 19 | yes | schematic |
| sndr_model (stretch) | >= 58 dB | 64.13 | 62.89 | ss_hot | yes | model (block simulations, extracted sampler) |
| sfdr_tt (stretch) | >= 62  | 103.2 | 103.2 | tt | yes | extracted sampler |
| sfdr64_model_tt (stretch) | >= 62  | 104.4 | 104.4 | tt | yes | model (block simulations, extracted sampler) |
| offset_cal_drift (project's row) | >= -1 and <= 1 mV | | 0.3757 | tt, 3sigma of 20 samples | yes | schematic |
| r8_pd_restart (project's row) | >= 7 and <= 7  | 7 | 7 | tt | yes | extracted sampler |
| r8_pd_code (project's row) | >= -1 and <= 1  | 0 | 0 | tt | yes | extracted sampler |
| r8_pdstart_reset (project's row) | >= 1  | 1 | 1 | tt | yes | extracted sampler |
| r8_pdstart_restart (project's row) | >= 7 and <= 7  | 7 | 7 | tt | yes | extracted sampler |
| r8_pdstart_code (project's row) | >= -1 and <= 1  | 0 | 0 | tt | yes | extracted sampler |
| cmfb_pm_track (project's row) | >= 45 deg | 62.54 | 62.54 | tt | yes | extracted sampler |
| cmfb_pm_cal (project's row) | >= 45 deg | 68.11 | 66.99 | ss_hot | yes | extracted sampler |
| startup (project's row) | >= 1  | | 1 | ss_cold | yes | extracted sampler |
| offset_cal_supply (project's row) | >= -1 and <= 1 mV | | 0.3823 | tt, 3sigma of 20 samples | yes | schematic |
| wake_sleep (project's row) | <= 1 us | 0.553 | 0.553 | tt | yes | extracted sampler |
| wake_sleep_trim_kept (project's row) | >= 1  | 1 | 1 | tt | yes | extracted sampler |
| trim_buffer_pm (project's row) | >= 60 deg | 96.66 | 95.29 | ff_hot | yes | schematic |
<!-- end of results -->

Each row, its corners and its samples are as `signoff run` judged them; the
mismatch rows have 20 seeds at each corner they name. The rows marked
"project's row" are the project's own (signoff/tempo_hold.toml): the offset
held over temperature and over the supply, the misuse runs of design review
R8, the CM loop outside the hold phase, the start-up, the wake after a sleep
of any length on a die far from zero trim, and the trim DAC's gate-line
buffer. The drawn core has its own configuration, `signoff/tempo_sampler.toml`
(DRC, LVS, extraction and the switch's on-resistance: 127.7 ohm and 15.9 ohm
of spread worst, at ss_hot, against 150 and 30), which ends in SIGNOFF PASS.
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

Extracted: the whole run above. Schematic: `signoff sim
signoff/tempo_hold.toml settle|sfdr --corner C --schematic`, circuits of
commit 29460d8. The oxide margin is thinnest at ff_hot, set by XMCBB
(S1BD's creep towards VDD through a hold) on both netlists.

![held output at tt](doc/plots/held_output.png)
![spectrum of 64 held samples at tt](doc/plots/spectrum.png)
![the drawn sampler](doc/plots/layout.png)

The first two plots are of the whole run above (`make plots WHOLE=DIR
PLOTS=doc` with DIR the clone that `.ci/run` ran in, commit 29460d8,
extracted core); `make main` draws them again from its own run into
build/plots, and over these only with `PLOTS=doc`. The layout's picture names
its own commit and command. The datasheet (`doc/datasheet.md`) has these
and the trim transfer and the wake after a power-down.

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
flow (about a minute) and the drawn sampler, then runs settle (about 1 min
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

Run times are those of each run in `.ci/run` at commit 29460d8 (8 runs at a
time on 8 cores; `.ci/run` took 25 min 2 s in all, the build and the
OpenROAD flow included). The whole-circuit transients take steps of at most
5 ns between clock edges.

| bench | what it measures | simulated time | run time a corner |
|---|---|---|---|
| settle | whole circuit after calibration; held error 55 ns after the hold edge for -FS to +FS and back, oxide margin over every gate pair of both bootstraps (`benches/oxide.inc`), summing-node CM, gain error | 6.5 us | 63 to 73 s |
| sfdr | whole circuit after calibration; 64 coherent held samples of a 1.9375 MHz tone, spectrum by `benches/spectrum.py` | 20.75 us | 305 to 349 s |
| offset | OTA, comparator, trim DAC, bias, clocks and logic: the search, then every code's offset by a nulling servo (R4); 20 mismatch seeds at every corner | 3.81 us + 64 DC points | 16 to 38 s a seed |
| offset_drift | as offset: the search at -40 C, then the found code's offset at 105 C (the project's row offset_cal_drift); 20 seeds at tt | 3.81 us + 2 DC points | 19 to 23 s a seed |
| offset_supply | as offset: the search at 1.98 V, then the found code's offset at 1.62 V (D5; the project's row offset_cal_supply); 20 seeds at tt | 3.81 us + 2 DC points | 18 to 23 s a seed |
| cal | whole circuit: CAL_START to CAL_DONE, one-period pulse and a held CAL_START | 9.6 us | 52 to 65 s |
| wake | whole circuit: calibrate, then four power-downs released at four phases; oxide margin through them | 14.95 us | 200 to 220 s |
| wake_sleep | whole circuit on a die calibrated 25 to 28 codes from zero trim (a declared offset instrument), two power-downs standing for a sleep of any length (D2) | 9.95 us | 157 to 169 s |
| pd | whole circuit, the logic as its routed netlist in kit cells: supply current in power-down, per branch | 7.25 us | 100 s |
| power | whole circuit, the logic as its routed netlist in kit cells: power at 4 MS/s | 5.75 us | 94 s |
| misuse | whole circuit: PD in the middle of a search, CAL_START inside PD (R8) | 15.3 us | 79 s |
| loop | the hold loop built of the blocks (sampler in hold, flip switches, OTA, trim DAC, comparator, bias): differential margin at mid-swing and the swing's edges, CM margin in hold, track and calibration, gain, tau, the bias loops' damping | AC | 12 to 17 s |
| startup | bias, OTA, trim DAC and comparator from a supply ramp and from PD release: each line's settling time | 11.5 us | 12 to 13 s |
| trimbuf_loop | the trim DAC's gate-line buffer: its loop's phase margin | AC | 1 s |
| model (command) | block simulations at the corner (ron, loop, `model/blocks/network.sp`: Cs, beta, the plates' and the integration load; `model/blocks/noise.sp`; `model/blocks/hold.sp`: two tones and the clock drivers' delays), the fit with its misses held below the hold chain's spur, and the real-number model in Icarus: 1024-point SFDR and SNDR, the 64-point SFDR of the sfdr bench and of the sfdr_0v8 bench | 1024 + 64 + 64 model periods | 185 to 211 s (`signoff sim`, two at a time) |
| sfdr_0v8 | as sfdr, at a tone and an amplitude that the model is not fitted to: 64 coherent held samples of a 0.9375 MHz tone at 0.8 Vpp (15 cycles in 64); the model against it (goal model_sfdr_gap_0v8_db); tt only | 20.75 us | 299 s at tt (`signoff sim`, two at a time) |
| logic (command, no corner) | `rtl/logic_bench.py`: the self-checking bench around the model (the search and the thermal rate, against `tests/cases/rate_rules.sv`), the reset test and the power-up test (E1) on the RTL and the routed netlist, in Icarus | digital | ~10 s |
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
