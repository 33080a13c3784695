#!/usr/bin/env python3
"""Write the two SPICE views of tempo_cal (rtl/tempo_cal.sv) for ngspice benches."""
import json
import re
import sys

USAGE = """usage:
    tempo_cal_views.py cosim OUT.spice
        the d_cosim view: adc_bridge inputs, the Verilator model
        $ROOT/build/logic/tempo_cal.so, dac_bridge outputs.
    tempo_cal_views.py count MAPPED.json
        the flip-flop and other-cell counts of Yosys's sky130_fd_sc_hd mapping.
    tempo_cal_views.py cells FINAL.v FINAL.def KIT.spice OUT.spice
        the kit-cell view: the routed netlist of flow/run.sh (clock, hold and
        repair buffers as placed) and the DEF's tap cells, as instances of the
        kit's SPICE cells, VPWR and VPB on VDD, VGND and VNB on VSS. Fill
        cells, which hold no device, are left out. Prints the counts.
    tempo_cal_views.py leakage FINAL.v FINAL.def LIBERTY
        the routed netlist's leakage by the Liberty (cell_leakage_power over
        the library's voltage, every cell of FINAL.v): flip-flops, other cells
        and the sum, in nA. The DEF's tap cells, well ties with no transistor,
        are not in the Liberty; they are counted, with no leakage."""
INPUTS = ["CLK", "CAL_START", "PD", "COMP", "RATE"]
OUTPUTS = (["CAL_EN", "CAL_FIRST"] + [f"TRIM{b}" for b in range(5, -1, -1)]
           + ["CAL_DONE", "SKIP", "THR", "VEN"])
PORTS = ["VDD", "VSS"] + INPUTS + OUTPUTS
HEADER = ".subckt tempo_cal " + " ".join(PORTS)
SEQUENTIAL = re.compile(r"sky130_fd_sc_hd__(s?e?df|dl[rx])")
SUPPLY = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
OUTPUT_PINS = ("Q", "Q_N", "X", "Y", "HI", "LO", "COUT", "SUM")


def cosim(out):
    """The d_cosim view. Its .so path starts with $ROOT, which signoff replaces by
    the project's root in every deck it runs; a hand run must replace it too."""
    din = [f"d_{name.lower()}" for name in INPUTS]
    dout = [f"d_{name.lower()}" for name in OUTPUTS]
    text = f"""* tempo_cal, d_cosim view: rtl/tempo_cal.sv (module tempo_cal_cosim around
* tempo_cal) compiled by Verilator through ngspice's vlnggen into
* build/logic/tempo_cal.so. Written by rtl/tempo_cal_views.py (make -C rtl cosim).
* Inputs switch at vdd/2 measured from VSS; outputs swing VSS to VSS + vdd with
* 100 ps edges, starting 110 ps after the input crossing that caused them (10
* ps bridge + 100 ps model). $ROOT is the project's root: signoff writes it
* in; for a hand run, replace it (sed).
* Power-up: the Verilator model starts with its edge stores idle and every
* other register at 0: CAL_DONE = 1, TRIM 000000, CAL_EN = CAL_FIRST = 0,
* until a CAL_START edge: a bench pulses CAL_START before it uses the
* track-and-hold.
{HEADER}
ain [{' '.join(f'%vd({n} VSS)' for n in INPUTS)}]
+ [{' '.join(din)}] tempo_cal_in
.model tempo_cal_in adc_bridge in_low={{vdd/2}} in_high={{vdd/2}}
+ rise_delay=10p fall_delay=10p
acal [{' '.join(din)}]
+ [{' '.join(dout)}] tempo_cal_sv
.model tempo_cal_sv d_cosim simulation="$ROOT/build/logic/tempo_cal.so" delay=100p
aout [{' '.join(dout)}]
+ [{' '.join(f'%vd({n} VSS)' for n in OUTPUTS)}] tempo_cal_out
.model tempo_cal_out dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd/2}}
+ t_rise=100p t_fall=100p
.ends tempo_cal
"""
    with open(out, "w") as handle:
        handle.write(text)


def kit_pins(kit_spice):
    """The pin order of each kit cell's .subckt line."""
    pins, line = {}, ""
    with open(kit_spice) as handle:
        for raw in handle:
            if raw.startswith("+") and line:
                line += " " + raw[1:].strip()
                continue
            if line.lower().startswith(".subckt"):
                words = line.split()
                pins[words[1]] = [w for w in words[2:] if "=" not in w]
            line = raw.strip()
    return pins


def count(mapped_json):
    """Flip-flops and other cells of Yosys's mapping (the R12 budget)."""
    module = json.load(open(mapped_json))["modules"]["tempo_cal"]
    kinds = [cell["type"] for cell in module["cells"].values()]
    flops = sum(1 for kind in kinds if SEQUENTIAL.match(kind))
    print(f"flip_flops = {flops}")
    print(f"other_cells = {len(kinds) - flops}")


INSTANCE = re.compile(r"^\s*(sky130_fd_sc_hd__\w+)\s+(\S+)\s*\((.*?)\);", re.M | re.S)
PIN = re.compile(r"\.(\w+)\(\s*([^()]*?)\s*\)")


def liberty_leakage(liberty):
    """Each cell's cell_leakage_power over the library's voltage, in nA."""
    text = open(liberty).read()
    if not re.search(r'leakage_power_unit\s*:\s*"1nW"', text):
        sys.exit(f"{liberty}: leakage not in nW")
    volts = float(re.search(r"nom_voltage\s*:\s*([\d.]+)", text)[1])
    leak = {}
    for part in re.split(r'\n\s*cell \("', text)[1:]:
        m = re.search(r"cell_leakage_power\s*:\s*([\d.eE+-]+)", part)
        if m:
            leak[part.split('"')[0]] = float(m[1]) / volts
    return leak


def leakage(final_v, final_def, liberty):
    leak = liberty_leakage(liberty)
    kinds = [kind for kind, _, _ in INSTANCE.findall(open(final_v).read())]
    taps = re.findall(r"^\s*-\s+\S+\s+sky130_fd_sc_hd__tap\w+", open(final_def).read(), re.M)
    missing = sorted({kind for kind in kinds if kind not in leak})
    if not kinds or missing:
        sys.exit(f"no Liberty leakage for {missing or 'any cell'} in {liberty}")
    flops = [kind for kind in kinds if SEQUENTIAL.match(kind)]
    print(f"flip_flops = {len(flops)}")
    print(f"other_cells = {len(kinds) - len(flops)}")
    print(f"tap_cells = {len(taps)}")
    print(f"leakage_flip_flops_na = {sum(leak[k] for k in flops):.1f}")
    print(f"leakage_other_na = {sum(leak[k] for k in kinds) - sum(leak[k] for k in flops):.1f}")
    print(f"leakage_na = {sum(leak[k] for k in kinds):.1f}")


def node(net):
    """A Verilog net as a SPICE node: TRIM[5] -> TRIM5, escapes dropped."""
    net = net.strip().lstrip("\\").strip()
    m = re.fullmatch(r"(TRIM)\[(\d)\]", net)
    if m:
        return m[1] + m[2]
    net = re.sub(r"\W", "_", net)
    return net if net[:1].isalpha() else "n" + net


def cells(final_v, final_def, kit_spice, out):
    pins = kit_pins(kit_spice)
    text = open(final_v).read()
    # assign PORT = NET: the net takes the port's name
    alias = {}
    for left, right in re.findall(r"^\s*assign\s+(\S+)\s*=\s*(\S+?)\s*;", text, re.M):
        if node(left) not in PORTS or node(right) in PORTS or "'" in right:
            sys.exit(f"assign {left} = {right} in {final_v}: only a port named after a net is read")
        alias[node(right)] = node(left)
    lines, flops, others, kinds = [], 0, 0, {}
    driven = set()
    for number, (kind, name, body) in enumerate(INSTANCE.findall(text)):
        if kind not in pins:
            sys.exit(f"{kind} ({name}) is not in {kit_spice}")
        conn = {pin: net for pin, net in PIN.findall(body)}
        nodes = []
        for pin in pins[kind]:
            if pin in SUPPLY:
                nodes.append(SUPPLY[pin])
            elif conn.get(pin):
                if re.fullmatch(r"1'b[01x]", conn[pin]):
                    sys.exit(f"{name}.{pin} is tied to a constant in {final_v}")
                nodes.append(alias.get(node(conn[pin]), node(conn[pin])))
                if pin in OUTPUT_PINS:
                    driven.add(nodes[-1])
            elif pin in OUTPUT_PINS:
                nodes.append(f"unused_{pin.lower()}_{number}")  # an output left open
            else:
                sys.exit(f"{name} ({kind}) leaves pin {pin} unconnected")
        lines.append(f"X{number} {' '.join(nodes)} {kind}")
        kinds[kind] = kinds.get(kind, 0) + 1
        if SEQUENTIAL.match(kind):
            flops += 1
        else:
            others += 1
    if not lines:
        sys.exit(f"no kit cell in {final_v}")
    for port in OUTPUTS:
        if port not in driven:
            sys.exit(f"output {port} is driven by no cell in {final_v}")
    taps = re.findall(r"^\s*-\s+(\S+)\s+(sky130_fd_sc_hd__tap\w+)", open(final_def).read(), re.M)
    for index, (name, kind) in enumerate(taps):
        nodes = [SUPPLY[pin] for pin in pins[kind]]
        lines.append(f"XT{index} {' '.join(nodes)} {kind}")
    fills = len(re.findall(r"^\s*-\s+\S+\s+sky130_fd_sc_hd__fill_\d+", open(final_def).read(), re.M))
    tally = ", ".join(f"{n} {kind.split('__')[1]}" for kind, n in sorted(kinds.items()))
    with open(out, "w") as handle:
        handle.write(f"""* tempo_cal, kit-cell view: the routed netlist of flow/run.sh (ORFS, sky130hd),
* written by rtl/tempo_cal_views.py (make -C rtl cells).
* {flops} flip-flops, {others} other cells: {tally};
* {len(taps)} tap cells; {fills} fill cells left out (no device).
* Power-up, before the first CAL_START: whatever state the operating point
* leaves in the flip-flops; benches pulse CAL_START first.
.include {kit_spice}
{HEADER}
""" + "\n".join(lines) + "\n.ends tempo_cal\n")
    print(f"flip_flops = {flops}")
    print(f"other_cells = {others}")
    print(f"tap_cells = {len(taps)}")
    print(f"fill_cells_left_out = {fills}")
    print(f"cells: {tally}")


if __name__ == "__main__":
    if len(sys.argv) == 3 and sys.argv[1] == "cosim":
        cosim(sys.argv[2])
    elif len(sys.argv) == 3 and sys.argv[1] == "count":
        count(sys.argv[2])
    elif len(sys.argv) == 6 and sys.argv[1] == "cells":
        cells(*sys.argv[2:])
    elif len(sys.argv) == 5 and sys.argv[1] == "leakage":
        leakage(*sys.argv[2:])
    else:
        sys.exit(USAGE)
