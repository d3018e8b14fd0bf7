# reports/depth.md from the rows that run.sh collects

function fail(message) {
    print "report.awk: " message > "/dev/stderr"
    failed = 1
    exit 1
}

function ratio(x) { x = sprintf("%+.2f", x); return x == "-0.00" ? "+0.00" : x }
function volts(x) { x = sprintf("%.3f", x); return x == "-0.000" ? "0.000" : x }

function passes(cells, corner, dcml, stage) {
    return diff[cells, corner, dcml, stage] >= 0.3 * supply[corner]
}

# deepest stage up to which every stage keeps 0.30 VDD
function limit(cells, corner, dcml,    stage) {
    for (stage = 1; stage <= stages; stage++)
        if (!passes(cells, corner, dcml, stage))
            return stage - 1
    return stages
}

function at_rails(cells, corner, dcml, stage,    key) {
    key = cells SUBSEP corner SUBSEP dcml SUBSEP stage
    return high[key] >= 0.95 * supply[corner] && low[key] <= 0.08
}

function feeds_sense(cells, corner, dcml, stage) {
    return latched[dcml, stage] && stage <= limit(cells, corner, dcml) && at_rails(cells, corner, dcml, stage)
}

# deepest LDCML shallower than any that may not feed dr2cmos_1
function sense_depth(cells,    c, dcml, stage, first, deepest) {
    first = stages + 1
    for (c = 1; c <= 2; c++)
        for (dcml = 1; dcml <= 3; dcml++)
            for (stage = 1; stage <= stages; stage++)
                if (latched[dcml, stage] && !feeds_sense(cells, corners[c], dcml, stage) && stage < first)
                    first = stage
    deepest = 0
    for (dcml = 1; dcml <= 3; dcml++)
        for (stage = 1; stage < first; stage++)
            if (latched[dcml, stage] && stage > deepest)
                deepest = stage
    return deepest
}

function depth_text(depth) { return depth == stages ? depth " or more" : depth }

function series(list, count, conjunction,    i, text) {
    text = list[1]
    for (i = 2; i < count; i++)
        text = text ", " list[i]
    return count > 1 ? text " " conjunction " " list[count] : text
}

BEGIN {
    if (rule_stages !~ /^[0-9]+$/ || rule_run !~ /^[0-9]+$/ || rule_sense !~ /^[0-9]+$/)
        fail("no depth rule given (-v rule_stages=N -v rule_run=N -v rule_sense=N)")
    if (rule_run > 3)
        fail("the rule allows " rule_run " DCML stages in a row, which no chain of this study tries")
    stages = 12
    corners[1] = "tt"; corners[2] = "ss"
    supply["tt"] = 1.2; supply["ss"] = 1.08
    name[3] = "three"; name[2] = "two"; name[1] = "one"
    number = "^[-+]?([0-9]+\\.?[0-9]*|\\.[0-9]+)([eE][-+]?[0-9]+)?$"
}

# rows: cells corner chain cycle data stage latched vdd diff high low t_target
{
    if (NF != 12)
        fail("row " NR " has " NF " fields, a measurement failed: " $0)
    for (i = 3; i <= NF; i++)
        if ($i !~ number)
            fail("row " NR " field " i " is not a number: " $0)
    cells = $1; corner = $2; dcml = $3; cycle = $4; data = $5; stage = $6
    if (cells != "extracted" && cells != "schematic")
        fail("row " NR " names no netlist: " $0)
    if (!(corner in supply))
        fail("row " NR " names no corner: " $0)
    if (dcml !~ /^[123]$/ || cycle !~ /^[12]$/ || data != cycle % 2 || stage !~ /^[0-9]+$/ || stage < 1 || stage > stages)
        fail("row " NR " is out of the bench: " $0)
    if ($7 != (stage % (dcml + 1) == 0))
        fail("row " NR " has the wrong kind of stage: " $0)
    if ($8 < supply[corner] - 1e-6 || $8 > supply[corner] + 1e-6)
        fail("row " NR " ran at " $8 " V, not at the " corner " supply: " $0)
    if ($9 >= 0.3 * $8 && $12 <= 0)
        fail("row " NR " reached 0.30 VDD with no crossing time: " $0)
    key = cells SUBSEP corner SUBSEP dcml SUBSEP stage
    if ((key SUBSEP data) in seen)
        fail("row " NR " is measured twice: " $0)
    seen[key, data] = 1
    rows++

    latched[dcml, stage] = $7
    swing[key, data] = $9 / $8
    if (!(key in diff) || $9 < diff[key]) diff[key] = $9
    if (!(key in high) || $10 < high[key]) high[key] = $10
    if (!(key in low) || $11 > low[key]) low[key] = $11
}

END {
    if (failed)
        exit 1
    if (rows != 2 * 2 * 3 * stages * 2)
        fail("expected " 2 * 2 * 3 * stages * 2 " rows, got " rows + 0)

    print "Written by `make depth`, which runs `studies/depth/run.sh build/depth` on the netlists of `signoff extract signoff/ibcel.toml dcml_buf_1 ldcml_buf_1`."
    print ""
    print "# Evaluate depth of mixed chains on extracted cells"
    print ""
    print "Three chains of 12 stages share one ideal 500 MHz clock with 20 ps edges, high (evaluate) for 1 ns of each 2 ns cycle. They put three, two or one dcml_buf_1 before each ldcml_buf_1, and the last stage of each drives one more dcml_buf_1. Every cell is the netlist that `signoff extract` writes, and no wiring is added between cells. VBIAS is 0.7 V, and the corners are tt (mos_tt, 1.20 V, 25 C) and ss (mos_ss, 1.08 V, 125 C)."
    print ""
    print "The first stage is fed like a precharged stage. Both of its inputs are high while CLK is low, and one of them falls to 0 V in 150 ps from the middle of the rising CLK edge (A for a 0, A_N for a 1). A phase that starts at cmos2dr_1 gets a static input instead, as in the schematic study, so the chains here are the harder case. The same bench is also run on the schematic cells of that study, which separates the cost of the precharged input from that of extraction."
    print ""
    print "The criteria are those of the schematic study in `reports/review_cases.md`. Figures are taken 20 ps before CLK starts to fall, and high, low and the pass marks use the worse of the two data values. A stage passes when Y - Y_N has the right sign and is at least 0.30 VDD, and the limit of a chain is the deepest stage up to which every stage passes. An LDCML stage may feed dr2cmos_1 when it is within that limit, its high side is at least 0.95 VDD and its low side is at most 0.08 V. The sense depth is the deepest LDCML depth that is shallower than every LDCML which fails this, in any chain at either corner."
    print ""
    print "The 0.08 V bound is the one the schematic study's rule was drawn with. Its table marks an LDCML as at the rails only up to 0.05 VDD, which would have put that study's sense depth at 4, because its one-DCML chain left 0.077 V on the low side of stage 6 at ss."
    print ""

    # limits
    print "## Limits"
    print ""
    print "| DCML before each LDCML | corner | limit (stages) | first stage short of 0.30 VDD | its diff for a 0 | for a 1 | LDCML stages that may feed dr2cmos_1 |"
    print "|---|---|---|---|---|---|---|"
    worst = stages
    for (c = 1; c <= 2; c++) {
        corner = corners[c]
        for (dcml = 3; dcml >= 1; dcml--) {
            depth = limit("extracted", corner, dcml)
            if (depth < worst) worst = depth
            short = depth < stages ? depth + 1 : 0
            fit = ""
            for (stage = 1; stage <= stages; stage++)
                if (feeds_sense("extracted", corner, dcml, stage))
                    fit = fit (fit == "" ? "" : ", ") stage
            key = "extracted" SUBSEP corner SUBSEP dcml SUBSEP short
            printf "| %d | %s | %s | %s | %s | %s | %s |\n", dcml, corner, depth_text(depth), short ? short : "none",
                short ? ratio(swing[key, 0]) : "", short ? ratio(swing[key, 1]) : "", fit == "" ? "none" : fit
        }
    }
    sense = sense_depth("extracted")
    print ""
    printf "On extracted cells one evaluate phase holds at most %s stages, DCML and LDCML together, and the LDCML stage that feeds dr2cmos_1 sits at depth %s or less.", depth_text(worst), depth_text(sense)

    # depths that no chain puts an LDCML at
    tried_count = 0; untried_count = 0
    for (stage = 1; stage <= stages; stage++)
        if (latched[1, stage] || latched[2, stage] || latched[3, stage])
            tried[++tried_count] = stage
        else if (stage > 1)
            untried[++untried_count] = stage
    printf " The three chains put LDCML stages at depths %s only, so no LDCML is tried at depth %s.\n", series(tried, tried_count, "and"), series(untried, untried_count, "or")
    print ""

    # the rule that the ripple check and the block read
    held = worst >= rule_stages && sense >= rule_sense
    printf "The depth rule in `char/depth_rule.txt` allows %d stages per evaluate phase, at most %d DCML stages before an LDCML and a sense LDCML at depth %d or less. %s\n", rule_stages, rule_run, rule_sense, held ? "These chains hold it." : "These chains do not hold it, so the rule must be set again."
    print ""

    # comparison
    print "## Against the schematic figures"
    print ""
    print "| DCML before each LDCML | corner | schematic study, static input | schematic cells, precharged input | extracted cells, precharged input |"
    print "|---|---|---|---|---|"
    study["3", "tt"] = 8; study["3", "ss"] = 8
    study["2", "tt"] = 7; study["2", "ss"] = 7
    study["1", "tt"] = 8; study["1", "ss"] = 8
    worst_schematic = stages
    for (dcml = 3; dcml >= 1; dcml--)
        for (c = 1; c <= 2; c++) {
            corner = corners[c]
            depth = limit("schematic", corner, dcml)
            if (depth < worst_schematic) worst_schematic = depth
            printf "| %d | %s | %d | %s | %s |\n", dcml, corner, study[dcml, corner], depth_text(depth), depth_text(limit("extracted", corner, dcml))
        }
    printf "| all | both | 7 | %s | %s |\n", depth_text(worst_schematic), depth_text(worst)
    printf "| sense depth | both | 6 | %s | %s |\n", depth_text(sense_depth("schematic")), depth_text(sense)
    print ""
    print "The schematic study's figures are copied from `reports/review_cases.md`. The other two columns are run by this bench."
    print ""

    # every stage
    print "## Every stage, extracted cells"
    print ""
    print "Diff is Y - Y_N with the sign of the data, over VDD. It is given for each data value, because the extracted cells need not treat the two alike."
    for (c = 1; c <= 2; c++) {
        corner = corners[c]
        for (dcml = 3; dcml >= 1; dcml--) {
            print ""
            printf "### %s, %s DCML before each LDCML\n\n", corner, name[dcml]
            print "| stage | kind | diff for a 0 | diff for a 1 | high (V) | low (V) | 0.30 VDD | may feed dr2cmos_1 |"
            print "|---|---|---|---|---|---|---|---|"
            for (stage = 1; stage <= stages; stage++) {
                key = "extracted" SUBSEP corner SUBSEP dcml SUBSEP stage
                printf "| %d | %s | %s | %s | %s | %s | %s | %s |\n", stage, latched[dcml, stage] ? "LDCML" : "DCML",
                    ratio(swing[key, 0]), ratio(swing[key, 1]), volts(high[key]), volts(low[key]),
                    passes("extracted", corner, dcml, stage) ? "pass" : "fail",
                    latched[dcml, stage] ? (feeds_sense("extracted", corner, dcml, stage) ? "yes" : "no") : ""
            }
        }
    }

    if (!held) {
        print "report.awk: the depth rule (" rule_stages " stages, sense at depth " rule_sense ") is not held by the chains" > "/dev/stderr"
        exit 1
    }
}
