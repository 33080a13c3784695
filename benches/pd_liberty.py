#!/usr/bin/env python3
"""Post script of the pd bench: the routed logic's leakage as the kit's Liberty bounds it."""
import argparse
import os
import re
import sys

FLOW = "build/flow/results/sky130hd/tempo_cal/base"
LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_100C_1v95.lib"
KIT_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
PREFIX = "sky130_fd_sc_hd__"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
# the options of a DEF component that a routed block carries
DEF_OPTION = (r"(PLACED|FIXED|COVER) \( -?\d+ -?\d+ \) F?[NSEW]|UNPLACED"
              r"|SOURCE (NETLIST|DIST|USER|TIMING)|WEIGHT \d+")


class Unread(Exception):
    """A line or file that the script could not read as it expects."""


# ------------------------------------------------------------------ netlist
def netlist_cells(path):
    """Instance name -> cell of a flat gate-level Verilog netlist. Every
    statement must be a module header, a port or wire declaration, an assign,
    an instance or endmodule."""
    text = open(path).read()
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    cells = {}
    modules = 0
    rest = text
    # endmodule has no semicolon
    parts = re.split(r"\bendmodule\b", rest)
    if len(parts) < 2 or parts[-1].strip():
        raise Unread(f"{path}: no endmodule at the end")
    for body in parts[:-1]:
        for stmt in body.split(";"):
            s = " ".join(stmt.split())
            if not s:
                continue
            if re.fullmatch(r"module \S+ ?\(.*\)", s):
                modules += 1
            elif re.fullmatch(r"(input|output|inout|wire)( \[\d+:\d+\])? \S+( ?, ?\S+)*", s):
                pass
            elif re.fullmatch(r"assign \S+ ?= ?\S+", s):
                pass
            else:
                m = re.fullmatch(r"(\S+) (\\\S+ |[A-Za-z_][\w$]*) ?\((.*)\)", s)
                if not m:
                    raise Unread(f"{path}: unparsed statement: {s[:100]}")
                kind, name = m[1], m[2].strip()
                if not kind.startswith(PREFIX):
                    raise Unread(f"{path}: instance {name} of {kind}, not a {PREFIX} cell")
                if name in cells:
                    raise Unread(f"{path}: instance {name} twice")
                cells[name] = kind
    if modules != 1:
        raise Unread(f"{path}: {modules} modules, expected one flat module")
    if not cells:
        raise Unread(f"{path}: no cell instance")
    return cells


def def_components(path):
    """Component name -> cell of a DEF's COMPONENTS section; its count checked."""
    text = open(path).read()
    m = re.search(r"^COMPONENTS (\d+) ;\n(.*?)^END COMPONENTS", text, re.M | re.S)
    if not m:
        raise Unread(f"{path}: no COMPONENTS section")
    comps = {}
    for stmt in m[2].split(";"):
        s = " ".join(stmt.split())
        if not s:
            continue
        c = re.fullmatch(r"- (\S+) (\S+)((?: \+ [^+]*)*)", s)
        if not c or not all(re.fullmatch(DEF_OPTION, opt.strip()) for opt in c[3].split(" + ")[1:]):
            raise Unread(f"{path}: unparsed component: {s[:100]}")
        name = c[1].replace("\\", "")
        if name in comps:
            raise Unread(f"{path}: component {name} twice")
        comps[name] = c[2]
    if len(comps) != int(m[1]):
        raise Unread(f"{path}: {len(comps)} components read, the section declares {m[1]}")
    return comps


def all_cells(netlist, def_path):
    """Every cell of the routed block: the netlist's instances, and the DEF's
    components that the netlist does not hold (tap, fill and decap cells,
    which a netlist leaves out). Each netlist instance must be in the DEF as
    the same cell."""
    cells = netlist_cells(netlist)
    comps = def_components(def_path)
    plain = {name.replace("\\", "").strip(): kind for name, kind in cells.items()}
    for name, kind in plain.items():
        if comps.get(name) != kind:
            raise Unread(f"{def_path}: instance {name} ({kind}) of the netlist is "
                         f"{comps.get(name, 'missing')} in the DEF")
    physical = {}
    for name, kind in comps.items():
        if name in plain:
            continue
        if not re.match(PREFIX + r"(tap|fill|decap)", kind):
            raise Unread(f"{def_path}: component {name} ({kind}) is in the DEF but not in the netlist")
        physical[name] = kind
    return list(plain.values()) + list(physical.values())


# ------------------------------------------------------------------ Liberty
def liberty_header(text, path):
    unit = re.search(r"^\s*leakage_power_unit\s*:\s*\"?([^\";]+)\"?\s*;", text, re.M)
    if not unit or unit[1].strip() != "1nW":
        raise Unread(f"{path}: leakage_power_unit is {unit[1] if unit else 'missing'}, expected 1nW")
    volts = re.findall(r"^\s*nom_voltage\s*:\s*(" + NUMBER + r")\s*;", text, re.M)
    oc = re.search(r"operating_conditions\s*\(\"[^\"]*\"\)\s*\{[^}]*?\bvoltage\s*:\s*(" + NUMBER + r")\s*;", text)
    if not oc:
        raise Unread(f"{path}: no operating_conditions voltage")
    volt = float(oc[1])
    if volts and any(abs(float(v) - volt) > 1e-9 for v in volts):
        raise Unread(f"{path}: nom_voltage {volts} differs from operating_conditions {volt}")
    return volt


def cell_starts(text):
    """Cell name -> the offsets just past each 'cell ("NAME") {' of a Liberty."""
    starts = {}
    for m in re.finditer(r"\bcell\s*\(\s*\"?([^\"\s)]+)\"?\s*\)\s*\{", text):
        starts.setdefault(m[1], []).append(m.end())
    return starts


def cell_block(text, index, name, path):
    """The text of cell (NAME) { ... }, or None if the Liberty lacks it."""
    starts = index.get(name, [])
    if not starts:
        return None
    if len(starts) > 1:
        raise Unread(f"{path}: cell {name} defined {len(starts)} times")
    depth, i = 1, starts[0]
    while depth:
        j = text.find("}", i)
        k = text.find("{", i)
        if j < 0:
            raise Unread(f"{path}: cell {name} not closed")
        if 0 <= k < j:
            depth, i = depth + 1, k + 1
        else:
            depth, i = depth - 1, j + 1
    return text[starts[0]:i - 1]


def cell_leakage(block, name, path):
    """(cell_leakage_power, largest state value) of one cell, in the Liberty's
    unit. Lines about leakage must read as the kit writes them."""
    total, states = None, []
    depth, group = 0, None
    for n, raw in enumerate(block.splitlines(), start=1):
        line = raw.strip()
        where = f"{path}: cell {name}, line {n} of its block"
        if group is not None:
            if line == "}":
                if group.get("value") is None:
                    raise Unread(f"{where}: a leakage_power group with no value")
                states.append(group["value"])
                group = None
                depth -= 1
                continue
            m = re.fullmatch(r"value\s*:\s*(" + NUMBER + r")\s*;", line)
            if m:
                group["value"] = float(m[1])
            elif not re.fullmatch(r"(when|related_pg_pin)\s*:\s*\"[^\"]*\"\s*;", line):
                raise Unread(f"{where}: unparsed line in leakage_power: {line}")
            continue
        if depth == 0 and "leakage" in line:
            m = re.fullmatch(r"cell_leakage_power\s*:\s*(" + NUMBER + r")\s*;", line)
            if m:
                if total is not None:
                    raise Unread(f"{where}: cell_leakage_power twice")
                total = float(m[1])
                continue
            if re.fullmatch(r"leakage_power\s*\(\s*\)\s*\{", line):
                group = {"value": None}
                depth += 1
                continue
            raise Unread(f"{where}: unparsed line: {line}")
        depth += line.count("{") - line.count("}")
    if total is None:
        raise Unread(f"{path}: cell {name} has no cell_leakage_power")
    return total, max(states) if states else total


def has_devices(kit_spice, name):
    """Whether the kit's SPICE subcircuit of the cell holds any element; None
    if the kit has no such subcircuit."""
    body, inside = [], False
    with open(kit_spice) as handle:
        for raw in handle:
            line = raw.strip()
            low = line.lower()
            if not inside and low.startswith(".subckt ") and low.split()[1] == name.lower():
                inside = True
                continue
            if inside:
                if low.startswith(".ends"):
                    return any(body)
                if line and not line.startswith("*"):
                    body.append(line)
    return None


def bound(cells, liberty, kit_spice):
    """Sum of cell_leakage_power and of each cell's largest state, in nA at
    the Liberty's voltage, with a tally. A cell that the Liberty lacks is
    refused unless the kit's SPICE shows it holds no device (tap, fill)."""
    text = open(liberty).read()
    volt = liberty_header(text, liberty)
    index = cell_starts(text)
    kinds = {}
    for kind in cells:
        kinds[kind] = kinds.get(kind, 0) + 1
    total_nw = worst_nw = 0.0
    empty = {}
    for kind, count in sorted(kinds.items()):
        block = cell_block(text, index, kind, liberty)
        if block is None:
            devices = has_devices(kit_spice, kind)
            if devices is None:
                raise Unread(f"{kind} is in neither {liberty} nor {kit_spice}")
            if devices:
                raise Unread(f"{liberty} lacks {kind}, which holds devices in {kit_spice}")
            empty[kind] = count
            continue
        leak, top = cell_leakage(block, kind, liberty)
        total_nw += count * leak
        worst_nw += count * top
    return total_nw / volt, worst_nw / volt, volt, kinds, empty


# ------------------------------------------------------------------ run.log
def figure(log, name):
    """The one value that the deck printed as 'name = value'."""
    found = re.findall(r"^" + re.escape(name) + r"\s*=\s*(\S+)\s*$", open(log).read(), re.M)
    if len(found) != 1:
        raise Unread(f"{log}: {len(found)} lines '{name} = ...', expected one")
    try:
        return float(found[0])
    except ValueError:
        raise Unread(f"{log}: {name} = {found[0]} is not a number")


def main():
    """Reads the routed netlist that the build holds (6_final.v and 6_final.def
    of flow/run.sh) and the kit's ff, 100 C, 1.95 V Liberty, and prints

      ipd_logic_liberty_ua              sum of cell_leakage_power / 1.95 V
      ipd_logic_liberty_worst_state_ua  sum of each cell's largest leakage state / 1.95 V
      ipd_liberty_ua                    the pd bench's ipd_ua with its ipd_logic_ua
                                        replaced by ipd_logic_liberty_ua

    Tap and fill cells are taken as the DEF has them; the Liberty has none,
    and the kit's SPICE shows that they hold no device, so they add nothing
    (their count is printed). Any other cell that the Liberty lacks, a line
    that is not read, or a figure missing from the deck's run.log exits 1.
    """
    ap = argparse.ArgumentParser(description=__doc__)
    pdk = os.environ.get("PDK_ROOT", "")
    ap.add_argument("--netlist", default=f"{FLOW}/6_final.v")
    ap.add_argument("--def", dest="def_path", default=f"{FLOW}/6_final.def")
    ap.add_argument("--liberty", default=os.path.join(pdk, LIBERTY) if pdk else "")
    ap.add_argument("--kit-spice", default=os.path.join(pdk, KIT_SPICE) if pdk else "")
    ap.add_argument("--log", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log"),
                    help="the pd deck's output (default $SIGNOFF_DIR/run.log)")
    args = ap.parse_args()
    if not args.liberty or not args.kit_spice:
        print("pd_liberty.py: PDK_ROOT is not set", file=sys.stderr)
        return 1
    try:
        cells = all_cells(args.netlist, args.def_path)
        logic_ua, worst_ua, volt, kinds, empty = bound(cells, args.liberty, args.kit_spice)
        logic_ua, worst_ua = logic_ua / 1e3, worst_ua / 1e3
        ipd = figure(args.log, "ipd_ua")
        ipd_logic = figure(args.log, "ipd_logic_ua")
    except (OSError, Unread) as err:
        print(f"pd_liberty.py: {err}", file=sys.stderr)
        return 1
    counted = sum(n for k, n in kinds.items() if k not in empty)
    print(f"pd_liberty: {counted} cells of {args.netlist} and its DEF by {os.path.basename(args.liberty)}"
          f" at {volt:g} V; no device, not in the Liberty: "
          + (", ".join(f"{n} {k[len(PREFIX):]}" for k, n in sorted(empty.items())) or "none"))
    print(f"liberty_cells = {counted}")
    print(f"ipd_logic_liberty_ua = {logic_ua:.4f}")
    print(f"ipd_logic_liberty_worst_state_ua = {worst_ua:.4f}")
    print(f"ipd_liberty_ua = {ipd - ipd_logic + logic_ua:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
