#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
cd "$root"

work=${SIGNOFF_DIR:-}
if [ -z "$work" ]; then
    work=$(mktemp -d)
    trap 'rm -rf "$work"' EXIT
fi
mkdir -p "$work"

# kit models depend on the kit alone; aon is generated afresh from this tree's netlist
make -s build/rtl/logiccells.v build/rtl/logiccells_ones.v
PYTHONPATH=python python3 -m sukfe.aon_verilog spice/aon.spice "$work/aon.v"

design=(tests/logic/logic_top.sv rtl/seq.sv "$work/aon.v")
status=0

# prints the value of NAME from a testbench log, or nothing
figure() {
    sed -n "s/^$1 = \([0-9][0-9]*\)\$/\1/p" "$2" | tail -n 1
}

simulate() {
    local name=$1
    shift
    if ! iverilog -g2012 -Wall -o "$work/$name.vvp" "$@" > "$work/$name.compile.log" 2>&1; then
        cat "$work/$name.compile.log" >&2
        echo "$name: compile failed" >&2
        return 1
    fi
    if ! vvp -n "$work/$name.vvp" > "$work/$name.log" 2>&1; then
        cat "$work/$name.log" >&2
        echo "$name: simulation failed" >&2
        return 1
    fi
    grep -E '^(FAIL|unknown output)' "$work/$name.log" >&2 || true
}

simulate reset_unknown -s reset_tb tests/logic/reset_tb.sv "${design[@]}" build/rtl/logiccells.v || status=1
simulate reset_ones -s reset_tb -DSTART_ONES tests/logic/reset_tb.sv "${design[@]}" build/rtl/logiccells_ones.v || status=1
simulate seq_tb -s seq_tb tests/logic/seq_tb.sv "${design[@]}" build/rtl/logiccells.v || status=1

unknown_start=$(figure unknown_outputs "$work/reset_unknown.log" 2>/dev/null || true)
ones_start=$(figure unknown_outputs "$work/reset_ones.log" 2>/dev/null || true)
failures=$(figure failures "$work/seq_tb.log" 2>/dev/null || true)

if [ -n "$unknown_start" ] && [ -n "$ones_start" ]; then
    echo "unknown_outputs = $((unknown_start + ones_start))"
else
    echo "reset test: figure missing" >&2
    status=1
fi
if [ -n "$failures" ]; then
    echo "failures = $failures"
else
    echo "sequencer bench: figure missing" >&2
    status=1
fi
exit $status
