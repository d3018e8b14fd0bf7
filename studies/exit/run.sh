#!/usr/bin/env bash
# The exit bench and its early-sense deck at tt and ss, with reports/exit_early.md on stdout
#   studies/exit/run.sh [FOLDER]
set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
run=$(mkdir -p "${1:-$root/build/exit}" && cd "${1:-$root/build/exit}" && pwd)
export PDK=ihp-sg13g2
: "${PDK_ROOT:?PDK_ROOT must point at the kit}"

# The early sense edges are placed these margins (ps) before the earliest
# time, over both values, at which the driving LDCML reaches 0.30 VDD in the
# bench at that corner. A margin that would put the edge before clk_dcml
# rises is left out.
margins=(50 100 150 200 250 300 350 400)

# decks as written
if ! tclsh "$root/benches/exit/write.tcl" --check >&2; then
    echo "run.sh: run tclsh benches/exit/write.tcl first" >&2
    exit 1
fi

# netlists
netlists=()
cells=(dcml_buf_1 ldcml_buf_1 inv_1 dr2cmos_1)
ports=("A A_N CLK VBIAS Y Y_N VDD VSS" "A A_N CLK VBIAS Y Y_N VDD VSS" "A Y VDD VSS" "A A_N CLK Q VDD VSS")
for i in "${!cells[@]}"; do
    netlist=$root/build/extracted/${cells[$i]}.spice
    if [ ! -r "$netlist" ]; then
        echo "run.sh: no $netlist, run signoff extract signoff/ibcel.toml ${cells[$i]} first" >&2
        exit 1
    fi
    if [ "$(grep -c "^\.subckt ${cells[$i]} ${ports[$i]}\$" "$netlist")" != 1 ]; then
        echo "run.sh: $netlist has no subcircuit ${cells[$i]} with pins ${ports[$i]}" >&2
        exit 1
    fi
    netlists+=("$netlist")
done

# corner of the locked limits: process vdd temp vbias
corner_values() {
    printf 'source {%s}\nif {[catch {char::corner %s} corner]} {puts stderr $corner; exit 1}\nputs [join [lmap key {process vdd temp vbias} {dict get $corner $key}]]\n' \
        "$root/char/char.tcl" "$1" | tclsh
}

# the deck's title, the corner and the cells, then the rest of the deck
assemble() {
    local deck=$1 corner=$2 folder=$3
    local process vdd temp vbias
    read -r process vdd temp vbias < <(corner_values "$corner") && [ -n "$vbias" ] || {
        echo "run.sh: no corner $corner with its vbias in signoff/ibcel.limits.toml" >&2
        return 1
    }
    {
        head -1 "$deck"
        echo ".lib cornerMOSlv.lib mos_$process"
        echo ".temp $temp"
        echo ".param vdd = $vdd"
        echo ".param vbias = $vbias"
        echo ".option seed=1"
        echo ".include cells.spice"
        tail -n +2 "$deck"
    } > "$folder/$(basename "$deck")"
}

prepare() {
    local folder=$1
    rm -rf "$folder"
    mkdir -p "$folder"
    { echo "set num_threads=1"; cat "$PDK_ROOT/$PDK/libs.tech/ngspice/.spiceinit"; } > "$folder/.spiceinit"
    cat "${netlists[@]}" > "$folder/cells.spice"
}

# Runs FOLDER/DECK.sp for each FOLDER:DECK, two single-thread runs at a time.
run_all() {
    local start=$SECONDS status=0 job folder deck
    local pids=()
    for job in "$@"; do
        folder=${job%:*}
        deck=${job##*:}
        if [ ${#pids[@]} -ge 2 ]; then
            wait "${pids[0]}" || status=1
            pids=("${pids[@]:1}")
        fi
        (cd "$folder" && ngspice -b "$deck.sp" > "$deck.log" 2>&1) &
        pids+=($!)
    done
    for pid in "${pids[@]}"; do
        wait "$pid" || status=1
    done
    if [ $status != 0 ]; then
        echo "run.sh: an ngspice run failed, see the logs under $run" >&2
        exit 1
    fi
    for job in "$@"; do
        log=${job%:*}/${job##*:}.log
        if grep -q 'failed' "$log"; then
            echo "run.sh: a measure failed in $log:" >&2
            grep 'failed' "$log" | head -5 >&2
            exit 1
        fi
        for name in "${figures[@]}"; do
            figure "$name" "$log" > /dev/null
        done
    done
    echo "run.sh: $# runs in $((SECONDS - start)) s" >&2
}

# figures that both decks print, each a number
figures=(dcml_clock_delay sense_after_dcml sense_before_precharge least_input_one least_input_zero
    earliest_resolve_one latest_resolve_one earliest_resolve_zero latest_resolve_zero dr2cmos_1_errors)
# a printed figure, which must be a number
figure() {
    local name=$1 log=$2 value
    value=$(sed -n "s/^$name *= *\([^ ]*\).*/\1/p" "$log")
    if ! [[ $value =~ ^-?[0-9.]+(e[-+]?[0-9]+)?$ ]]; then
        echo "run.sh: $log prints '$value' for $name" >&2
        exit 1
    fi
    echo "$value"
}

calc() {
    awk "BEGIN { print ($1) }"
}

# the bench
for corner in tt ss; do
    prepare "$run/$corner"
    assemble "$root/benches/exit.sp" "$corner" "$run/$corner"
done
run_all "$run/tt:exit" "$run/ss:exit"

# early sense for each corner and margin, from the bench at that corner
jobs=()
for corner in tt ss; do
    log=$run/$corner/exit.log
    one=$(figure earliest_resolve_one "$log")
    zero=$(figure earliest_resolve_zero "$log")
    earliest=$(calc "$one < $zero ? $one : $zero")
    for margin in "${margins[@]}"; do
        sense=$(calc "$earliest - $margin * 1e-12")
        if [ "$(calc "$sense > 0")" != 1 ]; then
            continue
        fi
        folder=$run/$corner/early_$margin
        prepare "$folder"
        assemble "$root/studies/exit/early.sp" "$corner" "$folder"
        deck=$folder/early.sp
        for line in "dcml_clock_delay = $(figure dcml_clock_delay "$log")" "sense_delay = $sense"; do
            name=${line%% =*}
            if [ "$(grep -c "^\.param $name = " "$deck")" != 1 ]; then
                echo "run.sh: $deck has no single .param $name" >&2
                exit 1
            fi
            sed -i "s/^\.param $name = .*/.param $line/" "$deck"
        done
        jobs+=("$folder:early")
    done
done
run_all "${jobs[@]}"

# report
ns() {
    calc "sprintf(\"%.3f\", $1 * 1e9)"
}
volts() {
    calc "sprintf(\"%.3f\", $1)"
}
margin_words=$(printf '%s, ' "${margins[@]:0:${#margins[@]}-1}")
margin_words="${margin_words%, } and ${margins[-1]}"
cat <<EOF
Written by \`make exit-early\` (\`studies/exit/run.sh\`), which runs \`benches/exit.sp\` and \`studies/exit/early.sp\` (both written by \`tclsh benches/exit/write.tcl\`) in plain ngspice at tt and ss, on the netlists of \`signoff extract signoff/ibcel.toml dcml_buf_1 ldcml_buf_1 inv_1 dr2cmos_1\`.

# Early sense of dr2cmos_1

The exit bench drives dr2cmos_1 from an ldcml_buf_1 at depth 4 of a DDDL chain, with 32 cycles of random data at 500 MHz. Its sense clock is the port clock through one inv_1 and the DCML clock the port through two, so the exit samples near the end of evaluate, long after the LDCML has passed 0.30 VDD. The bench alone therefore cannot show what an early sample costs. The early deck keeps the chain, its clock tree and its data, and replaces the sense inverter with an ideal clock that rises a set time after clk_dcml. That time is the earliest time at which the LDCML's differential output reached 0.30 VDD in the bench at the same corner, over both values, less a margin of $margin_words ps, where that leaves the edge after clk_dcml rises.

## Bench

Times are taken from clk_dcml's 50 % rising point, and each range is over the 32 measured cycles. The least input is A - A_N over the cycles of a 1 and A_N - A over those of a 0, at the sense clock's 50 % rising point.

| corner | LDCML at 0.30 VDD for a 1 (ns) | for a 0 (ns) | sense edge (ns) | clk_dcml falls after the sense edge (ns) | errors of 32 | least input for a 1 (V) | for a 0 (V) |
|---|---|---|---|---|---|---|---|
EOF
for corner in tt ss; do
    log=$run/$corner/exit.log
    printf '| %s | %s to %s | %s to %s | %s | %s | %s | %s | %s |\n' "$corner" \
        "$(ns "$(figure earliest_resolve_one "$log")")" "$(ns "$(figure latest_resolve_one "$log")")" \
        "$(ns "$(figure earliest_resolve_zero "$log")")" "$(ns "$(figure latest_resolve_zero "$log")")" \
        "$(ns "$(figure sense_after_dcml "$log")")" "$(ns "$(figure sense_before_precharge "$log")")" \
        "$(calc "$(figure dr2cmos_1_errors "$log")")" \
        "$(volts "$(figure least_input_one "$log")")" "$(volts "$(figure least_input_zero "$log")")"
done
cat <<EOF

## Early sense

A negative least input means that the pair still had the wrong sign when the exit sampled.

| corner | margin (ps) | sense edge after clk_dcml (ns) | errors of 32 | least input for a 1 (V) | for a 0 (V) |
|---|---|---|---|---|---|
EOF
summary=()
for corner in tt ss; do
    latest_error=""
    for margin in "${margins[@]}"; do
        log=$run/$corner/early_$margin/early.log
        if [ ! -e "$log" ]; then
            continue
        fi
        sense=$(ns "$(figure sense_after_dcml "$log")")
        errors=$(calc "$(figure dr2cmos_1_errors "$log")")
        printf '| %s | %s | %s | %s | %s | %s |\n' "$corner" "$margin" "$sense" "$errors" \
            "$(volts "$(figure least_input_one "$log")")" "$(volts "$(figure least_input_zero "$log")")"
        if [ "$errors" != 0 ] && [ -z "$latest_error" ]; then
            latest_error=$sense
        fi
    done
    if [ -n "$latest_error" ]; then
        summary+=("At $corner the latest sense edge that gave errors came $latest_error ns after clk_dcml.")
    else
        summary+=("At $corner no early sense edge gave errors.")
    fi
done
echo
echo "${summary[*]}"
