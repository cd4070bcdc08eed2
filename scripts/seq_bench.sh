#!/bin/bash
# Build and run the wake sequencer's self-checking bench (tests/rtl/seq_bench_tb.sv)
# Prints progress, then `failures = N` last. Exits non-zero if the build or the
# simulation fails, or if the bench prints no count.
set -eu -o pipefail
cd "$(dirname "$0")/.."

echo "seq_bench: building with Icarus"
make --no-print-directory build/rtl/seq_bench_tb.vvp

echo "seq_bench: running"
log=build/rtl/seq_bench.log
# Stream the bench's progress, holding back the count so that it is printed last
set +e
timeout 600 vvp -n build/rtl/seq_bench_tb.vvp "$@" 2>&1 | tee "$log" \
    | grep --line-buffered -v -e '^failures = ' -e '\$finish called at'
# grep exits 1 when it passes no line; only vvp's status matters (124 is a time-out)
vvp_status=${PIPESTATUS[0]}
set -e
if [ "$vvp_status" -ne 0 ]; then
    echo "seq_bench: Icarus failed (exit $vvp_status)" >&2
    exit 1
fi

result=$(grep -E '^failures = [0-9]+$' "$log" | tail -n 1 || true)
if [ -z "$result" ]; then
    echo "seq_bench: no result from the simulation" >&2
    exit 1
fi
echo "$result"
