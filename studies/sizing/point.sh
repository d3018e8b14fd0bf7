#!/usr/bin/env bash
# One sizing point: both current-mode cells drawn at the given sizes in
# their own build folder, banded, extracted and run through the swing and
# delay benches at tt and ss and the energy bench at tt.
#
#   studies/sizing/point.sh FOLDER WN WP WTAIL WFOOT
set -euo pipefail

if [ $# -ne 5 ]; then
    echo "point.sh: usage: point.sh FOLDER WN WP WTAIL WFOOT" >&2
    exit 2
fi
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
mkdir -p "$1"
folder=$(cd "$1" && pwd)
wn=$2 wp=$3 wtail=$4 wfoot=$5
: "${PDK_ROOT:?PDK_ROOT must point at the kit}"
: "${PYTHON_EXE:?PYTHON_EXE must name a Python with the klayout module}"
cd "$root"

# layouts and schematics at this point
rm -rf "$folder/build"
mkdir -p "$folder/build/gds" "$folder/build/cdl"
for cell in dcml_buf_1 ldcml_buf_1; do
    printf 'ibcel::cell %s -wn %s -wp %s -wtail %s -wfoot %s\nibcel::views %s\nquit -noprompt\n' \
        "$cell" "$wn" "$wp" "$wtail" "$wfoot" "$cell" \
        | IBCEL_BUILD=$folder/build magic -dnull -noconsole \
            -rcfile "$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc" build.tcl > "$folder/magic_$cell.txt" 2>&1
    grep -q "ibcel: $cell views written" "$folder/magic_$cell.txt" \
        || { echo "point.sh: $cell was not drawn at $wn $wp $wtail $wfoot, see $folder/magic_$cell.txt" >&2; exit 1; }
    "$PYTHON_EXE" klayout/template.py "$folder/build/mag/$cell.gds" "$folder/build/mag/$cell.bands" "$folder/build/gds/$cell.gds"
done

# the inverter of the energy ratio, as built by make
for cell in inv_1 tap_1; do
    [ -r "build/gds/$cell.gds" ] || { echo "point.sh: no build/gds/$cell.gds; run make cells first" >&2; exit 1; }
    cp "build/gds/$cell.gds" "$folder/build/gds/"
    cp "cdl/$cell.cdl" "$folder/build/cdl/"
done

# Benches, one core each: the bench's clock edge, then slower clocks at
# ss (0.18, 0.24 and 0.30 ns from 20 % to 80 %, ramps of 0.3 to 0.5 ns). signoff
# sim exits 1 here because the rows of undrawn cells print nothing, so its
# status is kept in the printout and the sweep judges the figures.
sizing=(signoff sim studies/sizing/sizing.toml -D "point=$folder/build" -j 1)
run() {
    local name=$1
    shift
    local status=0
    "${sizing[@]}" --out "$folder/$name" "$@" > "$folder/$name.txt" 2>&1 || status=$?
    echo "signoff sim exit $status" >> "$folder/$name.txt"
}
run tt --corner tt swing energy delay
run ss --corner ss swing delay
run slow_clock --corner ss --at edge=300p,400p,500p swing
echo "point.sh: $wn $wp $wtail $wfoot done"
