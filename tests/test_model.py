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
    return subprocess.run([sys.executable, str(ROOT / "benches" / "spectrum.py"),
                           "sfdr_0v8_samples.txt", "15"],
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


def pwl_points(text, name):
    """The (time, value) points of the PWL source NAME in an include written by the bench."""
    lines = text.splitlines()
    i = next(k for k, line in enumerate(lines) if line.startswith(name + " "))
    body = lines[i].split("pwl(", 1)[1]
    for line in lines[i + 1:]:
        if not line.startswith("+"):
            break
        body += " " + line[1:]
    vals = body.rstrip(")").split()
    return [(float(t), v) for t, v in zip(vals[0::2], vals[1::2])]


def test_hold_input_is_the_tone_at_each_hold_edge(tmp_path):
    """The 4 MS/s chain's input, a sine of a PWL argument: at each period's hold edge it is
    the schedule's level, and its slope there the schedule's slope."""
    tstop = run_model.write_hold_input(tmp_path)
    pts = pwl_points((tmp_path / "hold_input.inc").read_text(), "VARG")
    t = np.array([p[0] for p in pts])
    arg = np.array([float(p[1]) for p in pts])
    assert np.all(np.diff(t) > 0) and t[-1] >= tstop - run_model.PERIOD
    for k, per in enumerate(run_model.hold_schedule()):
        te = (run_model.WARMUP + k) * run_model.PERIOD + run_model.T_EDGE
        a = per["a"]
        v = a * np.sin(np.interp(te, t, arg))
        dv = a * (np.sin(np.interp(te + 1e-10, t, arg)) - np.sin(np.interp(te - 1e-10, t, arg))) / 2e-10
        assert v == pytest.approx(per["vd"], abs=1e-9)
        assert dv == pytest.approx(per["s"], rel=1e-5, abs=1e-3)


def test_thermal_input_frames(tmp_path):
    """The thermal chain: THR high, SKIP high from each frame's first PH2 to its last, so
    that only a frame's first period tracks, and each level in place before its track."""
    tstop = run_model.write_hold_t_input(tmp_path)
    text = (tmp_path / "hold_t_input.inc").read_text()
    assert "VTHR thr 0 {vdd}" in text
    skip = pwl_points(text, "VSKIP")
    inp = pwl_points(text, "VINP")
    t_in = np.array([p[0] for p in inp])
    v_in = np.array([float(p[1]) for p in inp])

    def high(tt):
        level = "0"
        for t, v in skip:
            if t <= tt:
                level = v
        return level == "{vdd}"
    frames = run_model.thermal_frames()
    assert tstop == pytest.approx(frames[-1]["t0"] + run_model.FRAME_T * run_model.PERIOD)
    for fr in frames:
        t0 = fr["t0"]
        assert not high(t0 + 60e-9)                        # the frame's track
        for j in range(1, run_model.FRAME_T):
            assert high(t0 + j * run_model.PERIOD + 60e-9)  # no track, flips held
        assert not high(t0 + run_model.FRAME_T * run_model.PERIOD - 50e-9)
        assert np.interp(t0 + 60e-9, t_in, v_in) == pytest.approx(0.9 + fr["vd"] / 2)


def test_static_of_a_flat_gain_without_charge():
    """No charge and a flat gain: the settled value is v / (1 + 1 / (A beta))."""
    p = dict(Q_LIN_FC_V=0.0, Q_CUB_FC_V3=0.0, Q_QUIN_FC_V5=0.0, CS_PF=1.0, BETA=0.8)
    v = np.linspace(-0.5, 0.5, 9)
    assert np.allclose(run_model.static_d(v, p, 400.0, 400.0), v / (1 + 1 / (400.0 * 0.8)),
                       rtol=1e-9)


def test_thermal_tail_fit_recovers_its_terms():
    """Reads made of the model's own settled value and a known tail are fitted back to it."""
    p = dict(Q_LIN_FC_V=0.6, Q_CUB_FC_V3=-0.2, Q_QUIN_FC_V5=3.0, CS_PF=1.0, BETA=0.86,
             FLIP_DELAY_NS=0.3)
    loop = dict(gain_mid_t_db=51.7, gain_edge_t_db=51.4, tau_t_ns=11.5)
    c1, c3, s1, s3, tau = 2e-6, -8e-6, -3e-6, 1e-5, 300.0
    a = 10 ** (51.7 / 20)
    e = 10 ** (51.4 / 20)
    rows = []
    for v in run_model.LEVELS_T:
        vt = float(run_model.static_d(v, p, a, e))
        row = dict(vd=v)
        for key, t in run_model.READS_T:
            decay = np.exp(-(t * 1e9 - 440.0) / tau)
            row[key] = vt + c1 * vt + c3 * vt ** 3 + (s1 * vt + s3 * vt ** 3) * decay
        rows.append(row)
    pt, info = run_model.fit_thermal(p, loop, rows, dict(diff=4.6))
    assert info["miss_uv"] < 0.01
    assert pt["TAIL_T_TAU_NS"] == pytest.approx(tau, rel=0.05)
    assert pt["TAIL_T_C1"] == pytest.approx(c1, rel=0.05, abs=2e-8)
    assert pt["TAIL_T_S3"] == pytest.approx(s3, rel=0.05, abs=2e-8)
    assert pt["SLEW_T_V_US"] == 4.6 and pt["TAU_T_NS"] == 11.5


def test_model_thermal_static_transfer(tmp_path):
    """At RATE = 1 the record holds one sample a frame at the nine DC levels, read 940 ns
    after each hold edge: each within 0.5% of its level, their slope that of the default
    (tt) linear hold-edge charge, the thermal gain and the thermal tail's settled linear
    term (within 1e-4: the cubic and fifth-order terms and the gain's fall tilt the best
    line by ~2e-5), and their deviation from a straight line below 0.1 mV."""
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            pytest.fail(f"{tool} is not on PATH")
    levels = np.linspace(-0.5, 0.5, run_model.N_INL)
    x = run_model.run_model(tmp_path, {}, 1, 0, False, "t940", rate=1, levels=run_model.N_INL,
                            t_read_ns=940.0)
    assert np.allclose(x, levels, atol=5e-3 * 0.5)
    slope = (1 - 0.6419 / 1040.0) / (1 + 1 / (10 ** (51.685 / 20) * 0.865)) * (1 + 5.7936e-4)
    assert np.polyfit(levels, x, 1)[0] == pytest.approx(slope, rel=1e-4)
    assert run_model.inl_mv(levels, x) < 0.1


def test_model_thermal_tail_bounded_before_its_first_read(tmp_path):
    """A thermal tail fitted with a short time constant (tens of ns, as at ss_hot) holds its
    440 ns value before 440 ns, so that a read 200 ns after the hold edge (the flip's slew
    and pole settled to 0.2 uV) equals the 440 ns read instead of growing towards the flip."""
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            pytest.fail(f"{tool} is not on PATH")
    params = dict(TAIL_T_C1=0.0, TAIL_T_C3=0.0, TAIL_T_S1=1e-4, TAIL_T_S3=0.0, TAIL_T_TAU_NS=10.0)
    x200 = run_model.run_model(tmp_path, params, 1, 0, False, "t200", rate=1, levels=3,
                               t_read_ns=200.0)
    x440 = run_model.run_model(tmp_path, params, 1, 0, False, "t440", rate=1, levels=3,
                               t_read_ns=440.0)
    assert np.all(np.isfinite(x200))
    assert np.allclose(x200, x440, atol=1e-6)
    assert np.allclose(x440, [-0.5, 0.0, 0.5], atol=5e-3 * 0.5)
