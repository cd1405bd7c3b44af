#!/bin/sh
# Inverter delay check with plain ngspice
set -eu

# find the project and the run folder
root=$(cd "$(dirname "$0")/.." && pwd)
run="$root/build/inv_compare"
export PDK=ihp-sg13g2
: "${PDK_ROOT:?set PDK_ROOT to the kit's install folder}"

# check the extracted netlists exist
for cell in adtally_inv_1 sg13g2_inv_1; do
    if [ ! -f "$root/build/extracted/$cell.spice" ]; then
        echo "inv_compare: build/extracted/$cell.spice missing; run signoff extract first" >&2
        exit 1
    fi
done

# stage netlists and start-up file
echo "inv_compare: staging into build/inv_compare"
rm -rf "$run"
mkdir -p "$run"
cp "$root/build/extracted/adtally_inv_1.spice" "$root/build/extracted/sg13g2_inv_1.spice" "$run/"
cp "$PDK_ROOT/$PDK/libs.tech/ngspice/.spiceinit" "$run/"

# Rewrite the sign-off deck with the kit's tt models, one thread and a 10 times finer step.
{
    echo "* inverter delay, standalone check"
    echo ".lib cornerMOSlv.lib mos_tt"
    echo ".include adtally_inv_1.spice"
    echo ".include sg13g2_inv_1.spice"
    echo ".param vdd=1.2"
    echo ".temp 25"
    sed -e '1d' \
        -e 's/^\.control$/.control\nset num_threads=1/' \
        -e 's/^tran 0\.1p 2n 0 1p$/tran 0.01p 2n 0 0.1p/' \
        "$root/benches/inv_delay.sp"
} > "$run/inv_compare.sp"
grep -q "^tran 0.01p 2n 0 0.1p$" "$run/inv_compare.sp" || {
    echo "inv_compare: the tran line of benches/inv_delay.sp changed; update this script" >&2
    exit 1
}

# simulate
echo "inv_compare: running ngspice"
cd "$run"
ngspice -b inv_compare.sp > run.log 2>&1 || {
    echo "inv_compare: ngspice failed, see build/inv_compare/run.log" >&2
    exit 1
}

# stop on errors or failed measures
if grep -E -i "^error|failed|timestep too small" run.log; then
    echo "inv_compare: see build/inv_compare/run.log" >&2
    exit 1
fi

# report figures, all eight or none
figures=$(grep -E "^(kit_)?(rise|fall)(_slew)?_ps += +[-+0-9.e]+$" run.log || true)
if [ "$(printf '%s\n' "$figures" | grep -c .)" -ne 8 ]; then
    echo "inv_compare: expected 8 figures in build/inv_compare/run.log" >&2
    exit 1
fi
echo "inv_compare: figures in ps"
printf '%s\n' "$figures"
