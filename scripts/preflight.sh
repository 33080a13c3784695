#!/usr/bin/env bash
# preflight: a run's inputs checked before anything is built
#   preflight.sh [--python "PACKAGE ..."] CORNER [BENCH ...]
# A missing Python package stops the run with its name and the command that
# installs it; nothing is installed here.
set -u
die() { echo "preflight: $*" >&2; exit 2; }
packages=""
if [ "${1:-}" = "--python" ]; then
  [ $# -ge 2 ] || die "--python needs a list of packages"
  packages=$2
  shift 2
fi
python=${PYTHON:-python3}
[ -n "${PDK_ROOT:-}" ] || die "PDK_ROOT is not set (it must name the folder that holds sky130A)"
[ -d "$PDK_ROOT/sky130A/libs.tech/combined" ] || die "PDK_ROOT=$PDK_ROOT holds no sky130A kit"
for tool in ngspice verilator yosys iverilog openroad signoff "$python"; do
  command -v "$tool" >/dev/null 2>&1 || die "the tool '$tool' is not on PATH"
done
flow_home=${FLOW_HOME:-/opt/orfs/flow}
[ -f "$flow_home/Makefile" ] || die "the OpenROAD flow scripts are not at FLOW_HOME=$flow_home (set FLOW_HOME)"
missing=""
for pkg in $packages; do
  "$python" -c "import $pkg" >/dev/null 2>&1 || missing="$missing $pkg"
done
if [ -n "$missing" ]; then
  die "the Python packages${missing} are missing for $python ($(command -v "$python")); install them with:
    $python -m pip install${missing}
(bash .ci/run installs every package that the project uses)"
fi
corner=${1:-}
[ -n "$corner" ] || die "no corner given"
corners=$(awk '/^\[\[corner\]\]/{c=1;next} c&&/^name/{gsub(/"/,"",$3); print $3; c=0}' signoff/tempo_hold.limits.toml)
echo "$corners" | grep -qx "$corner" || die "unknown corner '$corner'; the corners are: $(echo $corners)"
shift
for bench in "$@"; do
  grep -q "^deck = \"benches/$bench.sp\"" signoff/tempo_hold.toml \
    || die "unknown bench '$bench'; the benches are: $(awk '/^\[\[bench\]\]/{b=1;next} b&&/^name/{gsub(/"/,"",$3); printf "%s ", $3; b=0}' signoff/tempo_hold.toml)"
done
echo "preflight: kit, tools, OpenROAD flow${packages:+, Python packages $packages}, corner $corner${*:+, benches $*}: found"
exit 0
