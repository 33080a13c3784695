#!/usr/bin/env python3
"""Plots of the datasheet: held output, spectrum, trim transfer, wake, a change of rate"""
import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
from spectrum import sfdr_db, read_samples  # noqa: E402

# where make main's `signoff sim signoff/tempo_hold.toml BENCH --out build/signoff/main/BENCH`
# leaves each run, and where `signoff run` leaves them (--whole)
SIM = "build/signoff/main/{bench}/spec/{bench}/{corner}"
WHOLE = "{root}/build/signoff/tempo_hold/spec/{bench}/{corner}"
FILES = {"held": ("settle", "settle_wave.txt"), "spectrum": ("sfdr", "sfdr_samples.txt"),
         "trim": ("offset", "trim_transfer.txt"), "wake": ("wake", "wake_wave.txt"),
         "rate": ("switch", "switch_wave.txt")}
# PD releases of the wake bench (its tr0..tr3)
WAKE_RELEASES_US = (5.74, 8.31, 10.873, 13.44)


def find(place, bench, corner, name):
    """The file that a run left, or None. A bench with mismatch samples leaves
    CORNER_sample_N folders; the first sample's file is taken."""
    folder = place.format(bench=bench, corner=corner)
    path = os.path.join(folder, name)
    if os.path.exists(path):
        return path
    sampled = os.path.join(folder + "_sample_1", name)
    return sampled if os.path.exists(sampled) else None


def held(plt, path, title):
    data = np.loadtxt(path)
    t, v = data[:, 0], data[:, 1]
    keep = (t >= 5.5e-6) & (t <= 7.25e-6)
    fig, ax = plt.subplots(figsize=(6, 3.4), dpi=100)
    ax.plot(t[keep] * 1e6, v[keep], lw=0.8)
    for edge in (5.871, 6.621):
        ax.axvline(edge + 0.055, color="r", lw=0.6, ls="--")
    ax.set_xlabel("time (us)")
    ax.set_ylabel("OUTP - OUTN (V)")
    ax.set_title("held output, -FS to +FS and back; read 55 ns after the hold edge (red)\n" + title, fontsize=7)
    return fig


def spectrum(plt, path, title):
    x = read_samples(path)
    value, spec = sfdr_db(x)
    db = 10 * np.log10(spec / spec.max() + 1e-30)
    fig, ax = plt.subplots(figsize=(6, 3.4), dpi=100)
    floor = -130.0
    f = np.arange(len(db)) / len(x) * 4.0
    lvl = np.maximum(db, floor)
    ax.vlines(f, floor, lvl, lw=1.2)
    ax.plot(f, lvl, "o", ms=3)
    ax.set_xlabel("frequency (MHz), fs = 4 MS/s")
    ax.set_ylabel("dBc")
    ax.set_ylim(floor, 5)
    ax.set_title(f"64 held samples of a 1.9375 MHz tone, SFDR {value:.1f} dB\n" + title, fontsize=7)
    return fig


def trim(plt, path, title):
    data = np.loadtxt(path)
    code, vos = data[:, 0], data[:, 1] * 1e3
    fig, ax = plt.subplots(figsize=(6, 3.4), dpi=100)
    ax.plot(code, vos, ".-", lw=0.8, ms=3)
    ax.axhline(0, color="k", lw=0.5)
    ax.set_xlabel("trim code (32 = zero trim)")
    ax.set_ylabel("input-referred offset (mV)")
    step = np.abs(np.diff(vos))
    ax.set_title(f"trim transfer, step {step.mean():.3f} mV mean, {step.max():.3f} mV largest\n" + title,
                 fontsize=7)
    return fig


def wake(plt, path, title):
    data = np.loadtxt(path)
    t, v = data[:, 0], data[:, 1]
    fig, ax = plt.subplots(figsize=(6, 3.4), dpi=100)
    keep = t >= 4.5e-6
    ax.plot(t[keep] * 1e6, v[keep], lw=0.6)
    for r in WAKE_RELEASES_US:
        ax.axvline(r, color="r", lw=0.6, ls="--")
    ax.set_xlabel("time (us)")
    ax.set_ylabel("OUTP - OUTN (V)")
    ax.set_title("output through four power-downs, released at four phases (red)\n" + title, fontsize=7)
    return fig


def rate(plt, path, title):
    data = np.loadtxt(path)
    t, v, valid, rte, pd = data[:, 0], data[:, 1], data[:, 3], data[:, 5], data[:, 7]
    keep = t >= 4.0e-6
    fig, (ax, bx) = plt.subplots(2, 1, figsize=(6, 4.2), dpi=100, sharex=True,
                                 gridspec_kw={"height_ratios": [3, 1]})
    ax.plot(t[keep] * 1e6, v[keep], lw=0.6)
    ax.set_ylim(0.38, 0.42)
    ax.set_ylabel("OUTP - OUTN (V)")
    bx.plot(t[keep] * 1e6, valid[keep] / valid.max(), lw=0.6, label="VALID")
    bx.plot(t[keep] * 1e6, 1.1 + rte[keep] / max(rte.max(), 1e-9) * 0.5, lw=0.8, label="RATE")
    bx.plot(t[keep] * 1e6, 1.7 + pd[keep] / max(pd.max(), 1e-9) * 0.5, lw=0.8, label="PD")
    bx.set_yticks([])
    bx.legend(fontsize=6, loc="upper right", ncol=3)
    bx.set_xlabel("time (us)")
    ax.set_title("RATE 1 -> 0 -> 1 and a wake at RATE = 1, die ~25 codes from zero trim;\n"
                 "held output (y clipped to +-20 mV) and VALID\n" + title, fontsize=7)
    return fig


def main():
    """Reads the run folders that make main's `signoff sim
    signoff/tempo_hold.toml BENCH --corner CORNER --out
    build/signoff/main/BENCH` or `signoff run` (--whole ROOT, the project or
    clone that ran it) leaves, and writes OUT/NAME.png (build/plots unless
    --out names another folder, such as doc/plots for the committed ones),
    each titled with the run that made it. A missing run file exits 1."""
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default="build/plots")
    parser.add_argument("--commit", default="", help="the commit of the run, named in the titles")
    parser.add_argument("--whole", metavar="ROOT", default="",
                        help="take the runs of `signoff run signoff/tempo_hold.toml` under ROOT")
    parser.add_argument("--only", default="held,spectrum", help="comma list of " + ",".join(FILES))
    args = parser.parse_args()
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    names = [n for n in args.only.split(",") if n]
    for n in names:
        if n not in FILES:
            print(f"plots: unknown plot {n}", file=sys.stderr)
            return 1
    place = WHOLE.replace("{root}", args.whole) if args.whole else SIM
    os.makedirs(args.out, exist_ok=True)
    for n in names:
        bench, fname = FILES[n]
        path = find(place, bench, args.corner, fname)
        if path is None:
            print(f"plots: {fname} of the {bench} bench at {args.corner} is missing", file=sys.stderr)
            return 1
        sample = ", mismatch sample 1" if "_sample_" in path else ""
        run = (f"signoff run signoff/tempo_hold.toml, bench {bench}, {args.corner}{sample}" if args.whole
               else f"make main: signoff sim signoff/tempo_hold.toml {bench} --corner {args.corner}")
        if args.commit:
            run += f", commit {args.commit}"
        run += ("\nextracted sampler, other blocks schematic" if bench != "offset"
                else "\nschematic (the bench has no sampler)")
        fig = globals()[n](plt, path, run)
        fig.tight_layout()
        out = os.path.join(args.out, {"held": "held_output"}.get(n, n) + ".png")
        fig.savefig(out)
        print(f"plots: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
