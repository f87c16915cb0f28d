# ==============================================================================
# read_liberty.tcl  Small Liberty reader for the view writers and checks
# ==============================================================================

package require Tcl 8.6

namespace eval lib {}

proc lib::fail {message} {
    return -code error -errorcode {LIB} "read_liberty: $message"
}

# A group is a dict: kind, names, attributes (name to value) and groups.
proc lib::read {path} {
    if {![file isfile $path]} {
        fail "Liberty file is missing: $path"
    }
    set handle [open $path]
    set text [::read $handle]
    close $handle
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {\\\s*\n} $text " " text
    set tokens [regexp -all -inline {"[^"]*"|[(){}:;,]|[^\s(){}:;,"]+} $text]
    set at 0
    set library [group $path $tokens at]
    if {$at < [llength $tokens]} {
        fail "$path: text after the library group"
    }
    if {[dict get $library kind] ne "library"} {
        fail "$path holds no library group"
    }
    return $library
}

proc lib::take {path tokens atName} {
    upvar $atName at
    if {$at >= [llength $tokens]} {
        fail "$path is cut off"
    }
    set token [lindex $tokens $at]
    incr at
    return $token
}

proc lib::bare {token} {
    string trim $token \"
}

proc lib::group {path tokens atName} {
    upvar $atName at
    set kind [take $path $tokens at]
    if {[take $path $tokens at] ne "("} {
        fail "$path: '$kind' is not followed by ("
    }
    set names [arguments $path $tokens at]
    if {[take $path $tokens at] ne "\{"} {
        fail "$path: group $kind ($names) has no \{"
    }
    set attributes [dict create]
    set groups {}
    while 1 {
        set word [take $path $tokens at]
        if {$word eq "\}"} {
            break
        }
        if {$word eq ";"} {
            continue
        }
        set next [take $path $tokens at]
        if {$next eq ":"} {
            set value [bare [take $path $tokens at]]
            if {[take $path $tokens at] ne ";"} {
                fail "$path: attribute $word in $kind ($names) has no ;"
            }
            dict set attributes $word $value
        } elseif {$next eq "("} {
            set start [expr {$at - 2}]
            set values [arguments $path $tokens at]
            if {[lindex $tokens $at] eq "\{"} {
                set at $start
                lappend groups [group $path $tokens at]
            } else {
                if {[lindex $tokens $at] eq ";"} {
                    incr at
                }
                dict lappend attributes $word $values
            }
        } else {
            fail "$path: cannot read '$word $next' in $kind ($names)"
        }
    }
    dict create kind $kind names $names attributes $attributes groups $groups
}

proc lib::arguments {path tokens atName} {
    upvar $atName at
    set values {}
    while 1 {
        set token [take $path $tokens at]
        if {$token eq ")"} {
            return $values
        }
        if {$token ne ","} {
            lappend values [bare $token]
        }
    }
}

# ------------------------------------------------------------------------------
# Queries
# ------------------------------------------------------------------------------

proc lib::children {group kind} {
    lmap child [dict get $group groups] {
        expr {[dict get $child kind] eq $kind ? $child : [continue]}
    }
}

proc lib::child {group kind {name ""}} {
    foreach found [children $group $kind] {
        if {$name eq "" || [lindex [dict get $found names] 0] eq $name} {
            return $found
        }
    }
    set where "[dict get $group kind] ([lindex [dict get $group names] 0])"
    fail "$where has no $kind[expr {$name eq "" ? "" : " ($name)"}]"
}

proc lib::attribute {group name} {
    if {![dict exists $group attributes $name]} {
        fail "[dict get $group kind] ([lindex [dict get $group names] 0]) has no $name"
    }
    dict get $group attributes $name
}

proc lib::numbers {text} {
    set values [regexp -all -inline {[^\s,]+} [join $text " "]]
    foreach value $values {
        if {![string is double -strict $value]} {
            fail "'$value' is no number"
        }
    }
    return $values
}

# A table as {index_1 index_2 rows}, with the indices taken from its
# template where the table gives none.
proc lib::table {library group} {
    set template [lindex [dict get $group names] 0]
    set found {}
    foreach kind {lu_table_template power_lut_template} {
        foreach candidate [children $library $kind] {
            if {[lindex [dict get $candidate names] 0] eq $template} {
                set found $candidate
            }
        }
    }
    if {$found eq ""} {
        fail "[dict get $group kind] names the template $template, which the library lacks"
    }
    set indices {}
    foreach axis {index_1 index_2} {
        set source [expr {[dict exists $group attributes $axis] ? $group : $found}]
        lappend indices [numbers [lindex [attribute $source $axis] 0]]
    }
    set rows [lmap row [lindex [attribute $group values] 0] {numbers $row}]
    lassign $indices first second
    if {[llength $rows] != [llength $first]} {
        fail "[dict get $group kind] has [llength $rows] rows for [llength $first] entries of index_1"
    }
    foreach row $rows {
        if {[llength $row] != [llength $second]} {
            fail "[dict get $group kind] has a row of [llength $row] for [llength $second] entries of index_2"
        }
    }
    list $first $second $rows
}

# The entry of a table at given index values, which must be grid points.
proc lib::entry {table first second} {
    lassign $table index_1 index_2 rows
    set row [lsearch -real $index_1 $first]
    set column [lsearch -real $index_2 $second]
    if {$row < 0 || $column < 0} {
        fail "no grid point at $first, $second (index_1 $index_1, index_2 $index_2)"
    }
    lindex $rows $row $column
}
