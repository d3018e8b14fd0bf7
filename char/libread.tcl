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
    if {![file isfile $path] || ![file readable $path]} {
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
    set groups {}

    # lines of the values rows, none until a group has values
    set rows none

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
            if {$rows ne "none"} {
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
            set rows none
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
        error "libread: $path:$start: unbalanced brace, $type ([join $name {, }])\
            is not closed by the end of the file"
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
        lappend numbers $part
    }
    return $numbers
}

# checked table of a group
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
    set indices {}
    foreach index {index_1 index_2 index_3} {
        set text [join [lindex [values_of $attributes $index] 0] ,]
        if {$text eq ""} {
            set text [join [lindex [values_of $template $index] 0] ,]
        }
        if {$text eq ""} {
            dict set indices $index {}
        } else {
            dict set indices $index [numbers $path $line "$index of $type" $text]
        }
    }
    if {[llength [dict get $indices index_3]]} {
        error "libread: $path:$line: $type has index_3; tables of three indices are not read"
    }
    set first [llength [dict get $indices index_1]]
    set second [llength [dict get $indices index_2]]
    if {$second && !$first} {
        error "libread: $path:$line: $type has index_2 but no index_1"
    }

    # values, one row per index_1 point
    set texts [lindex [values_of $attributes values] 0]
    if {$second} {
        set wanted_rows $first
        set wanted_length $second
        set rule "index_1 has $first points"
        set length_rule "index_2 has $second points"
    } elseif {$first} {
        set wanted_rows 1
        set wanted_length $first
        set rule "a table of one index has one row"
        set length_rule "index_1 has $first points"
    } else {
        set wanted_rows 1
        set wanted_length 1
        set rule "a table without index has one row"
        set length_rule "a table without index has one number"
    }
    if {[llength $texts] != $wanted_rows} {
        error "libread: $path:[lindex $rows 0]: values of $type have [llength $texts] rows\
            where $rule"
    }
    set values {}
    set number 0
    foreach text $texts place $rows {
        incr number
        set row [numbers $path $place "values of $type" $text]
        if {[llength $row] != $wanted_length} {
            error "libread: $path:$place: row $number of $type values has\
                [llength $row] numbers where $length_rule"
        }
        lappend values $row
    }
    return [dict create index_1 [dict get $indices index_1] \
        index_2 [dict get $indices index_2] values $values]
}

proc libread::where {group} {
    return "[dict get $group file]:[dict get $group line]"
}

proc libread::describe {group} {
    return "[dict get $group type] ([join [dict get $group name] {, }])"
}

# child groups by type and name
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

# pin names by direction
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

# values of one key
proc libread::values_of {attributes key} {
    set found {}
    foreach {name value} $attributes {
        if {$name eq $key} {
            lappend found $value
        }
    }
    return $found
}

proc libread::has {group key} {
    return [expr {[llength [values_of [dict get $group attributes] $key]] > 0}]
}

# first value of an attribute
proc libread::attribute {group key} {
    set found [values_of [dict get $group attributes] $key]
    if {![llength $found]} {
        error "libread: [where $group]: [describe $group] has no attribute $key"
    }
    return [lindex $found 0]
}

# groups related to one pin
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

# table of a child group
proc libread::table {group name} {
    set child [group $group $name]
    if {![dict exists $child table]} {
        error "libread: [where $child]: $name has no values"
    }
    return [dict get $child table]
}
