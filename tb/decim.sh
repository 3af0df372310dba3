#!/usr/bin/env bash
# Decimator benches in Icarus, run from the project root: bash tb/decim.sh
set -euo pipefail
cd "$(dirname "$0")/.."

IVERILOG=${IVERILOG:-iverilog}
VVP=${VVP:-vvp}
PYTHON=${PYTHON:-python3}

out=${SIGNOFF_DIR:-build/decim}
rtl=(rtl/coefgen.sv rtl/decim_pixel.sv rtl/readout_stage.sv rtl/pixel_logic.sv rtl/readout_column.sv)
benches=(decim_tb decim_reset_tb column_tb)

# Old logs are removed first, so a bench that fails can't leave an earlier summary behind.
mkdir -p "$out"
for bench in "${benches[@]}"; do
  rm -f "$out/$bench.vvp" "$out/$bench.log" "$out/$bench.compile.log"
done

for bench in "${benches[@]}"; do
  if ! "$IVERILOG" -g2012 -Wall -Wno-timescale -s "$bench" -o "$out/$bench.vvp" \
      tb/decim_reference.sv "tb/$bench.sv" "${rtl[@]}" > "$out/$bench.compile.log" 2>&1; then
    echo "decim.sh: $bench does not compile" >&2
    tail -n 20 "$out/$bench.compile.log" >&2
    exit 1
  fi

  if ! "$VVP" -n "$out/$bench.vvp" > "$out/$bench.log" 2>&1; then
    echo "decim.sh: $bench did not finish" >&2
    tail -n 20 "$out/$bench.log" >&2
    exit 1
  fi
done

"$PYTHON" tb/decim_summary.py "$out"
