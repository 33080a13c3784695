"""Tests of make main's steps: scripts/preflight.sh, scripts/plots.py and the Makefile's order."""
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import spectrum  # noqa: E402


def preflight(*args):
    return subprocess.run(["bash", str(ROOT / "scripts" / "preflight.sh"), *args],
                          capture_output=True, text=True, cwd=ROOT)


def test_preflight_names_a_missing_python_package_and_its_command():
    out = preflight("--python", "numpy tempo_no_such_package", "tt", "settle")
    assert out.returncode == 2
    assert "tempo_no_such_package" in out.stderr
    assert "-m pip install tempo_no_such_package" in out.stderr
    # a package that is there is not named
    assert "numpy" not in out.stderr


def test_preflight_passes_with_the_packages_there():
    out = preflight("--python", "numpy", "tt", "settle", "sfdr", "cal")
    assert out.returncode == 0, out.stderr
    assert "found" in out.stdout


def test_preflight_refuses_a_bad_corner_and_bench():
    assert preflight("tt_nowhere").returncode == 2
    out = preflight("tt", "no_such_bench")
    assert out.returncode == 2 and "no_such_bench" in out.stderr


def test_make_main_checks_before_it_builds_and_writes_plots_under_build():
    def steps(*extra):
        out = subprocess.run(["make", "-n", "main", *extra], capture_output=True, text=True, cwd=ROOT)
        assert out.returncode == 0, out.stderr
        return out.stdout
    text = steps()
    assert text.index("scripts/preflight.sh") < text.index("logic layout")
    assert "--out build/plots" in text and "doc/plots" not in text
    assert "for b in settle sfdr cal" in text and "bench $b at tt" in text
    assert "--out doc/plots" in steps("PLOTS=doc")


def write_runs(base):
    """A held-output wave and 64 samples where make main's runs leave them."""
    settle = base / "build/signoff/main/settle/spec/settle/tt"
    sfdr = base / "build/signoff/main/sfdr/spec/sfdr/tt"
    settle.mkdir(parents=True)
    sfdr.mkdir(parents=True)
    t = np.linspace(4.75e-6, 6.5e-6, 200)
    np.savetxt(settle / "settle_wave.txt", np.column_stack([t, np.sign(np.sin(t * 4e6))]))
    n = np.arange(spectrum.N_SAMPLES)
    x = 0.5 * np.sin(2 * np.pi * spectrum.TONE_BIN * n / spectrum.N_SAMPLES) + 1e-4 * np.cos(0.3 * n)
    np.savetxt(sfdr / "sfdr_samples.txt", np.column_stack([n, x]))


def test_plots_go_to_build_unless_another_folder_is_named(tmp_path):
    write_runs(tmp_path)
    script = str(ROOT / "scripts" / "plots.py")
    env = dict(os.environ, MPLBACKEND="Agg")
    out = subprocess.run([sys.executable, script, "--corner", "tt"], capture_output=True, text=True,
                         cwd=tmp_path, env=env)
    assert out.returncode == 0, out.stderr
    assert (tmp_path / "build/plots/held_output.png").stat().st_size > 0
    assert (tmp_path / "build/plots/spectrum.png").stat().st_size > 0
    assert not (tmp_path / "doc").exists()
    out = subprocess.run([sys.executable, script, "--corner", "tt", "--out", "doc/plots"],
                         capture_output=True, text=True, cwd=tmp_path, env=env)
    assert out.returncode == 0, out.stderr
    assert (tmp_path / "doc/plots/spectrum.png").exists()


def test_plots_fail_on_a_missing_run(tmp_path):
    out = subprocess.run([sys.executable, str(ROOT / "scripts" / "plots.py"), "--corner", "tt"],
                         capture_output=True, text=True, cwd=tmp_path)
    assert out.returncode == 1
    assert "missing" in out.stderr
