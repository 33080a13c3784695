"""Tests of benches/pd_liberty.py, the pd bench's Liberty bound of the logic's leakage."""
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "pd_liberty"
SCRIPT = ROOT / "benches" / "pd_liberty.py"
FLOW = ROOT / "build/flow/results/sky130hd/tempo_cal/base"


def case(tmp_path, edit=None):
    """The fixture files copied to tmp_path; edit(name, text) may change each."""
    for src in CASES.iterdir():
        text = src.read_text()
        if edit:
            text = edit(src.name, text)
        (tmp_path / src.name).write_text(text)
    return tmp_path


def run(folder, *extra):
    args = [sys.executable, str(SCRIPT), "--netlist", str(folder / "final.v"),
            "--def", str(folder / "final.def"), "--liberty", str(folder / "cells.lib"),
            "--kit-spice", str(folder / "cells.spice"), "--log", str(folder / "run.log"), *extra]
    return subprocess.run(args, capture_output=True, text=True, cwd=ROOT)


def figures(out):
    return {k.strip(): float(v) for k, v in
            (line.split("=") for line in out.stdout.splitlines() if " = " in line)}


def test_known_answer(tmp_path):
    # two inv_1 (19.5 nW, largest state 30), one dfrtp_1 (39, 60), one conb_1
    # (3.9, no states): 81.9 nW and 123.9 nW at 1.95 V; tap and fill add nothing
    out = run(case(tmp_path))
    assert out.returncode == 0, out.stderr
    f = figures(out)
    assert f["liberty_cells"] == 4
    assert f["ipd_logic_liberty_ua"] == pytest.approx(81.9 / 1.95 / 1e3, abs=1e-4)
    assert f["ipd_logic_liberty_worst_state_ua"] == pytest.approx(123.9 / 1.95 / 1e3, abs=1e-4)
    # 0.5 uA from the bench, its logic's 0.05 uA replaced by the bound
    assert f["ipd_liberty_ua"] == pytest.approx(0.5 - 0.05 + 81.9 / 1.95 / 1e3, abs=1e-4)
    assert "2 fill_1, 1 tapvpwrvgnd_1" in out.stdout


def add_cell(name, text, kind, inst):
    """Adds one instance of KIND to the netlist and the DEF."""
    if name == "final.v":
        return text.replace(" assign", f" sky130_fd_sc_hd__{kind} {inst} (.A(A),\n    .Y(n9));\n assign")
    if name == "final.def":
        text = text.replace("COMPONENTS 7 ;", "COMPONENTS 8 ;")
        return text.replace("END COMPONENTS", f"    - {inst} sky130_fd_sc_hd__{kind} + PLACED ( 1 1 ) N ;\nEND COMPONENTS")
    return text


@pytest.mark.parametrize("edit,message", [
    # a logic cell that the Liberty lacks
    (lambda n, t: add_cell(n, t, "nand2_1", "_9_"), "nand2_1"),
    # a physical cell with devices that the Liberty lacks
    (lambda n, t: (t.replace("COMPONENTS 7 ;", "COMPONENTS 8 ;").replace(
        "END COMPONENTS", "    - DECAP_1 sky130_fd_sc_hd__decap_3 + PLACED ( 1 1 ) N ;\nEND COMPONENTS")
        if n == "final.def" else t), "decap_3"),
    # unparsed lines: Liberty, netlist, DEF
    (lambda n, t: t.replace("cell_leakage_power : 39.000000000;", "cell_leakage_power : 39.0 nW;")
        if n == "cells.lib" else t, "unparsed"),
    (lambda n, t: t.replace("value : 60.000000000;", "value : sixty;") if n == "cells.lib" else t, "unparsed"),
    (lambda n, t: t.replace("cell_leakage_power : 39.000000000;", "") if n == "cells.lib" else t,
     "no cell_leakage_power"),
    (lambda n, t: t.replace('leakage_power_unit : "1nW";', 'leakage_power_unit : "1pW";')
        if n == "cells.lib" else t, "leakage_power_unit"),
    (lambda n, t: t.replace(" assign Q2 = Q;", " initial Q2 = 0;") if n == "final.v" else t, "unparsed"),
    (lambda n, t: t.replace("COMPONENTS 7 ;", "COMPONENTS 9 ;") if n == "final.def" else t, "declares 9"),
    (lambda n, t: t.replace("+ PLACED ( 7360 5440 ) N ;", "+ PLACED ( 7360 5440 ) N\n    oops ;")
        if n == "final.def" else t, "unparsed"),
    # an instance of the netlist missing from the DEF, and one of another cell there
    (lambda n, t: t.replace("    - _2_ sky130_fd_sc_hd__inv_1 + PLACED ( 7360 5440 ) N ;\n", "").replace(
        "COMPONENTS 7 ;", "COMPONENTS 6 ;") if n == "final.def" else t, "missing in the DEF"),
    (lambda n, t: t.replace("- _2_ sky130_fd_sc_hd__inv_1", "- _2_ sky130_fd_sc_hd__inv_2")
        if n == "final.def" else t, "inv_2 in the DEF"),
    # a figure missing from the deck's log
    (lambda n, t: t.replace("ipd_logic_ua = 0.05\n", "") if n == "run.log" else t, "ipd_logic_ua"),
])
def test_fails_loudly(tmp_path, edit, message):
    out = run(case(tmp_path, edit))
    assert out.returncode != 0
    assert "ipd_liberty_ua" not in out.stdout
    assert message in out.stderr


def test_routed_netlist_of_the_build():
    # the build's routed logic by the kit's ff 100 C 1.95 V Liberty: every
    # cell found, a figure of tens to hundreds of nA
    pdk = os.environ.get("PDK_ROOT", "")
    if not pdk:
        pytest.fail("PDK_ROOT is not set")
    if not (FLOW / "6_final.v").exists():
        pytest.fail(f"no routed netlist in {FLOW}: run make logic")
    log = ROOT / "tests" / "cases" / "pd_liberty" / "run.log"
    out = subprocess.run([sys.executable, str(SCRIPT), "--log", str(log)], capture_output=True,
                         text=True, cwd=ROOT)
    assert out.returncode == 0, out.stderr
    f = figures(out)
    assert 0.05 < f["ipd_logic_liberty_ua"] < f["ipd_logic_liberty_worst_state_ua"] < 2.0
