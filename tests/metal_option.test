# ==============================================================================
# metal_option.test  Tests of the metal-option deck and driver
# ==============================================================================

package require Tcl 8.6
package require tcltest 2
namespace import ::tcltest::*

set root   [file dirname [file dirname [file normalize [info script]]]]
set driver [file join $root flow metal_option.tcl]
set deck   [file join $root decks metal_option.drc]
set maker  [file join $root tests cases metal_option_case.py]
set work   [file join $root build tests metal_option]
set cases  [file join $work cases]
set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]

source $driver

file delete -force $work
file mkdir $work
exec $python $maker $cases

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

# Runs are started three at a time, the share of the machine's cores that
# one test file may take, and collected before the tests.
set queue {}
set batch 3

proc start_driver {name args} {
    global queue driver cases work
    lappend queue $name [list [info nameofexecutable] $driver -gds $cases -out [file join $work $name] {*}$args]
}

proc start_deck {name args} {
    global queue deck
    lappend queue $name [list klayout -b -r $deck {*}$args]
}

proc case_file {name} {
    global cases
    return [file join $cases $name.gds]
}

proc collect {} {
    global queue batch work results
    while {[llength $queue] > 0} {
        set running {}
        foreach {name command} [lrange $queue 0 [expr {2 * $batch - 1}]] {
            set stderr [file join $work $name.stderr]
            lappend running $name [open |[list {*}$command 2> $stderr] r] $stderr
        }
        set queue [lrange $queue [expr {2 * $batch}] end]
        foreach {name channel stderr} $running {
            set stdout [read $channel]
            set code [catch {close $channel}]
            set handle [open $stderr]
            set message [string trim [read $handle]]
            close $handle
            set results($name) [list $code $stdout $message]
        }
    }
}

# Layers whose verdict is not a pass, with the start of their verdicts
proc failures {name} {
    global results
    set failed {}
    foreach line [split [lindex $results($name) 1] \n] {
        if {[regexp {^METAL_OPTION (\S+) (option )?fail, (.+)$} $line -> layer option detail]} {
            lappend failed $layer $detail
        }
    }
    return $failed
}

proc summary {name} {
    global results
    return [lindex [split [string trim [lindex $results($name) 1]] \n] end]
}

proc exit_code {name} {
    global results
    return [lindex $results($name) 0]
}

proc message {name} {
    global results
    return [lindex $results($name) 2]
}

start_driver pair          pad_full pad_half
start_driver pair_reversed pad_half pad_full
start_driver strap_only    pad_full strap_only
start_driver twin          pad_full pad_full_twin
start_driver activ         pad_full activ_shift
start_driver activ_first   activ_shift pad_full
start_driver poly          pad_full poly_shift
start_driver via1          pad_full via1_shift
start_driver label         pad_full label_shift
start_driver metal3        pad_full metal3_shift
start_driver via2          pad_full via2_extra
start_driver no_metal3     pad_full metal3_missing
start_driver no_metal3_first metal3_missing pad_full
start_driver missing       pad_full absent_cell
start_driver missing_first absent_cell pad_half
start_driver garbled       pad_full garbled
start_driver truncated     pad_full truncated
start_driver lost          pad_full lost_cell
start_driver units         pad_full fine_units
start_driver library
start_driver one_cell      pad_full
start_driver bad_option    -option metal9_drw pad_full pad_half
start_driver no_metal2     -layers [file join $cases layers_no_metal2.drc] pad_full pad_half
start_deck deck_no_gds -rd gds_a=[case_file pad_full] -rd cell_a=pad_full \
    -rd gds_b=[case_file absent_cell] -rd cell_b=absent_cell -rd option=metal2_drw \
    -rd report=[file join $work deck_no_gds.lyrdb]
collect

# ------------------------------------------------------------------------------
# Option pairs
# ------------------------------------------------------------------------------

test metal-option-1 {a full and a half cell that differ on Metal2 alone pass} -body {
    set report [file join $work pair pad_full_pad_half.lyrdb]
    set handle [open $report]
    set text [read $handle]
    close $handle
    list [exit_code pair] [failures pair] [summary pair] [regexp -all {<item>} $text]
} -result {0 {} {metal_option: pad_full against pad_half, 8 layers, option layer 10/0, 0 failed} 2}

test metal-option-2 {the same pair in the other order passes} -body {
    list [exit_code pair_reversed] [failures pair_reversed]
} -result {0 {}}

test metal-option-3 {a move of every Metal2 shape alone passes} -body {
    list [exit_code strap_only] [failures strap_only] \
        [regexp {^METAL_OPTION 10/0 option pass, 5 shapes differ$} \
             [lsearch -inline [split [lindex $results(strap_only) 1] \n] {METAL_OPTION 10/0 *}]]
} -result {0 {} 1}

test metal-option-4 {two cells equal on every layer are no option pair} -body {
    list [exit_code twin] [failures twin]
} -result {1 {10/0 {the two cells are equal on it}}}

# ------------------------------------------------------------------------------
# Changes off the option layer
# ------------------------------------------------------------------------------

test metal-option-5 {a 5 nm shift of the Activ shape fails} -body {
    list [exit_code activ] [failures activ]
} -result {1 {1/0 {2 shapes differ}}}

test metal-option-6 {the shifted Activ given first fails the same} -body {
    list [exit_code activ_first] [failures activ_first]
} -result {1 {1/0 {2 shapes differ}}}

test metal-option-7 {a 5 nm shift of the GatPoly shapes fails} -body {
    list [exit_code poly] [failures poly]
} -result {1 {5/0 {4 shapes differ}}}

test metal-option-8 {a 5 nm shift of Via1, under the option layer, fails} -body {
    list [exit_code via1] [failures via1]
} -result {1 {19/0 {6 shapes differ}}}

test metal-option-9 {a 5 nm shift of the Metal1 label fails} -body {
    list [exit_code label] [failures label]
} -result {1 {8/25 {2 shapes differ}}}

test metal-option-10 {a 5 nm shift of Metal3, above the option layer, fails} -body {
    list [exit_code metal3] [failures metal3]
} -result {1 {30/0 {2 shapes differ}}}

test metal-option-11 {an extra Via2 cut above the option layer fails} -body {
    list [exit_code via2] [failures via2]
} -result {1 {29/0 {1 shape differs}}}

test metal-option-12 {a layer in one cell only fails in either order} -body {
    list [exit_code no_metal3] [failures no_metal3] [exit_code no_metal3_first] [failures no_metal3_first]
} -result {1 {30/0 {1 shape differs}} 1 {30/0 {1 shape differs}}}

# ------------------------------------------------------------------------------
# Inputs that cannot be compared
# ------------------------------------------------------------------------------

test metal-option-13 {a missing GDS fails, given second or first} -body {
    list [exit_code missing] [lindex $results(missing) 1] \
        [string match "*absent_cell did not run: GDS missing: *absent_cell.gds" [message missing]] \
        [exit_code missing_first] [string match "*did not run: GDS missing*" [message missing_first]]
} -result {1 {} 1 1 1}

test metal-option-14 {a text file as GDS fails} -body {
    list [exit_code garbled] [lindex $results(garbled) 1] \
        [string match "*cannot read cell garbled*unknown format*" [message garbled]]
} -result {1 {} 1}

test metal-option-15 {a truncated GDS fails} -body {
    list [exit_code truncated] [string match "*cannot read cell truncated*end-of-file*" [message truncated]]
} -result {1 1}

test metal-option-16 {a GDS without the cell fails} -body {
    list [exit_code lost] [string match "*cannot read cell lost_cell*not found*" [message lost]]
} -result {1 1}

test metal-option-17 {two GDS in different database units fail} -body {
    list [exit_code units] [string match "*database units differ: 0.001 um*0.0005 um*" [message units]]
} -result {1 1}

test metal-option-18 {an option layer that the layers file lacks fails} -body {
    list [exit_code bad_option] [string match "*does not define metal9_drw" [message bad_option]] \
        [exit_code no_metal2] [string match "*does not define metal2_drw" [message no_metal2]]
} -result {1 1 1 1}

test metal-option-19 {without cells the library's pair is compared, and one cell alone is refused} -body {
    list [exit_code library] \
        [string match "*skidpad_out_16ma against skidpad_out_8ma did not run: GDS missing:*skidpad_out_16ma.gds" \
             [message library]] \
        [exit_code one_cell] [string match "usage: *" [string range [message one_cell] 14 end]]
} -result {1 1 1 1}

test metal-option-20 {the deck run alone on a missing GDS fails} -body {
    list [exit_code deck_no_gds] [lindex $results(deck_no_gds) 1] \
        [string match "metal_option: GDS missing: *absent_cell.gds" [message deck_no_gds]]
} -result {1 {} 1}

# ------------------------------------------------------------------------------
# Deck output parser
# ------------------------------------------------------------------------------

proc deck_output {} {
    return {
        "METAL_OPTION option 10/0"
        "METAL_OPTION layer 1/0 equal"
        "METAL_OPTION layer 8/0 equal"
        "METAL_OPTION layer 10/0 differ 2"
        "METAL_OPTION layer 30/0 equal"
        "METAL_OPTION end"
    }
}

proc parse_error {lines} {
    catch {metal_option::parse [join $lines \n]} message
    return $message
}

test metal-option-21 {a full output parses} -body {
    set measured [metal_option::parse [join [deck_output] \n]\n]
    list [dict get $measured option] [dict get $measured counts]
} -result {10/0 {1/0 0 8/0 0 10/0 2 30/0 0}}

test metal-option-22 {an unparsed line fails} -body {
    parse_error [linsert [deck_output] 2 "Warning: something"]
} -result {unparsed line: 'Warning: something'}

test metal-option-23 {a missing end line or an empty output fails} -body {
    list [parse_error [lrange [deck_output] 0 end-1]] [parse_error {}]
} -result {{no end line} {the deck printed nothing}}

test metal-option-24 {a layer given twice fails} -body {
    parse_error [linsert [deck_output] 2 "METAL_OPTION layer 1/0 equal"]
} -result {second line for 1/0: 'METAL_OPTION layer 1/0 equal'}

test metal-option-25 {a missing or misplaced option line fails} -body {
    list [parse_error [lrange [deck_output] 1 end]] \
        [parse_error [linsert [deck_output] 2 "METAL_OPTION option 10/0"]] \
        [parse_error [list "METAL_OPTION end"]]
} -result {{layer line before the option line: 'METAL_OPTION layer 1/0 equal'} {option line out of place: 'METAL_OPTION option 10/0'} {no option line}}

test metal-option-26 {an output without the option layer fails} -body {
    parse_error [lreplace [deck_output] 3 3]
} -result {no line for the option layer 10/0}

test metal-option-27 {a differ without a count or with zero fails} -body {
    list [parse_error [lreplace [deck_output] 1 1 "METAL_OPTION layer 1/0 differ"]] \
        [parse_error [lreplace [deck_output] 1 1 "METAL_OPTION layer 1/0 differ 0"]]
} -result {{unparsed line: 'METAL_OPTION layer 1/0 differ'} {unparsed line: 'METAL_OPTION layer 1/0 differ 0'}}

test metal-option-28 {a line after the end line fails} -body {
    parse_error [linsert [deck_output] end "METAL_OPTION layer 31/0 equal"]
} -result {line after the end line: 'METAL_OPTION layer 31/0 equal'}

# ------------------------------------------------------------------------------
# Verdict
# ------------------------------------------------------------------------------

test metal-option-29 {the option layer must differ and every other layer be equal} -body {
    set pass [metal_option::judge {option 10/0 counts {1/0 0 10/0 1}}]
    set equal [metal_option::judge {option 10/0 counts {1/0 0 10/0 0}}]
    set other [metal_option::judge {option 10/0 counts {1/0 1 10/0 3}}]
    list [lindex $pass 1] [lindex $equal 1] [lindex $other 1] [lindex $other 0]
} -result {0 1 1 {{METAL_OPTION 1/0 fail, 1 shape differs} {METAL_OPTION 10/0 option pass, 3 shapes differ}}}

cleanupTests
