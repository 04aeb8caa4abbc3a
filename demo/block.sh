#!/bin/sh
set -eu

python=${PYTHON:-.venv/bin/python}
block=${BLOCK:-build/block}
mkdir -p "$block"

case ${1:-all} in
netlist)
  "$python" demo/gen.py --bits "${BITS:-4}" --output "$block/adder.v"
  ;;
flow)
  VERILOG=$block/adder.v OUTPUT=$block openroad -exit -no_init -log "$block/flow.log" demo/flow.tcl > /dev/null
  grep '^block:' "$block/flow.log"
  ;;
gds)
  "$python" demo/merge.py --def "$block/adder.def" --output "$block/adder.gds"
  ;;
density)
  status=0
  "$python" "${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py" --path="$block/adder.gds" \
    --run_dir="$block/density" --density_only --density_thr=1 > "$block/density.log" 2>&1 || status=$?
  sed -n 's/.*: \([A-Za-z0-9]* *Density % = .*\)/\1/p' "$block/density.log"
  exit $status
  ;;
all)
  sh "$0" netlist
  sh "$0" flow
  sh "$0" gds
  sh "$0" density
  ;;
*)
  echo "usage: demo/block.sh [netlist | flow | gds | density | all]" >&2
  exit 2
  ;;
esac
