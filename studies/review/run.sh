#!/usr/bin/env bash
# Runs both review decks at tt and ss and prints the tables of reports/review_cases.md.
set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
run=$(mkdir -p "${1:-$root/build/review}" && cd "${1:-$root/build/review}" && pwd)
export PDK=ihp-sg13g2
: "${PDK_ROOT:?PDK_ROOT must point at the kit}"

# run folders and decks
for corner in tt ss; do
    mkdir -p "$run/$corner"
    cp "$PDK_ROOT/$PDK/libs.tech/ngspice/.spiceinit" "$run/$corner/.spiceinit"
    echo "set num_threads=1" >> "$run/$corner/.spiceinit"
    for deck in nand2_tree mixed_chain; do
        if [ "$corner" = ss ]; then
            sed -e 's/^\.lib cornerMOSlv\.lib mos_tt$/.lib cornerMOSlv.lib mos_ss/' \
                -e 's/^\.param vdd = 1\.2$/.param vdd = 1.08/' \
                -e 's/^\.temp 25$/.temp 125/' "$here/$deck.sp" > "$run/$corner/$deck.sp"
        else
            cp "$here/$deck.sp" "$run/$corner/$deck.sp"
        fi
        if [ "$(grep -c '^\.lib cornerMOSlv\.lib mos_'"$corner"'$' "$run/$corner/$deck.sp")" != 1 ]; then
            echo "run.sh: corner $corner not set in $deck.sp" >&2
            exit 1
        fi
    done
done

# four single-thread runs side by side
pids=()
for corner in tt ss; do
    for deck in nand2_tree mixed_chain; do
        (cd "$run/$corner" && ngspice -b "$deck.sp" > "$deck.log" 2>&1) &
        pids+=($!)
    done
done
status=0
for pid in "${pids[@]}"; do
    wait "$pid" || status=1
done
if [ $status != 0 ]; then
    echo "run.sh: an ngspice run failed, see $run/*/*.log" >&2
    exit 1
fi

for corner in tt ss; do
    grep '^nand ' "$run/$corner/nand2_tree.log" | sed "s/^nand /$corner /"
done > "$run/nand2_tree.txt"
for corner in tt ss; do
    grep '^chain [0-9]' "$run/$corner/mixed_chain.log" | sed "s/^chain /$corner /"
done > "$run/mixed_chain.txt"
if [ "$(wc -l < "$run/nand2_tree.txt")" != 48 ] || [ "$(wc -l < "$run/mixed_chain.txt")" != 320 ]; then
    echo "run.sh: missing measurements, see $run/*/*.log" >&2
    exit 1
fi

# case 1 tables
awk '
function ps(t) { return t < 0 ? "never" : sprintf("%.0f", t * 1e12) }
{
    corner = $1; tree = $2; a = $4; b = $5; vdd = $6; sign = $7; diff = $8; high = $9; wrong = $10
    name = tree == "ref" ? "ideal" : substr(tree, 1, 1) ", " substr(tree, 2, 1)
    if (!(corner SUBSEP name in seen)) { seen[corner, name] = 1; order[++rows] = corner SUBSEP name }
    ratio[corner, name, a, b] = diff / vdd
    if (sign * diff < 0.3 * vdd) short[corner, name, a, b] = 1
    if (a == 1 && b == 1)
        detail[corner, name] = sprintf("%+.3f | %+.2f | %.3f | %s | %s | %s", diff, diff / vdd, high,
            wrong > 1e-3 ? sprintf("%.0f", wrong * 1e3) : "none", wrong > 1e-3 ? ps($11) : "", wrong > 1e-3 ? ps($12) : "0")
    else if (wrong > 1e-3)
        early[corner, name, a, b] = 1
}
END {
    print "| corner | buffers before A, B | A, B = 0, 0 | 0, 1 | 1, 0 | 1, 1 |"
    print "|---|---|---|---|---|---|"
    for (r = 1; r <= rows; r++) {
        split(order[r], k, SUBSEP)
        line = "| " k[1] " | " k[2]
        for (v = 0; v < 4; v++) {
            a = v == 2 || v == 3; b = v == 1 || v == 3
            mark = ((k[1], k[2], a, b) in short ? " short" : "") ((k[1], k[2], a, b) in early ? " wrong way first" : "")
            line = line sprintf(" | %+.2f%s", ratio[k[1], k[2], a, b], mark)
        }
        print line " |"
    }
    print ""
    print "| corner | buffers before A, B | Y - Y_N (V) | over VDD | Y_N (V) | wrong-way peak (mV) | at (ps) | right sign from (ps) |"
    print "|---|---|---|---|---|---|---|---|"
    for (r = 1; r <= rows; r++) {
        split(order[r], k, SUBSEP)
        print "| " k[1] " | " k[2] " | " detail[k[1], k[2]] " |"
    }
}' "$run/nand2_tree.txt" | tee "$run/nand2_tree.md"
echo

# case 2 tables, worst of the two measured cycles
awk '
function ps(t) { return t < 0 ? "never" : sprintf("%.0f", t * 1e12) }
function zero(x, step) { return x > -step / 2 && x < step / 2 ? 0 : x }
{
    corner = $1; dcml = $2; stage = $5
    key = corner SUBSEP dcml SUBSEP stage
    if (!(key in diff) || $8 < diff[key]) diff[key] = $8
    if (!(key in high) || $9 < high[key]) high[key] = $9
    if (!(key in low) || $10 > low[key]) low[key] = $10
    if (!(key in late) || late[key] >= 0 && ($11 < 0 || $11 > late[key])) late[key] = $11
    vdd[corner] = $7; latched[dcml, stage] = $6
    if (stage > stages[dcml]) stages[dcml] = stage
}
END {
    print "| stage | kind | tt diff over VDD | tt high (V) | tt low (V) | tt 0.30 VDD at (ps) | ss diff over VDD | ss high (V) | ss low (V) | ss 0.30 VDD at (ps) |"
    print "|---|---|---|---|---|---|---|---|---|---|"
    for (s = 1; s <= stages[3]; s++) {
        line = sprintf("| %d | %s", s, latched[3, s] ? "LDCML" : "DCML")
        for (c = 1; c <= 2; c++) {
            corner = c == 1 ? "tt" : "ss"
            key = corner SUBSEP 3 SUBSEP s
            line = line sprintf(" | %+.2f | %.3f | %.3f | %s", zero(diff[key] / vdd[corner], 0.01), zero(high[key], 0.001), zero(low[key], 0.001), ps(late[key]))
        }
        print line " |"
    }
    print ""
    print "| DCML before each LDCML | corner | deepest stage with every stage at least 0.30 VDD | last LDCML in that depth | its diff over VDD | its high (V) | its low (V) | at the rails |"
    print "|---|---|---|---|---|---|---|---|"
    for (dcml = 3; dcml >= 0; dcml--) {
        for (c = 1; c <= 2; c++) {
            corner = c == 1 ? "tt" : "ss"
            depth = 0; last = 0
            for (s = 1; s <= stages[dcml]; s++) {
                key = corner SUBSEP dcml SUBSEP s
                if (diff[key] < 0.3 * vdd[corner]) break
                depth = s
                if (latched[dcml, s]) last = s
            }
            key = corner SUBSEP dcml SUBSEP last
            rails = high[key] >= 0.95 * vdd[corner] && low[key] <= 0.05 * vdd[corner] ? "yes" : "no"
            more = depth == stages[dcml] ? " or more" : ""
            printf "| %d | %s | %d%s | %d | %+.2f | %.3f | %.3f | %s |\n", dcml, corner, depth, more, last, diff[key] / vdd[corner], high[key], zero(low[key], 0.001), rails
        }
    }
}' "$run/mixed_chain.txt" | tee "$run/mixed_chain.md"
