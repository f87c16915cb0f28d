# ==============================================================================
# route_trial.test  Tests of the routing trial's choice of core pin
# ==============================================================================

package require Tcl 8.6
package require tcltest 2
namespace import ::tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set trial   [file join $root flow route_trial.tcl]
set kit_lef [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_io lef sg13g2_io.lef]
set work    [file join $root build tests route_trial]

file delete -force $work
file mkdir $work

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

# Abstract holding kit macros under new names, as pairs of kit macro and name
proc abstract {name renames} {
    global kit_lef work
    set handle [open $kit_lef]
    set text [read $handle]
    close $handle
    set lines [list "VERSION 5.7 ;" "BUSBITCHARS \"\[\]\" ;" "DIVIDERCHAR \"/\" ;"]
    foreach {macro new} $renames {
        if {![regexp "\nMACRO $macro\n.*?\nEND $macro\n" $text block]} {
            error "kit abstract has no $macro"
        }
        lappend lines [string trim [string map [list $macro $new] $block]]
    }
    lappend lines "END LIBRARY"
    set path [file join $work $name.lef]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    return $path
}

# Runs the trial and returns {code output def}
proc run_trial {name lef cell} {
    global trial work
    set folder [file join $work $name]
    set code [catch {exec tclsh $trial -lef $lef -cell $cell -work $folder} output]
    set def ""
    if {[file isfile [file join $folder trial.def]]} {
        set handle [open [file join $folder trial.def]]
        set def [read $handle]
        close $handle
    }
    return [list $code $output $def]
}

# ------------------------------------------------------------------------------
# Choice of core pin
# ------------------------------------------------------------------------------

test trial-1 {an input pad is routed to p2c beside the kit's input pad} -body {
    set lef [abstract input {sg13g2_IOPadIn trial_in}]
    lassign [run_trial input $lef trial_in] code output def
    list $code \
        [regexp {u_kit sg13g2_IOPadIn } $def] \
        [regexp {in_ours \+ NET to_ours \+ DIRECTION OUTPUT} $def] \
        [regexp {\( u_ours p2c \)} $def] \
        [regexp {(?n)^u_ours\s+to_ours\s+Metal} $output]
} -result {0 1 1 1 1}

test trial-2 {an output pad is routed to c2p beside the kit's output pad} -body {
    set lef [abstract output {sg13g2_IOPadOut16mA trial_out}]
    lassign [run_trial output $lef trial_out] code output def
    list $code \
        [regexp {u_kit sg13g2_IOPadOut16mA } $def] \
        [regexp {in_ours \+ NET to_ours \+ DIRECTION INPUT} $def] \
        [regexp {\( u_ours c2p \)} $def] \
        [regexp {(?n)^u_ours\s+to_ours\s+Metal} $output]
} -result {0 1 1 1 1}

test trial-3 {a pad with three core pins is refused} -body {
    set lef [abstract both {sg13g2_IOPadInOut16mA trial_both}]
    lassign [run_trial both $lef trial_both] code output def
    list $code [string match "*trial_both has the core pins {c2p c2p_en p2c}*" $output] $def
} -result {1 1 {}}

test trial-4 {a cell with no core pin is refused} -body {
    set lef [abstract filler {sg13g2_Filler200 trial_fill}]
    lassign [run_trial filler $lef trial_fill] code output def
    list $code [string match "*trial_fill has the core pins {}*" $output] $def
} -result {1 1 {}}

test trial-5 {a cell missing from the abstract is refused} -body {
    set lef [abstract missing {sg13g2_IOPadIn trial_in}]
    lassign [run_trial missing $lef trial_input] code output def
    list $code [string match "*no MACRO trial_input in*" $output] $def
} -result {1 1 {}}

test trial-6 {an abstract cut off inside the macro is refused} -body {
    set lef [abstract cut {sg13g2_IOPadIn trial_in}]
    set handle [open $lef]
    set text [read $handle]
    close $handle
    set handle [open $lef w]
    puts $handle [string range $text 0 [string first "END trial_in" $text]-1]
    close $handle
    lassign [run_trial cut $lef trial_in] code output def
    list $code [string match "*no MACRO trial_in in*" $output] $def
} -result {1 1 {}}

cleanupTests
