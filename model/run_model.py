#!/usr/bin/env python3
"""tempo-hold model bench: block simulations at the corner, the model's fit, its records."""
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import spectrum  # noqa: E402  (the sfdr bench's own spectrum, reused)

BLOCKS = ROOT / "model" / "blocks"
PERIOD = 250e-9
T_EDGE = 121e-9            # hold edge (PH1E fall) in each period
T_READ = 55e-9             # read after the hold edge
T_SETTLED = 125e-9         # "settled" read, 2 ns before PH2 falls
FIN = 1.9375e6            # the sfdr bench's tone
PHASES = 16                # hold chain: each tone's level and slope at 16 phases
PHASE_STEP = 7             # visited 7/16 of a cycle apart, as a tone near fs/2 is
# the hold chain's tones (differential peak V, Hz): the fitted tone, and the same level
# at a sixteenth of its slope, so that the level's terms part from the slope's
TONES = ((0.5, FIN), (0.5, FIN / 16))
WARMUP = 2                 # periods at 0 V before the first phase (one leaves ss_cold's
                           # chain unsettled: its spur 61 to 76 uV, the SFDR -2.4 dB)
RS = 200.0
T_PH2 = 3e-9              # bench clock: PH2 rises 3 ns after PH1E falls
# the hold chain's largest time step (ngspice's tran tmax) and its reltol at 4 MS/s and at
# the thermal bias; at 4 MS/s reltol 2e-4 moves the chain's largest spur at tt by 0.05 uV
# (of 2.6) and the model's SFDR by 0.2 dB against 1e-4 (0.01 dB at ss_cold), 5e-4 by
# 0.35 uV and 1.1 dB at tt
HOLD_TMAX, HOLD_RELTOL = "1n", "2e-4"
# the thermal chain at the thermal bench's 5 ns: at 20 ns with one warm-up period the
# model's t_inl at ss_hot moved from 0.050 to 0.030 mV (its hold still settling at 440 ns)
HOLD_T_TMAX, HOLD_T_RELTOL = "5n", "1e-4"
EDGE_GRID_NS = (20, 60)     # the 4 MS/s input's 2 ns grid about the hold edge (before, after)
# the thermal rate (RATE = 1): the hold chain at the thermal bias, DC levels (differential V)
# one a frame of FRAME_T periods, the flip switches held by SKIP (five periods: the reads
# 440 and 940 ns after the hold edge, the thermal bench's, fit in them); the level's odd
# part at two amplitudes parts the tail's linear term from its cubic
FRAME_T = 5
LEVELS_T = (0.5, -0.5, 0.25, -0.25)
WARMUP_T = 2
T_READ_T, T_SETTLED_T = 440e-9, 940e-9
READS_T = (("h440", T_READ_T), ("h690", 690e-9), ("h940", T_SETTLED_T))
N_INL = 9                  # the static transfer's DC levels, -0.5 to 0.5 V (the thermal bench's)
T_SLEW_END_T = 300e-9      # the thermal flip's settled level, for its slew (~4 V/us: ~60 ns)
# the thermal tail fit's miss at a read stays below a twentieth of the t_inl row's limit
# (0.5 mV), so that the model's static transfer at the thermal bias cannot be moved by it
# by more than its own budget's share
FIT_T_UV = 25.0
N_LONG, CYCLES_LONG = 1024, 499
N_SHORT, CYCLES_SHORT = 64, 31
AMP = 0.25                 # V peak a side of the fitted tone: 1 Vpp differential
# the check against the transistors' sfdr_0v8 bench: a tone and an amplitude not fitted
N_CHECK, CYCLES_CHECK, AMP_CHECK = 64, 15, 0.2
# each fit's miss of its data, as it moves a harmonic of a tone at the held output, stays
# below a share of the largest spur of that data (the hold chain's 55 ns reads at the
# fitted tone): a quarter at that spur's harmonic, which the fits model; a half at the other
# odd harmonics that 16 phases resolve, where the chain's memory between periods (which
# the model leaves out) also sits, so that none of them can pass for the largest spur
FIT_SHARE = 0.25
FIT_SHARE_OTHERS = 0.5
SPUR_HARMONICS = (3, 5, 7)


class BenchError(Exception):
    pass


def ngspice(deck, run_dir, limit, own_checks=False):
    """Run one deck in batch mode; its log is DECK.log. An ngspice error fails; so does a
    non-zero exit, unless the deck's own checks (a project bench's rows) set it."""
    log = run_dir / (Path(deck).stem + ".log")
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=run_dir, stdout=out,
                              stderr=subprocess.STDOUT, timeout=limit)
    text = log.read_text(errors="replace")
    bad = [line for line in text.splitlines() if line.strip().lower().startswith("error")]
    if bad or (done.returncode != 0 and not own_checks):
        raise BenchError(f"{deck} failed (exit {done.returncode}): {bad[:5]}")
    return text


def figures(text, names):
    """name = value lines of a deck's log."""
    found = {}
    for line in text.splitlines():
        if "=" in line:
            key, _, val = line.partition("=")
            key = key.strip()
            if key in names:
                try:
                    found[key] = float(val.split()[0])
                except (ValueError, IndexError):
                    pass
    missing = [n for n in names if n not in found or not np.isfinite(found[n])]
    if missing:
        raise BenchError(f"missing figures {missing}")
    return found


def read_wave(path, columns):
    rows = np.loadtxt(path, skiprows=1, ndmin=2)
    if rows.shape[1] < 1 + len(columns) or not np.all(np.isfinite(rows)):
        raise BenchError(f"{path}: unreadable waveform")
    return rows[:, 0], {c: rows[:, i + 1] for i, c in enumerate(columns)}


# ---------------------------------------------------------------- the decks
def hold_schedule():
    """Each measured period: a tone of TONES at one of PHASES phases, level
    v = a sin(phi) and slope dv/dt = a w cos(phi) at the hold edge, each tone's
    phases in the fitted tone's own order."""
    out = []
    for tone, (a, f) in enumerate(TONES):
        for k in range(PHASES):
            phase = (PHASE_STEP * k) % PHASES
            phi = 2 * np.pi * phase / PHASES
            w = 2 * np.pi * f
            out.append(dict(tone=tone, phase=phase, phi=phi, a=a, w=w,
                            vd=a * np.sin(phi), s=a * w * np.cos(phi)))
    return out


def pwl(pts):
    """A PWL source's points, six a line; a value may be an expression in braces."""
    pairs = [f"{t:.5e} {v if isinstance(v, str) else f'{v:.7f}'}" for t, v in pts]
    return "\n+ ".join(" ".join(pairs[i:i + 6]) for i in range(0, len(pairs), 6))


def write_hold_input(run_dir):
    """hold_input.inc: in each period the tone itself, shifted so that the hold edge falls
    at the period's phase, as a sine of an argument that is linear in each period; the
    argument's PWL has a point each 2 ns from EDGE_GRID_NS before the hold edge to as
    long after it (breakpoints that keep the time step short through the sample, the flip
    and the read) and none elsewhere; the phase jumps 0.5 ns after each PH1 rise, while the
    switches close. SKIP and THR low."""
    sched = hold_schedule()
    amp = {per["a"] for per in sched}
    if len(amp) != 1:
        raise BenchError("the hold chain's tones must share one amplitude")
    arg = [(0.0, 0.0), (WARMUP * PERIOD + 0.4e-9, 0.0)]
    prev = 0.0
    lo, hi = EDGE_GRID_NS
    for k, per in enumerate(sched):
        t0 = (WARMUP + k) * PERIOD
        te = t0 + T_EDGE
        # the new phase on the branch nearest the old, so that the jump is short
        start = per["phi"] + per["w"] * (t0 + 0.5e-9 - te)
        start += 2 * np.pi * np.round((prev - start) / (2 * np.pi))
        times = [t0 + 0.5e-9] + [te + j * 2e-9 for j in range(-lo // 2, hi // 2 + 1)]
        times += [t0 + PERIOD + 0.4e-9]
        arg += [(t, start + per["w"] * (t - t0 - 0.5e-9)) for t in times
                if t0 + 0.5e-9 <= t <= t0 + PERIOD + 0.4e-9]
        prev = arg[-1][1]
    tstop = (WARMUP + len(sched)) * PERIOD
    a = amp.pop()
    (run_dir / "hold_input.inc").write_text(
        "* input of model/blocks/hold.sp: a tone at one phase a period, 4 MS/s, the bench phases\n"
        f".include {ROOT / 'benches' / 'phases.inc'}\n"
        "XPH ph1 ph1e ph2 bench_phases\n"
        f"VARG arg 0 pwl({pwl([(t, f'{v:.10f}') for t, v in arg])})\n"
        f"BINP sp 0 v = 0.9 + {a / 2:.7f}*sin(v(arg))\n"
        f"BINN sn 0 v = 0.9 - {a / 2:.7f}*sin(v(arg))\n"
        "VSKIP skip 0 0\n"
        "VTHR thr 0 0\n")
    return tstop


def thermal_frames():
    """The thermal hold chain's frames: each a DC level of LEVELS_T, FRAME_T periods long."""
    return [dict(t0=(WARMUP_T + f * FRAME_T) * PERIOD, vd=v, s=0.0, tone=0)
            for f, v in enumerate(LEVELS_T)]


def write_hold_t_input(run_dir):
    """hold_t_input.inc: the thermal bias (THR high), one DC level a frame, each set 5 ns
    before its frame's track; SKIP high from each frame's first PH2 to its last, as the
    logic holds it, so that the flip switches stay closed through the frame."""
    pts_p, pts_n, skip = [(0.0, 0.9)], [(0.0, 0.9)], [(0.0, "0")]
    level = 0.0
    for fr in thermal_frames():
        t0 = fr["t0"]
        for t, v in ((t0 - 5e-9, level), (t0 - 4e-9, fr["vd"])):
            pts_p.append((t, 0.9 + v / 2))
            pts_n.append((t, 0.9 - v / 2))
        level = fr["vd"]
        t_on, t_off = t0 + 150e-9, t0 + (FRAME_T - 1) * PERIOD + 150e-9
        skip += [(t_on, "0"), (t_on + 0.1e-9, "{vdd}"), (t_off, "{vdd}"), (t_off + 0.1e-9, "0")]
    tstop = (WARMUP_T + FRAME_T * len(LEVELS_T)) * PERIOD
    (run_dir / "hold_t_input.inc").write_text(
        "* input of model/blocks/hold.sp: DC levels, one a frame, at the thermal bias, the bench phases\n"
        f".include {ROOT / 'benches' / 'phases.inc'}\n"
        "XPH ph1 ph1e ph2 bench_phases\n"
        f"VINP sp 0 pwl({pwl(pts_p)})\n"
        f"VINN sn 0 pwl({pwl(pts_n)})\n"
        f"VSKIP skip 0 pwl({pwl(skip)})\n"
        "VTHR thr 0 {vdd}\n")
    return tstop


def deck_from(template, run_dir, subst=None):
    text = (BLOCKS / template).read_text()
    for key, val in (subst or {}).items():
        text = text.replace(key, val)
    out = run_dir / template
    out.write_text(text)
    return out


CLOCK_DELAYS = ["s1e_delay_ns", "s1eb_delay_ns", "s2_delay_ns", "s2b_delay_ns"]


def hold_deck(run_dir, tag, inc, tstop, tmax, reltol, tclk):
    """model/blocks/hold.sp on the input INC; its wave and the clock drivers' delays."""
    wave = f"{tag}_wave.txt"
    deck = deck_from("hold.sp", run_dir, {"TSTOP": f"{tstop:.4e}", "TMAX": tmax, "TCLK": tclk,
                                          "RELTOL": reltol, "WAVE": wave, "INPUT": inc})
    deck = deck.rename(run_dir / f"{tag}.sp")
    text = ngspice(deck, run_dir, 900)
    clocks = figures(text, CLOCK_DELAYS)
    t, w = read_wave(run_dir / wave, ["outp", "outn", "sump", "sumn", "vcmo"])
    if t[-1] < tstop * 0.999:
        raise BenchError(f"{tag}.sp stopped early")
    return (t, w), clocks


def run_hold(run_dir):
    tstop = write_hold_input(run_dir)
    (t, w), clocks = hold_deck(run_dir, "hold", "hold_input.inc", tstop, HOLD_TMAX, HOLD_RELTOL,
                                "1u")
    rows = []
    for k, per in enumerate(hold_schedule()):
        t0 = (WARMUP + k) * PERIOD
        te = t0 + T_EDGE

        def at(name, tt):
            return float(np.interp(tt, t, w[name]))
        rows.append(dict(
            per, t0=t0,
            h55=at("outp", te + T_READ) - at("outn", te + T_READ),
            h75=at("outp", te + 75e-9) - at("outn", te + 75e-9),
            hset=at("outp", te + T_SETTLED) - at("outn", te + T_SETTLED),
            dev=at("outp", te - 2e-9) - at("outn", te - 2e-9),
        ))
    return rows, (t, w), clocks


def run_hold_t(run_dir):
    """The thermal hold chain: each frame's differential output just before its hold edge
    (dev) and at the reads READS_T after it."""
    tstop = write_hold_t_input(run_dir)
    (t, w), clocks = hold_deck(run_dir, "hold_t", "hold_t_input.inc", tstop, HOLD_T_TMAX,
                               HOLD_T_RELTOL, f"{PERIOD:.4e}")
    rows = []
    for fr in thermal_frames():
        te = fr["t0"] + T_EDGE

        def at(tt):
            return float(np.interp(tt, t, w["outp"]) - np.interp(tt, t, w["outn"]))
        rows.append(dict(fr, dev=at(te - 2e-9), **{key: at(te + t) for key, t in READS_T}))
    return rows, (t, w), clocks


def step_rate(ts, vs, v0, v1):
    """Mean slope of a step from v0 to v1 between 30% and 70% of it, in V/us."""
    step = v1 - v0
    if abs(step) < 0.05:
        raise BenchError(f"flip step only {step:.3f} V")
    frac = (vs - v0) / step
    i30 = np.argmax(frac >= 0.3)
    i70 = np.argmax(frac >= 0.7)
    if not (0 < i30 < i70):
        raise BenchError("no 30% to 70% crossing of a flip step")
    t30 = np.interp(0.3, frac[i30 - 1:i30 + 1], ts[i30 - 1:i30 + 1])
    t70 = np.interp(0.7, frac[i70 - 1:i70 + 1], ts[i70 - 1:i70 + 1])
    return 0.4 * abs(step) / (t70 - t30) / 1e6


def slew(wave, rows, t_end=T_SETTLED):
    """Slews on the full-scale flip steps, from 2.5 ns after the hold edge to the settled
    level (t_end after it): each output side's at the fitted tone (rising, falling), and the
    least of the differential output's half-step at both tones, which the model takes for
    each side (a side's own step also carries the output CM's move, which the differential
    does not)."""
    t, w = wave
    rising, falling, diff = [], [], []
    for r in rows:
        if abs(abs(r["vd"]) - 0.5) > 1e-9:
            continue
        te = r["t0"] + T_EDGE
        sel = (t > te + 2.5e-9) & (t < te + t_end)
        ts = t[sel]
        half = (w["outp"] - w["outn"]) / 2
        diff.append(step_rate(ts, half[sel], float(np.interp(te + 2.5e-9, t, half)),
                              float(np.interp(te + t_end, t, half))))
        if r.get("tone", 0) != 0:
            continue
        for side in ("outp", "outn"):
            v0 = float(np.interp(te + 2.5e-9, t, w[side]))
            v1 = float(np.interp(te + t_end, t, w[side]))
            (rising if v1 > v0 else falling).append(step_rate(ts, w[side][sel], v0, v1))
    if not rising or not falling:
        raise BenchError("no full-scale flip step to measure the slew on")
    return dict(rise=min(rising), fall=min(falling), diff=min(diff))


def project_deck(name, run_dir):
    """A bench of benches/ run on this corner's cells: its title, then the
    header and the cells in place of its own .include of circuits/."""
    lines = (ROOT / "benches" / f"{name}.sp").read_text().splitlines()
    out = [lines[0], ".include header.spice", ".include cells.spice"]
    for line in lines[1:]:
        low = line.strip().lower()
        if low.startswith(".include circuits/"):
            continue
        if low.startswith(".include ") and not line.split()[1].startswith("/"):
            line = f".include {ROOT / line.split()[1]}"
        out.append(line)
    deck = run_dir / f"bench_{name}.sp"
    deck.write_text("\n".join(out) + "\n")
    return deck


def run_ron(run_dir):
    """benches/ron.sp on the extracted sampler: Ron of each side at five levels."""
    text = ngspice(project_deck("ron", run_dir), run_dir, 300)
    vals = {}
    for line in text.splitlines():
        line = line.strip().strip('"')
        for side in ("ron_inp_ohm", "ron_inn_ohm"):
            if line.startswith(side + " at"):
                vals[side] = [float(x) for x in line.split(":", 1)[1].split()]
    if set(vals) != {"ron_inp_ohm", "ron_inn_ohm"} or any(len(v) != 5 for v in vals.values()):
        raise BenchError("ron.sp: no Ron at five levels")
    levels = np.array([0.65, 0.775, 0.9, 1.025, 1.15])
    # both switches are the same device: P at its level, N mirrored about 0.9 V
    ron = (np.array(vals["ron_inp_ohm"]) + np.array(vals["ron_inn_ohm"])[::-1]) / 2
    c2, c1, c0 = np.polyfit(levels - 0.9, ron, 2)
    var = max(np.ptp(vals["ron_inp_ohm"]), np.ptp(vals["ron_inn_ohm"]))
    miss = np.max(np.abs(np.polyval([c2, c1, c0], levels - 0.9) - ron))
    return dict(ron_mid=c0, ron_slope=c1, ron_curv=c2, ron_var=var, ron_max=ron.max(),
                ron_miss=miss)


LOOP_T = ["gain_mid_t_db", "gain_edge_t_db", "tau_t_ns", "gm_t_ms", "iq_t_ua"]


def run_loop(run_dir):
    """benches/loop.sp: the hold loop's gain at mid-swing and at +-0.25 V a side (the lower),
    and its unity-gain frequency; at the thermal bias its own gains, tau, gm and current;
    its own margin checks do not stop the model."""
    text = ngspice(project_deck("loop", run_dir), run_dir, 600, own_checks=True)
    f = figures(text, ["gain_mid_db", "gain_edgep_db", "gain_edgen_db", "fu_d"] + LOOP_T)
    f["gain_edge_db"] = min(f["gain_edgep_db"], f["gain_edgen_db"])
    f["tau_ns"] = 1e9 / (2 * np.pi * f["fu_d"])
    return f


NETWORK = ["cs_pf", "c_top_pf", "c_plate_pf", "beta", "int_gain", "int_load_pf", "int_pole_khz"]


def run_network(run_dir):
    """model/blocks/network.sp: Cs, the plates' capacitance in track, the feedback factor in
    hold and the integration gain in calibration, at this corner's models and cap corner."""
    f = figures(ngspice(deck_from("network.sp", run_dir), run_dir, 300), NETWORK)
    if not (0.5 < f["cs_pf"] < 2.0 and f["cs_pf"] <= f["c_plate_pf"] < 2 * f["cs_pf"]
            and 0.3 < f["beta"] < 1.0 and f["int_gain"] > 0):
        raise BenchError(f"network.sp: figures out of reach {f}")
    return f


def run_noise(run_dir, ron_mid):
    deck = deck_from("noise.sp", run_dir, {".param ph=1 ron=100": f".param ph=1 ron={ron_mid:.3f}"})
    text = ngspice(deck, run_dir, 300)
    return figures(text, ["ktc_uv_rms", "hold_noise_uv_rms", "trim_step_mv", "gm_ms"])


# ---------------------------------------------------------------- the fit
def x_in(vd, a_mid, a_edge):
    """The model's OTA input that holds v_d: integral of dv / A(v), A = A_mid (1 - g u^2)."""
    g = 1 - a_edge / a_mid
    u = np.asarray(vd) / 0.5
    if g < 1e-9:
        return np.asarray(vd) / a_mid
    return (0.5 / a_mid) * np.arctanh(np.sqrt(g) * u) / np.sqrt(g)


def side(v0, v1, t, p):
    """One output side t ns after the flip, from v0 to v1: the model's own equation."""
    d = v1 - v0
    sg = -1.0 if d < 0 else 1.0
    sr = (p["SLEW_POS_V_US"] if d > 0 else p["SLEW_NEG_V_US"]) * 1e-3
    ad = sg * d
    tau = p["TAU_NS"]
    t_ov = (ad - sr * tau) / sr if ad > sr * tau else 0.0
    e = ad - sr * t if t < t_ov else (ad - sr * t_ov) * np.exp(-(t - t_ov) / tau)
    return v1 - sg * e


TAIL_TERMS = ("TAIL_S1", "TAIL_S3", "TAIL_S5", "TAIL_D1", "TAIL_D3", "TAIL_DEV3")


def tail_terms(v, dev):
    """The slow tail's terms at the read: S1 v, S3 v^3, S5 v^5, D1 dev, D3 dev v^2,
    DEV3 dev^3."""
    return [v, v ** 3, v ** 5, dev, dev * v ** 2, dev ** 3]


def odd_rows(rows):
    """The part of each held value odd in the tone (phase phi against phi + pi), and the
    largest even part: the differential model carries the odd part."""
    by_phase = {(r["tone"], r["phase"]): r for r in rows}
    keys = ("vd", "s", "h55", "h75", "hset", "dev")
    odd, even = [], 0.0
    for tone in sorted({r["tone"] for r in rows}):
        for i in range(PHASES // 2):
            a, b = by_phase[(tone, i)], by_phase[(tone, i + PHASES // 2)]
            odd.append(dict({k: (a[k] - b[k]) / 2 for k in keys},
                            tone=tone, phi=a["phi"], a=a["a"], w=a["w"]))
            even = max(even, abs(a["h55"] + b["h55"]) / 2)
    return odd, even


def dev_of(trk_ns, trk_tau_ns, phi, w, a):
    """The outputs' deviation in track that the model gives for the tone a sin(wt) at
    phase phi (w in rad/ns): the slope a w cos(phi) times -TRK_DEV_NS through one pole
    of TRK_DEV_TAU_NS."""
    wt = np.asarray(w) * trk_tau_ns
    return -trk_ns * np.asarray(a) * w / np.sqrt(1 + wt ** 2) * np.cos(np.asarray(phi) - np.arctan(wt))


def fit_dev(phi, w, a, dev):
    """TRK_DEV_NS and TRK_DEV_TAU_NS of the deviations dev at the tones' phases: for each
    pole on a grid (0.05 to 300 ns, then finer about the best) the gain is a linear fit."""
    dev = np.asarray(dev)

    def best_of(taus):
        best = None
        for tau in taus:
            g = dev_of(1.0, tau, phi, w, a)
            k = float(g @ dev / (g @ g))
            err = float(np.sum((k * g - dev) ** 2))
            if best is None or err < best[0]:
                best = (err, k, tau)
        return best
    grid = np.geomspace(0.05, 300.0, 241)
    _, _, tau = best_of(grid)
    step = grid[1] / grid[0]
    _, k, tau = best_of(np.geomspace(tau / step, tau * step, 201))
    return k, tau


def odd_harmonics(res, phi):
    """Amplitudes of the harmonics SPUR_HARMONICS of a tone's odd part, given at phases
    phi over half a cycle (its other half is the negative)."""
    ph = np.concatenate([phi, np.asarray(phi) + np.pi])
    r = np.concatenate([res, -np.asarray(res)])
    return [abs(np.sum(r * np.exp(-1j * k * ph))) * 2 / len(ph) for k in SPUR_HARMONICS]


def chain_spur(rows):
    """The largest spur of the hold chain's reads at 55 ns, fitted tone, odd part: its
    amplitude in uV and its place in SPUR_HARMONICS."""
    odd, _ = odd_rows(rows)
    odd = [r for r in odd if r["tone"] == 0]
    h = odd_harmonics([r["h55"] for r in odd], [r["phi"] for r in odd])
    return max(h) * 1e6, int(np.argmax(h))


def fit(ron, loop, net, clocks, rows, slews, noise):
    """The model's parameters at this corner; each fit's miss of its data as it moves a
    harmonic of a tone at the held output, at the largest spur's harmonic (info["miss_uv"])
    and the most at the others (info["others_uv"]), and its largest miss at a phase
    (info["max_uv"]), in uV."""
    p = {}
    p["RS_OHM"] = RS
    p["RON_MID_OHM"] = ron["ron_mid"]
    p["RON_SLOPE_OHM_V"] = ron["ron_slope"]
    p["RON_CURV_OHM_V2"] = ron["ron_curv"]
    p["CS_PF"] = net["cs_pf"]
    p["CP_PF"] = net["c_plate_pf"] - net["cs_pf"]
    miss = {}
    w = 2 * np.pi * FIN * 1e-9                            # rad/ns
    # Ron's miss, as the tracking error it makes at the tone's steepest point
    miss["ron"] = 2 * AMP * w * 1e9 * ron["ron_miss"] * net["c_plate_pf"] * 1e-12 * 1e6
    most = {"ron": miss["ron"]}
    others = {"ron": miss["ron"]}
    spur_uv, i_spur = chain_spur(rows)
    # both tones' odd parts: each fit runs over both tones. The linear part of each term
    # (gain and delay, which move only the fundamental) is fitted per tone, the model
    # taking the fitted tone's (tone 0); the non-linear part is one for both tones
    odd, even = odd_rows(rows)
    vd = np.array([r["vd"] for r in odd])
    sl = np.array([r["s"] for r in odd]) * 1e-9          # V/ns
    hset = np.array([r["hset"] for r in odd])
    h55 = np.array([r["h55"] for r in odd])
    dev = np.array([r["dev"] for r in odd])
    tone = np.array([r["tone"] for r in odd])
    phi = np.array([r["phi"] for r in odd])
    n_tones = len(TONES)

    def missed(name, res):
        """A fit's residual (V at the held output, one an odd row): its harmonics over the
        tones, at the spur's and the most at the others, and its largest value."""
        h = np.max([odd_harmonics(res[tone == k], phi[tone == k]) for k in range(n_tones)],
                   axis=0) * 1e6
        miss[name] = float(h[i_spur])
        others[name] = float(np.max(np.delete(h, i_spur)))
        most[name] = float(np.max(np.abs(res))) * 1e6

    def per_tone(x):
        """x split into one column a tone, zero in the other tones' rows."""
        return [np.where(tone == k, x, 0.0) for k in range(n_tones)]
    # the held value, settled: a static part odd in the level, a tracking lag even in it
    # and a part in v s^2, h = a1 v + a3 v^3 + a5 v^5 - (t0 + t2 v^2 + t4 v^4 + t6 v^6) s
    # + k v s^2 (a1 and t0 a tone)
    basis = np.vstack(per_tone(vd) + per_tone(-sl)
                      + [vd ** 3, vd ** 5, -sl * vd ** 2, -sl * vd ** 4, -sl * vd ** 6,
                         vd * sl ** 2]).T
    i_a3 = 2 * n_tones
    c_set = np.linalg.lstsq(basis, hset, rcond=None)[0]
    c_55 = np.linalg.lstsq(basis, h55, rcond=None)[0]
    missed("track", basis @ c_set - hset)
    t0_tone = c_set[n_tones:2 * n_tones]                # ns
    t2, t4, t6 = c_set[i_a3 + 2:i_a3 + 5]               # ns/V^2, ns/V^4, ns/V^6
    p["TRK_VS2_NS2_V2"] = c_set[i_a3 + 5]
    p["TRK_V4S_NS_V4"], p["TRK_V6S_NS_V6"] = t4, t6
    t0 = t0_tone[0]
    static_coef = (c_set[0], c_set[i_a3], c_set[i_a3 + 1])   # a1 (tone 0), a3, a5
    static55_coef = (c_55[0], c_55[i_a3], c_55[i_a3 + 1])
    t_rc = (RS + ron["ron_mid"]) * net["c_plate_pf"] * 1e-3   # ns
    # the summing-node switches open at the later of their gates' edges; the rest of the
    # lag is the summing node's
    p["SAMPLE_DELAY_NS"] = max(clocks["s1e_delay_ns"], clocks["s1eb_delay_ns"])
    p["SUM_LAG_NS"] = t0 + p["SAMPLE_DELAY_NS"] - t_rc
    # the lag's level dependence less what Ron(v) gives the model's tracking itself:
    # (RS + Ron(v/2)) C and (RS + Ron(-v/2)) C average to (RS + R0 + R2 v^2 / 4) C
    p["TRK_V2S_NS_V2"] = t2 - ron["ron_curv"] / 4 * net["c_plate_pf"] * 1e-3
    if not 0.0 <= p["SUM_LAG_NS"] < 50.0:
        raise BenchError(f"summing node's lag {p['SUM_LAG_NS']:.2f} ns out of reach")
    # finite gain (small-signal, from the loop bench) and the feedback factor
    a_mid = 10 ** (loop["gain_mid_db"] / 20)
    a_edge = 10 ** (loop["gain_edge_db"] / 20)
    p["GAIN_MID_DB"] = loop["gain_mid_db"]
    p["GAIN_EDGE_DB"] = loop["gain_edge_db"]
    p["BETA"] = net["beta"]
    p["TAU_NS"] = loop["tau_ns"]
    # each settled sample less its tracking lag and the finite gain's part: what is left is
    # the hold edge's charge, q_d(v_d) = Q1 v + Q3 v^3 / 4 + Q5 v^5 / 16 (Q1 a tone)
    static = (hset + (t0_tone[tone] + t2 * vd ** 2 + t4 * vd ** 4 + t6 * vd ** 6) * sl
              - p["TRK_VS2_NS2_V2"] * vd * sl ** 2)
    resid = static - vd + x_in(static, a_mid, a_edge) / p["BETA"]
    qd = -resid * p["CS_PF"] * 1e3                      # fC
    qb = np.vstack(per_tone(vd) + [vd ** 3 / 4, vd ** 5 / 16]).T
    coef = np.linalg.lstsq(qb, qd, rcond=None)[0]
    missed("charge", (qb @ coef - qd) / (p["CS_PF"] * 1e3))
    if not np.all(np.isfinite(coef)):
        raise BenchError("hold edge charge: no fit")
    p["Q_LIN_FC_V"], p["Q_CUB_FC_V3"], p["Q_QUIN_FC_V5"] = coef[0], coef[-2], coef[-1]
    w_r = np.array([r["w"] for r in odd]) * 1e-9        # rad/ns
    a_r = np.array([r["a"] for r in odd])
    p["TRK_DEV_NS"], p["TRK_DEV_TAU_NS"] = fit_dev(phi, w_r, a_r, dev)
    dev_model = dev_of(p["TRK_DEV_NS"], p["TRK_DEV_TAU_NS"], phi, w_r, a_r)
    # slews; then the slow tail from the reads at 55 and 75 ns, less what slewing and the
    # loop's pole leave there: for each tail time constant on a grid the amplitudes are a
    # linear fit (S1 and D1 a tone), and the best of the grid is kept
    p["SLEW_POS_V_US"] = p["SLEW_NEG_V_US"] = slews["diff"]
    p["FLIP_DELAY_NS"] = (clocks["s2_delay_ns"] + clocks["s2b_delay_ns"]) / 2
    t_flip = T_PH2 * 1e9 + p["FLIP_DELAY_NS"]
    best = None
    for tail_tau in np.geomspace(3.0, 300.0, 80):
        cols, target = [], []
        for t_read, key in ((55.0, "h55"), (75.0, "h75")):
            tt = t_read - t_flip
            for r in odd:
                fast = side(r["dev"] / 2, r["hset"] / 2, tt, p) - side(-r["dev"] / 2, -r["hset"] / 2, tt, p)
                decay = np.exp(-(t_read - 55.0) / tail_tau)
                terms = tail_terms(r["hset"], r["dev"])
                own = [1.0 if r["tone"] == k else 0.0 for k in range(n_tones)]
                cols.append([x * decay for x in ([terms[0] * o for o in own] + terms[1:3]
                                                 + [terms[3] * o for o in own] + terms[4:])])
                target.append(r[key] - fast)
        m, y = np.array(cols), np.array(target)
        k = np.linalg.lstsq(m, y, rcond=None)[0]
        err = np.max(np.abs(m @ k - y))
        if best is None or err < best[0]:
            best = (err, tail_tau, k, m @ k - y)
    _, p["TAIL_TAU_NS"], k, tail_res = best
    # the fitted tone's S1 and D1, and the shared S3, S5, D3, DEV3
    p.update(dict(zip(TAIL_TERMS, [k[0], k[n_tones], k[n_tones + 1], k[n_tones + 2],
                                   k[2 * n_tones + 2], k[2 * n_tones + 3]])))
    # the tail's miss at the read (55 ns, the first half of its rows); at 75 ns, the largest
    missed("tail", tail_res[:len(odd)])
    most["tail"] = float(np.max(np.abs(tail_res))) * 1e6
    # the deviation's miss, as the tail's dev terms carry it to the read
    missed("dev", (p["TAIL_D1"] + p["TAIL_D3"] * hset ** 2) * (dev_model - dev)
           + p["TAIL_DEV3"] * (dev_model ** 3 - dev ** 3))
    p["TRIM_STEP_MV"] = noise["trim_step_mv"]
    p["INT_GAIN"] = net["int_gain"]
    p["NOISE_UV_RMS"] = float(np.hypot(noise["ktc_uv_rms"], noise["hold_noise_uv_rms"]))
    p["VDD"] = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    info = dict(t0=t0, t2=t2, static=static_coef, static55=static55_coef, miss_uv=miss,
                others_uv=others, max_uv=most, even=even, spur_uv=spur_uv,
                spur_harmonic=SPUR_HARMONICS[i_spur],
                hd3_block=block_hd3(rows))
    return p, info


def static_d(vd, p, a_mid, a_edge):
    """The model's held value, settled, for a DC level vd (differential), less its offset:
    each plate less its hold-edge charge over Cs, then the flip-around with the gain A(v)."""
    vd = np.asarray(vd, dtype=float)
    x = vd / 2

    def q(x):
        return p["Q_LIN_FC_V"] * x + p["Q_CUB_FC_V3"] * x ** 3 + p["Q_QUIN_FC_V5"] * x ** 5
    vs = vd - (q(x) - q(-x)) / (p["CS_PF"] * 1e3)
    vt = vs
    for _ in range(6):
        vt = vs - x_in(vt, a_mid, a_edge) / p["BETA"]
    return vt


TAIL_T_TERMS = ("TAIL_T_C1", "TAIL_T_C3", "TAIL_T_S1", "TAIL_T_S3")


def fit_thermal(p, loop, rows_t, slews_t):
    """The thermal parameter set: gain, its swing dependence and tau from the loop bench's
    thermal section, the slew from the thermal hold chain's full-scale flips, and the tail:
    what the chain's reads at 440, 690 and 940 ns leave beyond the model's settled value
    (its charge, from the 4 MS/s fit, and the flip-around at the thermal gain), odd in the
    level: a settled part C1 v + C3 v^3 and a decaying one (S1 v + S3 v^3) exp(-(t - 440 ns)
    / TAIL_T_TAU_NS). For each time constant on a grid the amplitudes are a linear fit, and
    the best of the grid is kept: six reads for five terms. Its miss in uV at the held output."""
    pt = {"GAIN_MID_T_DB": loop["gain_mid_t_db"], "GAIN_EDGE_T_DB": loop["gain_edge_t_db"],
          "TAU_T_NS": loop["tau_t_ns"], "SLEW_T_V_US": slews_t["diff"]}
    a_mid = 10 ** (pt["GAIN_MID_T_DB"] / 20)
    a_edge = 10 ** (pt["GAIN_EDGE_T_DB"] / 20)
    by_level = {r["vd"]: r for r in rows_t}
    keys = [key for key, _ in READS_T]
    odd = []
    for v in sorted(x for x in by_level if x > 0):
        if -v not in by_level:
            raise BenchError(f"thermal hold chain: no level -{v} to pair with {v}")
        a, b = by_level[v], by_level[-v]
        odd.append(dict({k: (a[k] - b[k]) / 2 for k in keys}, vd=v,
                        even=(a["h940"] + b["h940"]) / 2))
    vt = static_d(np.array([r["vd"] for r in odd]), p, a_mid, a_edge)
    pslew = {"SLEW_POS_V_US": pt["SLEW_T_V_US"], "SLEW_NEG_V_US": pt["SLEW_T_V_US"],
             "TAU_NS": pt["TAU_T_NS"]}
    t_flip = T_PH2 * 1e9 + p["FLIP_DELAY_NS"]
    best = None
    for tau in np.geomspace(10.0, 10000.0, 121):
        cols, target = [], []
        for key, t_read in READS_T:
            t_ns = t_read * 1e9
            decay = np.exp(-(t_ns - T_READ_T * 1e9) / tau)
            for r, v in zip(odd, vt):
                fast = side(0.0, v / 2, t_ns - t_flip, pslew) - side(0.0, -v / 2, t_ns - t_flip, pslew)
                cols.append([v, v ** 3, v * decay, v ** 3 * decay])
                target.append(r[key] - fast)
        m, y = np.array(cols), np.array(target)
        k = np.linalg.lstsq(m, y, rcond=None)[0]
        err = np.max(np.abs(m @ k - y))
        if best is None or err < best[0]:
            best = (err, tau, k)
    err, pt["TAIL_T_TAU_NS"], k = best
    pt.update(dict(zip(TAIL_T_TERMS, k)))
    info = dict(miss_uv=err * 1e6, even_uv=max(abs(r["even"]) for r in odd) * 1e6,
                gain_error_pct=100 * (odd[-1]["h940"] / odd[-1]["vd"] - 1),
                settle_uv=max(abs(r["h440"] - r["h940"]) for r in rows_t) * 1e6)
    return pt, info


def block_hd3(rows):
    """The hold chain's own third harmonic: the 55 ns reads at the tone's 16 phases."""
    h = np.zeros(PHASES)
    for r in rows:
        if r["tone"] == 0:
            h[r["phase"]] = r["h55"]
    x = np.fft.rfft(h)
    return 20 * np.log10(abs(x[3]) / abs(x[1]))


def inl_mv(levels, held):
    """Largest deviation of a static transfer from its best straight line (least squares),
    in mV: the thermal rate's t_inl figure, over 9 DC levels across full scale."""
    levels, held = np.asarray(levels, dtype=float), np.asarray(held, dtype=float)
    if len(levels) < 3 or len(levels) != len(held) or not np.all(np.isfinite(held)):
        raise BenchError("static transfer: too few or unreadable levels")
    b, a = np.polyfit(levels, held, 1)
    return float(np.max(np.abs(held - (a + b * levels)))) * 1e3


def hd3_dbc(a1, a3, a5, amp=0.5):
    """Third harmonic of a static transfer a1 v + a3 v^3 + a5 v^5 for a tone of amp volts."""
    h3 = a3 * amp ** 3 / 4 + a5 * 5 * amp ** 5 / 16
    return 20 * np.log10(abs(h3) / (a1 * amp))


# ---------------------------------------------------------------- the model in Icarus
def run_model(run_dir, params, n, cycles, noise, tag, amp=AMP, dc=0.0, rate=0, levels=0,
              t_read_ns=None):
    names = dict(params)
    if not noise:
        names["NOISE_UV_RMS"] = 0.0
    body = ", ".join(f".{k}({v:.9g})" for k, v in names.items())
    vh = run_dir / f"model_params_{tag}.vh"
    vh.write_text(f"`define MODEL_PARAMS {body}\n")
    vvp = run_dir / f"model_{tag}.vvp"
    samples = run_dir / f"model_samples_{tag}.txt"
    cmd = ["iverilog", "-g2012", f"-DPARAMS_FILE=\"{vh.name}\"", f"-I{run_dir}",
           f"-Ptb_model.N={n}", f"-Ptb_model.CYCLES={cycles}", f"-Ptb_model.AMP={amp}", f"-Ptb_model.DC={dc}",
           f"-Ptb_model.RATE_IN={rate}", f"-Ptb_model.LEVELS={levels}"]
    if t_read_ns is not None:
        cmd.append(f"-Ptb_model.T_READ={t_read_ns}")
    cmd += ["-o", str(vvp), str(ROOT / "model" / "tempo_hold_model.sv"),
            str(ROOT / "model" / "tb_model.sv"), str(ROOT / "rtl" / "tempo_cal.sv")]
    done = subprocess.run(cmd, cwd=run_dir, capture_output=True, text=True, timeout=120)
    if done.returncode != 0:
        raise BenchError(f"iverilog: {done.stdout}{done.stderr}"[-800:])
    done = subprocess.run(["vvp", "-n", str(vvp), f"+out={samples}"], cwd=run_dir,
                          capture_output=True, text=True, timeout=300)
    (run_dir / f"model_{tag}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not samples.exists():
        raise BenchError(f"vvp ({tag}): {done.stdout}{done.stderr}"[-800:])
    x = spectrum.read_samples(samples)
    if len(x) != (levels or n):
        raise BenchError(f"{tag}: {len(x)} samples, expected {levels or n}")
    return x


def sndr_db(x, tone_bin):
    _, spec = spectrum.sfdr_db(x, tone_bin)
    other = spec[1:].sum() - spec[tone_bin]
    return 10 * np.log10(spec[tone_bin] / other)


def main():
    """Run by signoff as the command bench `model` (signoff/tempo_hold.toml), once a
    corner: it works in $SIGNOFF_DIR, where signoff leaves header.spice (models,
    corner, temperature, vdd) and cells.spice (the blocks, the sampler as its
    extraction). Six ngspice runs of five decks go there:
      benches/ron.sp     the sampler alone: each switch's on-resistance at five levels;
      benches/loop.sp    the hold loop of the blocks: gain at mid-swing and at the
                         swing's edge, and tau, at the 4 MS/s and at the thermal bias
                         (its margin checks are its own rows);
      model/blocks/network.sp  Cs (the sampler alone, so the cap corner moves it), each
                         plate's capacitance in track, the feedback factor beta in hold
                         and the integration gain in calibration (the outputs' load);
      model/blocks/noise.sp  .noise of the sampling network in track and of the hold
                         loop; the pair's gm; the trim step by the servo at two codes;
      model/blocks/hold.sp   the hold chain of the blocks, clocked, each period a tone
                         at one of 16 phases (7/16 of a cycle apart, as a tone near
                         fs/2 visits them): the 1 Vpp 1.9375 MHz tone, then 1 Vpp at a
                         sixteenth of that frequency; read 55, 75 and 125 ns after the
                         hold edge and just before it (the outputs in track); and the
                         clock drivers' delays (the sample's and the flip's timing);
                         the tone a sine of an argument linear in each period, at
                         most 1 ns a time step;
      model/blocks/hold.sp   again at the thermal bias (THR high), DC levels of +-0.5
                         and +-0.25 V, one a frame of five periods held by SKIP; read
                         440, 690 and 940 ns after the hold edge, at most 5 ns a step.
    The fit splits each hold-chain sample into the model's terms: tracking (odd in
    the slope), finite gain (from the loop bench, with the network's beta) and the
    hold edge's charge (the rest of the static part), the outputs' deviation in
    track, the flip's slew (full-scale phases) and the slow tail at 55 and 75 ns.
    The linear part of each term (a gain or a delay, which moves the fundamental
    only) is fitted a tone and the model takes the 1.9375 MHz tone's; the
    non-linear part is one for both tones. Each fit's miss of its data, as it moves
    a harmonic of a tone at the held output, must lie below a quarter of the largest
    spur of the hold chain's 55 ns reads at 1.9375 MHz at that spur's harmonic, and
    below half of it at the other odd harmonics up to the 7th. The thermal set takes
    the loop bench's thermal gains and tau, the thermal chain's slew (full-scale
    flips) and its tail beyond the model's settled value (the 4 MS/s charge with the
    thermal gain), whose miss at a read must lie below FIT_T_UV.
    Icarus then runs model/tb_model.sv six times: 1024 points with 499 tone cycles,
    the same with the noise estimate, the 64 points of the transistor sfdr bench,
    the 64 points of the sfdr_0v8 bench (15 cycles at 0.8 Vpp: a tone and an
    amplitude that no fit saw), and at RATE = 1 the nine DC levels of the thermal
    bench, one a frame, read 940 ns (t_inl_mv, as the thermal bench's t_inl) and
    440 ns after the hold edge. Figures are printed 'name = value'; a failed
    simulation, a missing figure or a fit that misses its data exits 1.
    """
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        ron = run_ron(run_dir)
        loop = run_loop(run_dir)
        net = run_network(run_dir)
        noise = run_noise(run_dir, ron["ron_mid"])
        rows, wave, clocks = run_hold(run_dir)
        slews = slew(wave, rows)
        params, info = fit(ron, loop, net, clocks, rows, slews, noise)
        rows_t, wave_t, _ = run_hold_t(run_dir)
        slews_t = slew(wave_t, rows_t, T_SLEW_END_T)
        params_t, info_t = fit_thermal(params, loop, rows_t, slews_t)
        if info_t["miss_uv"] > FIT_T_UV:
            raise BenchError(f"thermal tail fit: its miss is {info_t['miss_uv']:.3g} uV at a read, "
                             f"against {FIT_T_UV:.3g} uV")
        params.update(params_t)
        x_long = run_model(run_dir, params, N_LONG, CYCLES_LONG, False, "long")
        x_noisy = run_model(run_dir, params, N_LONG, CYCLES_LONG, True, "noisy")
        x_short = run_model(run_dir, params, N_SHORT, CYCLES_SHORT, False, "short")
        x_check = run_model(run_dir, params, N_CHECK, CYCLES_CHECK, False, "0v8", AMP_CHECK)
        sfdr, _ = spectrum.sfdr_db(x_long, CYCLES_LONG)
        sfdr64, _ = spectrum.sfdr_db(x_short, CYCLES_SHORT)
        sfdr_check, _ = spectrum.sfdr_db(x_check, CYCLES_CHECK)
        sndr = sndr_db(x_noisy, CYCLES_LONG)
        # the thermal rate: the static transfer over N_INL levels read at 940 ns, as the
        # thermal bench's t_inl, and the same frames read at 440 ns
        levels = np.linspace(-2 * AMP, 2 * AMP, N_INL)
        x_940 = run_model(run_dir, params, 1, 0, False, "t940", rate=1, levels=N_INL,
                          t_read_ns=T_SETTLED_T * 1e9)
        x_440 = run_model(run_dir, params, 1, 0, False, "t440", rate=1, levels=N_INL,
                          t_read_ns=T_READ_T * 1e9)
        t_inl = inl_mv(levels, x_940)
        t_gain_error = 100 * (np.polyfit(levels, x_940, 1)[0] - 1)
        t_settle = float(np.max(np.abs(x_440 - x_940))) * 1e3
        spur = info["spur_uv"]
        limit, limit_others = FIT_SHARE * spur, FIT_SHARE_OTHERS * spur
        for name in info["miss_uv"]:
            for err, lim, where in ((info["miss_uv"][name], limit, "the spur's harmonic"),
                                    (info["others_uv"][name], limit_others, "another harmonic")):
                if not np.isfinite(err) or err > lim:
                    raise BenchError(f"{name} fit: its miss moves {where} by {err:.3g} uV at "
                                     f"the held output, against {lim:.3g} uV (the hold chain's "
                                     f"largest spur: {spur:.3g} uV)")
    except (BenchError, ValueError, subprocess.TimeoutExpired, OSError) as err:
        print(f"model: {err}", file=sys.stderr)
        return 1
    miss, most, others = info["miss_uv"], info["max_uv"], info["others_uv"]
    out = [
        ("sfdr_db", sfdr), ("sndr_db", sndr), ("sfdr64_db", sfdr64), ("sfdr_0v8_db", sfdr_check),
        ("t_inl_mv", t_inl), ("t_gain_error_pct", t_gain_error), ("t_settle_mv", t_settle),
        ("t_gain_mid_db", params["GAIN_MID_T_DB"]), ("t_gain_edge_db", params["GAIN_EDGE_T_DB"]),
        ("t_tau_ns", params["TAU_T_NS"]), ("t_gm_ms", loop["gm_t_ms"]), ("t_iq_ua", loop["iq_t_ua"]),
        ("t_slew_diff_v_us", slews_t["diff"]), ("t_slew_pos_v_us", slews_t["rise"]),
        ("t_slew_neg_v_us", slews_t["fall"]),
        ("t_tail_c1", params["TAIL_T_C1"]), ("t_tail_c3", params["TAIL_T_C3"]),
        ("t_tail_s1", params["TAIL_T_S1"]), ("t_tail_s3", params["TAIL_T_S3"]),
        ("t_tail_tau_ns", params["TAIL_T_TAU_NS"]), ("t_tail_fit_err_uv", info_t["miss_uv"]),
        ("t_fit_limit_uv", FIT_T_UV), ("t_even_part_uv", info_t["even_uv"]),
        ("t_chain_gain_error_pct", info_t["gain_error_pct"]),
        ("t_chain_settle_uv", info_t["settle_uv"]),
        ("chain_spur_uv", spur), ("chain_spur_harmonic", info["spur_harmonic"]),
        ("fit_limit_uv", limit), ("fit_limit_others_uv", limit_others),
        ("ron_fit_err_uv", miss["ron"]), ("track_fit_err_uv", miss["track"]),
        ("track_fit_others_uv", others["track"]), ("track_fit_max_uv", most["track"]),
        ("dev_fit_err_uv", miss["dev"]), ("dev_fit_others_uv", others["dev"]),
        ("noise_uv_rms", params["NOISE_UV_RMS"]),
        ("ktc_uv_rms", noise["ktc_uv_rms"]), ("hold_noise_uv_rms", noise["hold_noise_uv_rms"]),
        ("ron_ohm_mid", ron["ron_mid"]), ("ron_var_ohm", ron["ron_var"]),
        ("ron_slope_ohm_v", ron["ron_slope"]), ("ron_curv_ohm_v2", ron["ron_curv"]),
        ("sample_delay_ns", params["SAMPLE_DELAY_NS"]), ("sum_lag_ns", params["SUM_LAG_NS"]),
        ("trk_v2s_ns_v2", params["TRK_V2S_NS_V2"]), ("trk_v4s_ns_v4", params["TRK_V4S_NS_V4"]),
        ("trk_v6s_ns_v6", params["TRK_V6S_NS_V6"]), ("trk_vs2_ns2_v2", params["TRK_VS2_NS2_V2"]),
        ("tau_trk_ns", info["t0"]), ("tau_trk_var_ps", info["t2"] * 0.25 * 1e3),
        ("q_lin_fc_v", params["Q_LIN_FC_V"]), ("q_cub_fc_v3", params["Q_CUB_FC_V3"]),
        ("q_quin_fc_v5", params["Q_QUIN_FC_V5"]), ("q_fit_err_uv", miss["charge"]),
        ("q_fit_others_uv", others["charge"]), ("q_fit_max_uv", most["charge"]),
        ("gain_mid_db", params["GAIN_MID_DB"]), ("gain_edge_db", params["GAIN_EDGE_DB"]),
        ("cs_pf", params["CS_PF"]), ("cp_pf", params["CP_PF"]), ("c_top_pf", net["c_top_pf"]),
        ("beta", params["BETA"]), ("tau_ns", params["TAU_NS"]),
        ("flip_delay_ns", params["FLIP_DELAY_NS"]),
        ("slew_pos_v_us", slews["rise"]), ("slew_neg_v_us", slews["fall"]),
        ("slew_diff_v_us", slews["diff"]),
        ("trk_dev_ns", params["TRK_DEV_NS"]), ("trk_dev_tau_ns", params["TRK_DEV_TAU_NS"]),
        ("tail_s1", params["TAIL_S1"]), ("tail_s3", params["TAIL_S3"]),
        ("tail_s5", params["TAIL_S5"]), ("tail_d1", params["TAIL_D1"]),
        ("tail_d3", params["TAIL_D3"]), ("tail_dev3", params["TAIL_DEV3"]),
        ("tail_tau_ns", params["TAIL_TAU_NS"]), ("tail_fit_err_uv", miss["tail"]),
        ("tail_fit_others_uv", others["tail"]), ("tail_fit_max_uv", most["tail"]),
        ("even_part_uv", info["even"] * 1e6),
        ("trim_step_mv", params["TRIM_STEP_MV"]), ("int_gain", params["INT_GAIN"]),
        ("int_load_pf", net["int_load_pf"]), ("int_pole_khz", net["int_pole_khz"]),
        ("hd3_block_dbc", info["hd3_block"]),
        ("hd3_static55_dbc", hd3_dbc(*info["static55"])),
        ("hd3_static_settled_dbc", hd3_dbc(*info["static"])),
        ("hd3_track_dbc", 20 * np.log10(abs(info["t2"]) * 1e-9 * 0.5 ** 2 * 2 * np.pi * FIN / 4 + 1e-30)),
    ]
    print("model: sndr_db and noise_uv_rms carry a noise estimate from .noise "
          "(kT/C of the sampling network and the hold loop's noise), seeded")
    for name, val in out:
        if not np.isfinite(val):
            print(f"model: {name} is not a number", file=sys.stderr)
            return 1
        print(f"{name} = {val:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
