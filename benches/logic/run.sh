#!/bin/sh
# Logic testbench runner

root=$(cd "$(dirname "$0")/../.." && pwd)
out=${SIGNOFF_DIR:-$root/build/logic}
cd "$root" || exit 1
mkdir -p "$out" || exit 1
log="$out/logic.log"
status="$out/logic.status"
rm -f "$out/logic_tb.vvp" "$log" "$status"

# compile the bench, the logic and the ideal model
echo "compiling the logic testbench into $out"
if ! iverilog -g2012 -Wall -s logic_tb -o "$out/logic_tb.vvp" \
    benches/logic/logic_tb.sv rtl/teapipe_logic.sv rtl/teapipe_correct.sv model/teapipe_model.sv; then
  echo "logic: compile failed" >&2
  exit 1
fi

# run it, echoing as it goes and keeping the simulator's status
{ vvp -n "$out/logic_tb.vvp"; echo $? > "$status"; } 2>&1 | tee "$log"

# fail on a bad exit, a fatal or a missing figure
if [ "$(cat "$status" 2>/dev/null)" != 0 ]; then
  echo "logic: vvp exited with status $(cat "$status" 2>/dev/null)" >&2
  exit 1
fi
if grep -q 'FATAL' "$log"; then
  echo "logic: the bench stopped on a fatal error" >&2
  exit 1
fi
for figure in failures unknown_outputs; do
  if ! grep -Eq "^$figure = [0-9]+\$" "$log"; then
    echo "logic: the bench printed no $figure line" >&2
    exit 1
  fi
done
