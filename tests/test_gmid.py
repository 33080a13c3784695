"""Tests of sizing/gmid.py: table math on a square-law device, refusals, one sweep."""

import os
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "sizing"))
import gmid  # noqa: E402

K = 300e-6      # A/V^2, k' of the square-law device
VT = 0.45       # V
W, L = 10.0, 0.5


def square_law(vgs):
    vov = np.maximum(vgs - VT, 0.0)
    return 0.5 * K * (W / L) * vov ** 2


def square_table():
    vgs = np.arange(VT + 0.02, 1.8, 0.005)
    ids = square_law(vgs)
    gds = 0.1 * ids
    cgg = np.full_like(vgs, 20e-15)
    return vgs, gmid.derive(vgs, ids, W, L, gds, cgg, vds=0.9)


def test_square_law_gm_id_is_two_over_vov():
    vgs, t = square_table()
    vov = vgs - VT
    sel = (vov >= 0.05) & (vov <= 1.0)
    want = 2.0 / vov[sel]
    assert np.max(np.abs(t["gm_id"][sel] / want - 1)) < 0.01


def test_square_law_normalised_current():
    vgs, t = square_table()
    vov = vgs - VT
    sel = (vov >= 0.05) & (vov <= 1.0)
    want = 0.5 * K * vov[sel] ** 2           # ID/(W/L) in closed form
    assert np.max(np.abs(t["id_w"][sel] / want - 1)) < 0.01


def test_lookup_closed_form():
    _, t = square_table()
    for gmid_target in [4.0, 8.0, 12.0, 20.0]:
        vov = 2.0 / gmid_target
        got = gmid.lookup(t, gm_id=gmid_target, key="id_w")
        assert got == pytest.approx(0.5 * K * vov ** 2, rel=0.01)
        assert gmid.lookup(t, gm_id=gmid_target, key="vgs") == \
            pytest.approx(VT + vov, abs=2e-3)


def test_ft_and_gds_id():
    vgs, t = square_table()
    i = np.argmin(np.abs(vgs - (VT + 0.2)))
    gm = K * (W / L) * 0.2
    assert t["ft"][i] == pytest.approx(gm / (2 * np.pi * 20e-15), rel=0.01)
    assert t["gds_id"][i] == pytest.approx(0.1, rel=1e-6)


def test_wrong_answer_is_caught():
    """A table built with the wrong W/L must not pass the closed-form check."""
    vgs = np.arange(VT + 0.02, 1.8, 0.005)
    t = gmid.derive(vgs, square_law(vgs), 2 * W, L,
                    0.1 * square_law(vgs), np.full_like(vgs, 20e-15), 0.9)
    vov = vgs - VT
    sel = (vov >= 0.05) & (vov <= 1.0)
    err = np.max(np.abs(t["id_w"][sel] / (0.5 * K * vov[sel] ** 2) - 1))
    assert err > 0.4


def test_kit_nokit_refused(tmp_path):
    f = tmp_path / "limits.toml"
    f.write_text('kind = "models"\nkit = "nokit"\n[[corner]]\nname = "tt"\n'
                 'process = "tt"\nvdd = 1.8\ntemp = 27\n')
    with pytest.raises(gmid.GmidError, match="kit is 'nokit'.*sky130"):
        gmid.read_corners(f)


def test_unknown_corner_and_device_write_nothing(tmp_path):
    out = tmp_path / "out"
    assert gmid.main(["--corners", "tt,nocorner", "--out", str(out)]) == 2
    assert gmid.main(["--devices", "nfet_9v9", "--out", str(out)]) == 2
    assert not out.exists()


def test_pdk_root_unset(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(gmid.GmidError, match="PDK_ROOT is not set"):
        gmid.pdk_root()
    out = tmp_path / "out"
    assert gmid.main(["--corners", "tt", "--out", str(out)]) == 2
    assert not out.exists()


@pytest.mark.ngspice
def test_real_sweep_nfet_tt(tmp_path):
    # a missing ngspice or PDK_ROOT fails here: never a silent skip
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    rc = gmid.main(["--corners", "tt", "--devices", "nfet_01v8",
                    "--lengths", "0.5", "--out", str(tmp_path)])
    assert rc == 0
    t = gmid.load("nfet_01v8", "tt", 0.5, root=str(tmp_path))
    # moderate inversion of a 1.8 V NMOS at L = 0.5 um: a few uA a square
    idw = gmid.lookup(t, gm_id=12, key="id_w")
    assert 0.5e-6 < idw < 20e-6
    # weak-inversion slope: peak gm/ID between 20 and 35 /V
    assert 20 < np.max(t["gm_id"]) < 35
    assert np.all(np.diff(t["id"][t["vgs"] > 0.3]) > 0)
