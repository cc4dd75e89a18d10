#!/usr/bin/env bash
set -u
cd "$(dirname "$0")/.."

python=${PYTHON:-python3}
config=${CONFIG:-signoff/mauve_delta.toml}
folder=build/crossings
benches="cal_short cap_dac quantizer_recovery trim_dac dump_check"
whole="ss_1v26_0c_rc_low,ff_1v44_70c_rc_high"

mkdir -p "$folder"
$python benches/crossings.py config "$config" "$folder/crossings.toml" || exit 1
corners=$($python benches/crossings.py corners) || exit 1
rm -f "$folder/figures.csv" "$folder/figures.md"

# each bench once at each crossing, two simulations at a time, at the default fixed seed
signoff sim "$folder/crossings.toml" $benches --corner "$corners" --out "$folder/runs" -j 2 2>&1 | tee "$folder/sim.log"
status=${PIPESTATUS[0]}
signoff sim "$folder/crossings.toml" dc_transfer --corner "$whole" --out "$folder/runs/whole" -j 2 2>&1 | tee -a "$folder/sim.log"
[ "${PIPESTATUS[0]}" -eq 0 ] || status=1

# the table is written even after a failed run, so that every figure is kept
$python benches/crossings.py table "$folder/runs" "$folder" || status=1
if [ "$status" -ne 0 ]; then
    echo "crossings: a run failed or lacks a figure, see $folder/sim.log" >&2
else
    cat "$folder/figures.md"
fi
exit "$status"
