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
RULES = CASES / "rate_rules.sv"
PORTS = ("VDD VSS CLK CAL_START PD COMP RATE CAL_EN CAL_FIRST "
         "TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CAL_DONE SKIP THR VEN")
PORT_NAMES = {"CLK", "CAL_START", "PD", "COMP", "RATE"}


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
    code, log = run(["make", "-C", str(ROOT / "rtl"), f"OUT={out}", "mapped", "cells", "leakage"], ROOT, 1200)
    assert code == 0, "make mapped cells leakage failed:\n" + log[-3000:]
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
                     str(CASES / "tb_tempo_cal.sv"), str(RULES), *map(str, sources)], tmp_path)
    assert code == 0, "iverilog failed:\n" + log
    code, log = run(["vvp", "-n", str(image)], tmp_path)
    print(log)
    return code, log


def test_rtl_bench(tmp_path):
    """The reset test on the RTL, its clock tempo_clocks' LCLK (the inverse of
    the gated PH2: rises 2 ns before PH1, rests high in PD)."""
    code, log = icarus([RTL], tmp_path)
    figures, passed, failed = bench_figures(log)
    assert code == 0, "vvp failed"
    assert failed == 0, f"{failed} checks failed:\n" + "\n".join(
        line for line in log.splitlines() if line.startswith("FAIL"))
    assert passed >= 5000, f"only {passed} checks ran"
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
    code, log = run(["iverilog", "-g2012", "-DGATES", "-DPOWERUP", "-DFUNCTIONAL",
                     "-DUNIT_DELAY=#1", f"-I{tmp_path}", f"-I{CASES}", f"-I{folder}", "-o", str(image),
                     str(CASES / "tb_tempo_cal.sv"), str(RULES), str(source), str(folder / "primitives.v"),
                     str(folder / "sky130_fd_sc_hd.v")], tmp_path)
    assert code == 0, "iverilog failed:\n" + log[-3000:]
    code, log = run(["vvp", "-n", str(image), f"+powerup={seed}"], tmp_path)
    figures, passed, failed = bench_figures(log)
    assert code == 0, "vvp failed"
    assert failed == 0, f"{failed} checks failed on the {netlist} netlist:\n" + "\n".join(
        line for line in log.splitlines() if line.startswith("FAIL"))
    assert passed >= 5000
    assert figures.get("unknown_outputs") == "0"


def test_netlist_needs_a_powerup(views, tmp_path):
    """Without a power-up state the kit's models keep x in the edge stores'
    handshake: the bench must count it, not pass."""
    folder = hd_verilog()
    image = tmp_path / "tb.vvp"
    code, log = run(["iverilog", "-g2012", "-DGATES", "-DFUNCTIONAL", "-DUNIT_DELAY=#1",
                     f"-I{CASES}", f"-I{folder}", "-o", str(image), str(CASES / "tb_tempo_cal.sv"),
                     str(RULES), str(views / "tempo_cal_mapped.v"), str(folder / "primitives.v"),
                     str(folder / "sky130_fd_sc_hd.v")], tmp_path)
    assert code == 0, "iverilog failed:\n" + log[-3000:]
    code, log = run(["vvp", "-n", str(image)], tmp_path)
    figures, passed, failed = bench_figures(log)
    assert int(figures["unknown_outputs"]) > 0 and failed > 0


@pytest.mark.parametrize("source", ["rtl", "routed"])
def test_powerup(views, tmp_path, source):
    """Review finding E1: powered up in PD in any register state, a CAL_START
    pulse before any clock edge is followed by a whole search after the wake
    (tests/cases/tb_powerup.sv says what it covers). The routed netlist keeps
    the registers' names; Yosys's mapping does not."""
    netlist = {"rtl": None, "routed": ROUTED}[source]
    logic_bench.state_tasks(netlist, tmp_path / "registers.vh")
    defines, sources = [], [RTL]
    if netlist is not None:
        folder = hd_verilog()
        defines = ["-DGATES", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", f"-I{folder}"]
        sources = [netlist, folder / "primitives.v", folder / "sky130_fd_sc_hd.v"]
    tool("iverilog")
    image = tmp_path / "tb.vvp"
    code, log = run(["iverilog", "-g2012", f"-I{CASES}", f"-I{tmp_path}", *defines, "-o", str(image),
                     str(CASES / "tb_powerup.sv"), *map(str, sources)], tmp_path)
    assert code == 0, "iverilog failed:\n" + log[-3000:]
    code, log = run(["vvp", "-n", str(image)], tmp_path)
    figures, passed, failed = bench_figures(log)
    assert code == 0, "vvp failed"
    assert failed == 0, f"{failed} checks failed:\n" + "\n".join(
        line for line in log.splitlines() if line.startswith("FAIL"))[:3000]
    assert figures.get("powerup_searches") == "256"


INVERTERS = re.compile(r"sky130_fd_sc_hd__(clk)?inv(lp)?_\d+")


def clear_drivers(netlist_text):
    """For each flip-flop clear or set pin, the kind of cell that drives its net
    and that cell's input net (for a one-input cell)."""
    outputs = ("Q", "Q_N", "X", "Y", "HI", "LO")
    drivers = {}
    for kind, name, body in logic_bench.INSTANCE.findall(netlist_text):
        conn = [(pin, net.strip()) for pin, net in re.findall(r"\.(\w+)\(\s*([^()]*?)\s*\)", body)]
        inputs = [net for pin, net in conn if pin not in outputs]
        for pin, net in conn:
            if pin in outputs:
                drivers[net] = (kind, inputs[0] if len(inputs) == 1 else None)
    pins = []
    for kind, name, body in logic_bench.INSTANCE.findall(netlist_text):
        if logic_bench.SEQUENTIAL.fullmatch(kind):
            for pin, net in re.findall(r"\.(RESET_B|SET_B)\(\s*([^()]*?)\s*\)", body):
                pins.append((name, pin, net.strip(), *drivers.get(net.strip(), ("port", None))))
    return pins


def test_clears_from_registers(views):
    """Every clear and set is a port, a flip-flop's output, or a port through
    one inverter (PD's presets): none can glitch. The routed netlist may carry
    them through the flow's buffers (non-inverting)."""
    for source, buffers in ((views / "tempo_cal_mapped.v", ()),
                            (ROUTED, ("buf_", "clkbuf_", "dlygate"))):
        pins = clear_drivers(source.read_text())
        assert pins, f"no clear or set pin in {source}"
        for name, pin, net, kind, given in pins:
            ok = (kind == "port" or logic_bench.SEQUENTIAL.fullmatch(kind)
                  or any(b in kind for b in buffers)
                  or (INVERTERS.fullmatch(kind) and given in PORT_NAMES))
            assert ok, f"{source.name}: {name}.{pin} is driven by {kind} ({net})"


def test_leakage_budget(views):
    """The routed logic's leakage by the kit's Liberty at ff, 100 C, 1.95 V:
    at most 0.50 uA, the logic's share of the 1 uA power-down budget (analog
    and clocks take 0.42 uA)."""
    figures = dict(re.findall(r"^(\w+) = ([\d.]+)$", (views / "tempo_cal_leakage.txt").read_text(), re.M))
    print(f"tempo_cal routed: {figures['flip_flops']} flip-flops, {figures['other_cells']} other cells, "
          f"{figures['leakage_na']} nA by the Liberty")
    assert float(figures["leakage_na"]) <= 500.0, f"{figures['leakage_na']} nA against 500"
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
    """The d_cosim view runs one search in ngspice: CAL_DONE at 4.25 us, code 49;
    then a frame at RATE = 1."""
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
    # RATE up in the search: THR at CAL_DONE, the frame's SKIP and VEN (NS = 6)
    for name, us in (("thr_on_us", 4.2502), ("skip_on_us", 4.3723), ("skip_off_us", 6.1223),
                     ("ven_on_us", 5.8723), ("ven_off_us", 6.2502)):
        assert abs(float(figures[name]) - us) < 0.001, f"{name} {figures[name]}, expected {us}"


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
                         str(RULES), str(model), str(rtl)], tmp_path)
        assert code == 0, log[-3000:]
        code, log = run(["vvp", "-n", str(image)], tmp_path)
        counts[label] = int(re.search(r"^failures = (\d+)$", log, re.M)[1])
    assert counts["clean"] == 0 and counts["fault"] > 0, counts
