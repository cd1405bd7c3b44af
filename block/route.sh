#!/bin/sh
# Place, route and merge a block of row cells
set -eu

design=$1
netlist=$2
out=$3
python=${PYTHON:-.venv/bin/python}
step() {
    name=$1
    shift
    /usr/bin/time -f "$design $name: %e s wall, %U s user + %S s system CPU" "$@"
}

# Drop an earlier run's outputs so a failed run leaves none
mkdir -p $out
rm -f $out/$design.odb $out/$design.def $out/$design.gds $out/$design.spef

step placement $python -m adtally.block --netlist $netlist --out $out/placement.tcl
step tracks $python -m adtally template --tracks $out/tracks.tcl --top-layer Metal4 >/dev/null
step route sh -c "BLOCK_DESIGN=$design BLOCK_OUT=$out BLOCK_NETLIST=$netlist \
    openroad -exit -no_init -threads 2 block/flow.tcl >$out/flow.log 2>&1; status=\$?; \
    grep -E '^(block|fill count|rail check):|ERROR' $out/flow.log; exit \$status"
step merge $python block/merge.py --def $out/$design.def --out $out/$design.gds --top $design
