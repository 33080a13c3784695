#!/usr/bin/env python3
"""Writes the results table of README.md from one sign-off run."""
import argparse
import csv
import re
import sys
import tomllib

BEGIN = "<!-- results: written by scripts/results_table.py -->"
# benches whose circuit holds the sampler, which signoff takes from the drawn
# core's extraction; the other benches build their circuit from the blocks'
# schematics alone
WITH_SAMPLER = {"settle", "sfdr", "cal", "wake", "wake_sleep", "pd", "power", "misuse", "loop", "startup",
                "thermal", "switch", "sfdr_0v8"}
# what the other benches judge
SOURCE = {"model": "model (block simulations, extracted sampler)",
          "logic": "logic (RTL and routed netlist, Icarus)",
          "flow": "routed logic (OpenROAD, OpenSTA)"}
# figures that a post script makes from more than the bench's circuit
FIGURE_SOURCE = {"pd.ipd_liberty_ua": "extracted sampler, the logic's share by the kit's Liberty"}
END = "<!-- end of results -->"


def limits(path, config=None):
    """The specification's rows, then the project's own rows of the
    configuration (marked own). A row whose bench the configuration runs
    with no_corners is marked no_corner."""
    with open(path, "rb") as f:
        spec = tomllib.load(f)["spec"]
    rows = {row["name"]: row for row in spec}
    if config:
        with open(config, "rb") as f:
            conf = tomllib.load(f)
        for row in conf.get("spec", []):
            rows[row["name"]] = dict(row, own=True)
        cornerless = {b["name"] for b in conf.get("bench", []) if "no_corners" in b}
        for name, row in rows.items():
            if row["figure"].split(".")[0] in cornerless:
                rows[name] = dict(row, no_corner=True)
    return rows


def worst(row, values):
    if "max" in row and "min" not in row:
        return max(values, key=lambda v: v[1])
    if "min" in row and "max" not in row:
        return min(values, key=lambda v: v[1])
    return max(values, key=lambda v: abs(v[1]))


def meets(row, v):
    return ("max" not in row or v <= row["max"]) and ("min" not in row or v >= row["min"])


def table(values_csv, limits_toml, run, config=None):
    rows = limits(limits_toml, config)
    found = {}
    with open(values_csv) as f:
        reader = csv.DictReader(f)
        missing = {"row", "where", "value", "unit"} - set(reader.fieldnames or ())
        if missing:
            raise ValueError(f"{values_csv}: no column {', '.join(sorted(missing))}")
        for n, rec in enumerate(reader, start=2):
            try:
                value = float(rec["value"])
            except (TypeError, ValueError):
                raise ValueError(f"{values_csv}, line {n}: value {rec['value']!r} is not a number")
            found.setdefault(rec["row"], []).append((rec["where"], value, rec["unit"]))
    out = [f"Figures of `{run}`. Worst is over the corners the row names, and over the 20 mismatch "
           "seeds where it has them; \"no corner\" marks a bench that no corner bears on (the logic's and the "
           "flow's). The last column says what the row's bench simulates: a circuit "
           "with the sampler as its extracted layout (the other blocks as schematics), schematics only, "
           "the real-number model, or the logic.", "",
           "| row | limit | at tt | worst | where | all met | source |", "|---|---|---|---|---|---|---|"]
    for name, row in rows.items():
        lim = " and ".join(x for x in (f">= {row['min']:g}" if "min" in row else "",
                                        f"<= {row['max']:g}" if "max" in row else "") if x)
        unit = row.get("unit", "")
        vals = found.get(name)
        tag = " (stretch)" if row.get("stretch") else ""
        if row.get("own"):
            tag += " (project's row)"
        if not vals:
            where = ("a stretch row, gating nothing; its bench is not built yet" if row.get("stretch")
                     else "see signoff/pending")
            out.append(f"| {name}{tag} | {lim} {unit} | not measured | | | {where} | |")
            continue
        tt = [v for w, v, _ in vals if w == "tt"]
        bench = row["figure"].split(".")[0]
        nets = FIGURE_SOURCE.get(row["figure"]) or (
            "extracted sampler" if bench in WITH_SAMPLER else SOURCE.get(bench, "schematic"))
        w = worst(row, vals)
        ok = "yes" if all(meets(row, v) for _, v, _ in vals) else "no"
        if row.get("statistic"):
            ok = "yes" if meets(row, w[1]) else "no"
        if row.get("no_corner"):
            # signoff files a run with no corner under the row's one corner
            if len(vals) != 1:
                raise ValueError(f"row {name}: {len(vals)} values for a bench with no corner")
            tt, w = [], ("no corner", w[1])
        out.append(f"| {name}{tag} | {lim} {unit} | {tt[0]:.4g} | {w[1]:.4g} | {w[0]} | {ok} | {nets} |"
                   if tt else f"| {name}{tag} | {lim} {unit} | | {w[1]:.4g} | {w[0]} | {ok} | {nets} |")
    return "\n".join(out)


def main():
    """Reads build/signoff/tempo_hold/spec/values.csv (left by `signoff run
    signoff/tempo_hold.toml`) and the limits of signoff/tempo_hold.limits.toml,
    and replaces the block between the results markers of each file with a table:
    each row's limit, its figure at tt, its worst figure and where, and whether
    every corner meets it. The run is named in the table's caption (--run).
    """
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--values", default="build/signoff/tempo_hold/spec/values.csv")
    ap.add_argument("--limits", default="signoff/tempo_hold.limits.toml")
    ap.add_argument("--config", default="signoff/tempo_hold.toml",
                    help="the configuration, for the project's own rows")
    ap.add_argument("--readme", action="append",
                    help="a file with the results markers (README.md and doc/datasheet.md by default)")
    ap.add_argument("--run", required=True, help="the run that made the figures, as it is to be cited")
    args = ap.parse_args()
    try:
        block = BEGIN + "\n" + table(args.values, args.limits, args.run, args.config) + "\n" + END
    except (OSError, ValueError) as err:
        print(f"results_table.py: {err}", file=sys.stderr)
        return 1
    for path in args.readme or ["README.md", "doc/datasheet.md"]:
        text = open(path).read()
        if BEGIN not in text or END not in text:
            print(f"results_table.py: {path} has no results markers", file=sys.stderr)
            return 1
        text = re.sub(re.escape(BEGIN) + ".*?" + re.escape(END), lambda m: block, text, flags=re.S)
        open(path, "w").write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
