#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# shifter_sf.sh  Level shifter bench at the sf crossing
# ---------------------------------------------------------------------------
# Usage: tools/shifter_sf.sh [samples]   (from any folder; default 10 samples)
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
kit=$PDK_ROOT/ihp-sg13g2
models=$kit/libs.tech/ngspice/models
samples=${1:-10}
run=$root/build/shifter_sf
avdd=3.6
dvdd=1.08
temp=-40

rm -rf "$run"
mkdir -p "$run"

# ---------------------------------------------------------------- start-up file
# The kit's own file names its models through $PDK, so its osdi lines are
# written out here with whole paths.
{
    echo "set num_threads=1"
    grep '^osdi' "$kit/libs.tech/ngspice/.spiceinit" | sed "s|\$PDK_ROOT/\$PDK|$kit|"
} > "$run/.spiceinit"
export SPICE_USERINIT_DIR=$run

# ---------------------------------------------------------------- decks
# Run 0 is the plain sf corner, runs 1..N draw mismatch with seed N.
deck() {
    local seed=$1 suffix=""
    [ "$seed" -gt 0 ] && suffix=_mismatch
    echo "* shifter at mos_sf, AVDD $avdd V, DVDD $dvdd V, $temp C, seed $seed"
    echo ".lib $models/cornerMOShv.lib mos_sf$suffix"
    echo ".lib $models/cornerMOSlv.lib mos_sf$suffix"
    echo ".lib $models/cornerRES.lib res_typ$suffix"
    echo ".lib $models/cornerCAP.lib cap_typ$suffix"
    echo ".include $kit/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    echo ".include $root/spice/pelta_levelshift.spice"
    echo ".option seed=$((seed > 0 ? seed : 1))"
    echo ".temp $temp"
    echo ".param vdd=$avdd dvdd=$dvdd"
    # bench without its title, defaults and end card
    sed -e '1d' -e '/^\.param vdd=/d' -e '/^\.end *$/d' "$root/benches/shifter.sp"
    echo ".end"
}

# ---------------------------------------------------------------- runs
status=0
printf '%-8s %10s %10s\n' run delay_ns rail_mv | tee "$run/result.txt"
for seed in $(seq 0 "$samples"); do
    name=seed$seed
    deck "$seed" > "$run/$name.sp"
    (cd "$run" && ngspice -b "$name.sp" > "$name.log" 2>&1) || true

    delay=$(sed -n 's/^delay_ns *= *\([^ ]*\).*/\1/p' "$run/$name.log" | tail -1)
    rail=$(sed -n 's/^rail_mv *= *\([^ ]*\).*/\1/p' "$run/$name.log" | tail -1)

    # A stuck output leaves a measure failed, and its figure is then void.
    if grep -qiE 'failed|error|timestep too small|transient op' "$run/$name.log" || [ -z "$delay" ] || [ -z "$rail" ]; then
        status=1
        delay=${delay:-none}
        rail="${rail:-none} FAIL, see $run/$name.log"
    fi
    printf '%-8s %10s %10s\n' "$name" "$delay" "$rail" | tee -a "$run/result.txt"
done
exit $status
