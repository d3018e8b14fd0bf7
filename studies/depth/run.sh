#!/usr/bin/env bash
# Mixed chains of extracted and schematic cells at tt and ss, with reports/depth.md on stdout
set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
run=$(mkdir -p "${1:-$root/build/depth}" && cd "${1:-$root/build/depth}" && pwd)
export PDK=ihp-sg13g2
: "${PDK_ROOT:?PDK_ROOT must point at the kit}"

# extracted netlists
extracted=()
for cell in dcml_buf_1 ldcml_buf_1; do
    netlist=$root/build/extracted/$cell.spice
    if [ ! -r "$netlist" ]; then
        echo "run.sh: no $netlist, run signoff extract signoff/ibcel.toml $cell first" >&2
        exit 1
    fi
    if [ "$(grep -c "^\.subckt $cell A A_N CLK VBIAS Y Y_N VDD VSS\$" "$netlist")" != 1 ]; then
        echo "run.sh: $netlist has no subcircuit $cell with pins A A_N CLK VBIAS Y Y_N VDD VSS" >&2
        exit 1
    fi
    extracted+=("$netlist")
done

# run folders and decks
for cells in extracted schematic; do
    for corner in tt ss; do
        folder=$run/$cells/$corner
        rm -rf "$folder"
        mkdir -p "$folder"
        { echo "set num_threads=1"; cat "$PDK_ROOT/$PDK/libs.tech/ngspice/.spiceinit"; } > "$folder/.spiceinit"
        if [ "$cells" = extracted ]; then
            cat "${extracted[@]}" > "$folder/cells.spice"
        else
            cp "$here/schematic.spice" "$folder/cells.spice"
        fi
        if [ "$corner" = ss ]; then
            sed -e 's/^\.lib cornerMOSlv\.lib mos_tt$/.lib cornerMOSlv.lib mos_ss/' \
                -e 's/^\.param vdd = 1\.2$/.param vdd = 1.08/' \
                -e 's/^\.temp 25$/.temp 125/' "$here/chains.sp" > "$folder/chains.sp"
        else
            cp "$here/chains.sp" "$folder/chains.sp"
        fi
        case $corner in
            tt) corner_lines='.lib cornerMOSlv.lib mos_tt|.param vdd = 1.2|.temp 25' ;;
            ss) corner_lines='.lib cornerMOSlv.lib mos_ss|.param vdd = 1.08|.temp 125' ;;
        esac
        if [ "$(grep -cxE "${corner_lines//./\\.}" "$folder/chains.sp")" != 3 ]; then
            echo "run.sh: corner $corner not set in $folder/chains.sp" >&2
            exit 1
        fi
    done
done

# four single-thread runs side by side
start=$SECONDS
pids=()
for cells in extracted schematic; do
    for corner in tt ss; do
        (cd "$run/$cells/$corner" && ngspice -b chains.sp > chains.log 2>&1) &
        pids+=($!)
    done
done
status=0
for pid in "${pids[@]}"; do
    wait "$pid" || status=1
done
if [ $status != 0 ]; then
    echo "run.sh: an ngspice run failed, see $run/*/*/chains.log" >&2
    exit 1
fi
echo "run.sh: four ngspice runs in $((SECONDS - start)) s" >&2

# every row of every run, checked and tabled by report.awk
for cells in extracted schematic; do
    for corner in tt ss; do
        grep '^chain ' "$run/$cells/$corner/chains.log" | sed "s/^chain /$cells $corner /" || true
    done
done > "$run/rows.txt"
rule=$(tclsh "$root/char/rule.tcl")
read -r _ rule_stages _ rule_run _ rule_sense <<< "$rule"
awk -v rule_stages="$rule_stages" -v rule_run="$rule_run" -v rule_sense="$rule_sense" -f "$here/report.awk" "$run/rows.txt"
