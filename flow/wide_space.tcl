# ==============================================================================
# wide_space.tcl  Driver of the wide-metal space deck
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] klayout.tcl]

namespace eval wide_space {
    variable root   [file normalize [file join [file dirname [info script]] ..]]
    variable deck   [file join $root decks wide_space.drc]
    variable gds    [file join $root build gds]
    variable out    [file join $root build qa wide_space]
    variable rules  ""
    variable layers ""
    variable names  {M1.e M1.f M2.e M2.f M3.e M3.f M4.e M4.f M5.e M5.f TM2.bR}
}

proc wide_space::fail {message} {
    puts stderr "wide_space: $message"
    exit 1
}

# ------------------------------------------------------------------------------
# Kit files
# ------------------------------------------------------------------------------

# The kit deck merges sg13g2_tech_mod.json into its own sg13g2_tech_default.json
# with the default file's values winning, so the values in force are those of
# the default file and that file is the one passed on.
proc wide_space::kit_file {name} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        fail "PDK_ROOT is not set"
    }
    return [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech drc rule_decks $name]
}

# ------------------------------------------------------------------------------
# Verdicts
# ------------------------------------------------------------------------------

# Returns a dict of rule to {pass} or {fail COUNT}, or raises an error at the
# first line that is not a verdict of this cell.
proc wide_space::parse {text cell} {
    variable names
    set verdicts [dict create]

    foreach line [klayout::body $text "WIDE_SPACE end"] {
        if {[regexp {^WIDE_SPACE (\S+) (\S+) (pass|fail [1-9][0-9]*)$} $line -> rule name verdict]} {
            if {$name ne $cell} {
                error "verdict of cell '$name' in the run of $cell: '$line'"
            }
            if {$rule ni $names} {
                error "unknown rule $rule: '$line'"
            }
            if {[dict exists $verdicts $rule]} {
                error "second verdict for $rule: '$line'"
            }
            dict set verdicts $rule $verdict
        } else {
            error "unparsed line: '$line'"
        }
    }

    foreach rule $names {
        if {![dict exists $verdicts $rule]} {
            error "no verdict for $rule"
        }
    }
    return $verdicts
}

# ------------------------------------------------------------------------------
# One cell
# ------------------------------------------------------------------------------

proc wide_space::run_cell {cell} {
    variable deck
    variable gds
    variable out
    variable rules
    variable layers

    set layout [file join $gds $cell.gds]
    if {![file isfile $layout]} {
        error "layout missing: $layout"
    }
    set report [file join $out $cell.lyrdb]
    file delete -force $report
    set text [klayout::run $deck wide_space $out $cell [dict create \
        gds $layout cell $cell report $report rules $rules layers $layers]]

    set verdicts [parse $text $cell]
    if {![file isfile $report]} {
        error "no report database written: $report"
    }
    return $verdicts
}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

proc wide_space::main {arguments} {
    variable deck
    variable gds
    variable out
    variable rules
    variable layers
    variable names

    set usage "usage: tclsh flow/wide_space.tcl ?-gds FOLDER? ?-out FOLDER? ?-rules FILE? ?-layers FILE? CELL ..."
    set cells {}
    for {set index 0} {$index < [llength $arguments]} {incr index} {
        set word [lindex $arguments $index]
        switch -- $word {
            -gds - -out - -rules - -layers {
                if {$index + 1 >= [llength $arguments]} {
                    fail "$word needs a value\n$usage"
                }
                set [string range $word 1 end] [file normalize [lindex $arguments [incr index]]]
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
        fail $usage
    }
    if {$rules eq ""} {
        set rules [kit_file sg13g2_tech_default.json]
    }
    if {$layers eq ""} {
        set layers [kit_file layers_def.drc]
    }
    if {[auto_execok klayout] eq ""} {
        fail "klayout is not on PATH"
    }
    if {![file isfile $deck]} {
        fail "deck missing: $deck"
    }
    file mkdir $out

    set failed 0
    set broken 0
    foreach cell $cells {
        if {[catch {run_cell $cell} verdicts]} {
            puts stderr "wide_space: $cell did not run: $verdicts"
            incr broken
            continue
        }
        foreach rule $names {
            set verdict [dict get $verdicts $rule]
            puts "WIDE_SPACE $rule $cell $verdict"
            if {[lindex $verdict 0] eq "fail"} {
                incr failed
            }
        }
    }

    set checked [expr {([llength $cells] - $broken) * [llength $names]}]
    puts "wide_space: [llength $cells] cells, $checked rule checks, $failed failed, $broken cells did not run"
    exit [expr {$failed > 0 || $broken > 0}]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    wide_space::main $::argv
}
