#!/usr/bin/env bash
# =============================================================================
# run.sh  logic testbench and reset test in Icarus
# =============================================================================
set -euo pipefail

root=$(pwd)
work=${SIGNOFF_DIR:-$root/build/logic}/icarus
models=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
rtl=$root/logic/virbiq_testctl.sv
gates=$root/build/logic/virbiq_testctl.v

for tool in iverilog vvp python3; do
    command -v "$tool" >/dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done
for file in "$rtl" "$gates" "$models/sg13g2_stdcell.v" "$models/sg13g2_udp.v"; do
    [ -f "$file" ] || { echo "missing file: $file (run make logic)" >&2; exit 1; }
done

# Icarus version
# The kit's flip-flop models take their inputs from the delayed nets of
# $setuphold, which Icarus 12 leaves undriven, so gates read X there.
version=$(iverilog -V 2>&1 | sed -n 's/^Icarus Verilog version \([0-9]*\)\..*/\1/p' | head -n 1)
[ "${version:-0}" -ge 13 ] || { echo "Icarus Verilog 13 or later needed, found '${version:-none}'" >&2; exit 1; }
[ "$gates" -nt "$rtl" ] || { echo "gate netlist older than the RTL: run make logic" >&2; exit 1; }

rm -rf "$work"
mkdir -p "$work"

# Builds
for view in rtl gates; do
    if [ "$view" = rtl ]; then
        design=("$rtl")
    else
        design=("$gates" "$models/sg13g2_stdcell.v" "$models/sg13g2_udp.v")
    fi
    for bench in virbiq_testctl_tb virbiq_testctl_reset_tb; do
        iverilog -g2012 -o "$work/${bench}_$view.vvp" "$root/logic/bench/$bench.sv" "${design[@]}" \
            > "$work/${bench}_$view.build.log" 2>&1 \
            || { cat "$work/${bench}_$view.build.log" >&2; echo "iverilog failed: $bench on $view" >&2; exit 1; }
    done
done

# Runs
benches=()
resets=()
for view in rtl gates; do
    log=$work/bench_$view.log
    vvp -n "$work/virbiq_testctl_tb_$view.vvp" > "$log" 2>&1 \
        || { cat "$log" >&2; echo "vvp failed: testbench on $view" >&2; exit 1; }
    benches+=("$log")
    for source in test_en pd; do
        log=$work/reset_${source}_$view.log
        vvp -n "$work/virbiq_testctl_reset_tb_$view.vvp" "+source=$source" > "$log" 2>&1 \
            || { cat "$log" >&2; echo "vvp failed: reset test from $source on $view" >&2; exit 1; }
        resets+=("$log")
    done
done

python3 -m measure.logic --bench "${benches[@]}" --reset "${resets[@]}"
