# tempo-hold datasheet

tempo-hold is a differential track-and-hold for the input of a 10-bit SAR
converter, on SKY130 with 1.8 V devices. It takes a 1 Vpp differential
signal at 0.9 V common mode, samples it at 4 MS/s on a bootstrapped switch
and bottom-plate flip-around capacitors, and holds it on two 1 pF loads to
within 0.5 mV, 55 ns after the sampling edge. It nulls its own amplifier
offset once, at power-up, with a 6-bit trim, and it keeps that trim through
a power-down of any length, drawing under 1 uA there. Supply 1.62 to 1.98 V,
-40 to 105 C.

## Pins

| pin | direction | what you connect |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V; one domain, the trim register included |
| INP, INN | in | the signal, 0.9 V common mode, 1 Vpp differential full scale (+-0.25 V a side), each side through up to 200 ohm |
| OUTP, OUTN | out | the held signal at VDD/2 common mode, OUTP - OUTN equal to the sampled INP - INN, each into up to 1 pF |
| PH1, PH2 | in | the two non-overlapping phases of your 4 MHz clock: PH1 tracks, PH2 holds |
| PH1E | in | a copy of PH1 that falls 1 ns earlier: its fall is the sampling instant |
| IBIAS | in | 10 uA into the pin (a diode-connected NMOS to VSS); you may turn it off in power-down |
| PD | in | 1 = power-down; the trim code and CAL_DONE keep their state |
| CAL_START | in | a rising edge starts the offset calibration |
| CAL_DONE | out | rises when the calibration has ended; stays high through PD |
| TRIM5..TRIM0 | out | the trim code, MSB first, offset binary (100000 = zero trim) |
| RATE | in | 0 = 4 MS/s; 1 = the thermal rate, 500 kS/s (one sample every eight periods) at an eighth of the amplifier's current. Change it at any time, in power-down and during a calibration too |
| VALID | out | 1 while the held output is a sample you may take: from shortly before the read time after the hold edge (55 ns at RATE = 0, 440 ns at RATE = 1) to the end of that hold; 0 in a calibration, in power-down, and for a few periods after a wake, a change of RATE or a calibration |

The logic outputs swing from VSS to VDD.

## Clocks and the held sample

One period is 250 ns, counted from a PH1 rise, with 100 ps edges:

| signal | high | what happens |
|---|---|---|
| PH1 | 0 to 122 ns | the input switches track the input; the outputs are reset to VDD/2 |
| PH1E | 0 to 121 ns | its fall at 121 ns opens the summing-node switches: the sample is taken |
| PH2 | 124 to 248 ns | each sampling capacitor flips across the amplifier: the outputs move to the held value |

Read the held value from 176 ns (121 + 55 ns) to the end of PH2 at 248 ns.
The outputs are not valid during PH1. The input switches open 1.5 to 3.1 ns
after the PH1E fall, before the capacitors flip, at every corner: the input
may move to the next sample's level at any time after the PH1E fall (a
full-scale step 3 to 40 ns after it leaves the held value within 0.010 mV
of its settled value; rows held_error_hold_step and
switch_open_before_flip, whole run below).

## The thermal rate (RATE) and VALID

With RATE = 1 the block samples once every eight periods of the same 4 MHz
clock, a frame of 2 us, and its amplifier runs at an eighth of its current:
use it for the die's temperature, which moves in milliseconds. Keep the
clock running; the block counts the frame itself.

| period of the frame | what happens |
|---|---|
| 0 | a normal period: track in PH1, the sample taken at the PH1E fall (121 ns), the capacitors flipped at the PH2 rise |
| 1 to 7 | no track: the flip switches stay closed and the output holds the sample; the PH1 and PH1E edges do nothing |

Read the held value from 440 ns after the frame's hold edge (561 ns after its
first PH1 rise) to the end of the frame, 1.88 us of hold. A frame starts
afresh at the first PH1 after a power-down release and after a
calibration. RATE is taken at a period boundary, through a synchroniser:
a change reaches the block one or two periods later. A calibration always
runs at the 4 MS/s bias and its code serves both rates.

VALID marks the samples you may take. At RATE = 0 it rises 32 to 47 ns
after each PH2 rise (35 to 50 ns after the hold edge, before the 55 ns read)
and falls with PH2; at RATE = 1 it rises as long after the PH2 rise of the
frame's second period (285 to 300 ns after the hold edge, before the 440 ns
read) and falls at the frame's end. It stays low in a calibration, in
power-down, for two periods after a wake (the first VALID sample is the
third hold), and for six periods after a change of RATE or the end of a
calibration, while the trim's gate line and the bias return. Every sample
that you read while VALID is high lies within the held-error limit of its
settled value (rows valid_held_error, t_valid_held, t_valid below).

The thermal rate's figures, worst over the corners each row names (the
whole run below, commit dd3752d; the sampler extracted, the other blocks as
schematics, the offset's short bench schematic):

| figure | limit | worst | where |
|---|---|---|---|
| held error 440 ns after the hold edge, full-scale step both ways (t_held_error) | 0.5 mV | 0.018 mV | ss_hot |
| droop from 440 ns to the frame's end (t_droop) | 0.25 mV | 0.019 mV | ss_hot |
| static transfer, largest deviation from the best line over nine levels (t_inl) | 0.5 mV | 0.076 mV | ss_hot |
| gain error (reported) | | -0.29% | tt |
| offset with the calibration's code, 20 seeds (t_offset) | 1 mV | 0.78 mV | ss_cold |
| trim step against 4 MS/s's (t_step_ratio) | 0.95 to 1.05 | 0.86 to 1.34 | not met: see below |
| wake, four release phases (t_wake) | 1 us | 0.77 us | every corner |
| wake after a sleep of any length, die ~25 codes out (t_wake_sleep) | 1 us | 0.69 us | tt, ss_hot, ff_hot |
| RATE change to the first good sample with VALID high (t_switch) | 3 us | 2.04 us | ss_cold |
| every sample read while VALID is high (t_valid, t_valid_held) | 0.5 mV | 0.37 mV | tt |
| hold-loop and CM-loop phase margin (t_loop_pm, t_cmfb_pm) | 60, 45 deg | 76.6, 82.1 deg | ss_cold |
| oxide margin over the frames and wakes (t_oxide) | 0 mV | 20.5 mV | ff_hot |
| active power at 500 kS/s (t_power) | 0.2 mW | 0.189 mW | tt |

The trim step at the thermal bias differs from the 4 MS/s step by up to 34%
over the seeds and corners (the trim DAC's units mirror its reference
differently in weak inversion): a code found at 4 MS/s then leaves up to
0.78 mV of offset at the thermal rate, within the 1 mV row, against ~0.2 mV
at 4 MS/s.

![a RATE change and a wake with VALID](plots/rate.png)

## Calibration

Raise CAL_START once the supply and IBIAS are up. The search starts on the
rising edge, whether you return CAL_START low after a period or hold it
high, and CAL_DONE rises 3.70 us after the edge at every corner (cal bench,
whole run above). The search takes two settling periods and two periods a
bit, with the amplifier's inputs shorted and its outputs open: the outputs
are not valid until CAL_DONE is high. Its result stays in the
trim register until the next CAL_START; you need not calibrate again after
a power-down. The residual offset is at most 1 mV over mismatch at every
corner, and stays within 1 mV when the die then moves from -40 to 105 C or
the supply from 1.98 to 1.62 V (the rows below).

A CAL_START during power-down resets the search there (CAL_DONE falls at
once), and the search runs after the release. A power-down in the middle of
a search stops it; the search starts again from its first step after the
release and runs whole.

## Power-down

Raise PD at any phase of the clock; you may leave the clock running and turn
IBIAS off. The core then draws under 1 uA at ff, 105 C, 1.98 V, whichever
way the calibration logic's leakage is counted. The kit's data disagree on
it: simulated as the kit's transistors the routed logic leaks 0.029 uA,
while the kit's Liberty for the same cells bounds it at 0.475 uA (the sum
of each cell's cell_leakage_power at ff, 100 C, 1.95 V, divided by 1.95 V;
tap and fill cells hold no device). Budget with the second figure:

| the routed logic counted | logic | the whole core in power-down | row |
|---|---|---|---|
| as the kit's transistors (libs.tech/combined) | 0.029 uA | 0.455 uA | pd_current |
| by the kit's Liberty, cell_leakage_power | 0.475 uA | 0.901 uA | pd_current_liberty |
| by the kit's Liberty, each cell in its leakiest state at once | 0.827 uA | 1.25 uA | none: the logic's states need not allow it |

Figures of the whole run below (`signoff run signoff/tempo_hold.toml`,
bench pd at ff_hot, commit dd3752d; extracted sampler, the other blocks as
schematics, the logic as its routed netlist of 20 flip-flops and 80 other
cells; the Liberty's figures by `benches/pd_liberty.py`, the pd bench's post
script).

Drop PD and restore IBIAS together: the first held sample that lands within
0.5 mV of its settled value comes at most 1 us after the release, whatever
its phase (0.44 us worst at 4 MS/s, at ss_cold released 10 ns before a PH1
rise, where the first sample after the release is still 113 mV off in the
wake bench's record of the whole run below; 0.37 us at the other corners;
0.77 us at RATE = 1, where it is the
first frame's sample read at 440 ns; after a sleep of any length on a die far
from zero trim 0.55 and 0.69 us), with the trim code as it was. The outputs'
common mode is then still settling: at ss_cold it is ~15 mV below its
settled value at that sample, and within 2 mV of it 0.92 us after the
release (`make wakelines`, doc/runs/wake_lines.txt, and the startup bench,
schematic with the extracted sampler, commit 16004cd).

## Performance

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

Noise is an estimate from .noise, not a transient noise run: 223 uV rms at
the held output at tt (kT/C on Cs 79 uV, the hold loop 209 uV), 194 to
257 uV over the corners, which gives the model's SNDR of 64.2 dB at tt and
62.9 dB at worst (ss_hot) (model bench, whole run above).

## Main curves

![held output after a full-scale step](plots/held_output.png)
![spectrum of 64 held samples](plots/spectrum.png)
![trim transfer](plots/trim.png)
![wake after four power-downs](plots/wake.png)
![the drawn core](plots/layout.png)

Each plot's title names the run that made it and its netlist (`make plots
WHOLE=ROOT PLOTS=doc` draws these four and the RATE change's plot above from a whole run under ROOT into
doc/plots; `make main` draws the first two from its own run into
build/plots, or into doc/plots with `PLOTS=doc`; the layout's picture is
drawn by `layout/plot_layout.py`).

## The real-number model

`model/tempo_hold_model.sv` is a real-number SystemVerilog model of the
whole IP, ports as the top cell's (INP, INN and OUTP, OUTN as reals), with
the real calibration logic inside. Per clock edge it evaluates, in closed
form:

- tracking: each input plate follows its pin through (200 ohm + Ron(v))
  into Cs and the plate's own capacitance; the charge on Cs lags its plate
  by the summing node's own lag (the summing-node switch's resistance times
  Cs), and the sampled value carries the fitted lag's level dependence (in
  v^2, v^4 and v^6 beyond Ron's) and a part in v s^2 (v the level, s its
  slope);
- the sample: the summing-node switches open at the drivers' delay after
  PH1E falls, and leave a charge q(v) = Q1 x + Q3 x^3 + Q5 x^5 on each
  summing node (x = v - 0.9 V);
- finite loop gain falling over the swing, A(v) = A_mid (1 - g u^2), through
  the feedback factor beta;
- settling in hold: from the flip switches' edge, slewing at the
  differential output's measured rate, then the loop's pole, plus a slow
  tail read at 55 ns that depends on where the hold started (the outputs'
  deviation in track, to its cube) and on the level;
- the offset and the trim: code to unit currents to input-referred offset,
  with the step's spread, and the calibration's open-loop integration and
  comparator;
- noise: one seeded Gaussian sample per hold, of the rms that .noise gives
  for kT/C and the hold loop (an estimate, not a transient noise run).

Its parameters come from block simulations at each corner, made by the
`model` bench (`make model CORNER=tt`, or `signoff sim
signoff/tempo_hold.toml model --corner tt`), on the drawn sampler's
extraction: its on-resistance (benches/ron.sp); the hold loop's gain at
mid-swing and at the swing's edge and its time constant (benches/loop.sp);
Cs, each plate's capacitance in track, the feedback factor in hold and the
integration gain in calibration (model/blocks/network.sp, AC at 1 MHz, so
that the cap corner moves Cs); .noise of the sampling network and of the
hold loop with the trim step (model/blocks/noise.sp); and the hold chain of
the blocks clocked with two tones, 1 Vpp at 1.9375 MHz and 1 Vpp at a
sixteenth of it, each at 16 phases (model/blocks/hold.sp), which also gives
the clock drivers' delays. The second tone parts the terms in the level
from the terms in the slope, which one tone cannot: each term's linear part
is fitted a tone (the model takes the 1.9375 MHz tone's), its non-linear
part once for both.

| from block simulations | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Cs (pF) | 1.040 | 1.173 | 1.173 | 0.915 | 0.915 |
| plate's own capacitance in track (pF) | 0.062 | 0.064 | 0.063 | 0.063 | 0.071 |
| beta | 0.865 | 0.876 | 0.881 | 0.845 | 0.851 |
| integration gain (V/V over 250 ns) | 222.9 | 241.0 | 179.3 | 279.2 | 207.2 |
| its load, gm x 250 ns / gain (pF) | 1.42 | 1.46 | 1.47 | 1.38 | 1.39 |
| PH1E to the summing-node switches (ns) | 0.33 | 0.51 | 0.48 | 0.26 | 0.28 |
| PH2 to the flip switches (ns) | 0.38 | 0.60 | 0.54 | 0.30 | 0.32 |
| differential slew (V/us) | 43.5 | 42.5 | 39.7 | 47.6 | 45.1 |

Each fit must hold its data: its miss, as it moves a harmonic of a tone at
the held output, stays below a quarter of the largest spur of the hold
chain's 55 ns reads at 1.9375 MHz at that spur's harmonic (the third at
every corner), and below half of it at the 5th and 7th, where the chain's
memory between periods, which the model leaves out, also sits. A fit that
misses fails the bench.

| fits (uV at the held output) | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| largest spur of the hold chain | 3.19 | 16.36 | 18.60 | 1.57 | 3.03 |
| limit at its harmonic (a quarter) | 0.80 | 4.09 | 4.65 | 0.39 | 0.76 |
| worst miss there (the fit) | 0.54 (ron) | 3.57 (dev) | 0.40 (ron) | 0.11 (tail) | 0.46 (ron) |
| limit at the 5th and 7th (a half) | 1.59 | 8.18 | 9.30 | 0.79 | 1.52 |
| worst miss there (the fit) | 0.21 (tail) | 3.62 (tail) | 1.01 (tail) | 0.24 (charge) | 0.37 (tail) |

The bench prints every fitted parameter and each fit's misses, then runs
the model in Icarus: a 1024-point coherent record (499 cycles) for sfdr_db,
the same with the noise estimate for sndr_db, the transistor sfdr bench's
64 points for sfdr64_db, and the sfdr_0v8 bench's 64 points (15 cycles at
0.8 Vpp, a tone and an amplitude that no fit saw) for sfdr_0v8_db. The model
leaves out even-order terms, memory between periods, mismatch other than
the trim's, and clipping of the track deviation.

The model against the transistors (dB), all of the whole run above
(`signoff run signoff/tempo_hold.toml` in .ci/run, commit dd3752d):
transistors with the extracted sampler; the sfdr_0v8 bench at tt only. The
two tables of block simulations and fits above are of the same run.

| corner | sfdr, transistors (1 Vpp, 31 in 64) | sfdr64_db, model | sfdr_db, model (1024 points) | sfdr_0v8, transistors (0.8 Vpp, 15 in 64) | sfdr_0v8_db, model | sndr_db, model with the noise estimate |
|---|---|---|---|---|---|---|
| tt | 104.24 | 104.17 | 104.12 | 109.24 | 109.29 | 64.16 |
| ss_cold | 92.17 | 90.77 | 90.71 | | 95.41 | 64.64 |
| ss_hot | 88.41 | 88.67 | 88.67 | | 96.16 | 62.89 |
| ff_cold | 114.43 | 110.38 | 110.31 | | 116.39 | 65.38 |
| ff_hot | 104.49 | 104.54 | 104.55 | | 108.59 | 63.06 |

At tt the gap is 0.07 dB at the fitted tone (goal model_sfdr_gap_db, 3 dB)
and 0.05 dB at 0.8 Vpp (goal model_sfdr_gap_0v8_db, 3 dB); over the corners
the model's 64 points stay within 4.1 dB of the transistors' (ff_cold, both
above 110 dB). The planted fault tests/faults/ota_pmos_cascode_min_length.patch
(the OTA's PMOS cascodes at the minimum length) gives sfdr_db = 61.70 dB at
ff_hot against the row's 62 dB (the whole run's fault check); at ss_hot the
faulty OTA's loop bench fails outright.

At RATE = 1 the model takes a second parameter set from the same corner's
block simulations at the thermal bias (the loop bench's thermal gain at
mid-swing and at the swing's edge and tau; the slew and the tail of a thermal
hold chain of DC frames held by SKIP) and holds its sample through the
frame. Its static transfer over the thermal bench's nine levels
(t_inl_model, a stretch row) is 0.0050 mV at tt, 0.048 mV at ss_hot and
0.0070 mV at ff_hot, against the transistors' t_inl of 0.0048, 0.076 and
0.0068 mV (the whole run above).

## The calibration logic

`rtl/tempo_cal.sv` is the successive-approximation search and the trim
register: two logic periods a decision, 14 periods a search. CAL_START is
taken by an edge store that acts with the clock stopped; the search's clear
is set and released only at clock falls, half a period from the rises that
use it. Power-down presets the edge store's acknowledge and a wait state,
so a CAL_START given in power-down is kept whatever state the registers
powered up in, and a search that power-down stopped runs again whole after
the release.

The same logic runs the thermal rate. Its clock is the clock block's LCLK,
the inverse of the gated PH2: it falls at each PH2 rise, rises at each PH2
fall, and rests high in power-down. RATE is asynchronous: a first stage takes
it at a clock fall, and the frame takes it at the next rise. Its outputs to
the clock block:

| output | what it does |
|---|---|
| SKIP | 1 from the clock fall of a frame's period 0 to that of its period 7 (RATE = 1): no track at the PH1s of periods 1 to 7, the flip switches held closed; changes only at clock falls; 0 in a search and in power-down |
| THR | RATE as taken, while CAL_DONE is high: the amplifier's thermal bias; the search always runs at the 4 MS/s bias |
| VEN | the logic's half of VALID (VALID = VEN, the hold and !PD, its rise about 40 ns late): at RATE = 0 high through the holds of valid periods, at RATE = 1 from the clock fall of a frame's period 1 to the clock rise that ends period 7; low in a search and in power-down |

A frame starts afresh at the clock rise that ends a search, at one that
takes a change of RATE, and at the first clock rise after a power-down.
VEN stays low for six whole periods after a search or a change of RATE and
rises at the next clock fall; after a power-down it rises at the clock fall
of the third period, or of the seventh if the power-down came while VEN's
hold was not valid (inside such a blank, or in a frame's first periods).
After a power-down released while PH2 is high, the first PH1 tracks as at
4 MS/s and the frame starts at the second: the clock that the logic sees
does not tell the two halves of a period apart.

The logic has its own bench (`rtl/logic_bench.py`): a self-checking Icarus
bench around the model (17 offsets over and past the trim's reach, PD at
seven points of a search, CAL_START inside PD, held high, and twice; RATE
changes outside and inside frames, inside searches and in power-down, with
SKIP, THR and VALID checked period by period against the rules as
`tests/cases/rate_rules.sv` states them), a reset test on the RTL and on
the routed netlist with the kit's cell models, which counts any unknown
output, and a power-up test that starts the logic in power-down in every
register state and gives it a CAL_START before any clock edge. `make logic`
runs the kit's stock OpenROAD flow (`flow/run.sh`, sky130_fd_sc_hd, slow
and fast corners) into build/flow; the `flow` bench times the routed
netlist with OpenSTA at ss and ff, -40 and 100 C, with a 5% derate. The
routed netlist, as kit transistors, is the logic that the pd and power
benches count. It holds 20 flip-flops and 80 other cells, and leaks
475.0 nA by the kit's Liberty at ff, 100 C, 1.95 V (`make -C rtl leakage`,
commit 0a61d81): the flow uses no clock tree and no combinational cell
leaking more than 2.3 nA there.

## How each figure is measured

The benches are plain ngspice decks in `benches/`; the README lists each
with its run time. Whole-circuit benches simulate the top
(`circuits/tempo_hold.spice`) with the drawn core as its extracted layout;
block benches build their circuit from the blocks' schematics.
