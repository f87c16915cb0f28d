# ==============================================================================
# char.test  Tests of the characterisation readers, measures and writers
# ==============================================================================

package require Tcl 8.6
package require tcltest 2
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set work  [file join $root build tests char]

source [file join $root char measure.tcl]
source [file join $root char corners.tcl]
source [file join $root char read_liberty.tcl]
source [file join $root char check_hand.tcl]

file delete -force $work
file mkdir $work

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

# Writes a waveform file from {time value ...} pairs of one vector per name.
proc waves_file {name vectors} {
    global work
    set path [file join $work $name.txt]
    set names [dict keys $vectors]
    set times [dict keys [dict get $vectors [lindex $names 0]]]
    set lines [list "time [join $names { }]"]
    foreach time $times {
        set row [list $time]
        foreach vector $names {
            lappend row [dict get $vectors $vector $time]
        }
        lappend lines [join $row " "]
    }
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    return $path
}

proc near {a b {tolerance 1e-15}} {
    expr {abs($a - $b) <= $tolerance}
}

proc fails {script pattern} {
    set code [catch {uplevel 1 $script} message]
    expr {$code == 1 && [string match $pattern $message]}
}

# A ramp of the input at 1 ns and a pad that follows 1 ns later. The pad
# moves 0 to 3.3 V between 2 and 3 ns, then back between 7 and 8 ns.
set edges [dict create \
    v(c2p) {0 0 0.9e-9 0 1.1e-9 1.2 5.9e-9 1.2 6.1e-9 0 10e-9 0} \
    v(pad) {0 0 0.9e-9 0 1.1e-9 0 5.9e-9 3.3 6.1e-9 3.3 10e-9 0}]
set edge_waves [dict create \
    time  {0 1e-9 2e-9 3e-9 6e-9 7e-9 8e-9 10e-9} \
    v(c2p) {0 0.6 1.2 1.2 0.6 0 0 0} \
    v(pad) {0 0 0 3.3 3.3 3.3 0 0}]

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

test corners-1 {every corner of the limits file with its vddio, in order} -body {
    lmap corner [corners::read [file join $cases char_limits.toml]] {
        list [dict get $corner name] [dict get $corner process] [dict get $corner vdd] \
            [dict get $corner temp] [dict get $corner vddio] [dict get $corner lib]
    }
} -result {{tt tt 1.2 25 3.3 lib/skidpad_tt.lib} {ff ff 1.32 -40 3.6 lib/skidpad_ff.lib}}

test corners-2 {the project's locked corners are read} -body {
    lmap corner [corners::read [file join $root signoff skidpad.limits.toml]] {dict get $corner name}
} -result {tt ss ff}

test corners-3 {a corner without vddio fails} -body {
    fails {corners::read [file join $cases char_limits_novddio.toml]} {*no vddio*}
} -result 1

test corners-4 {an unparsed line in a corner fails} -body {
    fails {corners::read [file join $cases char_limits_unparsed.toml]} {*cannot read*}
} -result 1

test corners-5 {a missing limits file fails} -body {
    fails {corners::read [file join $cases char_nothing.toml]} {*missing*}
} -result 1

# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

test crossing-1 {a rise to 49.9 % never crosses 50 %} -body {
    fails {measure::first_crossing {0 1 2} {0 0.499 0.499} 0.5 rise} {*never rises*}
} -result 1

test crossing-2 {a rise to 50.1 % crosses 50 %, by interpolation} -body {
    near [measure::first_crossing {0 1 2} {0 0.501 0.501} 0.5 rise] [expr {0.5 / 0.501}]
} -result 1

test crossing-3 {a fall to 50.1 % never crosses 50 %} -body {
    fails {measure::first_crossing {0 1 2} {1 0.501 0.501} 0.5 fall} {*never falls*}
} -result 1

test crossing-4 {a fall to 49.9 % crosses 50 %} -body {
    near [measure::first_crossing {0 1 2} {1 0.499 0.499} 0.5 fall] [expr {0.5 / 0.501}]
} -result 1

test crossing-5 {a rise is not taken for a fall, nor a fall for a rise} -body {
    list [measure::crossings {0 1 2 3} {0 1 1 0} 0.5 rise] [measure::crossings {0 1 2 3} {0 1 1 0} 0.5 fall]
} -result {0.5 2.5}

test crossing-6 {a fall then a rise, the other order} -body {
    list [measure::crossings {0 1 2 3} {1 0 0 1} 0.5 fall] [measure::crossings {0 1 2 3} {1 0 0 1} 0.5 rise]
} -result {0.5 2.5}

test crossing-7 {the first crossing after a time} -body {
    measure::first_crossing {0 1 2 3 4 5} {0 1 0 1 0 1} 0.5 rise 1.0
} -result 2.5

test crossing-8 {a crossing exactly at the time is not after it} -body {
    measure::first_crossing {0 1 2 3 4 5} {0 1 0 1 0 1} 0.5 rise 0.5
} -result 2.5

test crossing-9 {an unknown direction fails} -body {
    fails {measure::crossings {0 1} {0 1} 0.5 up} {*rise or fall*}
} -result 1

# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------

test edge-1 {rising and falling delays, 50 % to 50 %} -body {
    list \
        [near [measure::delay $edge_waves v(c2p) v(pad) rise 0.6 1.65 0 5e-9] 1.5e-9] \
        [near [measure::delay $edge_waves v(c2p) v(pad) fall 0.6 1.65 5e-9 10e-9] 1.5e-9]
} -result {1 1}

test edge-2 {rising and falling transitions, 20 % to 80 %} -body {
    list \
        [near [measure::transition $edge_waves v(pad) rise 0.66 2.64 0 5e-9] 0.6e-9] \
        [near [measure::transition $edge_waves v(pad) fall 0.66 2.64 5e-9 10e-9] 0.6e-9]
} -result {1 1}

test edge-3 {a fall window holds no rise, so the rising delay there fails} -body {
    fails {measure::delay $edge_waves v(c2p) v(pad) rise 0.6 1.65 5e-9 10e-9} {*never rises*}
} -result 1

# An output that passes 50 % twice: the later pass is the delay.
test edge-4 {a ringing output counts at its last pass, early pass first} -body {
    set waves [dict create time {0 1 2 3 4 5 6} v(a) {0 1 1 1 1 1 1} v(y) {0 0 1 0.2 1 1 1}]
    measure::delay $waves v(a) v(y) rise 0.5 0.5 0 6
} -result 2.875

test edge-5 {a ringing output counts at its last pass, late pass first} -body {
    set waves [dict create time {0 1 2 3 4 5 6} v(a) {0 1 1 1 1 1 1} v(y) {0 0 0.2 0.2 1 0.2 1}]
    measure::delay $waves v(a) v(y) rise 0.5 0.5 0 6
} -result 4.875

test edge-6 {the transition runs from the first lower pass to the last upper pass} -body {
    set waves [dict create time {0 1 2 3 4 5} v(y) {0 0.5 1 0.7 1 1}]
    near [measure::transition $waves v(y) rise 0.2 0.8 0 5] [expr {3.0 + 1.0 / 3.0 - 0.4}] 1e-12
} -result 1

test edge-7 {levels in the wrong order fail} -body {
    fails {measure::transition $edge_waves v(pad) rise 2.64 0.66 0 5e-9} {*not below*}
} -result 1

test greatest-1 {the greater of two, in either order} -body {
    list [measure::greatest {1.5e-14 2.5e-14}] [measure::greatest {2.5e-14 1.5e-14}]
} -result {2.5e-14 2.5e-14}

test greatest-2 {no value fails} -body {
    fails {measure::greatest {}} {*no value*}
} -result 1

# ------------------------------------------------------------------------------
# Charge
# ------------------------------------------------------------------------------

test charge-1 {a pulse of current, less the standing current} -body {
    set waves [dict create time {0 1 2 3 4} i(v) {-1e-6 -3e-6 -3e-6 -1e-6 -1e-6}]
    near [measure::charge $waves i(v) 0 4] 4e-6 1e-18
} -result 1

test charge-2 {a source that takes current back gives a negative charge} -body {
    set waves [dict create time {0 1 2 3 4} i(v) {0 2e-6 2e-6 0 0}]
    near [measure::charge $waves i(v) 0 4] -4e-6 1e-18
} -result 1

test charge-3 {a window outside the run fails} -body {
    set waves [dict create time {0 1 2} i(v) {0 0 0}]
    fails {measure::charge $waves i(v) 0 3} {*outside the run*}
} -result 1

# ------------------------------------------------------------------------------
# ngspice output
# ------------------------------------------------------------------------------

test waves-1 {a wrdata file is read by vector name} -body {
    set path [waves_file good {v(c2p) {0 0 1e-9 1.2} v(pad) {0 0 1e-9 3.3}}]
    set waves [measure::read_waves $path]
    list [dict get $waves time] [dict get $waves v(pad)]
} -result {{0 1e-9} {0 3.3}}

test waves-2 {a missing wrdata file fails} -body {
    fails {measure::read_waves [file join $work nothing.txt]} {*missing*}
} -result 1

test waves-3 {a line with more fields than names fails} -body {
    fails {measure::read_waves [file join $cases char_garbled.txt]} {*3 are named*}
} -result 1

test waves-4 {a NaN fails} -body {
    set path [waves_file nan {v(pad) {0 0 1e-9 nan}}]
    fails {measure::read_waves $path} {*no finite number*}
} -result 1

test waves-5 {a word that is no number fails} -body {
    set path [waves_file word {v(pad) {0 0 1e-9 high}}]
    fails {measure::read_waves $path} {*no finite number*}
} -result 1

test waves-6 {time that goes back fails} -body {
    set path [file join $work back.txt]
    set handle [open $path w]
    puts $handle "time v(pad)\n0 0\n2e-9 1\n1e-9 2"
    close $handle
    fails {measure::read_waves $path} {*goes back*}
} -result 1

test waves-7 {an empty file fails} -body {
    set path [file join $work empty.txt]
    close [open $path w]
    fails {measure::read_waves $path} {*empty*}
} -result 1

test waves-8 {a vector that the file lacks fails} -body {
    set waves [measure::read_waves [waves_file lacks {v(pad) {0 0 1e-9 1}}]]
    fails {measure::vector $waves i(vvdd)} {*no vector*}
} -result 1

test log-1 {figures of print and meas lines} -body {
    set values [measure::read_log [file join $cases char_good.out]]
    list [measure::value $values leak0_vdd] [measure::value $values delay_rise]
} -result {6.238282e-11 7.344779e-10}

test log-2 {a failed measure fails the log} -body {
    fails {measure::read_log [file join $cases char_failed_meas.out]} {*delay_fall*}
} -result 1

test log-3 {a nan figure fails the log} -body {
    fails {measure::read_log [file join $cases char_nan.out]} {*leak0_iovdd is 'nan'*}
} -result 1

test log-4 {a figure that the log lacks fails} -body {
    set values [measure::read_log [file join $cases char_good.out]]
    fails {measure::value $values leak1_vdd} {*no figure leak1_vdd*}
} -result 1

test log-5 {a missing log fails} -body {
    fails {measure::read_log [file join $work nothing.log]} {*missing*}
} -result 1

# ------------------------------------------------------------------------------
# Liberty writer
# ------------------------------------------------------------------------------

proc write_case {name results} {
    global root work
    set path [file join $work $name.results]
    set handle [open $path w]
    puts $handle $results
    close $handle
    set code [catch {exec tclsh [file join $root char write_liberty.tcl] -results $path -out [file join $work $name] 2>@1} message]
    list $code $message
}

proc case_results {} {
    global cases
    set handle [open [file join $cases char_case.results]]
    set text [read $handle]
    close $handle
    return $text
}

test liberty-1 {the case library is written and read back, table by table} -body {
    lassign [write_case written [case_results]] code message
    set library [lib::read [file join $work written skidpad_case.lib]]
    set pad [lib::child [lib::child $library cell skidpad_out_16ma] pin pad]
    set timing [lib::child $pad timing]
    list $code \
        [lib::entry [lib::table $library [lib::child $timing cell_fall]] 0.2 50] \
        [lib::entry [lib::table $library [lib::child $timing cell_rise]] 0.8 100] \
        [lib::entry [lib::table $library [lib::child $timing fall_transition]] 0.05 5] \
        [lib::attribute [lib::child [lib::child $library cell skidpad_out_16ma] pin c2p] capacitance] \
        [lib::attribute [lib::child $library cell skidpad_out_16ma] cell_leakage_power]
} -result {0 2.65 4.2732 0.24 0.012 135}

test liberty-2 {the written file equals the committed case library} -body {
    write_case same [case_results]
    set handle [open [file join $work same skidpad_case.lib]]
    set written [split [read $handle] \n]
    close $handle
    set handle [open [file join $cases char_case.lib]]
    set committed [split [read $handle] \n]
    close $handle
    expr {[lrange $written 5 end] eq [lrange $committed 5 end]}
} -result 1

test liberty-3 {results without a table fail} -body {
    set results [case_results]
    dict unset results cell_fall
    lassign [write_case untabled $results] code message
    list $code [string match {*has no cell_fall*} $message]
} -result {1 1}

test liberty-4 {a row short of a load fails} -body {
    set results [case_results]
    dict set results cell_rise {{1e-9 2e-9 3e-9} {1e-9 2e-9 3e-9 4e-9} {1e-9 2e-9 3e-9 4e-9}}
    lassign [write_case short $results] code message
    list $code [string match {*3 entries for 4 loads*} $message]
} -result {1 1}

test liberty-5 {missing results fail} -body {
    set code [catch {exec tclsh [file join $root char write_liberty.tcl] -results [file join $work none.results] -out $work 2>@1} message]
    list $code [string match {*missing*} $message]
} -result {1 1}

# ------------------------------------------------------------------------------
# Hand estimates
# ------------------------------------------------------------------------------

proc hand_rows {library_path results} {
    global cases
    lassign [hand::read_netlist [file join $cases char_case.spice]] devices capacitors
    hand::corner [lib::read $library_path] $results $devices $capacitors
}

proc verdicts {rows} {
    lmap row $rows {lindex $row 4}
}

# Rewrites the case library through a string map, all pairs at once.
proc edited_library {name changes} {
    global cases work
    set handle [open [file join $cases char_case.lib]]
    set text [read $handle]
    close $handle
    set edited [string map $changes $text]
    if {$edited eq $text} {
        error "the case library holds none of $changes"
    }
    set path [file join $work $name.lib]
    set handle [open $path w]
    puts -nonewline $handle $edited
    close $handle
    return $path
}

test hand-1 {the case library meets every hand estimate} -body {
    verdicts [hand_rows [file join $cases char_case.lib] [case_results]]
} -result {1 1 1 1 1}

test hand-2 {the slope estimate, from the mean of two currents} -body {
    near [hand::slope 3.3 0.072 0.066] [expr {1.65 / 0.069}] 1e-12
} -result 1

test hand-3 {a ratio just inside and just outside the bounds} -body {
    list [lindex [hand::within 1.0999 1.0 0.9 1.1] 1] [lindex [hand::within 1.1001 1.0 0.9 1.1] 1] \
         [lindex [hand::within 0.9001 1.0 0.9 1.1] 1] [lindex [hand::within 0.8999 1.0 0.9 1.1] 1]
} -result {1 0 1 0}

test hand-4 {falling delays twice as long fail} -body {
    set path [edited_library doubled {"1.5, 1.75, 2.6, 3.7957" "3, 3.5, 5.2, 7.5914"}]
    lindex [verdicts [hand_rows $path [case_results]]] 0
} -result 0

test hand-5 {falling delays half as long fail} -body {
    set path [edited_library halved {"1.5, 1.75, 2.6, 3.7957" "0.75, 0.875, 1.3, 1.89785"}]
    lindex [verdicts [hand_rows $path [case_results]]] 0
} -result 0

test hand-6 {rise and fall swapped fail on both edges} -body {
    set path [edited_library swapped {"1, 1.3, 2.3, 3.7732" "1.5, 1.75, 2.6, 3.7957" "1.5, 1.75, 2.6, 3.7957" "1, 1.3, 2.3, 3.7732"}]
    lrange [verdicts [hand_rows $path [case_results]]] 0 1
} -result {0 0}

test hand-7 {energy twice as large fails, and half as large} -body {
    set twice [edited_library energy_twice {"2, 2, 2, 2" "4, 4, 4, 4" "1.95, 1.95, 1.95, 1.95" "3.9, 3.9, 3.9, 3.9"}]
    set half [edited_library energy_half {"2, 2, 2, 2" "1, 1, 1, 1" "1.95, 1.95, 1.95, 1.95" "0.975, 0.975, 0.975, 0.975"}]
    list [lindex [verdicts [hand_rows $twice [case_results]]] 3] [lindex [verdicts [hand_rows $half [case_results]]] 3]
} -result {0 0}

test hand-8 {c2p capacitance twice as large fails, and half as large} -body {
    set twice [edited_library capacitance_twice {"capacitance : 0.012 ;" "capacitance : 0.024 ;"}]
    set half [edited_library capacitance_half {"capacitance : 0.012 ;" "capacitance : 0.006 ;"}]
    list [lindex [verdicts [hand_rows $twice [case_results]]] 4] [lindex [verdicts [hand_rows $half [case_results]]] 4]
} -result {0 0}

test hand-9 {a library without cell_fall fails} -body {
    set path [edited_library nofall {"cell_fall (delay_3x4)" "cell_other (delay_3x4)"}]
    fails {hand_rows $path [case_results]} {*has no cell_fall*}
} -result 1

test hand-10 {results without stage 2 currents fail} -body {
    set path [file join $work nodrive.results]
    set results [case_results]
    dict unset results drive
    set handle [open $path w]
    puts $handle $results
    close $handle
    fails {hand::read_results $path} {*has no drive*}
} -result 1

test hand-11 {a missing netlist fails} -body {
    fails {hand::read_netlist [file join $work nothing.spice]} {*missing*}
} -result 1

cleanupTests
