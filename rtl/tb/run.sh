#!/bin/sh
# DAWRA interface block benches

if [ $# -ne 1 ] || [ -z "$1" ]; then
    echo "usage: $0 BUILD_DIR" >&2
    exit 2
fi

# find the project and the build folder
root=$(cd "$(dirname "$0")/../.." && pwd) || exit 2
mkdir -p "$1" || exit 2
build=$(cd "$1" && pwd) || exit 2
status=0

# Run one bench and print its figure line on stdout. Its other output goes to
# stderr as it runs. A failed compile, a non-zero exit of vvp, a FATAL or
# ERROR line, or a figure line missing or repeated makes the script fail.
run_bench() {
    bench=$1
    figure=$2

    # compile
    echo "run.sh: compiling $bench" >&2
    if ! iverilog -g2012 -I "$root/model" -s "$bench" -o "$build/$bench.vvp" \
            "$root/model/dawra.sv" "$root/rtl/dawra_port.sv" "$root/rtl/tb/$bench.sv" \
            > "$build/$bench.compile.log" 2>&1; then
        cat "$build/$bench.compile.log" >&2
        echo "run.sh: $bench: compile failed" >&2
        status=1
        return
    fi

    # simulate, keeping the exit code of vvp
    echo "run.sh: running $bench" >&2
    rm -f "$build/$bench.rc"
    { vvp -n "$build/$bench.vvp"; echo $? > "$build/$bench.rc"; } 2>&1 \
        | tee "$build/$bench.log" >&2
    rc=$(cat "$build/$bench.rc" 2>/dev/null || echo missing)
    if [ "$rc" != 0 ]; then
        echo "run.sh: $bench: vvp exited with $rc" >&2
        status=1
    fi

    # look for errors
    if grep -E '^(FATAL|ERROR|Error|VVP error|internal error)' "$build/$bench.log" > /dev/null; then
        echo "run.sh: $bench: the simulation reported an error" >&2
        status=1
    fi

    # print the figure
    lines=$(grep -c -E "^$figure = [0-9]+\$" "$build/$bench.log")
    if [ "$lines" -ne 1 ]; then
        echo "run.sh: $bench: expected one line '$figure = N', found $lines" >&2
        status=1
    fi
    grep -E "^$figure = [0-9]+\$" "$build/$bench.log"
}

run_bench dawra_port_tb failures
run_bench dawra_port_reset_tb reset_unknowns
exit $status
