# ==============================================================================
# wide_space.test  Tests of the wide-metal space deck and driver
# ==============================================================================

package require Tcl 8.6
package require tcltest 2
namespace import ::tcltest::*

set root   [file dirname [file dirname [file normalize [info script]]]]
set driver [file join $root flow wide_space.tcl]
set deck   [file join $root decks wide_space.drc]
set maker  [file join $root tests cases wide_space_case.py]
set work   [file join $root build tests wide_space]
set cases  [file join $work cases]
set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
set kit_rules [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech drc rule_decks sg13g2_tech_default.json]

package require json

source $driver

file delete -force $work
file mkdir $work
exec $python $maker $cases

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

# Every run of the file is queued and the queue is worked off three runs at a
# time before the tests. Each KLayout start costs about two seconds of Ruby
# set-up, so the runs overlap, and three leaves the machine to other jobs.
set queue {}
set jobs  3

proc queue_run {name args} {
    lappend ::queue $name $args
}

proc queue_driver {name args} {
    global driver cases work
    queue_run $name [info nameofexecutable] $driver -gds $cases -out [file join $work $name] {*}$args
}

proc launch {name command} {
    global work running
    set stderr [file join $work $name.stderr]
    set channel [open |[list {*}$command 2> $stderr] r]
    fconfigure $channel -blocking 0
    dict set running $channel [list $name $stderr ""]
    fileevent $channel readable [list finish $channel]
}

proc finish {channel} {
    global running results
    lassign [dict get $running $channel] name stderr stdout
    append stdout [read $channel]
    if {![eof $channel]} {
        dict set running $channel [list $name $stderr $stdout]
        return
    }
    fconfigure $channel -blocking 1
    set code [catch {close $channel}]
    dict unset running $channel
    set handle [open $stderr]
    set message [string trim [read $handle]]
    close $handle
    set results($name) [list $code $stdout $message]
    set ::finished $name
}

proc collect {} {
    global queue jobs running
    set running [dict create]
    while {[llength $queue] > 0 || [dict size $running] > 0} {
        while {[llength $queue] > 0 && [dict size $running] < $jobs} {
            set queue [lassign $queue name command]
            launch $name $command
        }
        vwait ::finished
    }
}

# Verdicts of a driver run as a dict of "rule cell" to verdict
proc verdicts {name} {
    global results
    set found [dict create]
    foreach line [split [lindex $results($name) 1] \n] {
        if {[regexp {^WIDE_SPACE (\S+) (\S+) (.+)$} $line -> rule cell verdict]} {
            dict set found "$rule $cell" $verdict
        }
    }
    return $found
}

# Rules whose verdict is not a pass, with their verdicts
proc failures {name} {
    set failed {}
    dict for {key verdict} [verdicts $name] {
        if {$verdict ne "pass"} {
            lappend failed [lindex $key 0] $verdict
        }
    }
    return $failed
}

proc exit_code {name} {
    global results
    return [lindex $results($name) 0]
}

proc message {name} {
    global results
    return [lindex $results($name) 2]
}

queue_driver m2_under    m2_pair_under
queue_driver m2_past     m2_pair_past
queue_driver m1_under    m1_pair_under
queue_driver m1_past     m1_pair_past
queue_driver wide_narrow m2_wide_narrow
foreach family {space width run} {
    foreach position {under at past} {
        queue_driver ${family}_$position ${family}_$position
    }
}
foreach name {corners inductor_none inductor_narrow inductor_both inductor_one
              inductor_strip_under inductor_strip_past} {
    queue_driver $name $name
}
queue_driver missing     absent_cell
queue_driver garbled     garbled
queue_driver truncated   truncated
queue_driver lost        lost_cell
queue_driver no_mn_e     -rules [file join $cases rules_no_mn_e.json] m2_pair_past
queue_driver bad_rules   -rules [file join $cases rules_garbled.json] m2_pair_past
queue_driver no_metal3   -layers [file join $cases layers_no_metal3.drc] m2_pair_past
queue_driver mixed       m2_pair_past absent_cell
queue_run deck_no_gds klayout -b -r $deck -rd gds=[file join $cases absent_cell.gds] \
    -rd cell=absent_cell -rd report=[file join $work deck_no_gds.lyrdb] -rd rules=$kit_rules
collect

# ------------------------------------------------------------------------------
# Wide pairs
# ------------------------------------------------------------------------------

test wide-space-1 {two 12 um Metal2 squares 0.235 um apart fail M2.e and M2.f} -body {
    set report [file join $work m2_under m2_pair_under.lyrdb]
    set handle [open $report]
    set text [read $handle]
    close $handle
    list [exit_code m2_under] [failures m2_under] [dict size [verdicts m2_under]] \
        [regexp {<name>M2.e</name>} $text] [regexp -all {<item>} $text]
} -result {1 {M2.e {fail 2} M2.f {fail 2}} 11 1 4}

test wide-space-2 {the same squares 0.605 um apart pass} -body {
    list [exit_code m2_past] [failures m2_past] [dict size [verdicts m2_past]]
} -result {0 {} 11}

test wide-space-3 {two 12 um Metal1 squares 0.215 um apart fail M1.e and M1.f} -body {
    list [exit_code m1_under] [failures m1_under]
} -result {1 {M1.e {fail 2} M1.f {fail 2}}}

test wide-space-4 {the same Metal1 squares 0.605 um apart pass} -body {
    list [exit_code m1_past] [failures m1_past]
} -result {0 {}}

test wide-space-5 {a narrow line 0.235 um from a wide square fails on either side} -body {
    list [exit_code wide_narrow] [failures wide_narrow]
} -result {1 {M2.e {fail 2} M2.f {fail 2}}}

# ------------------------------------------------------------------------------
# Rule limits
# ------------------------------------------------------------------------------

# Key of each rule in the kit's rule file, which the driver hands to the deck
# and the case script reads its values from
set rule_keys {
    M1.e   M1_e
    M1.f   M1_f
    M2.e   Mn_e
    M2.f   Mn_f
    M3.e   Mn_e
    M3.f   Mn_f
    M4.e   Mn_e
    M4.f   Mn_f
    M5.e   Mn_e
    M5.f   Mn_f
    TM2.bR TM2_bR
}

set handle [open $kit_rules]
set kit_values [dict get [json::json2dict [read $handle]] drc_rules]
close $handle
set step [dict get $kit_values grid]

# Each family steps one value of every rule to one grid step under it, onto it
# and one step past it, with the other two values one step on the failing side.
# The width case pairs the stepped line with a line one step under the width,
# once on each side.
set limits {
    space {}  {under {fail 2} at pass past pass}
    width _w  {under pass at pass past {fail 2}}
    run   _cr {under pass at pass past {fail 2}}
}
set offsets {under -1 at 0 past 1}

set number 0
foreach {family suffix expected} $limits {
    foreach {position verdict} $expected {
        set name ${family}_$position
        set code [expr {$verdict eq "pass" ? 0 : 1}]
        test wide-space-6.[incr number] "$name: every rule gives a verdict and the exit code is $code" -body {
            list [exit_code $name] [dict size [verdicts $name]]
        } -result [list $code 11]

        foreach {rule key} $rule_keys {
            set value [dict get $kit_values $key$suffix]
            set probe [format %.3f [expr {$value + [dict get $offsets $position] * $step}]]
            test wide-space-6.[incr number] "$rule: $family $probe um against $key$suffix $value um gives $verdict" -body {
                dict get [verdicts $name] "$rule $name"
            } -result $verdict
        }
    }
}

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

# The kit deck's projection limit leaves out edge pairs without a parallel run,
# so wide squares that meet only corner to corner are no violation.
test wide-space-7.1 {corner-to-corner wide squares give a verdict per rule and exit 0} -body {
    list [exit_code corners] [dict size [verdicts corners]]
} -result {0 11}

set number 1
foreach {rule key} $rule_keys {
    set corner [format %.3f [expr {sqrt(2.0) / 2 * [dict get $kit_values $key]}]]
    test wide-space-7.[incr number] "$rule: wide squares with corners $corner um apart, under $key [dict get $kit_values $key] um, pass" -body {
        dict get [verdicts corners] "$rule corners"
    } -result pass
}

# ------------------------------------------------------------------------------
# Inductor marker
# ------------------------------------------------------------------------------

# TopMetal2 lines one step under TM2_bR apart over one step past TM2_bR_cr,
# wide lines one step past TM2_bR_w and narrow ones one step under it
set inductor_cases {
    inductor_none        {wide and narrow line without the marker fail TM2.bR}
        {1 {TM2.bR {fail 1}}}
    inductor_narrow      {wide line under the marker beside a narrow line passes}
        {0 {}}
    inductor_both        {two wide lines under the marker pass}
        {0 {}}
    inductor_one         {wide line under the marker beside an open wide line fails TM2.bR}
        {1 {TM2.bR {fail 1}}}
    inductor_strip_under {open strip one step under TM2_bR_w facing a narrow line passes}
        {0 {}}
    inductor_strip_past  {open strip one step past TM2_bR_w facing a narrow line fails TM2.bR}
        {1 {TM2.bR {fail 1}}}
}

set number 0
foreach {name description expected} $inductor_cases {
    test wide-space-8.[incr number] $description -body {
        list [exit_code $name] [failures $name]
    } -result $expected
}

# ------------------------------------------------------------------------------
# Inputs that cannot be checked
# ------------------------------------------------------------------------------

test wide-space-9 {a missing GDS fails} -body {
    list [exit_code missing] [dict size [verdicts missing]] \
        [string match "*absent_cell did not run: layout missing*" [message missing]]
} -result {1 0 1}

test wide-space-10 {a text file as GDS fails} -body {
    list [exit_code garbled] [dict size [verdicts garbled]] \
        [string match "*garbled did not run: cannot read cell garbled*unknown format*" [message garbled]]
} -result {1 0 1}

test wide-space-11 {a truncated GDS fails} -body {
    list [exit_code truncated] [dict size [verdicts truncated]] \
        [string match "*cannot read cell truncated*end-of-file*" [message truncated]]
} -result {1 0 1}

test wide-space-12 {a GDS without the cell fails} -body {
    list [exit_code lost] [string match "*cannot read cell lost_cell*not found*" [message lost]]
} -result {1 1}

test wide-space-13 {a rule file without Mn_e fails} -body {
    list [exit_code no_mn_e] [dict size [verdicts no_mn_e]] \
        [string match "*has no value for Mn_e" [message no_mn_e]]
} -result {1 0 1}

test wide-space-14 {a garbled rule file fails} -body {
    list [exit_code bad_rules] [string match "*cannot read rule file*" [message bad_rules]]
} -result {1 1}

test wide-space-15 {a layers file without Metal3 fails} -body {
    list [exit_code no_metal3] [string match "*does not define metal3_drw" [message no_metal3]]
} -result {1 1}

test wide-space-16 {a missing cell fails the run while the other cell passes} -body {
    list [exit_code mixed] [failures mixed] [dict size [verdicts mixed]] \
        [string match "*1 cells did not run*" [lindex $results(mixed) 1]]
} -result {1 {} 11 1}

test wide-space-17 {the deck run alone on a missing GDS fails} -body {
    list [exit_code deck_no_gds] [lindex $results(deck_no_gds) 1] \
        [string match "wide_space: GDS missing: *absent_cell.gds" [message deck_no_gds]]
} -result {1 {} 1}

# ------------------------------------------------------------------------------
# Verdict parser
# ------------------------------------------------------------------------------

proc deck_output {cell} {
    set lines {}
    foreach rule $::wide_space::names {
        lappend lines "WIDE_SPACE $rule $cell pass"
    }
    lappend lines "WIDE_SPACE end"
    return $lines
}

proc parse_error {lines} {
    catch {wide_space::parse [join $lines \n] pad} message
    return $message
}

test wide-space-18 {a full output parses} -body {
    set verdicts [wide_space::parse [join [lreplace [deck_output pad] 2 2 "WIDE_SPACE M2.e pad fail 3"] \n]\n pad]
    list [dict size $verdicts] [dict get $verdicts M2.e] [dict get $verdicts TM2.bR]
} -result {11 {fail 3} pass}

test wide-space-19 {an unparsed line fails} -body {
    parse_error [linsert [deck_output pad] 3 "Warning: something"]
} -result {unparsed line: 'Warning: something'}

test wide-space-20 {a missing end line fails} -body {
    parse_error [lrange [deck_output pad] 0 end-1]
} -result {no end line}

test wide-space-21 {a missing rule fails} -body {
    parse_error [lreplace [deck_output pad] 4 4]
} -result {no verdict for M3.e}

test wide-space-22 {a rule given twice fails} -body {
    parse_error [linsert [deck_output pad] 0 "WIDE_SPACE M1.e pad pass"]
} -result {second verdict for M1.e: 'WIDE_SPACE M1.e pad pass'}

test wide-space-23 {a verdict of another cell fails} -body {
    parse_error [lreplace [deck_output pad] 0 0 "WIDE_SPACE M1.e other pass"]
} -result {verdict of cell 'other' in the run of pad: 'WIDE_SPACE M1.e other pass'}

test wide-space-24 {a fail without a count or with zero fails} -body {
    list [parse_error [lreplace [deck_output pad] 0 0 "WIDE_SPACE M1.e pad fail"]] \
        [parse_error [lreplace [deck_output pad] 0 0 "WIDE_SPACE M1.e pad fail 0"]]
} -result {{unparsed line: 'WIDE_SPACE M1.e pad fail'} {unparsed line: 'WIDE_SPACE M1.e pad fail 0'}}

test wide-space-25 {a line after the end line and an empty output fail} -body {
    list [parse_error [linsert [deck_output pad] end "WIDE_SPACE M1.e pad pass"]] [parse_error {}]
} -result {{line after the end line: 'WIDE_SPACE M1.e pad pass'} {the deck printed nothing}}

cleanupTests
