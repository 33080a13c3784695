"""Tests of the calibration logic, rtl/tempo_cal.sv, and its views."""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "rtl"))
import logic_bench  # noqa: E402
ROUTED = ROOT / "build/flow/results/sky130hd/tempo_cal/base/6_final.v"
CASES = ROOT / "tests" / "cases"
RTL = ROOT / "rtl" / "tempo_cal.sv"
PORTS = ("VDD VSS CLK CAL_START PD COMP CAL_EN CAL_FIRST "
         "TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CAL_DONE")


def tool(name):
    path = shutil.which(name)
    if not path:
        pytest.fail(f"{name} is not on PATH: it is needed for this test")
    return path


def run(command, cwd, limit=600):
    done = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=limit)
    return done.returncode, done.stdout + done.stderr


def hd_verilog():
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    folder = Path(pdk) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    if not (folder / "sky130_fd_sc_hd.v").exists():
        pytest.fail(f"the kit's cell models are not in {folder} (set PDK_ROOT)")
    return folder


@pytest.fixture(scope="module")
def views(tmp_path_factory):
    """Both views built by the project's Makefile into a temporary folder."""
    out = tmp_path_factory.mktemp("logic")
    tool("make")
    tool("yosys")
    code, log = run(["make", "-C", str(ROOT / "rtl"), f"OUT={out}", "mapped", "cells"], ROOT, 1200)
    assert code == 0, "make mapped cells failed:\n" + log[-3000:]
    return out


def bench_figures(log):
    figures = dict(re.findall(r"^(\w+) = (\d+)$", log, re.M))
    checks = re.search(r"^checks: (\d+) passed, (\d+) failed$", log, re.M)
    assert checks, "the bench printed no tally:\n" + log[-3000:]
    return figures, int(checks[1]), int(checks[2])


def icarus(sources, tmp_path, defines=()):
    tool("iverilog")
    tool("vvp")
    image = tmp_path / "tb.vvp"
    code, log = run(["iverilog", "-g2012", f"-I{CASES}", *defines, "-o", str(image),
                     str(CASES / "tb_tempo_cal.sv"), *map(str, sources)], tmp_path)
    assert code == 0, "iverilog failed:\n" + log
    code, log = run(["vvp", "-n", str(image)], tmp_path)
    print(log)
    return code, log


# The brief's logic clock (rises with PH1, low in PD) and tempo_clocks' LCLK
# (the inverse of the gated PH2: rises 2 ns before PH1, rests high in PD).
CLOCKS = {"clk": [], "lclk": ["-DLCLK"]}


@pytest.mark.parametrize("clock", CLOCKS)
def test_rtl_bench(tmp_path, clock):
    code, log = icarus([RTL], tmp_path, CLOCKS[clock])
    figures, passed, failed = bench_figures(log)
    assert code == 0, "vvp failed"
    assert failed == 0, f"{failed} checks failed:\n" + "\n".join(
        line for line in log.splitlines() if line.startswith("FAIL"))
    assert passed >= 200, f"only {passed} checks ran"
    assert figures.get("unknown_outputs") == "0"
    assert figures.get("failures") == "0"
    assert "RESULT: PASS" in log


@pytest.mark.parametrize("netlist", ["mapped", "routed"])
@pytest.mark.parametrize("seed", [1, 2])
def test_netlist_bench(views, tmp_path, netlist, seed):
    folder = hd_verilog()
    source = views / "tempo_cal_mapped.v" if netlist == "mapped" else ROUTED
    assert source.is_file(), f"{source} is missing"
    logic_bench.powerup(source, tmp_path / "powerup.vh")
    tool("iverilog")
    image = tmp_path / "tb.vvp"
    code, log = run(["iverilog", "-g2012", "-DLCLK", "-DGATES", "-DPOWERUP", "-DFUNCTIONAL",
                     "-DUNIT_DELAY=#1", f"-I{tmp_path}", f"-I{CASES}", f"-I{folder}", "-o", str(image),
                     str(CASES / "tb_tempo_cal.sv"), str(source), str(folder / "primitives.v"),
                     str(folder / "sky130_fd_sc_hd.v")], tmp_path)
    assert code == 0, "iverilog failed:\n" + log[-3000:]
    code, log = run(["vvp", "-n", str(image), f"+powerup={seed}"], tmp_path)
    figures, passed, failed = bench_figures(log)
    assert code == 0, "vvp failed"
    assert failed == 0, f"{failed} checks failed on the {netlist} netlist:\n" + "\n".join(
        line for line in log.splitlines() if line.startswith("FAIL"))
    assert passed >= 200
    assert figures.get("unknown_outputs") == "0"


def test_netlist_needs_a_powerup(views, tmp_path):
    """Without a power-up state the kit's models keep x in the edge stores'
    handshake: the bench must count it, not pass."""
    folder = hd_verilog()
    image = tmp_path / "tb.vvp"
    code, log = run(["iverilog", "-g2012", "-DLCLK", "-DGATES", "-DFUNCTIONAL", "-DUNIT_DELAY=#1",
                     f"-I{CASES}", f"-I{folder}", "-o", str(image), str(CASES / "tb_tempo_cal.sv"),
                     str(views / "tempo_cal_mapped.v"), str(folder / "primitives.v"),
                     str(folder / "sky130_fd_sc_hd.v")], tmp_path)
    assert code == 0, "iverilog failed:\n" + log[-3000:]
    code, log = run(["vvp", "-n", str(image)], tmp_path)
    figures, passed, failed = bench_figures(log)
    assert int(figures["unknown_outputs"]) > 0 and failed > 0


def clear_drivers(netlist_text):
    """For each flip-flop clear or set pin, the kind of cell that drives its net."""
    drivers = {}
    for kind, name, body in logic_bench.INSTANCE.findall(netlist_text):
        for pin, net in re.findall(r"\.(\w+)\(\s*([^()]*?)\s*\)", body):
            if pin in ("Q", "Q_N", "X", "Y", "HI", "LO"):
                drivers[net.strip()] = kind
    pins = []
    for kind, name, body in logic_bench.INSTANCE.findall(netlist_text):
        if logic_bench.SEQUENTIAL.fullmatch(kind):
            for pin, net in re.findall(r"\.(RESET_B|SET_B)\(\s*([^()]*?)\s*\)", body):
                pins.append((name, pin, net.strip(), drivers.get(net.strip(), "port")))
    return pins


def test_clears_from_registers(views):
    """Every clear and set is a port or a flip-flop's output; the routed netlist
    may carry it through the flow's buffers (non-inverting)."""
    for source, buffers in ((views / "tempo_cal_mapped.v", ()),
                            (ROUTED, ("buf_", "clkbuf_", "dlygate"))):
        pins = clear_drivers(source.read_text())
        assert pins, f"no clear or set pin in {source}"
        for name, pin, net, kind in pins:
            ok = kind == "port" or logic_bench.SEQUENTIAL.fullmatch(kind) or any(b in kind for b in buffers)
            assert ok, f"{source.name}: {name}.{pin} is driven by {kind} ({net})"


def test_cell_budget(views):
    counts = dict(re.findall(r"^(\w+) = (\d+)$", (views / "tempo_cal_counts.txt").read_text(), re.M))
    flops, others = int(counts["flip_flops"]), int(counts["other_cells"])
    print(f"tempo_cal in sky130_fd_sc_hd: {flops} flip-flops, {others} other cells (tie cell included)")
    # R12's budget is 13 flip-flops and 25 other cells; the PD and CAL_START
    # synchroniser takes one more of each, an open budget item: no further one
    assert flops <= 14, f"{flops} flip-flops, budget 13 (review R12) and the synchroniser's one"
    assert others <= 26, f"{others} other cells, budget 25 (review R12) and the synchroniser's one"
    stat = (views / "tempo_cal_stat.txt").read_text()
    assert "lpflow" not in stat


def test_cells_view(views):
    text = (views / "tempo_cal_cells.spice").read_text()
    assert re.search(rf"^\.subckt tempo_cal {PORTS}$", text, re.M)
    instances = re.findall(r"^X\d+ (.*) (sky130_fd_sc_hd__\w+)$", text, re.M)
    assert instances, "no kit cell in the view"
    for nodes, kind in instances:
        assert "VDD" in nodes.split() and "VSS" in nodes.split(), f"{kind} is not powered"


def test_cosim_view(tmp_path):
    """The d_cosim view runs one search in ngspice: CAL_DONE at 4.25 us, code 49."""
    tool("make")
    tool("verilator")
    ngspice = tool("ngspice")
    out = tmp_path / "logic"
    code, log = run(["make", "-C", str(ROOT / "rtl"), f"OUT={out}", "JOBS=2", "cosim"], ROOT)
    assert code == 0, "make cosim failed:\n" + log[-3000:]
    view = (out / "tempo_cal_cosim.spice").read_text()
    assert re.search(rf"^\.subckt tempo_cal {PORTS}$", view, re.M)
    assert 'simulation="$ROOT/build/logic/tempo_cal.so"' in view
    assert "t_rise=100p t_fall=100p" in view and "out_high={vdd}" in view
    # $ROOT is the project's root for signoff; here the library is the one just built.
    (tmp_path / "tempo_cal_cosim.spice").write_text(
        view.replace("$ROOT/build/logic/tempo_cal.so", str(out / "tempo_cal.so")))
    shutil.copy(CASES / "cosim_tempo_cal.sp", tmp_path)
    code, log = run([ngspice, "-b", "cosim_tempo_cal.sp"], tmp_path)
    print(log[-1500:])
    assert code == 0, "ngspice failed"
    figures = dict(re.findall(r"^(\w+) = (\S+)$", log, re.M))
    assert float(figures["code"]) == 49, f"code {figures['code']}, expected 49"
    assert abs(float(figures["cal_done_us"]) - 4.2502) < 0.001
    assert abs(float(figures["cal_en_off_us"]) - float(figures["cal_done_us"])) < 0.001


def test_fault_counted(tmp_path):
    """The planted logic fault, applied to a copy of the RTL, makes the model
    bench count failures; the clean RTL counts none (the logic bench)."""
    tool("patch")
    model = Path(os.environ.get("MODEL_ROOT", ROOT)) / "model" / "tempo_hold_model.sv"
    assert model.is_file(), f"{model} is missing (set MODEL_ROOT before the model's merge)"
    copy = tmp_path / "copy"
    (copy / "rtl").mkdir(parents=True)
    shutil.copy(RTL, copy / "rtl")
    patch = ROOT / "tests/faults/cal_start_level_holds_search.patch"
    code, log = run(["patch", "-p1", "-i", str(patch)], copy)
    assert code == 0, log
    counts = {}
    for label, rtl in (("clean", RTL), ("fault", copy / "rtl" / "tempo_cal.sv")):
        image = tmp_path / f"{label}.vvp"
        code, log = run(["iverilog", "-g2012", f"-I{CASES}", "-o", str(image), str(CASES / "tb_logic.sv"),
                         str(model), str(rtl)], tmp_path)
        assert code == 0, log[-3000:]
        code, log = run(["vvp", "-n", str(image)], tmp_path)
        counts[label] = int(re.search(r"^failures = (\d+)$", log, re.M)[1])
    assert counts["clean"] == 0 and counts["fault"] > 0, counts
