#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
build=$root/build/seq
kit=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
mkdir -p "$build"

# --gates runs the benches on the synthesised netlist with the kit's cell models
design=("$root/rtl/seq.sv")
defines=()
suffix=""
if [ "${1:-}" = "--gates" ]; then
  shift
  if [ ! -s "$build/seq_cells.v" ]; then
    echo "no netlist $build/seq_cells.v" >&2
    exit 2
  fi
  python3 "$root/tests/seq/kit_functional.py" "$kit/sg13g2_stdcell.v" "$build/stdcell_functional.v"
  design=("$kit/sg13g2_udp.v" "$build/stdcell_functional.v" "$build/seq_cells.v")
  defines=(-DGATE_LEVEL)
  suffix=_gates
fi

benches=("$@")
if [ ${#benches[@]} -eq 0 ]; then
  benches=(reset sequence)
  [ -z "$suffix" ] && benches+=(powerup)
fi

status=0
for bench in "${benches[@]}"; do
  source=$root/tests/seq/seq_${bench}_tb.sv
  if [ ! -f "$source" ]; then
    echo "no bench $bench" >&2
    exit 2
  fi
  run=$build/seq_${bench}${suffix}
  iverilog -g2012 "${defines[@]}" -o "$run.vvp" -s "seq_${bench}_tb" "${design[@]}" "$source" 2> "$run.compile.log" || {
    cat "$run.compile.log" >&2
    exit 2
  }
  vvp -n "$run.vvp" > "$run.log"
  grep -v '\$finish called' "$run.log"

  # every count of bad outputs must be printed, and zero
  case $bench in
    reset) figures=(unknown_outputs wrong_outputs) ;;
    *) figures=(failures) ;;
  esac
  for figure in "${figures[@]}"; do
    if ! grep -Eq "^$figure = 0$" "$run.log"; then
      echo "seq_$bench$suffix: $figure is not 0" >&2
      status=1
    fi
  done
done
exit $status
