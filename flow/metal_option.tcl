# ==============================================================================
# metal_option.tcl  Driver of the metal-option comparison deck
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] klayout.tcl]

namespace eval metal_option {
    variable root   [file normalize [file join [file dirname [info script]] ..]]
    variable deck   [file join $root decks metal_option.drc]
    variable gds    [file join $root build gds]
    variable out    [file join $root build qa metal_option]
    variable layers ""

    # The library's option pair, full drive first
    variable pair {skidpad_out_16ma skidpad_out_8ma}

    # The one layer on which the two cells of the pair may differ, as the
    # kit's layers file names it
    variable option metal2_drw
}

proc metal_option::fail {message} {
    puts stderr "metal_option: $message"
    exit 1
}

# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

# Returns a dict with the option layer and a dict of layer to the count of
# differing shapes, or raises an error at the first line it cannot take.
proc metal_option::parse {text} {
    set option ""
    set counts [dict create]

    foreach line [klayout::body $text "METAL_OPTION end"] {
        if {[regexp {^METAL_OPTION option (\d+/\d+)$} $line -> layer]} {
            if {$option ne "" || [dict size $counts] > 0} {
                error "option line out of place: '$line'"
            }
            set option $layer
        } elseif {[regexp {^METAL_OPTION layer (\d+/\d+) (equal|differ [1-9][0-9]*)$} $line -> layer result]} {
            if {$option eq ""} {
                error "layer line before the option line: '$line'"
            }
            if {[dict exists $counts $layer]} {
                error "second line for $layer: '$line'"
            }
            dict set counts $layer [expr {$result eq "equal" ? 0 : [lindex $result 1]}]
        } else {
            error "unparsed line: '$line'"
        }
    }

    if {$option eq ""} {
        error "no option line"
    }
    if {![dict exists $counts $option]} {
        error "no line for the option layer $option"
    }
    return [dict create option $option counts $counts]
}

# ------------------------------------------------------------------------------
# Verdict
# ------------------------------------------------------------------------------

proc metal_option::shapes {count} {
    return [expr {$count == 1 ? "1 shape differs" : "$count shapes differ"}]
}

# Verdict lines of one pair: the option layer must differ, every other
# layer must be equal. Returns {lines failed}.
proc metal_option::judge {measured} {
    set option [dict get $measured option]
    set lines {}
    set failed 0
    dict for {layer count} [dict get $measured counts] {
        if {$layer eq $option} {
            if {$count > 0} {
                lappend lines "METAL_OPTION $layer option pass, [shapes $count]"
            } else {
                lappend lines "METAL_OPTION $layer option fail, the two cells are equal on it"
                incr failed
            }
        } elseif {$count > 0} {
            lappend lines "METAL_OPTION $layer fail, [shapes $count]"
            incr failed
        } else {
            lappend lines "METAL_OPTION $layer pass"
        }
    }
    return [list $lines $failed]
}

# ------------------------------------------------------------------------------
# One pair
# ------------------------------------------------------------------------------

proc metal_option::run_pair {cell_a cell_b} {
    variable deck
    variable gds
    variable out
    variable layers
    variable option

    set gds_a [file join $gds $cell_a.gds]
    set gds_b [file join $gds $cell_b.gds]
    set name ${cell_a}_${cell_b}
    set report [file join $out $name.lyrdb]
    file delete -force $report

    set values [dict create gds_a $gds_a cell_a $cell_a gds_b $gds_b cell_b $cell_b \
                    option $option report $report]
    if {$layers ne ""} {
        dict set values layers $layers
    }
    set text [klayout::run $deck metal_option $out $name $values]

    set measured [parse $text]
    if {![file isfile $report]} {
        error "no report database written: $report"
    }
    return $measured
}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

proc metal_option::main {arguments} {
    variable deck
    variable gds
    variable out
    variable layers
    variable option
    variable pair

    set usage "usage: tclsh flow/metal_option.tcl ?-gds FOLDER? ?-out FOLDER? ?-layers FILE? ?-option LAYER? ?FULL HALF?"
    set cells {}
    for {set index 0} {$index < [llength $arguments]} {incr index} {
        set word [lindex $arguments $index]
        switch -- $word {
            -gds - -out - -layers - -option {
                if {$index + 1 >= [llength $arguments]} {
                    fail "$word needs a value\n$usage"
                }
                set value [lindex $arguments [incr index]]
                if {$word ne "-option"} {
                    set value [file normalize $value]
                }
                set [string range $word 1 end] $value
            }
            default {
                if {[string match -* $word]} {
                    fail "unknown option $word\n$usage"
                }
                lappend cells $word
            }
        }
    }
    if {[llength $cells] == 0} {
        set cells $pair
    }
    if {[llength $cells] != 2} {
        fail $usage
    }
    if {[auto_execok klayout] eq ""} {
        fail "klayout is not on PATH"
    }
    if {![file isfile $deck]} {
        fail "deck missing: $deck"
    }
    file mkdir $out

    lassign $cells cell_a cell_b
    set pair "$cell_a against $cell_b"
    if {[catch {run_pair $cell_a $cell_b} measured]} {
        fail "$pair did not run: $measured"
    }
    lassign [judge $measured] lines failed
    puts [join $lines \n]
    set count [dict size [dict get $measured counts]]
    puts "metal_option: $pair, $count layers, option layer [dict get $measured option], $failed failed"
    exit [expr {$failed > 0}]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    metal_option::main $::argv
}
