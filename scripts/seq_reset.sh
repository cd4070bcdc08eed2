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
grep -v '^unknown_outputs' "$log" || true

# Print the count last, and fail if Icarus printed none
result=$(grep '^unknown_outputs = ' "$log" | tail -n 1)
if [ -z "$result" ]; then
    echo "seq_reset: no result from the simulation" >&2
    exit 1
fi
echo "$result"
