#!/bin/sh
# adtally_slice place, route and merge
set -eu

python=${PYTHON:-.venv/bin/python}
out=build/slice
netlist=block/adtally_slice.v
step() {
    name=$1
    shift
    /usr/bin/time -f "slice $name: %e s wall, %U s user + %S s system CPU" "$@"
}

# Drop an earlier run's outputs so a failed run leaves none
mkdir -p $out
rm -f $out/adtally_slice.odb $out/adtally_slice.def $out/adtally_slice.gds

step placement $python -m adtally.block --netlist $netlist --out $out/placement.tcl
step tracks $python -m adtally template --tracks $out/tracks.tcl --top-layer Metal4 >/dev/null
step route sh -c "BLOCK_DESIGN=adtally_slice BLOCK_OUT=$out BLOCK_NETLIST=$netlist \
    openroad -exit -no_init -threads 2 block/flow.tcl >$out/flow.log 2>&1; status=\$?; \
    grep -E '^(block|rail check):|ERROR' $out/flow.log; exit \$status"
step merge $python block/merge.py --def $out/adtally_slice.def --out $out/adtally_slice.gds \
    --top adtally_slice
