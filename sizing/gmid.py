#!/usr/bin/env python3
"""gm/ID tables for tempo-hold, swept in ngspice on the SKY130 kit."""

import argparse
import math
import os
import shutil
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "tempo_hold.limits.toml"

# Devices and the lengths the project uses (um). The lvt device starts at its
# minimum length, 0.35 um.
DEVICES = {
    "nfet_01v8": {"type": "n",
                  "lengths": [0.15, 0.25, 0.35, 0.5, 0.75, 1.0, 1.5, 2.0, 4.0]},
    "nfet_01v8_lvt": {"type": "n", "lengths": [0.35, 0.5, 0.75, 1.0, 1.5, 2.0, 4.0]},
    "pfet_01v8": {"type": "p",
                  "lengths": [0.15, 0.25, 0.35, 0.5, 0.75, 1.0, 1.5, 2.0, 4.0]},
}
COLUMNS = ["l", "w", "vgs", "vds", "id", "gm", "gds", "cgg",
           "gm_id", "id_w", "ft", "gds_id"]
W_DEFAULT = 5.0      # um, one finger: inside the wide bins of all three devices
VSTEP = 0.005        # V, Vgs step of the sweep


class GmidError(Exception):
    """A configuration the script refuses (unknown corner, device or kit)."""


# ---------------------------------------------------------------- table math
def gm_over_id(vgs, ids):
    """gm/ID = d ln(ID)/dVgs by central differences (one-sided at the ends).

    Taking the derivative of ln ID keeps weak inversion exact (ln ID is a
    straight line there) and strong inversion accurate to O(h^2/Vov^2).
    """
    vgs = np.asarray(vgs, dtype=float)
    ids = np.abs(np.asarray(ids, dtype=float))
    ids = np.maximum(ids, 1e-30)
    return np.gradient(np.log(ids), vgs)


def transconductance(vgs, ids):
    """gm = (gm/ID) ID."""
    return gm_over_id(vgs, ids) * np.abs(np.asarray(ids, dtype=float))


def normalised_current(ids, w, l):
    """ID/(W/L), the current of one square (A)."""
    return np.abs(np.asarray(ids, dtype=float)) / (w / l)


def transit_frequency(gm, cgg):
    """fT = gm/(2 pi Cgg)."""
    cgg = np.asarray(cgg, dtype=float)
    return np.asarray(gm, dtype=float) / (2.0 * math.pi * np.maximum(cgg, 1e-30))


def derive(vgs, ids, w, l, gds, cgg, vds):
    """Build one table (dict of equal-length columns) from a raw sweep."""
    vgs = np.asarray(vgs, dtype=float)
    ids = np.abs(np.asarray(ids, dtype=float))
    gmid = gm_over_id(vgs, ids)
    gm = gmid * ids
    gds = np.abs(np.asarray(gds, dtype=float))
    n = len(vgs)
    return {
        "l": np.full(n, float(l)),
        "w": np.full(n, float(w)),
        "vgs": vgs,
        "vds": np.full(n, float(vds)),
        "id": ids,
        "gm": gm,
        "gds": gds,
        "cgg": np.abs(np.asarray(cgg, dtype=float)),
        "gm_id": gmid,
        "id_w": normalised_current(ids, w, l),
        "ft": transit_frequency(gm, cgg),
        "gds_id": gds / np.maximum(ids, 1e-30),
    }


def lookup(table, gm_id, key="id_w"):
    """Interpolate column `key` at a given gm/ID.

    Uses the branch on which gm/ID rises monotonically as Vgs falls from
    VDD: strong and moderate inversion, up to the first local peak. Deep weak
    inversion and the PMOS's hump below threshold are left out, so the
    interpolation is single-valued.
    """
    g = np.asarray(table["gm_id"], dtype=float)
    y = np.asarray(table[key], dtype=float)
    i = len(g) - 1
    while i > 0 and g[i - 1] >= g[i]:
        i -= 1
    g, y = g[i:], y[i:]
    if not (g.min() <= gm_id <= g.max()):
        raise GmidError(f"gm/ID = {gm_id} outside the table's monotonic range "
                        f"{g.min():.2f} .. {g.max():.2f}")
    # g falls with index: reverse for np.interp
    return float(np.interp(gm_id, g[::-1], y[::-1]))


# ---------------------------------------------------------------- corners
def read_corners(limits=LIMITS):
    """The [[corner]] tables of the limits file, by name; checks the kit."""
    path = Path(limits)
    with open(path, "rb") as f:
        cfg = tomllib.load(f)
    kit = cfg.get("kit")
    if kit != "sky130":
        raise GmidError(f"{path}: kit is '{kit}', this script sweeps only the "
                        "'sky130' kit")
    corners = {}
    for c in cfg.get("corner", []):
        corners[c["name"]] = c
    if not corners:
        raise GmidError(f"{path}: no [[corner]] tables")
    return corners


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise GmidError("PDK_ROOT is not set: it must name the folder that "
                        "holds sky130A")
    lib = Path(root) / "sky130A" / "libs.tech" / "combined"
    if not lib.is_dir():
        raise GmidError(f"PDK_ROOT={root}: no sky130A/libs.tech/combined there")
    return lib


def corner_header(corner, lib):
    """The model include list for one corner, as the sign-off tool builds it."""
    proc = corner["process"]
    res = corner.get("res")
    cap = corner.get("cap")
    pres = {"high": "high", "low": "low", None: "nom"}[res]
    pcap = {"high": "high", "low": "low", None: "nom"}[cap]
    rescap = (f"res_{res}__cap_{cap}" if res and cap
              else "res_typical__cap_typical")
    cont = lib / "continuous"
    lines = [
        f"* {corner['name']}: {proc}, {corner['vdd']} V, {corner['temp']} C",
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {cont}/parameters_fet_{proc}.spice",
        f".include {cont}/parameters_res_{pres}.spice",
        f".include {cont}/parameters_cap_{pcap}.spice",
    ]
    for m in ["global", "fet", "bjt", "diodes", "resistors", "capacitors"]:
        lines.append(f".include {cont}/models_{m}.spice")
    lines += [
        f".include {lib}/corners/{proc}.spice",
        f".include {lib}/rescap/{rescap}.spice",
        f".include {lib}/rescap/{rescap}__lin.spice",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- sweep
def sweep_deck(device, corner, lib, lengths, w, vds):
    """One deck: a device of each length in parallel on shared gate and drain
    sources (source and bulk at 0; a PMOS sees negative voltages)."""
    kind = DEVICES[device]["type"]
    sgn = -1.0 if kind == "p" else 1.0
    vdd = float(corner["vdd"])
    lines = [f"gmid sweep {device} at {corner['name']}", corner_header(corner, lib)]
    lines.append(f"vg g 0 0")
    lines.append(f"vd d 0 {sgn * vds:.6g}")
    inst = []
    for i, l in enumerate(lengths):
        lines.append(f"XM{i} d g 0 0 sky130_fd_pr__{device} W={w} L={l} nf=1 "
                     f"ad={w * 0.29:.4g} as={w * 0.29:.4g} "
                     f"pd={2 * (w + 0.29):.4g} ps={2 * (w + 0.29):.4g}")
        inst.append(f"@m.xm{i}.msky130_fd_pr__{device}")
    vecs = []
    for name in inst:
        vecs += [f"{name}[id]", f"{name}[gds]", f"{name}[cgg]"]
    stop = sgn * vdd
    step = sgn * VSTEP
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(vecs),
        f"dc vg 0 {stop:.6g} {step:.6g}",
        "wrdata sweep.dat " + " ".join(vecs),
        "quit 0",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_sweep(device, corner, lib, lengths, w, vds, ngspice="ngspice"):
    """Simulate and return {L: table}."""
    if shutil.which(ngspice) is None:
        raise GmidError(f"{ngspice} not found on PATH")
    with tempfile.TemporaryDirectory(prefix="gmid_") as tmp:
        tmp = Path(tmp)
        (tmp / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
        (tmp / "sweep.sp").write_text(sweep_deck(device, corner, lib, lengths, w, vds))
        r = subprocess.run([ngspice, "-b", "sweep.sp"], cwd=tmp,
                           capture_output=True, text=True)
        dat = tmp / "sweep.dat"
        if r.returncode != 0 or not dat.exists():
            raise GmidError(f"ngspice failed for {device} at {corner['name']}:\n"
                            + (r.stdout + r.stderr)[-2000:])
        raw = np.loadtxt(dat, skiprows=1)
    if raw.ndim != 2 or raw.shape[1] != 1 + 3 * len(lengths):
        raise GmidError(f"unexpected sweep output shape {raw.shape}")
    vgs = np.abs(raw[:, 0])
    tables = {}
    for i, l in enumerate(lengths):
        ids, gds, cgg = raw[:, 1 + 3 * i], raw[:, 2 + 3 * i], raw[:, 3 + 3 * i]
        if not np.all(np.isfinite(ids)) or np.max(np.abs(ids)) <= 0:
            raise GmidError(f"{device} L={l} at {corner['name']}: no current")
        tables[l] = derive(vgs, ids, w, l, gds, cgg, vds)
    return tables


# ---------------------------------------------------------------- files
def csv_path(device, corner, root):
    return Path(root) / f"gmid_{device}_{corner}.csv"


def write_csv(path, tables):
    rows = []
    for l in sorted(tables):
        t = tables[l]
        rows.append(np.column_stack([t[c] for c in COLUMNS]))
    data = np.vstack(rows)
    tmp = Path(str(path) + ".tmp")
    np.savetxt(tmp, data, delimiter=",", header=",".join(COLUMNS),
               comments="", fmt="%.6e")
    tmp.replace(path)


def load(device, corner, L, root="build/sizing"):
    """The table of one device, corner and length (dict of numpy columns)."""
    path = Path(root)
    if not path.is_absolute() and not path.exists():
        path = ROOT / root
    path = csv_path(device, corner, path)
    if not path.exists():
        raise GmidError(f"{path} missing: run python3 sizing/gmid.py first")
    data = np.genfromtxt(path, delimiter=",", names=True)
    sel = np.isclose(data["l"], float(L))
    if not sel.any():
        have = sorted(set(np.round(data["l"], 4)))
        raise GmidError(f"{device} at {corner}: no L = {L} um (have {have})")
    return {c: np.asarray(data[c][sel]) for c in COLUMNS}


# ---------------------------------------------------------------- main
def parse_list(text, known, what):
    items = [x.strip() for x in text.split(",") if x.strip()]
    bad = [x for x in items if x not in known]
    if bad:
        raise GmidError(f"unknown {what}: {', '.join(bad)} "
                        f"(known: {', '.join(known)})")
    return items


def main(argv=None):
    """For each device, corner and length the script sweeps Vgs from 0 to VDD at a
    fixed Vds (VDD/2 unless --vds is given) and writes one CSV a device and corner,
    build/sizing/gmid_<device>_<corner>.csv, with the columns

        l, w, vgs, vds, id, gm, gds, cgg, gm_id, id_w, ft, gds_id

    (SI units; l and w in um; magnitudes, so a PMOS reads like an NMOS).
    The derived columns follow from the raw sweep by the pure functions below:

        gm_id  = d ln(ID) / d Vgs          (central differences of ln ID)
        gm     = gm_id * ID
        id_w   = ID / (W/L)                (normalised current, A)
        ft     = gm / (2 pi Cgg)
        gds_id = gds / ID

    gds and Cgg are the model's own small-signal values at each point.

    Corners come from the [[corner]] tables of the locked limits file
    (signoff/tempo_hold.limits.toml): name, process, vdd, temp, res, cap. The
    model include list is built from $PDK_ROOT the way the sign-off tool builds
    its corner header.

        python3 sizing/gmid.py --corners tt,ss_hot --devices nfet_01v8 --out build/sizing

    API for the sizing scripts:

        t = load('nfet_01v8_lvt', 'tt', 0.5)          # dict of numpy columns
        lookup(t, gm_id=14, key='id_w')                # A per square at gm/ID = 14
    """
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corners", help="comma list (default: every corner)")
    ap.add_argument("--devices", help="comma list (default: " +
                    ",".join(DEVICES) + ")")
    ap.add_argument("--lengths", help="comma list of L in um "
                    "(default: the device's project lengths)")
    ap.add_argument("--w", type=float, default=W_DEFAULT, help="width, um")
    ap.add_argument("--vds", type=float, help="V (default VDD/2 of the corner)")
    ap.add_argument("--limits", default=str(LIMITS))
    ap.add_argument("--out", default="build/sizing")
    a = ap.parse_args(argv)
    try:
        corners = read_corners(a.limits)
        names = (parse_list(a.corners, list(corners), "corner")
                 if a.corners else list(corners))
        devices = (parse_list(a.devices, list(DEVICES), "device")
                   if a.devices else list(DEVICES))
        lib = pdk_root()
        lengths = None
        if a.lengths:
            lengths = [float(x) for x in a.lengths.split(",")]
        # simulate everything first; write only if all succeeded
        results = {}
        for dev in devices:
            ls = lengths or DEVICES[dev]["lengths"]
            if dev.endswith("_lvt") and min(ls) < 0.35:
                raise GmidError("nfet_01v8_lvt: minimum length is 0.35 um")
            for cn in names:
                c = corners[cn]
                vds = a.vds if a.vds is not None else float(c["vdd"]) / 2
                results[(dev, cn)] = run_sweep(dev, c, lib, ls, a.w, vds)
                print(f"swept {dev} at {cn}: L = {ls}", flush=True)
        out = Path(a.out)
        out.mkdir(parents=True, exist_ok=True)
        for (dev, cn), tables in results.items():
            p = csv_path(dev, cn, out)
            write_csv(p, tables)
            print(f"wrote {p}")
    except GmidError as e:
        print(f"gmid.py: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
