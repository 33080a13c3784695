"""Tests of the model bench's arithmetic, of the model's calibration codes and of the
sfdr_0v8 bench's post script."""
import os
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


def test_inl_of_a_cubic_bow():
    """v + c v^3 over 9 levels from -0.5 to 0.5 V: the best line has slope
    1 + c sum(v^4)/sum(v^2), and the largest deviation is at the ends or in between."""
    v = np.linspace(-0.5, 0.5, 9)
    c = 2e-3
    slope = c * np.sum(v ** 4) / np.sum(v ** 2)
    expected = np.max(np.abs(c * v ** 3 - slope * v)) * 1e3
    assert run_model.inl_mv(v, v + c * v ** 3 + 0.01) == pytest.approx(expected, rel=1e-9)
    assert run_model.inl_mv(v, 0.98 * v - 0.002) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("held", [[0.1, 0.2], [0.0, float("nan"), 0.2, 0.3]])
def test_inl_refuses_bad_transfers(held):
    with pytest.raises(run_model.BenchError):
        run_model.inl_mv(np.linspace(-0.5, 0.5, len(held)), held)


def test_sndr_of_a_tone_and_a_spur():
    n, tone, spur = 1024, 499, 101
    k = np.arange(n)
    x = 0.5 * np.sin(2 * np.pi * tone * k / n) + 0.5e-3 * np.sin(2 * np.pi * spur * k / n)
    assert run_model.sndr_db(x, tone) == pytest.approx(60.0, abs=1e-6)


def test_slew_of_known_ramps():
    """Each side leaves VCMO 3.5 ns after the hold edge at a known rate and stops at +-0.25 V;
    the differential half-step is their mean until the faster one stops."""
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
    rates = run_model.slew(wave, rows)
    assert rates["rise"] == pytest.approx(50.0, rel=1e-3)
    assert rates["fall"] == pytest.approx(40.0, rel=1e-3)
    # the differential half-step: both ramps together, 45 V/us, up to 70% of it
    assert rates["diff"] == pytest.approx(45.0, rel=1e-3)


def test_odd_harmonics_of_a_known_third():
    """The odd part of sin(phi) + 1e-5 sin(3 phi) at eight phases over half a cycle:
    10 uV at the third harmonic, none at the fifth and seventh."""
    phi = 2 * np.pi * np.arange(8) / 16
    h3, h5, h7 = run_model.odd_harmonics(np.sin(phi) + 1e-5 * np.sin(3 * phi), phi)
    assert h3 == pytest.approx(1e-5, rel=1e-9)
    assert h5 < 1e-15 and h7 < 1e-15


def test_track_deviation_fit_recovers_its_pole():
    """A deviation made by the model's own pole at the hold chain's two tones (eight odd
    phases each) is fitted back to its gain and time constant."""
    phi = np.tile(2 * np.pi * np.arange(8) / 16, 2)
    w = np.repeat([2 * np.pi * f * 1e-9 for _, f in run_model.TONES], 8)
    a = np.repeat([amp for amp, _ in run_model.TONES], 8)
    dev = run_model.dev_of(2.3, 6.0, phi, w, a)
    trk_ns, tau = run_model.fit_dev(phi, w, a, dev)
    assert trk_ns == pytest.approx(2.3, rel=1e-3)
    assert tau == pytest.approx(6.0, rel=1e-3)


def test_track_deviation_lags_the_slope():
    """At phi = 0 the slope is steepest and rising: the deviation is negative, and its
    extreme comes later, by the pole's phase."""
    w = 2 * np.pi * run_model.FIN * 1e-9
    phi = np.linspace(0, 2 * np.pi, 3601)
    dev = run_model.dev_of(2.0, 10.0, phi, w, 0.5)
    assert dev[0] < 0
    assert phi[np.argmin(dev)] == pytest.approx(np.arctan(w * 10.0), abs=2e-3)


def test_hold_schedule_tones():
    """Each tone of the hold chain at all sixteen phases, level and slope on its ellipse."""
    sched = run_model.hold_schedule()
    assert len(sched) == run_model.PHASES * len(run_model.TONES)
    for tone, (a, f) in enumerate(run_model.TONES):
        rows = [r for r in sched if r["tone"] == tone]
        assert sorted(r["phase"] for r in rows) == list(range(run_model.PHASES))
        for r in rows:
            assert (r["vd"] / a) ** 2 + (r["s"] / (a * 2 * np.pi * f)) ** 2 == pytest.approx(1.0)


def test_model_record_at_the_check_amplitude(tmp_path):
    """The record at the sfdr_0v8 bench's tone and amplitude: 15 cycles in 64, 0.4 V peak
    differential at the tone's bin (the default parameters' gain error is ~0.1%)."""
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            pytest.fail(f"{tool} is not on PATH")
    x = run_model.run_model(tmp_path, {}, run_model.N_CHECK, run_model.CYCLES_CHECK, False,
                            "check", run_model.AMP_CHECK)
    spec = np.abs(np.fft.rfft(x)) * 2 / len(x)
    assert int(np.argmax(spec[1:])) + 1 == run_model.CYCLES_CHECK
    assert spec[run_model.CYCLES_CHECK] == pytest.approx(2 * run_model.AMP_CHECK, rel=5e-3)


def test_model_static_transfer_levels(tmp_path):
    """DC levels held through the model's default (tt) parameters: each sample within
    0.2% of the level, and their deviation from a straight line below 0.1 mV."""
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            pytest.fail(f"{tool} is not on PATH")
    levels = np.linspace(-0.5, 0.5, 9)
    held = []
    for i, vd in enumerate(levels):
        x = run_model.run_model(tmp_path, {}, 4, 0, False, f"dc{i}", amp=0.0, dc=vd / 2)
        assert np.ptp(x) < 1e-6
        assert x.mean() == pytest.approx(vd, abs=2e-3 * 0.5)
        held.append(x.mean())
    assert run_model.inl_mv(levels, held) < 0.1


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


def run_check_post(tmp_path, text):
    if text is not None:
        (tmp_path / "sfdr_0v8_samples.txt").write_text(text)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "sfdr_0v8.py")],
                          env=env, capture_output=True, text=True)


def test_check_post_script_prints_the_figure(tmp_path):
    """A 0.4 V tone on bin 15 of 64 and a spur 80 dB below it on its third harmonic."""
    n = np.arange(64)
    x = 0.4 * np.sin(2 * np.pi * 15 * n / 64 + 0.2) + 0.4e-4 * np.sin(2 * np.pi * 45 * n / 64)
    out = run_check_post(tmp_path, "".join(f" {i} {v:.12e}\n" for i, v in enumerate(x)))
    assert out.returncode == 0
    assert out.stdout.strip() == "sfdr_db = 80.00"


@pytest.mark.parametrize("text", [
    None,                                                # no file
    "".join(f" {i} 0.1\n" for i in range(63)),           # short record
    "".join(f" {i} 0.1\n" for i in range(64)).replace(" 7 0.1", " 7 nan"),  # not finite
])
def test_check_post_script_fails_on_bad_input(tmp_path, text):
    out = run_check_post(tmp_path, text)
    assert out.returncode != 0
    assert "sfdr_db" not in out.stdout
