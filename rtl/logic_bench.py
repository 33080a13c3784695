#!/usr/bin/env python3
"""tempo_cal's logic bench: the model bench, the reset test and the power-up test, in Icarus."""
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
# tempo_cal's registers, in the order of the power-up test's state vector; a
# flip-flop of the netlist is the register it is named after (CAL_DONE's is done)
REGISTERS = ["req_n", "run_n", "ack_n", "ph", "done", "k[0]", "k[1]", "k[2]",
             "TRIM[0]", "TRIM[1]", "TRIM[2]", "TRIM[3]", "TRIM[4]", "TRIM[5]",
             "r1", "rq", "b", "vr", "hf", "skip_f"]
ALIASES = {"CAL_DONE": "done"}
# the value each register takes in PD after a CAL_START edge, whatever its
# power-up state: PD presets ack_n, ph, b, vr and skip_f; the edge, which the
# preset acknowledge lets into req_n, clears run_n, which clears done and TRIM
FORCED = {"req_n": 0, "run_n": 0, "ack_n": 1, "ph": 0, "done": 0,
          "TRIM[0]": 0, "TRIM[1]": 0, "TRIM[2]": 0, "TRIM[3]": 0, "TRIM[4]": 0, "TRIM[5]": 1,
          "b": 1, "vr": 0, "skip_f": 0}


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
    code, log = run(["iverilog", "-g2012", f"-I{CASES}", f"-I{work}", *defines, "-o", str(image),
                     *map(str, sources)], work)
    if code != 0:
        print(log[-3000:])
        fail(f"{label}: iverilog failed")
    code, log = run(["vvp", "-n", str(image), *plusargs], work, limit=1800)
    for line in log.splitlines():
        if line.startswith("FAIL"):
            print(f"{label}: {line}")
    if code != 0:
        print(log[-3000:])
        fail(f"{label}: vvp failed (exit {code})")
    return log


def netlist_flops(netlist):
    text = netlist.read_text()
    flops = [(kind, name, body) for kind, name, body in INSTANCE.findall(text) if SEQUENTIAL.fullmatch(kind)]
    if not flops or len(flops) > 256:
        fail(f"{len(flops)} flip-flops found in {netlist}")
    return flops


def flop_load(kind, name, body, value):
    """Verilog that sets one flip-flop of the netlist to value through its own
    pins: data forced, clears held off, enable on, one clock edge, all released."""
    path = f"dut.{name} " if name.startswith("\\") else f"dut.{name}"
    pins = set(re.findall(r"\.(\w+)\(", body))
    clock = "CLK_N" if "CLK_N" in pins else "CLK"
    if "D" not in pins or clock not in pins:
        fail(f"{name} ({kind}): no D or clock pin")
    forces, releases = [f"force {path}.D = {value};"], [f"release {path}.D;"]
    for held, level in (("RESET_B", "1'b1"), ("SET_B", "1'b1"), ("DE", "1'b1")):
        if held in pins:
            forces.append(f"force {path}.{held} = {level};")
            releases.append(f"release {path}.{held};")
    idle, active = ("1'b1", "1'b0") if clock == "CLK_N" else ("1'b0", "1'b1")
    forces.append(f"force {path}.{clock} = {idle};")
    releases.append(f"release {path}.{clock};")
    return forces, [f"force {path}.{clock} = {active};"], releases, f"{path}.Q"


def powerup(netlist, out):
    """Each flip-flop of the netlist takes the bench's random bit pu[index]."""
    forces, edges, releases = [], [], []
    flops = netlist_flops(netlist)
    for index, (kind, name, body) in enumerate(flops):
        f, e, r, _ = flop_load(kind, name, body, f"pu[{index}]")
        forces += f
        edges += e
        releases += r
    out.write_text("\n".join(forces + ["#1;"] + edges + ["#2;"] + releases) + "\n")
    return len(flops)


def register_of(name):
    base = name.lstrip("\\").split("$")[0].strip()
    return ALIASES.get(base, base)


def state_tasks(netlist, out):
    """registers.vh of the power-up test: the state vector's constants, and the
    tasks load_state and read_state, on the RTL (netlist None) or a netlist."""
    n = len(REGISTERS)
    mask = "".join("1" if r in FORCED else "0" for r in reversed(REGISTERS))
    value = "".join(str(FORCED.get(r, 0)) for r in reversed(REGISTERS))
    lines = [f"localparam int NREG = {n};",
             f"localparam logic [NREG-1:0] FORCED_MASK = {n}'b{mask};",
             f"localparam logic [NREG-1:0] FORCED_VALUE = {n}'b{value};",
             "function automatic string reg_name(input int i);",
             "  case (i)"]
    lines += [f'    {i}: return "{r}";' for i, r in enumerate(REGISTERS)]
    lines += ['    default: return "?";', "  endcase", "endfunction"]
    load, read = [], []
    if netlist is None:
        vectors = {}
        for i, r in enumerate(REGISTERS):
            m = re.fullmatch(r"(\w+)\[(\d)\]", r)
            if m:
                vectors.setdefault(m[1], {})[int(m[2])] = i
            else:
                load.append(f"  force dut.{r} = state_in[{i}];")
                read.append(f"  s[{i}] = dut.{r};")
        for vec, bits in vectors.items():
            width = max(bits) + 1
            load.append(f"  force dut.{vec} = {{{', '.join(f'state_in[{bits[b]}]' for b in range(width - 1, -1, -1))}}};")
            read += [f"  s[{i}] = dut.{vec}[{b}];" for b, i in bits.items()]
        releases = [f"  release dut.{name};" for name in
                    [r for r in REGISTERS if "[" not in r] + list(vectors)]
        load += ["  #1;"] + releases
    else:
        flops = netlist_flops(netlist)
        seen = {}
        forces, edges, releases = [], [], []
        for kind, name, body in flops:
            reg = register_of(name)
            if reg not in REGISTERS or reg in seen:
                fail(f"{name} ({kind}) in {netlist} is no register of {RTL.name}, or a second one")
            seen[reg] = name
            i = REGISTERS.index(reg)
            f, e, r, q = flop_load(kind, name, body, f"state_in[{i}]")
            forces += f
            edges += e
            releases += r
            read.append(f"  s[{i}] = {q};")
        missing = [r for r in REGISTERS if r not in seen]
        if missing:
            fail(f"{netlist} has no flip-flop for {missing}")
        load = [f"  {x}" for x in forces + ["#1;"] + edges + ["#2;"] + releases]
    # force takes a static operand: the state is copied to state_in first
    lines += ["logic [NREG-1:0] state_in;",
              "task load_state(input logic [NREG-1:0] s);", "  state_in = s;"] + load + ["endtask"]
    lines += ["task read_state(output logic [NREG-1:0] s);"] + read + ["endtask"]
    out.write_text("\n".join(lines) + "\n")


def main():
    """- tests/cases/tb_logic.sv around tempo_hold_model (MODEL_ROOT/model/
      tempo_hold_model.sv, MODEL_ROOT defaulting to the project's root) with the
      real rtl/tempo_cal.sv: failures_model;
    - tests/cases/tb_tempo_cal.sv, the reset test, on the RTL and on the routed
      netlist of flow/run.sh with the kit's Verilog cell models (three
      power-up states): unknown and failed counts;
    - tests/cases/tb_powerup.sv, the power-up test (review finding E1), on the
      RTL and on the routed netlist: power-up in PD in every state, a CAL_START
      before any clock edge, a whole search after the wake.
    The thermal rate's checks (tests/cases/rate_rules.sv) run in the first two.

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
    rules = CASES / "rate_rules.sv"
    for path in (model, RTL, NETLIST, cells / "sky130_fd_sc_hd.v", cells / "primitives.v", rules,
                 CASES / "tb_logic.sv", CASES / "tb_tempo_cal.sv", CASES / "tb_powerup.sv"):
        if not path.is_file():
            fail(f"{path} is missing")
    failures, unknowns = {}, {}
    kit = [cells / "primitives.v", cells / "sky130_fd_sc_hd.v"]
    gates = ["-DGATES", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", f"-I{cells}"]
    with tempfile.TemporaryDirectory(prefix="logic_bench_") as tmp:
        work = Path(tmp)
        log = simulate("model", [CASES / "tb_logic.sv", rules, model, RTL], [], work)
        failures["model"] = figure(log, "failures", "the model bench")
        checks = figure(log, "checks", "the model bench")
        if checks < 5000:
            fail(f"the model bench ran only {checks} checks")
        log = simulate("rtl", [CASES / "tb_tempo_cal.sv", rules, RTL], [], work)
        failures["rtl"] = figure(log, "failures", "the RTL reset test")
        unknowns["rtl"] = figure(log, "unknown_outputs", "the RTL reset test")
        flops = powerup(NETLIST, work / "powerup.vh")
        for seed in POWERUP_SEEDS:
            label = f"netlist_{seed}"
            log = simulate(label, [CASES / "tb_tempo_cal.sv", rules, NETLIST, *kit], gates + ["-DPOWERUP"],
                           work, [f"+powerup={seed}"])
            failures[label] = figure(log, "failures", f"the netlist reset test (power-up {seed})")
            unknowns[label] = figure(log, "unknown_outputs", f"the netlist reset test (power-up {seed})")
        states = {}
        for label, netlist in (("powerup_rtl", None), ("powerup_netlist", NETLIST)):
            folder = work / label
            folder.mkdir()
            state_tasks(netlist, folder / "registers.vh")
            sources = [CASES / "tb_powerup.sv", RTL] if netlist is None else [CASES / "tb_powerup.sv", NETLIST, *kit]
            log = simulate(label, sources, [f"-I{folder}"] + ([] if netlist is None else gates), work)
            failures[label] = figure(log, "failures", f"the power-up test ({label})")
            states[label] = figure(log, "powerup_searches", f"the power-up test ({label})")
    print(f"failures = {sum(failures.values())}")
    print(f"unknown_outputs = {sum(unknowns.values())}")
    for label, count in failures.items():
        print(f"failures_{label} = {count}")
    for label, count in unknowns.items():
        print(f"unknown_outputs_{label} = {count}")
    for label, count in states.items():
        print(f"{label}_searches = {count}")
    print(f"model_checks = {checks}")
    print(f"netlist_flip_flops = {flops}")


if __name__ == "__main__":
    main()
