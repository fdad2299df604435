#!/usr/bin/env bash
# The logic bench: builds and runs the self-checking bench of ossrac_ctrl (around a behavioural
# pipeline) and its reset test with Icarus Verilog, and prints exactly two figures:
#   failures = N          (tests/logic/tb_ossrac_ctrl.sv)
#   unknown_outputs = N   (tests/logic/tb_ossrac_reset.sv)
# Full logs are in build/logic/. Exits non-zero if a bench fails to build or run, or prints no
# figure (a check that can't run fails). Run from the project's root.
set -u
cd "$(dirname "$0")/.."
out=build/logic
mkdir -p "$out"
rtl=rtl/ossrac_ctrl.sv
status=0

run_bench() {   # name, top file, figure
    local name=$1 top=$2 fig=$3 line
    if ! iverilog -g2012 -Wall -o "$out/$name.vvp" "$top" "$rtl" >"$out/$name.build.log" 2>&1; then
        echo "logic_bench: $name failed to build (see $out/$name.build.log)" >&2
        return 1
    fi
    if ! timeout 300 vvp -n "$out/$name.vvp" >"$out/$name.log" 2>&1; then
        echo "logic_bench: $name failed to run (see $out/$name.log)" >&2
        return 1
    fi
    line=$(grep -E "^$fig = [0-9]+$" "$out/$name.log" | tail -n 1)
    if [ -z "$line" ]; then
        echo "logic_bench: $name printed no '$fig' (see $out/$name.log)" >&2
        return 1
    fi
    echo "$line"
}

run_bench tb_ossrac_ctrl tests/logic/tb_ossrac_ctrl.sv failures || status=1
run_bench tb_ossrac_reset tests/logic/tb_ossrac_reset.sv unknown_outputs || status=1
exit $status
