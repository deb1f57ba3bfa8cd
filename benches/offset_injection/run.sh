#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh  Trim search on injected offsets, residual at the corner
# ----------------------------------------------------------------------------

set -euo pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)"
folder="$SIGNOFF_DIR"

# Injected offsets in mV. The first three trim shifts at 27 C and 1.8 V are
# 3.03, 5.92 and 8.65 mV at ss, 3.20, 6.25 and 9.16 mV at tt and 3.32, 6.48
# and 9.49 mV at ff (cmp_trim, schematic), so 2.9, 5.7 and 8.6 mV sit just
# below each step at every process corner that they reach. 8 mV is the
# largest offset the trimmed-offset budget names.
offsets=(2.9 5.7 8.0 8.6 -2.9 -5.7 -8.0 -8.6)

worst=""
for offset in "${offsets[@]}"; do
    case_dir="$folder/offset_${offset}"
    mkdir -p "$case_dir"
    status=0
    SIGNOFF_DIR="$case_dir" INJECTED_OFFSET="${offset}m" bash "$root/benches/cmp_search/run.sh" \
        > "$case_dir/run.out" 2>&1 || status=$?
    if [ "$status" -ne 0 ]; then
        echo "offset_injection: the search at ${offset} mV failed (see $case_dir/run.out)" >&2
        tail -n 20 "$case_dir/run.out" >&2
        exit 1
    fi
    residual="$(sed -n 's/^trimmed_offset_mv = \(-\{0,1\}[0-9.eE+-]*\)$/\1/p' "$case_dir/run.out")"
    code="$(sed -n 's/^trim_code = \(.*\)$/\1/p' "$case_dir/run.out")"
    [ "$(grep -c . <<< "$residual")" -eq 1 ] \
        || { echo "offset_injection: no single residual at ${offset} mV" >&2; exit 1; }
    echo "offset_injection: injected ${offset} mV, code ${code}, residual ${residual} mV"
    worst="$(awk -v a="${worst:-0}" -v b="$residual" 'BEGIN { b = b < 0 ? -b : b; print (b > a ? b : a) }')"
done

echo "residual_mv = $worst"
