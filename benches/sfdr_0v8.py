#!/usr/bin/env python3
"""Post script of the sfdr_0v8 bench: SFDR of its coherent held samples."""
import os
import sys

import spectrum

N_SAMPLES = 64
TONE_BIN = 15


def main():
    """The sfdr_0v8 deck writes sfdr_0v8_samples.txt in its run folder
    ($SIGNOFF_DIR): 64 differential held outputs of a 0.8 Vpp tone, 15 cycles
    in the record. The SFDR is the sfdr bench's own (benches/spectrum.py).
    Printed as 'sfdr_db = X'; a missing, short or unreadable record exits 1.
    """
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "sfdr_0v8_samples.txt")
    if not os.path.exists(path):
        print(f"sfdr_0v8.py: no samples file {path}", file=sys.stderr)
        return 1
    try:
        samples = spectrum.read_samples(path)
    except ValueError as err:
        print(f"sfdr_0v8.py: {err}", file=sys.stderr)
        return 1
    if len(samples) != N_SAMPLES:
        print(f"sfdr_0v8.py: {len(samples)} samples in {path}, expected {N_SAMPLES}",
              file=sys.stderr)
        return 1
    value, _ = spectrum.sfdr_db(samples, TONE_BIN)
    print(f"sfdr_db = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
