# Reader of Liberty files, as the kit and our own writer write them. The text
# is cut into tokens by one regular expression, then a stack of open groups
# builds nested dicts. Tables are checked against their indices while read.

namespace eval libread {}

# A group is a dict of type, name (its arguments as a list), file, line,
# attributes (key and value pairs in file order, where a key may repeat; a
# simple attribute's value is its text, a complex one's the list of its
# arguments) and groups (its child groups in order). A group with values also
# has table: a dict of index_1, index_2 and values as lists of numbers, values
# one row per index_1 point, or a single row for a table of one index. Indices
# a table does not write come from its template.
proc libread::load {path} {
    if {![file readable $path]} {
        error "libread: $path: no such file"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    lassign [tokens $path $text] words lines
    set groups [parse $path $words $lines]

    set libraries {}
    foreach group $groups {
        if {[dict get $group type] eq "library"} {
            lappend libraries $group
        }
    }
    if {[llength $libraries] != 1} {
        error "libread: $path: holds [llength $libraries] library groups, not one"
    }
    return [lindex $libraries 0]
}

# tokens and their lines
proc libread::tokens {path text} {
    set pattern {"(?:[^"\\\n]|\\.)*"|/\*(?:[^*]|\*+[^*/])*\*+/|//[^\n]*|\\[ \t\r]*\n|\n|[{}();:,]|[^\s{}();:,"\\]+|\S}
    set words {}
    set lines {}
    set line 1
    set all [regexp -all -inline $pattern $text]
    foreach token $all {
        set first [string index $token 0]
        if {$first eq "\n"} {
            incr line
            continue
        }
        if {$first eq "\\"} {
            if {[string index $token end] ne "\n"} {
                error "libread: $path:$line: unexpected '\\'"
            }
            incr line
            continue
        }
        if {$first eq "/" && [string index $token 1] in {/ *}} {
            if {[string index $token 1] eq "*"} {
                if {[string length $token] < 4 || [string range $token end-1 end] ne "*/"} {
                    error "libread: $path:$line: unterminated comment"
                }
                incr line [regexp -all \n $token]
            }
            continue
        }
        if {$token eq "\""} {
            error "libread: $path:$line: unterminated string"
        }
        lappend words $token
        lappend lines $line

        # strings may run on over lines
        if {$first eq "\"" && [string first \n $token] >= 0} {
            incr line [regexp -all \n $token]
        }
    }
    lappend lines $line
    return [list $words $lines]
}

proc libread::unquote {token} {
    if {[string index $token 0] eq "\""} {
        return [string range $token 1 end-1]
    }
    return $token
}

proc libread::is_word {token} {
    return [expr {$token ni {\{ \} ( ) ; : ,}}]
}

proc libread::parse {path words lines} {
    set count [llength $words]
    set stack {}
    set templates {}
    set type ""
    set name {}
    set start 0
    set attributes {}
    set rows {}
    set groups {}

    set i 0
    while {$i < $count} {
        set token [lindex $words $i]
        set line [lindex $lines $i]

        # end of a group
        if {$token eq "\}"} {
            if {![llength $stack]} {
                error "libread: $path:$line: unbalanced brace, '\}' closes no group"
            }
            set group [dict create type $type name $name file $path line $start \
                attributes $attributes groups $groups]
            if {[dict exists $attributes values]} {
                dict set group table [table_of $group $rows $templates]
            }
            if {[string match *template $type] && [llength $name]} {
                dict set templates [lindex $name 0] $group
            }
            lassign [lindex $stack end] type name start attributes rows groups
            set stack [lrange $stack 0 end-1]
            lappend groups $group
            incr i
            continue
        }
        if {![is_word $token]} {
            error "libread: $path:$line: unexpected '$token'"
        }
        set key $token
        set next [lindex $words $i+1]

        # simple attribute
        if {$next eq ":"} {
            set value [lindex $words $i+2]
            if {$i + 2 >= $count || ![is_word $value]} {
                error "libread: $path:$line: attribute $key has no value"
            }
            lappend attributes $key [unquote $value]
            incr i 3
            if {[lindex $words $i] eq ";"} {
                incr i
            } elseif {$i < $count && [lindex $lines $i] == [lindex $lines $i-1] \
                    && [lindex $words $i] ne "\}"} {
                error "libread: $path:$line: attribute $key has more than one value"
            }
            continue
        }
        if {$next ne "("} {
            error "libread: $path:$line: '$key' is followed by neither ':' nor '('"
        }

        # arguments
        set arguments {}
        set places {}
        set expect argument
        set i [expr {$i + 2}]
        while {1} {
            if {$i >= $count} {
                error "libread: $path:$line: '(' after $key is not closed"
            }
            set token [lindex $words $i]
            incr i
            if {$token eq ")"} {
                break
            }
            if {$token eq ","} {
                if {$expect ne "comma"} {
                    error "libread: $path:[lindex $lines $i-1]: empty argument of $key"
                }
                set expect argument
                continue
            }
            if {![is_word $token] || $expect ne "argument"} {
                error "libread: $path:$line: '(' after $key is not closed before '$token'"
            }
            lappend arguments [unquote $token]
            lappend places [lindex $lines $i-1]
            set expect comma
        }

        # group or complex attribute
        set token [lindex $words $i]
        if {$token eq "\{"} {
            lappend stack [list $type $name $start $attributes $rows $groups]
            set type $key
            set name $arguments
            set start $line
            set attributes {}
            set rows {}
            set groups {}
            incr i
            continue
        }
        lappend attributes $key $arguments
        if {$key eq "values"} {
            set rows $places
        }
        if {$token eq ";"} {
            incr i
        } elseif {$i < $count && [lindex $lines $i] == [lindex $lines $i-1] && $token ne "\}"} {
            error "libread: $path:$line: complex attribute $key is not ended by ';'"
        }
    }

    # group left open
    if {[llength $stack]} {
        error "libread: $path:[lindex $lines end]: unbalanced brace, group\
            $type ([join $name {, }]) opened at line $start is not closed"
    }
    return $groups
}

# numbers of one index or values row
proc libread::numbers {path line what text} {
    set numbers {}
    foreach part [split $text ,] {
        set part [string trim $part]
        if {![string is double -strict $part]} {
            error "libread: $path:$line: $what holds '$part', not a number"
        }
        lappend numbers [expr {double($part)}]
    }
    return $numbers
}

# indices and values of a table group, checked against each other
proc libread::table_of {group rows templates} {
    set path [dict get $group file]
    set line [dict get $group line]
    set type [dict get $group type]
    set attributes [dict get $group attributes]

    # indices, the group's own or its template's
    set template {}
    set template_name [lindex [dict get $group name] 0]
    if {[dict exists $templates $template_name]} {
        set template [dict get [dict get $templates $template_name] attributes]
    } elseif {$template_name ni {"" scalar}} {
        error "libread: $path:$line: $type uses template $template_name, which is not defined before it"
    }
    set table [dict create]
    foreach index {index_1 index_2 index_3} {
        set text {}
        if {[dict exists $attributes $index]} {
            set text [join [dict get $attributes $index] ,]
        } elseif {[dict exists $template $index]} {
            set text [join [dict get $template $index] ,]
        }
        if {$text eq ""} {
            dict set table $index {}
        } else {
            dict set table $index [numbers $path $line "$index of $type" $text]
        }
    }
    if {[llength [dict get $table index_3]]} {
        error "libread: $path:$line: $type has index_3; tables of three indices are not read"
    }
    dict unset table index_3
    set first [llength [dict get $table index_1]]
    set second [llength [dict get $table index_2]]
    if {$second && !$first} {
        error "libread: $path:$line: $type has index_2 but no index_1"
    }

    # values, one row per index_1 point
    set texts [dict get $attributes values]
    if {$second} {
        set wanted_rows $first
        set wanted_length $second
    } else {
        set wanted_rows 1
        set wanted_length [expr {max($first, 1)}]
    }
    if {[llength $texts] != $wanted_rows} {
        error "libread: $path:[lindex $rows 0]: values of $type have [llength $texts] rows,\
            index_1 x index_2 wants $wanted_rows of $wanted_length"
    }
    set values {}
    set number 0
    foreach text $texts place $rows {
        incr number
        set row [numbers $path $place "values of $type" $text]
        if {[llength $row] != $wanted_length} {
            error "libread: $path:$place: row $number of $type values has\
                [llength $row] numbers, index_1 x index_2 wants $wanted_length"
        }
        lappend values $row
    }
    dict set table values $values
    return $table
}

proc libread::where {group} {
    return "[dict get $group file]:[dict get $group line]"
}

proc libread::describe {group} {
    return "[dict get $group type] ([join [dict get $group name] {, }])"
}

# child groups of one type, and of one name if given
proc libread::groups {group type {name ""}} {
    set found {}
    foreach child [dict get $group groups] {
        if {[dict get $child type] ne $type} {
            continue
        }
        if {$name ne "" && $name ni [dict get $child name]} {
            continue
        }
        lappend found $child
    }
    return $found
}

proc libread::group {group type {name ""}} {
    set found [groups $group $type $name]
    set label [string trim "$type $name"]
    if {![llength $found]} {
        error "libread: [where $group]: [describe $group] has no $label"
    }
    if {[llength $found] > 1} {
        error "libread: [where $group]: [describe $group] has [llength $found] of $label"
    }
    return [lindex $found 0]
}

proc libread::cell {library name} {
    return [group $library cell $name]
}

proc libread::pin {cell name} {
    return [group $cell pin $name]
}

# pin names of a cell, of one direction if given
proc libread::pins {cell {direction ""}} {
    set names {}
    foreach pin [groups $cell pin] {
        if {$direction ne "" && [attribute $pin direction] ne $direction} {
            continue
        }
        lappend names {*}[dict get $pin name]
    }
    return $names
}

proc libread::has {group key} {
    return [dict exists [dict get $group attributes] $key]
}

# first value of an attribute
proc libread::attribute {group key} {
    foreach {name value} [dict get $group attributes] {
        if {$name eq $key} {
            return $value
        }
    }
    error "libread: [where $group]: [describe $group] has no attribute $key"
}

# groups of one kind related to a pin, all of them when they depend on a condition
proc libread::related {pin kind related {type ""}} {
    set found {}
    foreach group [groups $pin $kind] {
        if {![has $group related_pin] || $related ni [attribute $group related_pin]} {
            continue
        }
        set group_type combinational
        if {[has $group timing_type]} {
            set group_type [attribute $group timing_type]
        }
        if {$type ne "" && $group_type ne $type} {
            continue
        }
        lappend found $group
    }
    if {![llength $found]} {
        error "libread: [where $pin]: [describe $pin] has no [string trim "$type $kind"] related to $related"
    }
    return $found
}

proc libread::timing {pin related {type ""}} {
    return [related $pin timing $related $type]
}

proc libread::power {pin related} {
    return [related $pin internal_power $related]
}

# index_1, index_2 and values of a child table
proc libread::table {group name} {
    set child [group $group $name]
    if {![dict exists $child table]} {
        error "libread: [where $child]: $name has no values"
    }
    return [dict get $child table]
}
