#!/usr/bin/env python3
"""tempo_cal's flow bench: the routed result of flow/run.sh, timed by OpenSTA."""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RESULTS = ROOT / "build/flow/results/sky130hd/tempo_cal/base"
ROUTE_LOG = ROOT / "build/flow/logs/sky130hd/tempo_cal/base/5_2_route.log"
CORNERS = ["ss_hot", "ss_cold", "ff_hot", "ff_cold"]


def fail(why):
    print(f"flow bench: {why}", file=sys.stderr)
    sys.exit(1)


def main():
    """Prints router_violations (the detailed router's last count), setup_slack_ns
    and hold_slack_ns (worst over ss and ff at 100 C and -40 C, 5% derate, with
    recovery and removal), each corner's slacks and unconstrained_endpoints.
    Exits non-zero if a tool, a file or a line it reads is missing.
    """
    for path in (RESULTS / "6_final.v", RESULTS / "6_final.spef", ROUTE_LOG):
        if not path.is_file():
            fail(f"{path} is missing (make flow)")
    counts = re.findall(r"Number of violations = (\d+)", ROUTE_LOG.read_text())
    if not counts:
        fail(f"no violation count in {ROUTE_LOG}")
    sta = shutil.which("sta")
    if not sta:
        fail("OpenSTA (sta) is not on PATH")
    env = dict(os.environ, FLOW_RESULTS=str(RESULTS), FLOW_SDC=str(ROOT / "flow/tempo_cal.sdc"),
               PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"))
    out = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/flow")) / "sta.log"
    done = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(ROOT / "flow/sta.tcl")],
                          capture_output=True, text=True, env=env, timeout=600)
    log = done.stdout + done.stderr
    out.write_text(log)
    if done.returncode != 0 or "sta: done" not in log:
        print(log[-3000:])
        fail(f"OpenSTA failed (exit {done.returncode}), log in {out}")
    if re.search(r"^Error", log, re.M):
        print(log[-3000:])
        fail(f"OpenSTA reported an error, log in {out}")
    slack = {}
    for kind in ("setup", "hold"):
        for corner in CORNERS:
            m = re.search(rf"^{kind}_slack_{corner}_ns = (-?[\d.]+)$", log, re.M)
            if not m:
                fail(f"no {kind} slack at {corner} in {out}")
            slack[kind, corner] = float(m[1])
    m = re.search(r"^Warning: There (?:is|are) (\d+) unconstrained endpoints?", log, re.M)
    unconstrained = int(m[1]) if m else 0
    loops = len(re.findall(r"combinational loop", log, re.I))
    print(f"router_violations = {counts[-1]}")
    print(f"setup_slack_ns = {min(slack['setup', c] for c in CORNERS):.3f}")
    print(f"hold_slack_ns = {min(slack['hold', c] for c in CORNERS):.3f}")
    for (kind, corner), value in slack.items():
        print(f"{kind}_slack_{corner}_ns = {value:.3f}")
    print(f"unconstrained_endpoints = {unconstrained}")
    print(f"timing_loops = {loops}")


if __name__ == "__main__":
    main()
