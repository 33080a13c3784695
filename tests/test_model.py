"""Tests of the model bench's arithmetic and of the model's calibration codes."""
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import run_model  # noqa: E402


def test_x_in_flat_gain_is_v_over_a():
    v = np.linspace(-0.5, 0.5, 11)
    assert np.allclose(run_model.x_in(v, 1000.0, 1000.0), v / 1000.0)


def test_x_in_is_the_integral_of_one_over_the_gain():
    a_mid, a_edge = 1000.0, 800.0
    g = 1 - a_edge / a_mid
    v = np.linspace(0.0, 0.5, 20001)
    inv = 1.0 / (a_mid * (1 - g * (v / 0.5) ** 2))
    integral = np.trapezoid(inv, v) if hasattr(np, "trapezoid") else np.trapz(inv, v)
    assert run_model.x_in(0.5, a_mid, a_edge) == pytest.approx(integral, rel=1e-6)


def test_hd3_of_a_cubic_error():
    a3 = 1e-4
    # v + a3 v^3 with v = 0.5 sin: third harmonic a3 0.5^3 / 4 against 0.5
    expected = 20 * np.log10(a3 * 0.5 ** 2 / 4)
    assert run_model.hd3_dbc(1.0, a3, 0.0) == pytest.approx(expected, abs=1e-6)


def test_hd3_of_a_fifth_order_error():
    # a5 v^5 with v = 0.5 sin: third harmonic 5 a5 0.5^5 / 16 against 0.5
    a5 = 2e-4
    expected = 20 * np.log10(5 * a5 * 0.5 ** 4 / 16)
    assert run_model.hd3_dbc(1.0, 0.0, a5) == pytest.approx(expected, abs=1e-6)


def test_sndr_of_a_tone_and_a_spur():
    n, tone, spur = 1024, 499, 101
    k = np.arange(n)
    x = 0.5 * np.sin(2 * np.pi * tone * k / n) + 0.5e-3 * np.sin(2 * np.pi * spur * k / n)
    assert run_model.sndr_db(x, tone) == pytest.approx(60.0, abs=1e-6)


def test_slew_of_known_ramps():
    """Each side leaves VCMO 3.5 ns after the hold edge at a known rate and stops at +-0.25 V."""
    rows = [dict(vd=0.5, s=0.0, t0=0.0), dict(vd=-0.5, s=0.0, t0=250e-9)]
    t = np.arange(0, 500e-9, 0.05e-9)
    outp = np.full_like(t, 0.9)
    outn = np.full_like(t, 0.9)
    for r, sign in ((rows[0], 1), (rows[1], -1)):
        start = r["t0"] + run_model.T_EDGE + 3.5e-9
        win = (t >= start) & (t < r["t0"] + 250e-9)
        dt = t[win] - start
        outp[win] = 0.9 + sign * np.minimum(50e6 * dt if sign > 0 else 40e6 * dt, 0.25)
        outn[win] = 0.9 - sign * np.minimum(40e6 * dt if sign > 0 else 50e6 * dt, 0.25)
    wave = (t, {"outp": outp, "outn": outn})
    rise, fall = run_model.slew(wave, rows)
    assert rise == pytest.approx(50.0, rel=1e-3)
    assert fall == pytest.approx(40.0, rel=1e-3)


@pytest.mark.parametrize("vos_mv, code", [(-9.0, 2), (0.1, 32), (3.0, 42), (20.0, 63)])
def test_model_calibration_code(tmp_path, vos_mv, code):
    """Trim step 0.3 mV, no spread: the search ends on the code whose trim is within half a
    step of the offset (100000 = zero trim), or at the end of the range."""
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            pytest.fail(f"{tool} is not on PATH")
    vvp = tmp_path / "m.vvp"
    params = f".VOS_MV({vos_mv}), .TRIM_STEP_MV(0.3), .TRIM_SIGMA_PCT(0.0)"
    subprocess.run(["iverilog", "-g2012", f"-DMODEL_PARAMS={params}", "-Ptb_model.N=4",
                    "-o", str(vvp), str(ROOT / "model" / "tempo_hold_model.sv"),
                    str(ROOT / "model" / "tb_model.sv"), str(ROOT / "rtl" / "tempo_cal.sv")],
                   check=True, capture_output=True, text=True)
    done = subprocess.run(["vvp", "-n", str(vvp), f"+out={tmp_path / 's.txt'}"],
                          check=True, capture_output=True, text=True, timeout=60)
    assert f"trim_code = {code}" in done.stdout
