#!/usr/bin/env python3
"""tempo_cal's logic bench: the model bench and the reset test, in Icarus."""
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
RTL = ROOT / "rtl" / "tempo_cal.sv"
NETLIST = ROOT / "build/flow/results/sky130hd/tempo_cal/base/6_final.v"
SEQUENTIAL = re.compile(r"sky130_fd_sc_hd__(s?e?df|dl[rx])\w*")
INSTANCE = re.compile(r"^\s*(sky130_fd_sc_hd__\w+)\s+(\S+)\s*\((.*?)\);", re.M | re.S)
POWERUP_SEEDS = (1, 2, 3)


def fail(why):
    print(f"logic bench: {why}", file=sys.stderr)
    sys.exit(1)


def tool(name):
    path = shutil.which(name)
    if not path:
        fail(f"{name} is not on PATH")
    return path


def run(command, cwd, limit=900):
    try:
        done = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=limit)
    except subprocess.TimeoutExpired:
        fail(f"time-out: {' '.join(map(str, command))}")
    return done.returncode, done.stdout + done.stderr


def figure(log, name, what):
    m = re.search(rf"^{name} = (\d+)$", log, re.M)
    if not m:
        print(log[-3000:])
        fail(f"{what} printed no '{name} = N'")
    return int(m[1])


def simulate(label, sources, defines, work, plusargs=()):
    image = work / f"{label}.vvp"
    code, log = run(["iverilog", "-g2012", f"-I{CASES}", *defines, "-o", str(image), *map(str, sources)], work)
    if code != 0:
        print(log[-3000:])
        fail(f"{label}: iverilog failed")
    code, log = run(["vvp", "-n", str(image), *plusargs], work)
    for line in log.splitlines():
        if line.startswith("FAIL"):
            print(f"{label}: {line}")
    if code != 0:
        print(log[-3000:])
        fail(f"{label}: vvp failed (exit {code})")
    return log


def powerup(netlist, out):
    """Each flip-flop of the netlist takes the bench's random bit through its
    own pins: data forced, clears held off, one clock edge, all released."""
    forces, edges, releases = [], [], []
    text = netlist.read_text()
    flops = [(kind, name, body) for kind, name, body in INSTANCE.findall(text) if SEQUENTIAL.fullmatch(kind)]
    if not flops or len(flops) > 256:
        fail(f"{len(flops)} flip-flops found in {netlist}")
    for index, (kind, name, body) in enumerate(flops):
        path = f"dut.{name} " if name.startswith("\\") else f"dut.{name}"
        pins = set(re.findall(r"\.(\w+)\(", body))
        clock = "CLK_N" if "CLK_N" in pins else "CLK"
        if "D" not in pins or clock not in pins:
            fail(f"{name} ({kind}): no D or clock pin")
        forces.append(f"force {path}.D = pu[{index}];")
        for clear in ("RESET_B", "SET_B"):
            if clear in pins:
                forces.append(f"force {path}.{clear} = 1'b1;")
                releases.append(f"release {path}.{clear};")
        idle, active = ("1'b1", "1'b0") if clock == "CLK_N" else ("1'b0", "1'b1")
        forces.append(f"force {path}.{clock} = {idle};")
        edges.append(f"force {path}.{clock} = {active};")
        releases += [f"release {path}.D;", f"release {path}.{clock};"]
    out.write_text("\n".join(forces + ["#1;"] + edges + ["#2;"] + releases) + "\n")
    return len(flops)


def main():
    """- tests/cases/tb_logic.sv around tempo_hold_model (MODEL_ROOT/model/
      tempo_hold_model.sv, MODEL_ROOT defaulting to the project's root) with the
      real rtl/tempo_cal.sv: failures_model;
    - tests/cases/tb_tempo_cal.sv, the reset test, on the RTL (LCLK and the
      PH1 clock) and on the routed netlist of flow/run.sh with the kit's Verilog
      cell models (LCLK, three power-up states): unknown and failed counts.

    Prints failures (all failed checks) and unknown_outputs (x or z outputs
    after the first CAL_START, RTL and netlist), with their parts. Exits non-zero
    if a tool or a file is missing, a compile fails or an expected line is not
    printed.
    """
    tool("iverilog")
    tool("vvp")
    model = Path(os.environ.get("MODEL_ROOT", ROOT)) / "model" / "tempo_hold_model.sv"
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    cells = pdk / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    for path in (model, RTL, NETLIST, cells / "sky130_fd_sc_hd.v", cells / "primitives.v",
                 CASES / "tb_logic.sv", CASES / "tb_tempo_cal.sv"):
        if not path.is_file():
            fail(f"{path} is missing")
    failures, unknowns = {}, {}
    with tempfile.TemporaryDirectory(prefix="logic_bench_") as tmp:
        work = Path(tmp)
        log = simulate("model", [CASES / "tb_logic.sv", model, RTL], [], work)
        failures["model"] = figure(log, "failures", "the model bench")
        checks = figure(log, "checks", "the model bench")
        if checks < 500:
            fail(f"the model bench ran only {checks} checks")
        for clock, defines in (("lclk", ["-DLCLK"]), ("ph1", [])):
            log = simulate(f"rtl_{clock}", [CASES / "tb_tempo_cal.sv", RTL], defines, work)
            failures[f"rtl_{clock}"] = figure(log, "failures", f"the RTL reset test ({clock})")
            unknowns[f"rtl_{clock}"] = figure(log, "unknown_outputs", f"the RTL reset test ({clock})")
        flops = powerup(NETLIST, work / "powerup.vh")
        gates = ["-DLCLK", "-DGATES", "-DPOWERUP", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", f"-I{work}", f"-I{cells}"]
        sources = [CASES / "tb_tempo_cal.sv", NETLIST, cells / "primitives.v", cells / "sky130_fd_sc_hd.v"]
        for seed in POWERUP_SEEDS:
            label = f"netlist_{seed}"
            log = simulate(label, sources, gates, work, [f"+powerup={seed}"])
            failures[label] = figure(log, "failures", f"the netlist reset test (power-up {seed})")
            unknowns[label] = figure(log, "unknown_outputs", f"the netlist reset test (power-up {seed})")
    print(f"failures = {sum(failures.values())}")
    print(f"unknown_outputs = {sum(unknowns.values())}")
    for label, count in failures.items():
        print(f"failures_{label} = {count}")
    for label, count in unknowns.items():
        print(f"unknown_outputs_{label} = {count}")
    print(f"model_checks = {checks}")
    print(f"netlist_flip_flops = {flops}")


if __name__ == "__main__":
    main()
