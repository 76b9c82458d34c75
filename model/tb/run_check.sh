#!/bin/sh
# Run the DAWRA model bench

if [ $# -lt 1 ]; then
    echo "usage: run_check.sh OUTDIR [iverilog -P options...]" >&2
    exit 2
fi
out_dir=$1
shift

bench_dir=$(cd "$(dirname "$0")" && pwd) || exit 1
model_dir=$(dirname "$bench_dir")
mkdir -p "$out_dir" || exit 1

# compile the bench with the model
echo "run_check: compiling the model bench into $out_dir"
iverilog -g2012 -s dawra_model_tb -o "$out_dir/dawra_model_tb.vvp" "$@" \
    "$model_dir/dawra.sv" "$bench_dir/dawra_model_tb.sv" >"$out_dir/compile.log" 2>&1
status=$?
cat "$out_dir/compile.log"
if [ $status -ne 0 ]; then
    echo "run_check: compiling failed with status $status"
    exit 1
fi

# run it
echo "run_check: running the model bench"
vvp -n "$out_dir/dawra_model_tb.vvp" >"$out_dir/run.log" 2>&1
status=$?
cat "$out_dir/run.log"
if [ $status -ne 0 ]; then
    echo "run_check: the run ended with status $status"
    exit 1
fi

# fail on a fatal or error message
if grep -Eiq '(^|[^a-z])(fatal|error)' "$out_dir/run.log"; then
    echo "run_check: the run reported a fatal or error message"
    exit 1
fi

# require exactly one result line
count=$(grep -Ec '^check_failures = [0-9]+$' "$out_dir/run.log")
if [ "$count" -ne 1 ]; then
    echo "run_check: expected one check_failures line, found $count"
    exit 1
fi
echo "run_check: $(grep -E '^check_failures = [0-9]+$' "$out_dir/run.log")"
