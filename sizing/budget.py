#!/usr/bin/env python3
"""The error budget of tempo-hold, turned into sizes."""

import argparse
import math
import sys
import tomllib
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import gmid  # noqa: E402

ROOT = HERE.parent
K_BOLTZMANN = 1.380649e-23

# Budget numbers
HELD_ERROR_V = 0.5e-3        # held error at 55 ns
SETTLE_SHARE_V = 0.2e-3      # of which linear settling (rest: CM, droop)
FLIP_DELAY_S = 3.5e-9        # flip starts after the hold edge
SLEW_SWING_V = 0.25          # a side
SLEW_TIME_S = 5e-9
HOLD_READ_S = 55e-9
SETTLE_STEP_V = 0.5          # amplitude left to linear settling
BETA = 0.75
CL_F = 1.6e-12
TAU_TT_S = 4e-9              # R10: tt
TAU_SS_HOT_S = 5e-9          # R10: ss_hot
GAIN_MID_DB = 56.0           # R9
NOISE_VRMS = 100e-6          # 2kT/C at 105 C, differential
T_HOT_K = 273.15 + 105
TONE_HZ = 1.9375e6
TRACK_HD3_DBC = -80.0        # R11
R_SOURCE = 200.0
TRACK_TIME_S = 122e-9        # PH1
TRACK_ERR_V = 0.1e-3         # tracked to 0.1 mV of a 1 V step
STEP_MAX_SS_HOT_V = 0.42e-3  # R2
STEP_MIN_FF_COLD_V = 0.23e-3
REACH_MARGIN = 1.3
# the kit's res_high_po (parameters_res_*.spice, models_resistors.spice):
# body sheet 325 ohm/sq, +45 at the high corner and -48 at the low one;
# body temperature coefficients tc1, tc2 about tnom
RES_HIGH_PO_SHEET = 325.0
RES_HIGH_PO_CORNER = {"high": 45.0, "low": -48.0}
RES_HIGH_PO_TC = (0.514e-3, 1.22e-6, 30.0)
DV_REF_TEMP = 27.0


class BudgetError(Exception):
    """A missing table, key or corner: the budget cannot be printed."""


# ---------------------------------------------------------------- formulas
def settling_envelope(t, tau):
    """Relative error of a two-pole loop at PM 60 deg: 1.27 exp(-0.87 t/tau)."""
    return 1.27 * math.exp(-0.87 * t / tau)


def tau_max(err, v_step, t):
    """Largest tau for which v_step x envelope(t) <= err."""
    return 0.87 * t / math.log(1.27 * v_step / err)


def gm_min(c_load, beta, tau):
    """Transconductance for the closed-loop time constant: C_L / (beta tau)."""
    return c_load / (beta * tau)


def gbw(gm, c_load):
    """Unity-gain frequency of the OTA into C_L (Hz)."""
    return gm / (2 * math.pi * c_load)


def ktc_noise(c, temp_k, sides=2):
    """RMS kT/C noise (V), summed over `sides` sampling capacitors."""
    return math.sqrt(sides * K_BOLTZMANN * temp_k / c)


def cs_min(vn, temp_k, sides=2):
    """Smallest sampling capacitor for an RMS kT/C noise vn."""
    return sides * K_BOLTZMANN * temp_k / vn ** 2


def slew_current(swing, time, c_load):
    """Current that slews `swing` in `time` into C_L."""
    return c_load * swing / time


def static_gain_error(a_db, beta):
    """Relative closed-loop gain error 1/(A beta)."""
    return 1.0 / (10 ** (a_db / 20) * beta)


def delta_ron_max(hd3_dbc, f, cs):
    """Largest Ron variation over the swing for a tracking HD3 (quadratic
    Ron(v) in series with Cs: HD3 = w Cs dRon / 4)."""
    return 4 * 10 ** (hd3_dbc / 20) / (2 * math.pi * f * cs)


def ron_max(track_time, err, v_step, cs, r_source):
    """Largest switch resistance for the track to settle within PH1."""
    tau = track_time / math.log(v_step / err)
    return tau / cs - r_source


def trim_step(iu, gm):
    """Input-referred trim step s = 2 Iu / gm (V)."""
    return 2.0 * iu / gm


def trim_reach(iu, gm):
    """Reach on each side: (positive, code 63 = 31 s; negative, code 0 = 32 s)."""
    s = trim_step(iu, gm)
    return 31 * s, 32 * s


def pair_gm(table, id_a, w, l):
    """gm of the pair device at a corner: its current density ID/(W/L) fixed
    (the current comes from IBIAS), gm/ID read from the table there."""
    id_w = id_a / (w / l)
    x = np.asarray(table["id_w"], dtype=float)
    y = np.asarray(table["gm_id"], dtype=float)
    order = np.argsort(x)
    x, y = x[order], y[order]
    if not (x[0] <= id_w <= x[-1]):
        raise BudgetError(f"current density {id_w:.3e} A/sq outside the table "
                          f"({x[0]:.3e} .. {x[-1]:.3e})")
    return float(np.interp(id_w, x, y)) * id_a


# ---------------------------------------------------------------- inputs
def read_design(path):
    path = Path(path)
    if not path.exists():
        raise BudgetError(f"{path} missing: the sizes are read from it")
    with open(path, "rb") as f:
        d = tomllib.load(f)
    need = {"pair": ["device", "L", "W", "id_ua"], "trimdac": ["iu_ua", "raw_sigma_mv"]}
    for sect, keys in need.items():
        for k in keys:
            if k not in d.get(sect, {}):
                raise BudgetError(f"{path}: [{sect}] {k} missing")
    return d


def check_corners(names, known):
    bad = [n for n in names if n not in known]
    if bad:
        raise BudgetError(f"unknown corner(s): {', '.join(bad)} "
                          f"(known: {', '.join(known)})")
    return names


# ---------------------------------------------------------------- report
def budget_lines(design):
    # C_L is the budget's ~1.6 pF (1 pF, CM string, parallel cap, drains,
    # comparator), not [load] cl_pf (the external load alone)
    cl = CL_F
    cs = float(design.get("load", {}).get("cs_pf", 1.0)) * 1e-12
    t_lin = HOLD_READ_S - FLIP_DELAY_S - SLEW_TIME_S
    tau_lim = tau_max(SETTLE_SHARE_V, SETTLE_STEP_V, t_lin)
    rows = [
        ("Cs min", cs_min(NOISE_VRMS, T_HOT_K) * 1e12, "pF",
         "Noise: 2kT/C <= 100 uVrms differential at 105 C"),
        ("kT/C with Cs", ktc_noise(cs, T_HOT_K) * 1e6, "uVrms",
         "Noise: Cs = %.2f pF a side" % (cs * 1e12)),
        ("tau max", tau_lim * 1e9, "ns",
         "Held error: %.1f mV of settling at 55 ns, %.1f ns linear after flip and slew"
         % (SETTLE_SHARE_V * 1e3, t_lin * 1e9)),
        ("gm min (tt)", gm_min(cl, BETA, TAU_TT_S) * 1e3, "mS",
         "Held error, R10: C_L/(beta tau), tau = 4 ns at tt, C_L = %.2f pF" % (cl * 1e12)),
        ("gm min (ss_hot)", gm_min(cl, BETA, TAU_SS_HOT_S) * 1e3, "mS",
         "Held error, R10: tau = 5 ns at ss_hot"),
        ("GBW at gm min (tt)", gbw(gm_min(cl, BETA, TAU_TT_S), cl) / 1e6, "MHz",
         "Held error: gm/(2 pi C_L)"),
        ("A min", GAIN_MID_DB, "dB",
         "SFDR/R9: A >= 56 dB mid-swing; static gain error %.2f%%"
         % (100 * static_gain_error(GAIN_MID_DB, BETA))),
        ("I slew", slew_current(SLEW_SWING_V, SLEW_TIME_S, cl) * 1e6, "uA",
         "Held error: 0.25 V a side in 5 ns (50 V/us) into C_L"),
        ("dRon max", delta_ron_max(TRACK_HD3_DBC, TONE_HZ, cs), "ohm",
         "SFDR, R11: tracking HD3 <= -80 dBc at 1.9375 MHz"),
        ("Ron max", ron_max(TRACK_TIME_S, TRACK_ERR_V, 1.0, cs, R_SOURCE), "ohm",
         "Track: 1 V step to 0.1 mV in PH1 through 200 ohm"),
    ]
    return rows


def res_high_po_factor(res, temp):
    """res_high_po body resistance at a corner's res setting (None, "high",
    "low") and temperature (C), over its value at the typical corner, 27 C."""
    tc1, tc2, tnom = RES_HIGH_PO_TC

    def tc(t):
        return 1 + tc1 * (t - tnom) + tc2 * (t - tnom) ** 2
    sheet = (RES_HIGH_PO_SHEET + RES_HIGH_PO_CORNER.get(res, 0.0)) / RES_HIGH_PO_SHEET
    return sheet * tc(temp) / tc(DV_REF_TEMP)


def replica_dv(rep, vdd, res=None, temp=DV_REF_TEMP):
    """dV of the replica pair (V): dv_ratio x VDD, or dv_mv through
    res_high_po (the corner's res setting and temperature)."""
    if "dv_ratio" in rep and "dv_mv" in rep:
        raise BudgetError("[trimdac.replica] gives both dv_ratio and dv_mv")
    if "dv_ratio" in rep:
        return float(rep["dv_ratio"]) * vdd
    if "dv_mv" in rep:
        return float(rep["dv_mv"]) * 1e-3 * res_high_po_factor(res, temp)
    raise BudgetError("[trimdac.replica] dv_ratio or dv_mv missing")


def replica_itrim(rep, corner, vdd, tables, res=None, temp=DV_REF_TEMP):
    """ITRIM = gm_r x dV of the replica pair at this corner (A)."""
    for k in ("device", "L", "W", "id_ua"):
        if k not in rep:
            raise BudgetError(f"[trimdac.replica] {k} missing")
    dv = replica_dv(rep, vdd, res, temp)
    try:
        t = gmid.load(rep["device"], corner, float(rep["L"]), root=tables)
    except gmid.GmidError as e:
        raise BudgetError(str(e)) from None
    gm_r = pair_gm(t, float(rep["id_ua"]) * 1e-6, float(rep["W"]), float(rep["L"]))
    return gm_r * dv


def trim_table(design, corners, tables, vdd=None, res_temp=None):
    """Step and reach at each corner. vdd: corner name -> supply (V), needed
    only with a [trimdac.replica] table; res_temp: corner name -> (res
    setting, temperature in C), for a dV through res_high_po (typical and
    27 C where it is not given)."""
    pair = design["pair"]
    tr = design["trimdac"]
    rep = tr.get("replica")
    iu_tt = float(tr["iu_ua"]) * 1e-6
    scale = tr.get("iu_scale", {})
    sigma = float(tr["raw_sigma_mv"]) * 1e-3
    need = REACH_MARGIN * 3 * sigma
    # the DAC's common current comes out of the pair through the CM loop:
    # each pair device carries id - units x Iu / 2
    id_pair = float(pair["id_ua"]) * 1e-6 - float(tr.get("units", 0)) * iu_tt / 2
    out = []
    for c in corners:
        if rep is None:
            iu = iu_tt * float(scale.get(c, 1.0))
        else:
            if vdd is None or c not in vdd:
                raise BudgetError(f"no supply known for corner {c}")
            if "iu_per_itrim" not in rep:
                raise BudgetError("[trimdac.replica] iu_per_itrim missing")
            res, temp = (res_temp or {}).get(c, (None, DV_REF_TEMP))
            iu = (float(rep["iu_per_itrim"]) * float(scale.get(c, 1.0))
                  * replica_itrim(rep, c, float(vdd[c]), tables, res, temp))
        try:
            t = gmid.load(pair["device"], c, float(pair["L"]), root=tables)
        except gmid.GmidError as e:
            raise BudgetError(str(e)) from None
        gm = pair_gm(t, id_pair, float(pair["W"]), float(pair["L"]))
        s = trim_step(iu, gm)
        rp, rn = trim_reach(iu, gm)
        out.append({"corner": c, "gm": gm, "iu": iu, "step": s, "reach_pos": rp,
                    "reach_neg": rn, "need": need})
    return out


def main(argv=None):
    """Each figure is printed with the budget line it serves:

        Cs          >= 2kT / vn^2                     (Noise: 2kT/C ~100 uVrms)
        tau         <= 0.87 t / ln(1.27 V / e)        (Held error: envelope at PM 60)
        gm          >= C_L / (beta tau)               (Held error, R10)
        GBW         =  gm / (2 pi C_L)
        A           >= 56 dB mid-swing (R9); static gain error 1/(A beta)
        I_slew      >= SR C_L                         (Held error: 0.25 V in 5 ns)
        dRon        <= 4 HD3 / (w Cs)                 (SFDR: tracking <= -80 dBc)
        Ron         <= tau_track / Cs - R_source      (track settling in PH1)

    and then the trim DAC (R2): for the chosen pair and unit
    current, the pair's gm at each corner from its gm/ID at its current density
    (the tables of sizing/gmid.py), the input-referred step s = 2 Iu / gm and
    the reach on each side, 31 s (code 63) and 32 s (code 0), against the
    budget: s <= 0.42 mV at ss_hot, s >= 0.23 mV at ff_cold, reach >= 1.3 x 3
    sigma of the raw offset.

    With a [trimdac.replica] table, ITRIM follows the pair's gm: ITRIM =
    gm_r x dV, gm_r that of a replica device at its own current density (the
    same tables), and Iu = iu_per_itrim x iu_scale x ITRIM, so

        s = 2 iu_per_itrim iu_scale gm_r dV / gm

    in which the temperature law of gm/ID cancels when the replica sits at the
    pair's inversion level (compression of the replica's large-signal dV is
    left out). dV is either dv_ratio x VDD of the corner (a tap of a divider
    across the supply), or dv_mv at tt and 27 C from a current of the IBIAS
    family through res_high_po (D5): then dV scales with the corner's sheet
    resistance and with the body's temperature coefficient, and not with VDD.

        python3 sizing/budget.py [--corners tt,ss_hot] [--design sizing/design.toml]
                                 [--tables build/sizing]

    Sizes come from sizing/design.toml ([pair] device, L, W, id_ua; [load]
    cs_pf; [trimdac] iu_ua, raw_sigma_mv, and optionally units (the DAC's
    common current, which the CM loop takes out of the pair) and iu_scale (Iu
    at each corner over tt); [trimdac.replica] device, L, W, id_ua,
    dv_ratio or dv_mv, iu_per_itrim). A missing table, a missing
    key or an unknown corner stops with a message and exit status 2.
    """
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corners", default=None, help="comma list (default: all of the limits file)")
    ap.add_argument("--design", default=str(ROOT / "sizing" / "design.toml"))
    ap.add_argument("--tables", default="build/sizing")
    a = ap.parse_args(argv)
    try:
        known_c = gmid.read_corners()
        known = list(known_c.keys())
        corners = check_corners(a.corners.split(",") if a.corners else known, known)
        design = read_design(a.design)
        print("# budget")
        for name, val, unit, why in budget_lines(design):
            print(f"{name:20s} {val:9.3f} {unit:6s}  {why}")
        rows = trim_table(design, corners, a.tables,
                          vdd={n: c["vdd"] for n, c in known_c.items()},
                          res_temp={n: (c.get("res"), c["temp"]) for n, c in known_c.items()})
    except (BudgetError, gmid.GmidError) as e:
        print(f"budget.py: {e}", file=sys.stderr)
        return 2
    p = design["pair"]
    tr = design["trimdac"]
    print(f"# trim step and reach (R2): pair {p['device']} W={p['W']} L={p['L']} "
          f"at {p['id_ua']} uA less the DAC's {tr.get('units', 0)} x Iu / 2; "
          + (f"Iu = {tr['iu_ua']} uA at tt" if "replica" not in tr else
             "Iu from a gm-tracking ITRIM (replica %s W=%s L=%s at %s uA, dV = %s)"
             % (tr["replica"]["device"], tr["replica"]["W"], tr["replica"]["L"],
                tr["replica"]["id_ua"],
                ("%.4f VDD" % tr["replica"]["dv_ratio"]) if "dv_ratio" in tr["replica"]
                else ("%s mV through res_high_po" % tr["replica"].get("dv_mv")))))
    print(f"{'corner':8s} {'gm_mS':>7s} {'Iu_uA':>7s} {'step_mV':>8s} {'reach+_mV':>10s} "
          f"{'reach-_mV':>10s} {'need_mV':>8s}  verdict")
    bad = 0
    for r in rows:
        notes = []
        if r["corner"] == "ss_hot" and r["step"] > STEP_MAX_SS_HOT_V:
            notes.append("step > 0.42 mV")
        if r["corner"] == "ff_cold" and r["step"] < STEP_MIN_FF_COLD_V:
            notes.append("step < 0.23 mV")
        if min(r["reach_pos"], r["reach_neg"]) < r["need"]:
            notes.append("reach < 1.3 x 3 sigma")
        bad += bool(notes)
        print(f"{r['corner']:8s} {r['gm'] * 1e3:7.3f} {r['iu'] * 1e6:7.4f} {r['step'] * 1e3:8.3f} "
              f"{r['reach_pos'] * 1e3:10.2f} {r['reach_neg'] * 1e3:10.2f} "
              f"{r['need'] * 1e3:8.2f}  {'; '.join(notes) or 'ok'}")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
