#!/usr/bin/env bash
# preflight: a run's inputs checked before anything is built (CORNER [BENCH ...])
set -u
die() { echo "preflight: $*" >&2; exit 2; }
[ -n "${PDK_ROOT:-}" ] || die "PDK_ROOT is not set (it must name the folder that holds sky130A)"
[ -d "$PDK_ROOT/sky130A/libs.tech/combined" ] || die "PDK_ROOT=$PDK_ROOT holds no sky130A kit"
for tool in ngspice verilator yosys iverilog signoff python3; do
  command -v "$tool" >/dev/null 2>&1 || die "the tool '$tool' is not on PATH"
done
corner=${1:-}
[ -n "$corner" ] || die "no corner given"
corners=$(awk '/^\[\[corner\]\]/{c=1;next} c&&/^name/{gsub(/"/,"",$3); print $3; c=0}' signoff/tempo_hold.limits.toml)
echo "$corners" | grep -qx "$corner" || die "unknown corner '$corner'; the corners are: $(echo $corners)"
shift
for bench in "$@"; do
  grep -q "^deck = \"benches/$bench.sp\"" signoff/tempo_hold.toml \
    || die "unknown bench '$bench'; the benches are: $(sed -n 's/^name = "\(.*\)"/\1/p' signoff/tempo_hold.toml | tr '\n' ' ')"
done
exit 0
