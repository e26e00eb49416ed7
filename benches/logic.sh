#!/bin/bash
# Logic bench: sevlume_cal around the real-number model in Icarus, with the reset test
set -euo pipefail

model=${SEVLUME_MODEL:-model/sevlume_model.sv}
work=${SIGNOFF_DIR:-build/logic}
mkdir -p "$work"

for source in benches/logic_tb.sv "$model" rtl/sevlume_cal.sv; do
    if [ ! -f "$source" ]; then
        echo "logic: $source is missing" >&2
        exit 1
    fi
done

iverilog -g2012 -Wall -s logic_tb -o "$work/logic_tb.vvp" benches/logic_tb.sv "$model" rtl/sevlume_cal.sv \
    > "$work/compile.log" 2>&1 || { cat "$work/compile.log" >&2; exit 1; }
vvp -n "$work/logic_tb.vvp" > "$work/logic.log" 2>&1 || { cat "$work/logic.log" >&2; exit 1; }

# figures only from a run that reached its end, each exactly once
grep -v -E '^(failures|unknown_outputs) = ' "$work/logic.log" || true
for figure in failures unknown_outputs; do
    if [ "$(grep -c -E "^$figure = [0-9]+$" "$work/logic.log")" != 1 ]; then
        echo "logic: no single $figure line in $work/logic.log" >&2
        exit 1
    fi
done
if ! grep -q '^logic bench complete$' "$work/logic.log"; then
    echo "logic: the bench did not reach its end" >&2
    exit 1
fi
grep -E '^(failures|unknown_outputs) = ' "$work/logic.log"
