"""Tests of sizing/budget.py."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "sizing"))
import budget  # noqa: E402
import gmid  # noqa: E402


# ------------------------------------------------------------ the formulas
def test_gm_min_hand_worked():
    # C_L = 1.6 pF, beta = 0.75, tau = 4 ns: 1.6e-12 / 3e-9 = 0.5333 mS
    assert budget.gm_min(1.6e-12, 0.75, 4e-9) == pytest.approx(0.5333e-3, rel=1e-3)


def test_settling_envelope_at_55ns():
    # 1.27 exp(-0.87 x 55/5) = 1.27 exp(-9.57) = 1.27 x 6.979e-5 = 8.864e-5
    assert budget.settling_envelope(55e-9, 5e-9) == pytest.approx(8.864e-5, rel=1e-3)
    # and at 46 ns (after flip and slew) with 0.5 V left: 0.635 exp(-8.004) = 0.212 mV
    assert 0.5 * budget.settling_envelope(46e-9, 5e-9) == pytest.approx(0.2121e-3, rel=1e-3)


def test_tau_max_inverts_the_envelope():
    tau = budget.tau_max(0.2e-3, 0.5, 46.5e-9)
    assert 0.5 * budget.settling_envelope(46.5e-9, tau) == pytest.approx(0.2e-3, rel=1e-9)
    assert tau == pytest.approx(5.04e-9, rel=5e-3)


def test_ktc_noise_and_cs():
    # 2 kT/C at 378 K, 1 pF: sqrt(2 x 1.380649e-23 x 378.15 / 1e-12) = 102.2 uV
    assert budget.ktc_noise(1e-12, 378.15) == pytest.approx(102.2e-6, rel=1e-3)
    assert budget.cs_min(102.2e-6, 378.15) == pytest.approx(1e-12, rel=2e-3)


def test_slew_and_gain_error():
    # 1.6 pF x 0.25 V / 5 ns = 80 uA
    assert budget.slew_current(0.25, 5e-9, 1.6e-12) == pytest.approx(80e-6)
    # 56 dB = 631, x 0.75: 0.211 %
    assert budget.static_gain_error(56, 0.75) == pytest.approx(2.113e-3, rel=1e-3)


def test_delta_ron_hand_worked():
    # -80 dBc = 1e-4; w Cs = 2 pi 1.9375 MHz x 1 pF = 1.2174e-5 S: 4e-4 / 1.2174e-5 = 32.9 ohm
    assert budget.delta_ron_max(-80, 1.9375e6, 1e-12) == pytest.approx(32.86, rel=1e-3)


def test_wrong_formula_would_fail():
    # a guard that the comparison is tight: gm with beta forgotten is 0.4 mS
    assert budget.gm_min(1.6e-12, 0.75, 4e-9) != pytest.approx(0.4e-3, rel=1e-2)


# ------------------------------------------------------------ trim step
def test_trim_step_and_reach_known_gm():
    # Iu = 0.2 uA, gm = 1.0 mS: s = 0.4 mV; reach 31 s = 12.4 mV, 32 s = 12.8 mV
    assert budget.trim_step(0.2e-6, 1e-3) == pytest.approx(0.4e-3)
    pos, neg = budget.trim_reach(0.2e-6, 1e-3)
    assert pos == pytest.approx(12.4e-3)
    assert neg == pytest.approx(12.8e-3)


K = 300e-6
VT = 0.45


def square_law_csv(path, w=5.0, l=0.5):
    """A gmid-format table of a square-law device (known gm/ID = 2/Vov)."""
    vgs = np.arange(VT + 0.02, 1.8, 0.005)
    ids = 0.5 * K * (w / l) * (vgs - VT) ** 2
    t = gmid.derive(vgs, ids, w, l, 0.1 * ids, np.full_like(vgs, 20e-15), vds=0.9)
    cols = gmid.COLUMNS
    data = np.column_stack([np.asarray(t[c], dtype=float) * np.ones_like(vgs) for c in cols])
    np.savetxt(path, data, delimiter=",", header=",".join(cols), comments="", fmt="%.9e")


def test_pair_gm_from_square_law_table(tmp_path):
    square_law_csv(tmp_path / "gmid_nfet_01v8_tt.csv")
    t = gmid.load("nfet_01v8", "tt", 0.5, root=str(tmp_path))
    # pair W = 40, L = 0.5 at 80 uA: id_w = 1 uA/sq; square law: Vov = sqrt(2 id_w / K)
    vov = math.sqrt(2 * 1e-6 / K)
    want = 2 * 80e-6 / vov
    assert budget.pair_gm(t, 80e-6, 40.0, 0.5) == pytest.approx(want, rel=0.01)


def test_trim_table_square_law(tmp_path):
    square_law_csv(tmp_path / "gmid_nfet_01v8_tt.csv")
    design = {"pair": {"device": "nfet_01v8", "L": 0.5, "W": 40.0, "id_ua": 80.0},
              "trimdac": {"iu_ua": 0.2, "raw_sigma_mv": 1.8}}
    rows = budget.trim_table(design, ["tt"], str(tmp_path))
    gm = 2 * 80e-6 / math.sqrt(2 * 1e-6 / K)
    assert rows[0]["step"] == pytest.approx(0.4e-6 / gm, rel=0.01)
    assert rows[0]["need"] == pytest.approx(1.3 * 3 * 1.8e-3)


def replica_design(tmp_path):
    """A square-law table and a design whose ITRIM comes from a replica at
    the pair's current density (1 uA/sq)."""
    square_law_csv(tmp_path / "gmid_nfet_01v8_tt.csv")
    rep = {"device": "nfet_01v8", "L": 0.5, "W": 1.25, "id_ua": 2.5,
           "dv_ratio": 0.025, "iu_per_itrim": 0.1}
    return {"pair": {"device": "nfet_01v8", "L": 0.5, "W": 40.0, "id_ua": 80.0},
            "trimdac": {"iu_ua": 0.2, "raw_sigma_mv": 1.8, "replica": rep}}


def test_trim_table_gm_tracking_replica(tmp_path):
    # a replica at the pair's current density (1 uA/sq): gm_r / gm is the
    # ratio of currents, so s = 2 k (id_r / id_p) dv_ratio VDD, whatever the
    # table: here 2 x 0.1 x (2.5 / 80) x 0.025 x 1.8 V = 0.28125 mV
    design = replica_design(tmp_path)
    rows = budget.trim_table(design, ["tt"], str(tmp_path), vdd={"tt": 1.8})
    assert rows[0]["step"] == pytest.approx(2 * 0.1 * (2.5 / 80) * 0.025 * 1.8, rel=0.01)


def test_dv_through_res_high_po_ignores_the_supply(tmp_path):
    # dV = dv_mv through res_high_po: the same step at 1.62 and 1.98 V
    design = replica_design(tmp_path)
    rep = design["trimdac"]["replica"]
    del rep["dv_ratio"]
    rep["dv_mv"] = 45.0
    lo = budget.trim_table(design, ["tt"], str(tmp_path), vdd={"tt": 1.62})
    hi = budget.trim_table(design, ["tt"], str(tmp_path), vdd={"tt": 1.98})
    assert lo[0]["step"] == pytest.approx(hi[0]["step"], rel=1e-12)
    # 2 x 0.1 x (2.5 / 80) x 45 mV = 0.28125 mV at the typical corner, 27 C
    assert lo[0]["step"] == pytest.approx(2 * 0.1 * (2.5 / 80) * 0.045, rel=0.01)


def test_res_high_po_factor_hand_worked():
    # typical, 27 C: 1; high corner at 27 C: 370 / 325
    assert budget.res_high_po_factor(None, 27.0) == pytest.approx(1.0)
    assert budget.res_high_po_factor("high", 27.0) == pytest.approx(370 / 325)
    # 105 C against 27 C: (1 + 0.514e-3 x 75 + 1.22e-6 x 75^2) / (1 - 0.514e-3 x 3
    # + 1.22e-6 x 9) = 1.045413 / 0.998469 = 1.047016
    assert budget.res_high_po_factor(None, 105.0) == pytest.approx(1.047016, rel=1e-5)
    assert budget.res_high_po_factor("low", -40.0) == pytest.approx(
        277 / 325 * (1 - 0.514e-3 * 70 + 1.22e-6 * 4900) / 0.998469, rel=1e-5)


def test_dv_given_twice_is_refused(tmp_path):
    design = replica_design(tmp_path)
    design["trimdac"]["replica"]["dv_mv"] = 45.0
    with pytest.raises(budget.BudgetError, match="both dv_ratio and dv_mv"):
        budget.trim_table(design, ["tt"], str(tmp_path), vdd={"tt": 1.8})


def test_replica_needs_the_supply(tmp_path):
    design = replica_design(tmp_path)
    with pytest.raises(budget.BudgetError, match="no supply"):
        budget.trim_table(design, ["tt"], str(tmp_path))


# ------------------------------------------------------------ refusals
def test_missing_table_is_a_clear_error(tmp_path):
    design = {"pair": {"device": "nfet_01v8", "L": 0.5, "W": 40.0, "id_ua": 80.0},
              "trimdac": {"iu_ua": 0.2, "raw_sigma_mv": 1.8}}
    with pytest.raises(budget.BudgetError, match="missing"):
        budget.trim_table(design, ["tt"], str(tmp_path))


def test_unknown_corner_is_a_clear_error():
    with pytest.raises(budget.BudgetError, match="unknown corner"):
        budget.check_corners(["tt", "sf_warm"], ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"])


def test_main_refuses_unknown_corner(capsys):
    assert budget.main(["--corners", "nocorner"]) == 2
    assert "unknown corner" in capsys.readouterr().err


def test_missing_design_key(tmp_path):
    p = tmp_path / "design.toml"
    p.write_text('[pair]\ndevice = "nfet_01v8"\nL = 0.5\nW = 40\nid_ua = 80\n')
    with pytest.raises(budget.BudgetError, match=r"\[trimdac\] iu_ua missing"):
        budget.read_design(p)
