#!/usr/bin/env bash
# Logic bench: the model's scenarios around the Verilated logic, then the reset test in Icarus
set -u
cd "$(dirname "$0")/.."

work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

fail() {
    echo "logic_bench.sh: $1" >&2
    exit 1
}

# Build output goes to stderr so that only figures and comments reach stdout
make build/bin/logic_bench 1>&2 || fail "build of build/bin/logic_bench failed"

# A bench that stops early prints its lines as comments only, so no figure of a
# check that did not run is read
if ! build/bin/logic_bench --cases tests/cases/logic > "$work/bench.txt"; then
    sed 's/^/# /' "$work/bench.txt"
    fail "build/bin/logic_bench stopped with an error"
fi
for figure in failures checks cal_error_reported; do
    grep -Eq "^$figure = [0-9]+$" "$work/bench.txt" || {
        sed 's/^/# /' "$work/bench.txt"
        fail "build/bin/logic_bench printed no $figure"
    }
done

make --no-print-directory reset-test > "$work/reset.txt" || {
    sed 's/^/# /' "$work/reset.txt"
    fail "make reset-test failed"
}
[ "$(grep -Ec '^reset_unknown_outputs = [0-9]+$' "$work/reset.txt")" -eq 1 ] || {
    sed 's/^/# /' "$work/reset.txt"
    fail "make reset-test printed no single reset_unknown_outputs line"
}

cat "$work/bench.txt"
grep -E '^reset_unknown_outputs = [0-9]+$' "$work/reset.txt"
