# ==============================================================================
# describe.tcl  Reader of the cell descriptions
# ==============================================================================

package require Tcl 8.6

namespace eval cells {
    variable described [dict create]

    variable needed {
        ports width input pad direction function sense nets
    }
    variable own {
        output {bench figures iol ioh}
        input  {output}
    }
    variable optional {settle_ns follow partial}
    variable supplies {iovdd iovss vdd vss}
}

proc cells::fail {message} {
    return -code error -errorcode {CELLS} "cells: $message"
}

proc cells::positive {value what} {
    if {![string is double -strict $value] || $value <= 0} {
        fail "$what must be a positive number, not '$value'"
    }
}

# Stores one description after checking every key.
proc cells::describe {cell body} {
    variable described
    variable needed
    variable own
    variable optional
    variable supplies
    if {[catch {dict size $body}]} {
        fail "the description of $cell is no list of keys and values"
    }
    if {![dict exists $body direction]} {
        fail "$cell has no direction"
    }
    set direction [dict get $body direction]
    if {![dict exists $own $direction]} {
        fail "$cell: the pad direction is output or input, not '$direction'"
    }
    set wanted [list {*}$needed {*}[dict get $own $direction]]
    foreach key [dict keys $body] {
        if {$key in $wanted || $key in $optional} {
            continue
        }
        if {$key in [concat {*}[dict values $own]]} {
            fail "$cell: $key is no key of an $direction cell"
        }
        fail "$cell: unknown key '$key'"
    }
    foreach key $wanted {
        if {![dict exists $body $key]} {
            fail "$cell has no $key"
        }
    }
    set ports [dict get $body ports]
    set pins [list [dict get $body input] [dict get $body pad]]
    if {$direction eq "input"} {
        lappend pins [dict get $body output]
    }
    foreach port [list {*}$supplies {*}$pins] {
        if {$port ni $ports} {
            fail "$cell: $port is not among the ports '$ports'"
        }
    }
    positive [dict get $body width] "$cell width"
    if {[dict exists $body settle_ns]} {
        positive [dict get $body settle_ns] "$cell settle_ns"
    }
    if {$direction eq "output"} {
        positive [dict get $body iol] "$cell iol"
        positive [dict get $body ioh] "$cell ioh"
    } else {
        if {[dict get $body input] ne [dict get $body pad]} {
            fail "$cell: the input of an input cell is its pad [dict get $body pad], not '[dict get $body input]'"
        }
        set output [dict get $body output]
        if {$output in $supplies || $output eq [dict get $body pad]} {
            fail "$cell: the output $output is a supply or the pad"
        }
    }
    if {[dict get $body sense] ni {positive_unate negative_unate}} {
        fail "$cell: the sense is positive_unate or negative_unate, not '[dict get $body sense]'"
    }
    set input [dict get $body input]
    set function [dict get $body function]
    set wanted [expr {[dict get $body sense] eq "positive_unate" ? $input : "!$input"}]
    if {$function ne $wanted} {
        fail "$cell: the function '$function' does not fit the sense [dict get $body sense] of $input"
    }
    if {$direction eq "output" && [llength [dict get $body figures]] == 0} {
        fail "$cell: the bench prints no figure"
    }
    if {[llength [dict get $body nets]] % 3 != 0 || [llength [dict get $body nets]] == 0} {
        fail "$cell: nets are triples of net, direction and supply"
    }
    foreach {net direction supply} [dict get $body nets] {
        if {$direction ni {rise fall}} {
            fail "$cell: net $net moves rise or fall, not '$direction'"
        }
        if {$supply ni {vdd iovdd}} {
            fail "$cell: net $net swings to vdd or iovdd, not '$supply'"
        }
        if {$net in $supplies || $net eq [dict get $body input]} {
            fail "$cell: net $net is a supply or the input"
        }
    }
    if {[dict exists $body follow]} {
        set follow [dict get $body follow]
        if {[catch {dict size $follow}] || [llength $follow] == 0} {
            fail "$cell: follow holds pairs of a net and the net it follows, not '$follow'"
        }
        set listed [lmap {net direction supply} [dict get $body nets] {set net}]
        dict for {net leader} $follow {
            foreach one [list $net $leader] {
                if {$one ni $listed} {
                    fail "$cell: $one of follow is not a described net"
                }
            }
            if {$net eq $leader || $net in $ports} {
                fail "$cell: $net cannot follow $leader, because only an internal net follows another"
            }
        }
    }
    if {[dict exists $body partial]} {
        set partial [dict get $body partial]
        set listed [lmap {net direction supply} [dict get $body nets] {set net}]
        if {[llength $partial] == 0} {
            fail "$cell: partial names no net"
        }
        foreach net $partial {
            if {$net ni $listed} {
                fail "$cell: $net of partial is not a described net"
            }
        }
    }
    dict set described $cell $body
}

# Every description of a file, which holds cells::describe commands.
proc cells::read {path} {
    variable described
    if {![file isfile $path]} {
        fail "cell descriptions are missing: $path"
    }
    set described [dict create]
    if {[catch {namespace eval ::cells [list source $path]} message]} {
        fail "$path: $message"
    }
    if {[dict size $described] == 0} {
        fail "$path describes no cell"
    }
    return $described
}

# A description that differs from an earlier one in the keys given.
proc cells::like {cell args} {
    if {[llength $args] % 2 != 0} {
        fail "a description like $cell takes keys and values"
    }
    dict merge [get $cell] $args
}

proc cells::get {cell} {
    variable described
    if {![dict exists $described $cell]} {
        fail "no description of $cell (described: [lsort [dict keys $described]])"
    }
    dict get $described $cell
}

# ------------------------------------------------------------------------------
# Pins and their rails
# ------------------------------------------------------------------------------

# The pin that a cell drives out of: the pad of an output cell, the core
# pin of an input cell.
proc cells::output {description} {
    if {[dict get $description direction] eq "input"} {
        return [dict get $description output]
    }
    dict get $description pad
}

# Supply of the input's swing, and that of the output's: a core pin swings
# to vdd and a pad to vddio.
proc cells::rails {description} {
    if {[dict get $description direction] eq "input"} {
        return {iovdd vdd}
    }
    return {vdd iovdd}
}
