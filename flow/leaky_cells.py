#!/usr/bin/env python3
"""Kit cells that tempo_cal's flow leaves unused, read from a Liberty file."""
import re
import sys

USAGE = """usage: leaky_cells.py LIBERTY BOUND_NA
    prints the sky130_fd_sc_hd cells that the flow must not use, one line:
    every combinational cell whose cell_leakage_power over the library's
    voltage exceeds BOUND_NA nA, but for the one buffer of each use (clkbuf_1
    for the clock tree, buf_1 for repairs, dlygate4sd3_1 for hold), and every
    flip-flop or latch stronger than drive 1."""
KEEP = {"clkbuf_1", "buf_1", "dlygate4sd3_1"}
SPECIAL = re.compile(r"(fill|tap|decap|diode|probe|lpflow|conb|macro)")


def main():
    if len(sys.argv) != 3:
        sys.exit(USAGE)
    text = open(sys.argv[1]).read()
    volts = float(re.search(r"nom_voltage\s*:\s*([\d.]+)", text)[1])
    if not re.search(r'leakage_power_unit\s*:\s*"1nW"', text):
        sys.exit(f"{sys.argv[1]}: leakage not in nW")
    bound = float(sys.argv[2])
    names = []
    for part in re.split(r'\n\s*cell \("', text)[1:]:
        name = part.split('"')[0]
        short = name.split("__")[1]
        leak = re.search(r"cell_leakage_power\s*:\s*([\d.eE+-]+)", part)
        if not leak or SPECIAL.match(short) or short in KEEP:
            continue
        if re.search(r"\n\s*(ff|latch|statetable)\s*\(", part):
            if not short.endswith("_1"):
                names.append(name)
        elif float(leak[1]) / volts > bound:
            names.append(name)
    if not names:
        sys.exit(f"no cell found in {sys.argv[1]}")
    print(" ".join(names))


if __name__ == "__main__":
    main()
