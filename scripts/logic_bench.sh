#!/bin/sh

set -u

dir=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
mkdir -p "$dir" || exit 1

sources="rtl/lumba_seq.sv model/lumba_amp_model.sv"
for file in $sources tb/lumba_seq_tb.sv tb/lumba_seq_reset_tb.sv; do
  [ -f "$file" ] || { echo "logic: no $file" >&2; exit 1; }
done

# -Wno-timescale, because the RTL has no delays and no timescale of its own
run() {
  bench=$1
  figure=$2
  log="$dir/$bench.log"

  if ! iverilog -g2012 -Wall -Wno-timescale -o "$dir/$bench.vvp" $sources "tb/$bench.sv" \
      > "$dir/$bench.compile.log" 2>&1; then
    cat "$dir/$bench.compile.log" >&2
    echo "logic: $bench does not compile" >&2
    return 1
  fi
  [ -s "$dir/$bench.compile.log" ] && cat "$dir/$bench.compile.log" >&2

  if ! vvp -n "$dir/$bench.vvp" > "$log" 2>&1; then
    tail -n 20 "$log" >&2
    echo "logic: $bench simulation failed" >&2
    return 1
  fi

  # first failures on stderr
  grep -E '^(FAIL|UNKNOWN|NOTE) ' "$log" | head -n 40 >&2

  line=$(grep -E "^$figure = [0-9]+\$" "$log" | tail -n 1)
  if [ -z "$line" ]; then
    tail -n 20 "$log" >&2
    echo "logic: $bench printed no $figure line" >&2
    return 1
  fi
  echo "$line"
}

run lumba_seq_tb failures || exit 1
run lumba_seq_reset_tb unknown_outputs || exit 1
