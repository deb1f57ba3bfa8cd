#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh  Trim search and trip points of one comparator sample
# ----------------------------------------------------------------------------

set -euo pipefail

bench="$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)"
root="$(cd "$bench/../.." && pwd)"
cd "$SIGNOFF_DIR"

fail() {
    echo "cmp_search: $1 (see search.log)" >&2
    tail -n 20 search.log >&2
    exit 1
}

# search task
iverilog -g2012 -o search.vvp "$bench/search.sv"

# search and measurement circuits
fill() {
    sed -e "s|@HEADER@|$SIGNOFF_HEADER|" \
        -e "s|@NETLIST@|$SIGNOFF_NETLIST|" \
        -e "s|@ROOT@|$root|" \
        -e "s|@PDK_ROOT@|${PDK_ROOT:-/opt/pdk}|" \
        -e "s|@TEMP@|$SIGNOFF_TEMP|" \
        -e "s|@INJECTED@|${INJECTED_OFFSET:-0}|" \
        "$bench/search.sp"
}
fill | sed '/^\*@measure/,/^\*@end/d' > search.cir
fill | sed '/^\*@search/,/^\*@end/d' > measure.cir

# one session: search, then trip points
status=0
ngspice -b search.cir > search.log 2>&1 || status=$?
[ "$status" -eq 0 ] || fail "ngspice exited with $status"
grep -q "^search: code [01]\{5\} after 160 decisions, 0 unresolved" search.log \
    || fail "the search did not finish 160 resolved decisions"

# The search must run at 27 C and every later analysis at the corner.
temps="$(sed -n 's/^Doing analysis at TEMP = \([-0-9.]*\) .*/\1/p' search.log)"
awk -v t="$SIGNOFF_TEMP" 'NR == 1 && $1 != 27 { bad = 1 } NR > 1 && $1 != t { bad = 1 }
                          END { exit bad || NR < 2 }' <<< "$temps" \
    || fail "the search did not run at 27 C or a measurement not at $SIGNOFF_TEMP C"

# figures, exactly once each
grep "^search: " search.log
for name in trimmed_offset_mv untrimmed_offset_mv trim_code; do
    lines="$(grep -E "^$name = -?[0-9.]+(e[-+]?[0-9]+)?$" search.log || true)"
    [ "$(grep -c . <<< "$lines")" -eq 1 ] || fail "$name is missing or repeated"
    echo "$lines"
done
