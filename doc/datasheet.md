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

The logic outputs swing from VSS to VDD.

## Clocks and the held sample

One period is 250 ns, counted from a PH1 rise, with 100 ps edges:

| signal | high | what happens |
|---|---|---|
| PH1 | 0 to 122 ns | the input switches track the input; the outputs are reset to VDD/2 |
| PH1E | 0 to 121 ns | its fall at 121 ns opens the summing-node switches: the sample is taken |
| PH2 | 124 to 248 ns | each sampling capacitor flips across the amplifier: the outputs move to the held value |

Read the held value from 176 ns (121 + 55 ns) to the end of PH2 at 248 ns.
The outputs are not valid during PH1.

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
IBIAS off. The core then draws under 1 uA (0.44 uA at ff, 105 C, 1.98 V,
the routed logic counted). Drop PD and restore IBIAS together: the first
held sample that lands within 0.5 mV of its settled value comes at most
1 us after the release, whatever its phase (0.44 us worst), with the trim
code as it was.

## Performance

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

Noise is an estimate from .noise, not a transient noise run: 224 uV rms at
the held output at tt (kT/C on Cs 79 uV, the hold loop 209 uV), 195 to
257 uV over the corners, which gives the model's SNDR of 64.1 dB at tt and
62.9 dB at worst (ss_hot) (model bench, whole run above).

## Main curves

![held output after a full-scale step](plots/held_output.png)
![spectrum of 64 held samples](plots/spectrum.png)
![trim transfer](plots/trim.png)
![wake after four power-downs](plots/wake.png)
![the drawn core](plots/layout.png)

Each plot's title names the run that made it and its netlist (`make plots
WHOLE=ROOT` draws the first four from a whole run under ROOT; the layout's
picture is drawn by `layout/plot_layout.py`).

## The real-number model

`model/tempo_hold_model.sv` is a real-number SystemVerilog model of the
whole IP, ports as the top cell's (INP, INN and OUTP, OUTN as reals), with
the real calibration logic inside. Per clock edge it evaluates, in closed
form:

- tracking: each input plate follows its pin through (200 ohm + Ron(v)) Cs;
- the sample: the summing-node switches open a fitted delay after PH1E
  falls, and leave a charge q(v) = Q1 x + Q3 x^3 + Q5 x^5 on each summing
  node (x = v - 0.9 V);
- finite loop gain falling over the swing, A(v) = A_mid (1 - g u^2);
- settling in hold: slewing at the measured rising and falling rates, then
  the loop's pole, plus a slow tail read at 55 ns that depends on where the
  hold started (the outputs' deviation in track) and on the level;
- the offset and the trim: code to unit currents to input-referred offset,
  with the step's spread, and the calibration's open-loop integration and
  comparator;
- noise: one seeded Gaussian sample per hold, of the rms that .noise gives
  for kT/C and the hold loop (an estimate, not a transient noise run).

Its parameters come from block simulations at each corner, made by the
`model` bench (`make model CORNER=tt`, or `signoff sim
signoff/tempo_hold.toml model --corner tt`): the drawn sampler's extracted
on-resistance (benches/ron.sp), the hold loop's gain and time constant
(benches/loop.sp), .noise of the sampling network and of the hold loop with
the trim step (model/blocks/noise.sp), and the hold chain of the blocks
clocked with the 1.9375 MHz tone at 16 phases (model/blocks/hold.sp). The
bench prints every fitted parameter, then runs the model in Icarus: a
1024-point coherent record (499 cycles) for sfdr_db, the same with the
noise estimate for sndr_db, and the transistor sfdr bench's 64 points for
sfdr64_db. The model leaves out even-order terms, memory between periods,
mismatch other than the trim's, and clipping of the track deviation.

The model against the transistors (whole run above; transistors with the
extracted sampler; dB):

| corner | sfdr, transistors (64 points) | sfdr64_db, model (64 points) | sfdr_db, model (1024 points) | sndr_db, model with the noise estimate |
|---|---|---|---|---|
| tt | 103.2 | 104.4 | 104.4 | 64.1 |
| ss_cold | 83.9 | 86.8 | 86.8 | 64.8 |
| ss_hot | 89.9 | 90.1 | 90.1 | 62.9 |
| ff_cold | 113.3 | 113.1 | 113.1 | 65.3 |
| ff_hot | 103.7 | 104.1 | 104.1 | 63.1 |

At tt the gap is 1.2 dB (the goal is 3 dB). The third harmonic at tt comes
mostly from the slow part of the settling still left 55 ns after the hold
edge: in the model bench's hold chain at tt, before D8's repair of the OTA,
it was -101.6 dBc read at 55 ns, -110.1 dBc with the same samples fully
settled, and the tracking's part -126 dBc.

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
