#!/usr/bin/env bash
# Sequencer logic bench

set -uo pipefail
cd "$(dirname "$0")/.."

netlist=${1:-build/flow/sequencer.routed.v}
out=${SIGNOFF_DIR:-build/logic}
mkdir -p "$out"

# check the tools, the kit and the netlist
for tool in iverilog vvp; do
    if ! command -v "$tool" > /dev/null; then
        echo "logic: $tool not found" >&2
        exit 1
    fi
done
cells=${PDK_ROOT:-}/sky130A/libs.ref/sky130_fd_sc_hd/verilog
for model in "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v"; do
    if [ ! -s "$model" ]; then
        echo "logic: kit cell model $model not found" >&2
        exit 1
    fi
done
status=0
views=(rtl gate)
if [ ! -s "$netlist" ]; then
    echo "logic: gate netlist $netlist not found, so the gate level cannot run" >&2
    status=1
    views=(rtl)
fi

failures=0
unknowns=0
misses=0

# pick out one figure of a run's log
figure() {
    sed -n "s/^$1 = \([0-9][0-9]*\)\$/\1/p" "$2" | tail -1
}

for view in "${views[@]}"; do
    if [ "$view" = rtl ]; then
        sources=(rtl/sequencer.sv)
        flags=(-Wall)
    else
        sources=("$netlist" "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v")
        flags=(-DFUNCTIONAL -DUNIT_DELAY=#1)
    fi

    for bench in sequencer_tb sequencer_reset_tb; do
        name=$view-$bench
        echo "logic: compiling $bench on the $view view"
        extra=()
        [ "$bench" = sequencer_tb ] && extra=(rtl/tb/chain_detector.sv)
        if ! iverilog -g2012 "${flags[@]}" -s "$bench" -o "$out/$name.vvp" "${extra[@]}" "rtl/tb/$bench.sv" \
                "${sources[@]}" > "$out/$name.compile.log" 2>&1; then
            cat "$out/$name.compile.log" >&2
            echo "logic: $bench did not compile on the $view view" >&2
            status=1
            continue
        fi

        # run, keeping stderr apart for the listed misses
        echo "logic: running $bench on the $view view"
        vvp -n "$out/$name.vvp" "+view=$view" > "$out/$name.log" 2> "$out/$name.err"
        code=$?
        grep '^FAIL' "$out/$name.log"
        cat "$out/$name.err" >&2
        if [ "$code" -ne 0 ]; then
            tail -5 "$out/$name.log" >&2
            echo "logic: $bench stopped with exit code $code on the $view view" >&2
            status=1
            continue
        fi

        # add up the figures of this run
        if [ "$bench" = sequencer_tb ]; then
            count=$(figure failures "$out/$name.log")
            missed=$(figure listed_misses "$out/$name.log")
            if [ -z "$count" ] || [ -z "$missed" ]; then
                echo "logic: $bench printed no failure count on the $view view" >&2
                status=1
                continue
            fi
            echo "logic: $view view, $count failures, $missed listed misses"
            failures=$((failures + count))
            misses=$((misses + missed))
        else
            count=$(figure reset_unknowns "$out/$name.log")
            if [ -z "$count" ]; then
                echo "logic: $bench printed no unknown count on the $view view" >&2
                status=1
                continue
            fi
            echo "logic: $view view, $count outputs unknown after reset"
            unknowns=$((unknowns + count))
        fi
    done
done

# print the figures only when every run finished
if [ "$status" -ne 0 ]; then
    echo "logic: not every compile and run finished, so no figures are printed" >&2
    exit "$status"
fi
echo "failures = $failures"
echo "reset_unknowns = $unknowns"
echo "listed_misses = $misses"
