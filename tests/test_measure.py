"""Tests of the measurement code: benches/spectrum.py and scripts/results_table.py."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))
import results_table  # noqa: E402
import spectrum  # noqa: E402

N = spectrum.N_SAMPLES
K = spectrum.TONE_BIN


def record(spur_bin, spur_dbc, spur_sign=1.0, dc=0.0, phase=0.3):
    """64 coherent samples: a 0.5 V tone on its bin plus one spur."""
    n = np.arange(N)
    tone = 0.5 * np.sin(2 * np.pi * K * n / N + phase)
    amp = 0.5 * 10 ** (spur_dbc / 20)
    spur = spur_sign * amp * np.cos(2 * np.pi * spur_bin * n / N + 1.1)
    return dc + tone + spur


# --------------------------------------------------------------- spectrum
@pytest.mark.parametrize("spur_bin", [29, 2, 30, 16])
def test_sfdr_of_a_known_spur(spur_bin):
    # third harmonic of bin 31 aliases to bin 29; 2, 30 and 16 are other
    # spurs, 30 beside the tone
    value, _ = spectrum.sfdr_db(record(spur_bin, -70.0))
    assert value == pytest.approx(70.0, abs=0.01)


def test_sfdr_of_a_spur_on_the_nyquist_bin():
    # s (-1)^n carries s^2 of power, the tone 0.5^2 / 2: 70 dB down is
    # s = 0.5 / sqrt(2) x 10^(-70/20)
    n = np.arange(N)
    s = 0.5 / np.sqrt(2) * 10 ** (-70 / 20)
    x = 0.5 * np.sin(2 * np.pi * K * n / N + 0.3) + s * (-1.0) ** n
    value, _ = spectrum.sfdr_db(x)
    assert value == pytest.approx(70.0, abs=0.01)


def test_sfdr_is_a_power_ratio_not_an_amplitude_ratio():
    # a spur 40 dB down is 1/100 in amplitude: an amplitude ratio would read
    # 20 dB, a power ratio of amplitudes squared twice 80 dB
    value, _ = spectrum.sfdr_db(record(29, -40.0))
    assert value == pytest.approx(40.0, abs=0.01)


def test_sfdr_ignores_the_spur_sign_and_dc():
    a, _ = spectrum.sfdr_db(record(29, -65.0, spur_sign=1.0))
    b, _ = spectrum.sfdr_db(record(29, -65.0, spur_sign=-1.0, dc=0.4))
    assert a == pytest.approx(65.0, abs=0.01)
    assert b == pytest.approx(65.0, abs=0.01)


def test_sfdr_takes_the_largest_spur():
    x = record(29, -80.0) + record(5, -60.0) - record(31, -200.0)
    value, _ = spectrum.sfdr_db(x)
    assert value == pytest.approx(60.0, abs=0.05)


def test_sfdr_tone_on_the_wrong_bin_is_not_the_tone():
    # a record whose tone sits on bin 30 has no power on bin 31: the figure
    # must be far below any pass, not the tone over its spur
    n = np.arange(N)
    x = 0.5 * np.sin(2 * np.pi * 30 * n / N) + 1e-4 * np.sin(2 * np.pi * K * n / N)
    value, _ = spectrum.sfdr_db(x)
    assert value < 0


def run_post(tmp_path, text):
    if text is not None:
        (tmp_path / "sfdr_samples.txt").write_text(text)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "spectrum.py")],
                          env=env, capture_output=True, text=True)


def test_post_script_prints_the_figure(tmp_path):
    x = record(29, -70.0)
    out = run_post(tmp_path, "".join(f" {i} {v:.12e}\n" for i, v in enumerate(x)))
    assert out.returncode == 0
    assert out.stdout.strip() == "sfdr_db = 70.00"


@pytest.mark.parametrize("text", [
    None,                                            # no file
    "",                                              # empty
    "".join(f" {i} 0.1\n" for i in range(63)),       # short record
    "".join(f" {i} 0.1\n" for i in range(64)).replace(" 7 0.1", " 7 x"),   # garbled value
    "".join(f" {i} 0.1\n" for i in range(64)).replace(" 7 0.1", " 7 nan"),  # not finite
    "".join(f" {i}\n" for i in range(64)),           # one column
])
def test_post_script_fails_on_bad_input(tmp_path, text):
    out = run_post(tmp_path, text)
    assert out.returncode != 0
    assert "sfdr_db" not in out.stdout


# ---------------------------------------------------------- results table
MAX_ROW = {"name": "held_error", "max": 0.5}
MIN_ROW = {"name": "sfdr", "min": 62}
BOTH_ROW = {"name": "trim_cover", "min": -1, "max": 1}


@pytest.mark.parametrize("row,values,expect", [
    (MAX_ROW, [("tt", 0.1), ("ss_cold", 0.3)], ("ss_cold", 0.3)),
    (MIN_ROW, [("tt", 95.0), ("ss_cold", 64.6)], ("ss_cold", 64.6)),
    (BOTH_ROW, [("tt", 0.2), ("ss_hot", -0.6)], ("ss_hot", -0.6)),
    (BOTH_ROW, [("tt", -0.2), ("ss_hot", 0.6)], ("ss_hot", 0.6)),
])
def test_worst_in_both_orders(row, values, expect):
    assert results_table.worst(row, values) == expect
    assert results_table.worst(row, list(reversed(values))) == expect


def write_values(path, lines):
    path.write_text("row,where,value,unit,netlist\n" + "".join(l + "\n" for l in lines))


def test_table_reads_values(tmp_path):
    values = tmp_path / "values.csv"
    write_values(values, ["sfdr,tt,95.97,dB,schematic", "sfdr,ss_cold,64.61,dB,schematic"])
    text = results_table.table(str(values), str(ROOT / "signoff" / "tempo_hold.limits.toml"), "test run")
    line = next(l for l in text.splitlines() if l.startswith("| sfdr |"))
    assert "| 95.97 | 64.61 | ss_cold | yes | extracted sampler |" in line


@pytest.mark.parametrize("lines", [
    ["sfdr,tt,95.97,dB,schematic", "sfdr,ss_cold,garbled,dB,schematic"],
    ["sfdr,tt,,dB,schematic"],
])
def test_table_refuses_an_unparsed_value(tmp_path, lines):
    values = tmp_path / "values.csv"
    write_values(values, lines)
    with pytest.raises(ValueError):
        results_table.table(str(values), str(ROOT / "signoff" / "tempo_hold.limits.toml"), "test run")


def test_table_refuses_a_missing_file_or_column(tmp_path):
    with pytest.raises(OSError):
        results_table.table(str(tmp_path / "none.csv"), str(ROOT / "signoff" / "tempo_hold.limits.toml"), "r")
    bad = tmp_path / "bad.csv"
    bad.write_text("row,where,unit\nsfdr,tt,dB\n")
    with pytest.raises(ValueError):
        results_table.table(str(bad), str(ROOT / "signoff" / "tempo_hold.limits.toml"), "r")


def test_table_says_no_corner_for_the_logic_and_flow_rows(tmp_path):
    # signoff files the logic's and the flow's figures under tt, the one
    # corner their rows name; their benches run at no corner
    values = tmp_path / "values.csv"
    write_values(values, ["logic_bench,tt,0,,rtl", "flow_setup,tt,0.205,ns,routed",
                          "sfdr,tt,95.97,dB,schematic"])
    text = results_table.table(str(values), str(ROOT / "signoff" / "tempo_hold.limits.toml"), "test run",
                               str(ROOT / "signoff" / "tempo_hold.toml"))
    lines = {l.split("|")[1].strip(): l for l in text.splitlines() if l.startswith("| ")}
    assert "| | 0 | no corner | yes |" in lines["logic_bench"]
    assert "| | 0.205 | no corner | yes |" in lines["flow_setup"]
    assert "| 95.97 | 95.97 | tt | yes |" in lines["sfdr"]


def test_table_refuses_two_values_for_a_bench_with_no_corner(tmp_path):
    values = tmp_path / "values.csv"
    write_values(values, ["logic_bench,tt,0,,rtl", "logic_bench,ss_cold,0,,rtl"])
    with pytest.raises(ValueError):
        results_table.table(str(values), str(ROOT / "signoff" / "tempo_hold.limits.toml"), "r",
                            str(ROOT / "signoff" / "tempo_hold.toml"))
