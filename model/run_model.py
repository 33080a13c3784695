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
PHASES = 16                # hold chain: the tone's level and slope at 16 phases
PHASE_STEP = 7             # visited 7/16 of a cycle apart, as a tone near fs/2 is
WARMUP = 2                 # periods at 0 V before the first phase
RS = 200.0
N_LONG, CYCLES_LONG = 1024, 499
N_SHORT, CYCLES_SHORT = 64, 31
BETA = 0.75                # flip-around feedback factor, Cs / (Cs + Cin + Cpar)
FIT_MAX_UV = 100.0         # a fit may miss its data by a quarter of a -62 dBc spur, or of the
                           # largest spur that the model shows, whichever is larger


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
    """(level, slope) of each measured period: the 1 Vpp differential tone at one of
    PHASES phases, v = 0.5 sin(phi), dv/dt = 0.5 w cos(phi), in the tone's own order."""
    w = 2 * np.pi * FIN
    phis = [2 * np.pi * ((PHASE_STEP * k) % PHASES) / PHASES for k in range(PHASES)]
    return [(0.5 * np.sin(p), 0.5 * w * np.cos(p)) for p in phis]


def write_hold_input(run_dir):
    """PWL of each pin: in each period the tone itself, shifted so that the hold edge
    falls at the period's phase, on a 2 ns grid that holds the hold edge; the phase
    jumps 0.5 ns after each PH1 rise, while the switches close."""
    sched = hold_schedule()
    w = 2 * np.pi * FIN
    pts_p, pts_n = [(0.0, 0.9)], [(0.0, 0.9)]
    for k, (vd, s) in enumerate(sched):
        t0 = (WARMUP + k) * PERIOD
        te = t0 + T_EDGE
        phi = np.arctan2(vd / 0.5, s / (0.5 * w))
        times = [t0 + 0.5e-9] + [te + j * 2e-9 for j in range(-60, 65)] + [t0 + PERIOD + 0.4e-9]
        for t in times:
            if t0 + 0.5e-9 <= t <= t0 + PERIOD + 0.4e-9:
                d = 0.5 * np.sin(phi + w * (t - te))
                pts_p.append((t, 0.9 + d / 2))
                pts_n.append((t, 0.9 - d / 2))
    tstop = (WARMUP + len(sched)) * PERIOD

    def pwl(pts):
        pairs = [f"{t:.5e} {v:.7f}" for t, v in pts]
        return "\n+ ".join(" ".join(pairs[i:i + 6]) for i in range(0, len(pairs), 6))
    (run_dir / "hold_input.inc").write_text(
        "* input of model/blocks/hold.sp (the tone at one phase a period) and the bench phases\n"
        f".include {ROOT / 'benches' / 'phases.inc'}\n"
        "XPH ph1 ph1e ph2 bench_phases\n"
        f"VINP sp 0 pwl({pwl(pts_p)})\n"
        f"VINN sn 0 pwl({pwl(pts_n)})\n")
    return tstop


def deck_from(template, run_dir, subst=None):
    text = (BLOCKS / template).read_text()
    for key, val in (subst or {}).items():
        text = text.replace(key, val)
    out = run_dir / template
    out.write_text(text)
    return out


def run_hold(run_dir):
    tstop = write_hold_input(run_dir)
    ngspice(deck_from("hold.sp", run_dir, {"TSTOP": f"{tstop:.4e}"}), run_dir, 900)
    t, w = read_wave(run_dir / "hold_wave.txt", ["outp", "outn", "sump", "sumn", "vcmo"])
    if t[-1] < tstop * 0.999:
        raise BenchError("hold.sp stopped early")
    rows = []
    for k, (vd, s) in enumerate(hold_schedule()):
        t0 = (WARMUP + k) * PERIOD
        te = t0 + T_EDGE

        def at(name, tt):
            return float(np.interp(tt, t, w[name]))
        rows.append(dict(
            vd=vd, s=s, t0=t0,
            h55=at("outp", te + T_READ) - at("outn", te + T_READ),
            h75=at("outp", te + 75e-9) - at("outn", te + 75e-9),
            hset=at("outp", te + T_SETTLED) - at("outn", te + T_SETTLED),
            dev=at("outp", te - 2e-9) - at("outn", te - 2e-9),
            phase=(PHASE_STEP * k) % PHASES,
        ))
    return rows, (t, w)


def slew(wave, rows):
    """Slew of each output side on the full-scale flip steps: mean slope between
    30% and 70% of the side's step from VCMO to its settled level."""
    t, w = wave
    rising, falling = [], []
    for r in rows:
        if abs(abs(r["vd"]) - 0.5) > 1e-9:
            continue
        te = r["t0"] + T_EDGE
        sel = (t > te + 2.5e-9) & (t < te + T_SETTLED)
        for side in ("outp", "outn"):
            v0 = float(np.interp(te + 2.5e-9, t, w[side]))
            v1 = float(np.interp(te + T_SETTLED, t, w[side]))
            ts, vs = t[sel], w[side][sel]
            step = v1 - v0
            if abs(step) < 0.05:
                raise BenchError(f"flip step of {side} only {step:.3f} V")
            frac = (vs - v0) / step
            i30 = np.argmax(frac >= 0.3)
            i70 = np.argmax(frac >= 0.7)
            if not (0 < i30 < i70):
                raise BenchError("no 30% to 70% crossing of a flip step")
            t30 = np.interp(0.3, frac[i30 - 1:i30 + 1], ts[i30 - 1:i30 + 1])
            t70 = np.interp(0.7, frac[i70 - 1:i70 + 1], ts[i70 - 1:i70 + 1])
            rate = 0.4 * abs(step) / (t70 - t30) / 1e6    # V/us
            (rising if step > 0 else falling).append(rate)
    if not rising or not falling:
        raise BenchError("no full-scale flip step to measure the slew on")
    return min(rising), min(falling)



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
    return dict(ron_mid=c0, ron_slope=c1, ron_curv=c2, ron_var=var, ron_max=ron.max())


def run_loop(run_dir):
    """benches/loop.sp: the hold loop's gain at mid-swing and at +-0.25 V a side (the lower),
    and its unity-gain frequency; its own margin checks do not stop the model."""
    text = ngspice(project_deck("loop", run_dir), run_dir, 600, own_checks=True)
    f = figures(text, ["gain_mid_db", "gain_edgep_db", "gain_edgen_db", "fu_d"])
    f["gain_edge_db"] = min(f["gain_edgep_db"], f["gain_edgen_db"])
    f["tau_ns"] = 1e9 / (2 * np.pi * f["fu_d"])
    f["beta"] = BETA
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


TAIL_TERMS = ("TAIL_S1", "TAIL_S3", "TAIL_S5", "TAIL_D1", "TAIL_D3")


def tail_terms(v, dev):
    """The slow tail's terms at the read: S1 v, S3 v^3, S5 v^5, D1 dev, D3 dev v^2."""
    return [v, v ** 3, v ** 5, dev, dev * v ** 2]


def odd_rows(rows):
    """The part of each held value odd in the tone (phase phi against phi + pi), and the
    largest even part: the differential model carries the odd part."""
    by_phase = {r["phase"]: r for r in rows}
    keys = ("vd", "s", "h55", "h75", "hset", "dev")
    odd, even = [], 0.0
    for i in range(PHASES // 2):
        a, b = by_phase[i], by_phase[i + PHASES // 2]
        odd.append({k: (a[k] - b[k]) / 2 for k in keys})
        even = max(even, abs(a["h55"] + b["h55"]) / 2)
    return odd, even


def fit(ron, loop, rows, slews, noise):
    p = {}
    p["RS_OHM"] = RS
    p["RON_MID_OHM"] = ron["ron_mid"]
    p["RON_SLOPE_OHM_V"] = ron["ron_slope"]
    p["RON_CURV_OHM_V2"] = ron["ron_curv"]
    p["CS_PF"] = 1.0
    odd, even = odd_rows(rows)
    vd = np.array([r["vd"] for r in odd])
    sl = np.array([r["s"] for r in odd]) * 1e-9          # V/ns
    hset = np.array([r["hset"] for r in odd])
    h55 = np.array([r["h55"] for r in odd])
    dev = np.array([r["dev"] for r in odd])
    w = 2 * np.pi * FIN * 1e-9                            # rad/ns
    # the held value, settled: a static part odd in the level and a tracking lag even in
    # it, h = a1 v + a3 v^3 + a5 v^5 - (t0 + t2 v^2) s
    basis = np.vstack([vd, vd ** 3, vd ** 5, -sl, -sl * vd ** 2]).T
    c_set = np.linalg.lstsq(basis, hset, rcond=None)[0]
    c_55 = np.linalg.lstsq(basis, h55, rcond=None)[0]
    t0, t2 = c_set[3], c_set[4]                          # ns, ns/V^2
    t_rc = (RS + ron["ron_mid"]) * p["CS_PF"] * 1e-3      # ns
    if not -1.0 <= t0 - t_rc < 50.0:
        raise BenchError(f"sampling delay {t0 - t_rc:.2f} ns out of reach")
    p["SAMPLE_DELAY_NS"] = max(t0 - t_rc, 0.0)
    # finite gain (small-signal, from the loop bench) and the feedback factor
    a_mid = 10 ** (loop["gain_mid_db"] / 20)
    a_edge = 10 ** (loop["gain_edge_db"] / 20)
    p["GAIN_MID_DB"] = loop["gain_mid_db"]
    p["GAIN_EDGE_DB"] = loop["gain_edge_db"]
    p["BETA"] = loop["beta"]
    p["TAU_NS"] = loop["tau_ns"]
    # each settled sample less its tracking lag and the finite gain's part: what is left is
    # the hold edge's charge, q_d(v_d) = Q1 v + Q3 v^3 / 4 + Q5 v^5 / 16
    static = hset + (t0 + t2 * vd ** 2) * sl
    resid = static - vd + x_in(static, a_mid, a_edge) / loop["beta"]
    qd = -resid * p["CS_PF"] * 1e3                      # fC
    qb = np.vstack([vd, vd ** 3 / 4, vd ** 5 / 16]).T
    coef = np.linalg.lstsq(qb, qd, rcond=None)[0]
    q_err = np.max(np.abs(qb @ coef - qd)) / (p["CS_PF"] * 1e3) * 1e6   # uV
    if not np.all(np.isfinite(coef)):
        raise BenchError("hold edge charge: no fit")
    p["Q_LIN_FC_V"], p["Q_CUB_FC_V3"], p["Q_QUIN_FC_V5"] = coef
    # the outputs' deviation in track: dev = a cos(phi) + b sin(phi), the tone's slope
    # 0.5 w cos(phi) through one pole of TRK_DEV_TAU_NS
    cphi, sphi = sl / (0.5 * w), vd / 0.5
    a, b = np.linalg.lstsq(np.vstack([cphi, sphi]).T, dev, rcond=None)[0]
    theta = np.arctan2(-b, -a)
    if not 0.0 <= theta < np.pi / 2:
        theta = min(max(theta, 0.0), 1.5)
    amp = np.hypot(a, b)
    p["TRK_DEV_TAU_NS"] = max(np.tan(theta) / w, 0.05)
    p["TRK_DEV_NS"] = amp * np.sqrt(1 + (w * p["TRK_DEV_TAU_NS"]) ** 2) / (0.5 * w)
    # slews; then the slow tail from the reads at 55 and 75 ns, less what slewing and the
    # loop's pole leave there: for each tail time constant on a grid the five amplitudes
    # are a linear fit, and the best of the grid is kept
    p["SLEW_POS_V_US"], p["SLEW_NEG_V_US"] = slews
    p["FLIP_DELAY_NS"] = 0.5
    t_flip = 3.0 + p["FLIP_DELAY_NS"]
    best = None
    for tail_tau in np.geomspace(3.0, 300.0, 80):
        cols, target = [], []
        for t_read, key in ((55.0, "h55"), (75.0, "h75")):
            tt = t_read - t_flip
            for r in odd:
                fast = side(r["dev"] / 2, r["hset"] / 2, tt, p) - side(-r["dev"] / 2, -r["hset"] / 2, tt, p)
                decay = np.exp(-(t_read - 55.0) / tail_tau)
                cols.append([x * decay for x in tail_terms(r["hset"], r["dev"])])
                target.append(r[key] - fast)
        m, y = np.array(cols), np.array(target)
        k = np.linalg.lstsq(m, y, rcond=None)[0]
        err = np.max(np.abs(m @ k - y))
        if best is None or err < best[0]:
            best = (err, tail_tau, k)
    tail_err, p["TAIL_TAU_NS"], k = best
    p.update(dict(zip(TAIL_TERMS, k)))
    p["TRIM_STEP_MV"] = noise["trim_step_mv"]
    p["INT_GAIN"] = noise["gm_ms"] * 1e-3 * 250e-9 / 1.5e-12
    p["NOISE_UV_RMS"] = float(np.hypot(noise["ktc_uv_rms"], noise["hold_noise_uv_rms"]))
    p["VDD"] = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    info = dict(t0=t0, t2=t2, c_set=c_set, c_55=c_55, q_err=q_err, tail_err=tail_err, even=even,
                hd3_block=block_hd3(rows))
    return p, info


def block_hd3(rows):
    """The hold chain's own third harmonic: the 55 ns reads at the tone's 16 phases."""
    h = np.zeros(PHASES)
    for r in rows:
        h[r["phase"]] = r["h55"]
    x = np.fft.rfft(h)
    return 20 * np.log10(abs(x[3]) / abs(x[1]))


def hd3_dbc(a1, a3, a5, amp=0.5):
    """Third harmonic of a static transfer a1 v + a3 v^3 + a5 v^5 for a tone of amp volts."""
    h3 = a3 * amp ** 3 / 4 + a5 * 5 * amp ** 5 / 16
    return 20 * np.log10(abs(h3) / (a1 * amp))


# ---------------------------------------------------------------- the model in Icarus
def run_model(run_dir, params, n, cycles, noise, tag):
    names = dict(params)
    if not noise:
        names["NOISE_UV_RMS"] = 0.0
    body = ", ".join(f".{k}({v:.9g})" for k, v in names.items())
    vh = run_dir / f"model_params_{tag}.vh"
    vh.write_text(f"`define MODEL_PARAMS {body}\n")
    vvp = run_dir / f"model_{tag}.vvp"
    samples = run_dir / f"model_samples_{tag}.txt"
    cmd = ["iverilog", "-g2012", f"-DPARAMS_FILE=\"{vh.name}\"", f"-I{run_dir}",
           f"-Ptb_model.N={n}", f"-Ptb_model.CYCLES={cycles}", "-o", str(vvp),
           str(ROOT / "model" / "tempo_hold_model.sv"), str(ROOT / "model" / "tb_model.sv"),
           str(ROOT / "rtl" / "tempo_cal.sv")]
    done = subprocess.run(cmd, cwd=run_dir, capture_output=True, text=True, timeout=120)
    if done.returncode != 0:
        raise BenchError(f"iverilog: {done.stdout}{done.stderr}"[-800:])
    done = subprocess.run(["vvp", "-n", str(vvp), f"+out={samples}"], cwd=run_dir,
                          capture_output=True, text=True, timeout=300)
    (run_dir / f"model_{tag}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not samples.exists():
        raise BenchError(f"vvp ({tag}): {done.stdout}{done.stderr}"[-800:])
    x = spectrum.read_samples(samples)
    if len(x) != n:
        raise BenchError(f"{tag}: {len(x)} samples, expected {n}")
    return x


def sndr_db(x, tone_bin):
    _, spec = spectrum.sfdr_db(x, tone_bin)
    other = spec[1:].sum() - spec[tone_bin]
    return 10 * np.log10(spec[tone_bin] / other)


def main():
    """Run by signoff as the command bench `model` (signoff/tempo_hold.toml), once a
    corner: it works in $SIGNOFF_DIR, where signoff leaves header.spice (models,
    corner, temperature, vdd) and cells.spice (the blocks, the sampler as its
    extraction). Four ngspice decks run there:
      benches/ron.sp     the sampler alone: each switch's on-resistance at five levels;
      benches/loop.sp    the hold loop of the blocks: gain at mid-swing and at the
                         swing's edge, and tau (its margin checks are its own rows);
      model/blocks/noise.sp  .noise of the sampling network in track and of the hold
                         loop; the pair's gm; the trim step by the servo at two codes;
      model/blocks/hold.sp   the hold chain of the blocks, clocked, each period the
                         1.9375 MHz tone at one of 16 phases (7/16 of a cycle apart,
                         as a tone near fs/2 visits them), read 55, 75 and 125 ns after
                         the hold edge and just before it (the outputs in track).
    The fit splits each hold-chain sample into the model's terms: tracking (odd in
    the slope), finite gain (from the loop bench) and the hold edge's charge (the
    rest of the static part), the outputs' deviation in track, the flip's slews
    (full-scale phases) and the slow tail at 55 and 75 ns. Icarus then runs
    model/tb_model.sv three times: 1024 points with 499 tone cycles, the same with
    the noise estimate, and the 64 points of the transistor sfdr bench. Figures
    are printed 'name = value'; a failed simulation, a missing figure or a fit that
    misses its data exits 1.
    """
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        ron = run_ron(run_dir)
        loop = run_loop(run_dir)
        noise = run_noise(run_dir, ron["ron_mid"])
        rows, wave = run_hold(run_dir)
        slews = slew(wave, rows)
        params, info = fit(ron, loop, rows, slews, noise)
        x_long = run_model(run_dir, params, N_LONG, CYCLES_LONG, False, "long")
        x_noisy = run_model(run_dir, params, N_LONG, CYCLES_LONG, True, "noisy")
        x_short = run_model(run_dir, params, N_SHORT, CYCLES_SHORT, False, "short")
        sfdr, _ = spectrum.sfdr_db(x_long, CYCLES_LONG)
        sfdr64, _ = spectrum.sfdr_db(x_short, CYCLES_SHORT)
        sndr = sndr_db(x_noisy, CYCLES_LONG)
        limit = max(FIT_MAX_UV, 0.25 * 0.5 * 10 ** (-min(sfdr, sfdr64) / 20) * 1e6)
        for name, err in (("hold edge charge", info["q_err"]), ("settling tail", info["tail_err"] * 1e6)):
            if not np.isfinite(err) or err > limit:
                raise BenchError(f"{name}: the fit misses its data by {err:.1f} uV (limit {limit:.1f})")
    except (BenchError, ValueError, subprocess.TimeoutExpired, OSError) as err:
        print(f"model: {err}", file=sys.stderr)
        return 1
    out = [
        ("sfdr_db", sfdr), ("sndr_db", sndr), ("sfdr64_db", sfdr64),
        ("noise_uv_rms", params["NOISE_UV_RMS"]),
        ("ktc_uv_rms", noise["ktc_uv_rms"]), ("hold_noise_uv_rms", noise["hold_noise_uv_rms"]),
        ("ron_ohm_mid", ron["ron_mid"]), ("ron_var_ohm", ron["ron_var"]),
        ("ron_slope_ohm_v", ron["ron_slope"]), ("ron_curv_ohm_v2", ron["ron_curv"]),
        ("sample_delay_ns", params["SAMPLE_DELAY_NS"]),
        ("tau_trk_ns", info["t0"]), ("tau_trk_var_ps", info["t2"] * 0.25 * 1e3),
        ("q_lin_fc_v", params["Q_LIN_FC_V"]), ("q_cub_fc_v3", params["Q_CUB_FC_V3"]),
        ("q_quin_fc_v5", params["Q_QUIN_FC_V5"]), ("q_fit_err_uv", info["q_err"]),
        ("gain_mid_db", params["GAIN_MID_DB"]), ("gain_edge_db", params["GAIN_EDGE_DB"]),
        ("beta", params["BETA"]), ("tau_ns", params["TAU_NS"]),
        ("slew_pos_v_us", params["SLEW_POS_V_US"]), ("slew_neg_v_us", params["SLEW_NEG_V_US"]),
        ("trk_dev_ns", params["TRK_DEV_NS"]), ("trk_dev_tau_ns", params["TRK_DEV_TAU_NS"]),
        ("tail_s1", params["TAIL_S1"]), ("tail_s3", params["TAIL_S3"]),
        ("tail_s5", params["TAIL_S5"]), ("tail_d1", params["TAIL_D1"]),
        ("tail_d3", params["TAIL_D3"]),
        ("tail_tau_ns", params["TAIL_TAU_NS"]), ("tail_fit_err_uv", info["tail_err"] * 1e6),
        ("even_part_uv", info["even"] * 1e6),
        ("trim_step_mv", params["TRIM_STEP_MV"]), ("int_gain", params["INT_GAIN"]),
        ("hd3_block_dbc", info["hd3_block"]),
        ("hd3_static55_dbc", hd3_dbc(*info["c_55"][0:3])),
        ("hd3_static_settled_dbc", hd3_dbc(*info["c_set"][0:3])),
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
