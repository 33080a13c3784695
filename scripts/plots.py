#!/usr/bin/env python3
"""Plots of the main job (make main): held output and spectrum"""
import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
from spectrum import sfdr_db, read_samples  # noqa: E402

# where `signoff sim ... BENCH [BENCH ...]` leaves its runs (make main), and
# where `signoff run` leaves them (--whole)
SIM = "build/signoff/tempo_hold.sim.{benches}/spec/{bench}/{corner}"
WHOLE = "build/signoff/tempo_hold/spec/{bench}/{corner}"


def main():
    """The held output of the settle bench and the spectrum of the sfdr bench,
    from the run folders that
    `signoff sim signoff/tempo_hold.toml BENCH --corner CORNER` leaves.
    Writes doc/plots/held_output.png and doc/plots/spectrum.png, each titled
    with the run that made it.
    """
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default="doc/plots")
    parser.add_argument("--commit", default="",
                        help="the commit of the run, named in the titles")
    parser.add_argument("--whole", action="store_true",
                        help="take the runs of `signoff run signoff/tempo_hold.toml`")
    args = parser.parse_args()
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    place = WHOLE if args.whole else SIM
    benches = "settle+sfdr+cal"
    wave = os.path.join(place.format(benches=benches, bench="settle", corner=args.corner), "settle_wave.txt")
    samples = os.path.join(place.format(benches=benches, bench="sfdr", corner=args.corner), "sfdr_samples.txt")
    for path in (wave, samples):
        if not os.path.exists(path):
            print(f"plots: {path} is missing; run make main first", file=sys.stderr)
            return 1
    os.makedirs(args.out, exist_ok=True)
    run = ("signoff run signoff/tempo_hold.toml, bench {}, " + args.corner if args.whole
           else f"signoff sim signoff/tempo_hold.toml settle sfdr cal --corner {args.corner}")
    if args.commit:
        run += f", commit {args.commit}"

    data = np.loadtxt(wave)
    t, v = data[:, 0], data[:, 1]
    keep = t >= 4.75e-6
    fig, ax = plt.subplots(figsize=(6, 3.2), dpi=100)
    ax.plot(t[keep] * 1e6, v[keep], lw=0.8)
    for edge in (5.121, 5.871):
        ax.axvline(edge + 0.055, color="r", lw=0.6, ls="--")
    ax.set_xlabel("time (us)")
    ax.set_ylabel("OUTP - OUTN (V)")
    ax.set_title("held output, -FS to +FS and back\n" + run.format("settle"), fontsize=8)
    fig.tight_layout()
    fig.savefig(os.path.join(args.out, "held_output.png"))

    x = read_samples(samples)
    value, spec = sfdr_db(x)
    db = 10 * np.log10(spec / spec.max() + 1e-30)
    fig, ax = plt.subplots(figsize=(6, 3.2), dpi=100)
    # each bin a line up from the plot's floor (-130 dBc) to its level
    floor = -130.0
    f = np.arange(len(db)) / len(x) * 4.0
    lvl = np.maximum(db, floor)
    ax.vlines(f, floor, lvl, lw=1.2)
    ax.plot(f, lvl, "o", ms=3)
    ax.set_xlabel("frequency (MHz), fs = 4 MS/s")
    ax.set_ylabel("dBc")
    ax.set_ylim(floor, 5)
    ax.set_title(f"64 held samples, SFDR {value:.1f} dB\n" + run.format("sfdr"), fontsize=8)
    fig.tight_layout()
    fig.savefig(os.path.join(args.out, "spectrum.png"))
    print(f"plots: wrote {args.out}/held_output.png and {args.out}/spectrum.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
