#!/usr/bin/env bash
set -euo pipefail

work=$(realpath -m "${SIGNOFF_DIR:-build/seq}")
mkdir -p "$work"

# COMPILE
rm -f "$work/sequencer_tb.vvp"
if ! iverilog -g2012 -o "$work/sequencer_tb.vvp" \
    rtl/sequencer.sv model/bobtrak_model.sv tb/sequencer_tb.sv > "$work/iverilog.log" 2>&1; then
  cat "$work/iverilog.log" >&2
  echo "iverilog failed, log in $work/iverilog.log" >&2
  exit 1
fi

# SIMULATE
rm -f "$work/sequencer_tb.log"
if ! vvp -n "$work/sequencer_tb.vvp" > "$work/sequencer_tb.log" 2>&1; then
  tail -n 30 "$work/sequencer_tb.log" >&2
  echo "vvp failed, log in $work/sequencer_tb.log" >&2
  exit 1
fi

# FIGURES
grep -E "^(FAIL|UNKNOWN) " "$work/sequencer_tb.log" >&2 || true
status=0
for name in failures unknown_outputs; do
  if ! grep -E "^$name = [0-9]+$" "$work/sequencer_tb.log"; then
    echo "the bench printed no $name, log in $work/sequencer_tb.log" >&2
    status=1
  fi
done
exit $status
