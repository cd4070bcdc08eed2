#!/bin/sh
# Build and run the wake sequencer reset test
set -e
cd "$(dirname "$0")/.."

echo "seq_reset: building with Icarus"
make --no-print-directory build/rtl/seq_reset_tb.vvp

echo "seq_reset: running"
log=build/rtl/seq_reset.log
if ! vvp -n build/rtl/seq_reset_tb.vvp "$@" > "$log" 2>&1; then
    cat "$log"
    echo "seq_reset: Icarus failed" >&2
    exit 1
fi
grep -v -e '^unknown_outputs = ' -e '^reset_awake_failures = ' -e '\$finish called at' "$log" || true

# Print the counts last, and fail if Icarus printed either one
unknown=$(grep -E '^unknown_outputs = [0-9]+$' "$log" | tail -n 1 || true)
awake=$(grep -E '^reset_awake_failures = [0-9]+$' "$log" | tail -n 1 || true)
if [ -z "$unknown" ] || [ -z "$awake" ]; then
    echo "seq_reset: no result from the simulation" >&2
    exit 1
fi
echo "$unknown"
echo "$awake"
