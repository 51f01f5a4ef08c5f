#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
build=$root/build/seq_bench
params=$root/tests/cases/model_tt.params
mkdir -p "$build"

if [ ! -s "$params" ]; then
  echo "no model parameters $params (make model-params writes them)" >&2
  exit 2
fi

# always rebuilt, so that a patched copy of rtl/seq.sv is never judged by an old binary
verilator --binary --timing -O3 -Wno-fatal -j 2 --top-module seq_bench_tb -Mdir "$build/obj" -o ../seq_bench \
  "$root/rtl/seq.sv" "$root/model/circulator.sv" "$root/tests/seq/seq_bench_tb.sv" > "$build/verilator.log" 2>&1 || {
  cat "$build/verilator.log" >&2
  exit 2
}

# the precompiled headers take 150 MB, and every planted fault copies the project
rm -f "$build"/obj/*.gch

"$build/seq_bench" +verilator+quiet +params="$params" +windows="$build/windows.txt" > "$build/seq_bench.log" || {
  cat "$build/seq_bench.log" >&2
  exit 2
}
cat "$build/seq_bench.log"

# a run cut short prints no count
grep -Eq '^failures = [0-9]+$' "$build/seq_bench.log" || exit 2
