#!/usr/bin/env python3
"""Post script of the sfdr and sfdr_0v8 benches: SFDR of the coherent held samples."""
import os
import sys

import numpy as np

N_SAMPLES = 64
TONE_BIN = 31


def sfdr_db(samples, tone_bin=TONE_BIN):
    """SFDR of a coherent record: fundamental over the largest spur."""
    x = np.asarray(samples, dtype=float)
    # one-sided power: every bin but DC and the Nyquist bin stands for two
    spec = np.abs(np.fft.rfft(x - x.mean())) ** 2
    spec[1:(len(x) + 1) // 2] *= 2
    fund = spec[tone_bin]
    others = np.delete(spec[1:], tone_bin - 1)
    spur = others.max()
    if fund <= 0 or spur <= 0:
        raise ValueError("degenerate spectrum")
    return 10 * np.log10(fund / spur), spec


def read_samples(path):
    """The value column of ngspice's wrdata; anything unread is an error."""
    rows = np.loadtxt(path, ndmin=2)
    if rows.shape[1] < 2:
        raise ValueError(f"{path}: expected 'index value' columns")
    values = rows[:, 1]
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{path}: a sample is not a finite number")
    return values


def main(argv=None):
    """The sfdr deck writes sfdr_samples.txt in its run folder ($SIGNOFF_DIR):
    ngspice wrdata columns 'index value' for the 64 differential held outputs,
    each read 55 ns after its hold edge. The tone is 31 cycles in 64 samples
    (1.9375 MHz at 4 MS/s), so no window is needed: every spur falls on a bin.
    The sfdr_0v8 bench names its own file and tone bin as the two arguments
    (sfdr_0v8_samples.txt 15: 15 cycles in 64, 0.8 Vpp).

    SFDR = power of the fundamental bin over the largest other bin (DC left
    out), in dB. Printed as 'sfdr_db = X'; a missing, short or unreadable
    record, or one with a value that is not a finite number, exits 1.
    """
    args = sys.argv[1:] if argv is None else argv
    if len(args) not in (0, 2):
        print("usage: spectrum.py [SAMPLES_FILE TONE_BIN]", file=sys.stderr)
        return 1
    name, tone_bin = (args[0], int(args[1])) if args else ("sfdr_samples.txt", TONE_BIN)
    run_dir = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(run_dir, name)
    if not os.path.exists(path):
        print(f"spectrum.py: no samples file {path}", file=sys.stderr)
        return 1
    try:
        samples = read_samples(path)
    except ValueError as err:
        print(f"spectrum.py: {err}", file=sys.stderr)
        return 1
    if len(samples) != N_SAMPLES:
        print(f"spectrum.py: {len(samples)} samples in {path}, expected {N_SAMPLES}",
              file=sys.stderr)
        return 1
    value, _ = sfdr_db(samples, tone_bin)
    print(f"sfdr_db = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
