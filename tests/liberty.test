# ==============================================================================
# liberty.test  Tests of the Liberty writer and reader
# ==============================================================================

package require Tcl 8.6
package require tcltest 2
namespace import ::tcltest::*

set root   [file dirname [file dirname [file normalize [info script]]]]
set cases  [file join $root tests cases]
set work   [file join $root build tests liberty]
set writer [file join $root char write_liberty.tcl]

source [file join $root char read_liberty.tcl]
source $writer

file delete -force $work
file mkdir $work

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc fails {script pattern} {
    set code [catch {uplevel 1 $script} message]
    expr {$code == 1 && [string match $pattern $message]}
}

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc write_text {name text} {
    global work
    set path [file join $work $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

proc case_results {cell} {
    global cases
    string trim [read_text [file join $cases $cell.results]]
}

# Runs the writer as a process on result sets {name results ...}; returns
# {code message}.
proc write_case {folder args} {
    global writer work
    set options {}
    foreach {name results} $args {
        lappend options -results [write_text $folder.$name.results $results]
    }
    set code [catch {exec tclsh $writer {*}$options -out [file join $work $folder] 2>@1} message]
    list $code $message
}

proc case_library {folder} {
    global work
    lib::read [file join $work $folder skidpad_case.lib]
}

proc pin_of {library cell pin} {
    lib::child [lib::child $library cell $cell] pin $pin
}

# ------------------------------------------------------------------------------
# Writer
# ------------------------------------------------------------------------------

test write-1 {one library holds both case cells, table by table} -body {
    lassign [write_case both full [case_results char_case] half [case_results char_half]] code message
    set library [case_library both]
    set pad [pin_of $library char_case pad]
    set timing [lib::child $pad timing]
    list $code \
        [lmap cell [lib::children $library cell] {lindex [dict get $cell names] 0}] \
        [lib::entry [lib::table $library [lib::child $timing cell_fall]] 0.2 50] \
        [lib::entry [lib::table $library [lib::child $timing cell_rise]] 0.8 100] \
        [lib::entry [lib::table $library [lib::child $timing fall_transition]] 0.05 5] \
        [lib::attribute [lib::child $library cell char_case] cell_leakage_power] \
        [lib::attribute [lib::child $library cell char_half] area]
} -result {0 {char_case char_half} 2.65 4.2732 0.24 135 14400}

test write-2 {the written file equals the committed case library below its header} -body {
    write_case same full [case_results char_case] half [case_results char_half]
    set written [split [read_text [file join $work same skidpad_case.lib]] \n]
    set committed [split [read_text [file join $cases char_case.lib]] \n]
    expr {[lrange $written 5 end] eq [lrange $committed 5 end]}
} -result 1

test write-3 {the pad is an output with the function of its description} -body {
    write_case direction full [case_results char_case]
    set pad [pin_of [case_library direction] char_case pad]
    list [lib::attribute $pad direction] [lib::attribute $pad function] [lib::attribute $pad is_pad] \
         [dict exists $pad attributes three_state]
} -result {output c2p true 0}

test write-4 {results without a table fail} -body {
    set results [case_results char_case]
    dict unset results cell_fall
    lassign [write_case untabled full $results] code message
    list $code [string match {*has no cell_fall*} $message]
} -result {1 1}

test write-5 {a row short of a load fails} -body {
    set results [case_results char_case]
    dict set results cell_rise {{1e-9 2e-9 3e-9} {1e-9 2e-9 3e-9 4e-9} {1e-9 2e-9 3e-9 4e-9}}
    lassign [write_case short full $results] code message
    list $code [string match {*3 entries for 4 loads*} $message]
} -result {1 1}

test write-6 {missing results fail} -body {
    set code [catch {exec tclsh $writer -results [file join $work none.results] -out $work 2>@1} message]
    list $code [string match {*missing*} $message]
} -result {1 1}

test write-7 {results that are no dict fail} -body {
    lassign [write_case garbled full "cell char_case corner"] code message
    list $code [string match {*is no dict*} $message]
} -result {1 1}

test write-8 {two cells of one corner with other vddio fail} -body {
    set half [case_results char_half]
    dict set half vddio 3.0
    lassign [write_case mixed full [case_results char_case] half $half] code message
    list $code [string match {*has vddio '3.0'*} $message]
} -result {1 1}

test write-9 {one cell given twice fails} -body {
    lassign [write_case twice full [case_results char_case] again [case_results char_case]] code message
    list $code [string match {*given twice*} $message]
} -result {1 1}

# ------------------------------------------------------------------------------
# Limits of the pins
# ------------------------------------------------------------------------------

test capacitance-1 {the pin takes the larger of rise and fall capacitance, in either order} -body {
    set results [case_results char_case]
    dict set results rise_capacitance 2.1e-14
    dict set results fall_capacitance 2.4e-14
    set first [liberty::capacitance $results]
    dict set results rise_capacitance 2.4e-14
    dict set results fall_capacitance 2.1e-14
    list $first [liberty::capacitance $results]
} -result {2.4e-14 2.4e-14}

test capacitance-2 {both case cells: fall larger in one, rise in the other} -body {
    write_case pins full [case_results char_case] half [case_results char_half]
    set library [case_library pins]
    list [lib::attribute [pin_of $library char_case c2p] capacitance] \
         [lib::attribute [pin_of $library char_half c2p] capacitance]
} -result {0.023 0.023}

test transition-1 {max_transition is the slowest entry, from the rise table or the fall table} -body {
    write_case slowest full [case_results char_case] half [case_results char_half]
    set library [case_library slowest]
    list [lib::attribute [pin_of $library char_case pad] max_transition] \
         [lib::attribute [pin_of $library char_half pad] max_transition]
} -result {4.1 7.51}

test transition-2 {the slowest entry is rounded up in the fourth digit, and kept when it has fewer} -body {
    list [liberty::number [expr {[liberty::round_up 4.08854e-9 4] * 1e9}]] \
         [liberty::number [expr {[liberty::round_up 4.089e-9 4] * 1e9}]] \
         [liberty::number [expr {[liberty::round_up 9.9991e-9 4] * 1e9}]]
} -result {4.089 4.089 10}

test transition-3 {a slowest entry of zero cannot be rounded} -body {
    fails {liberty::round_up 0 4} {*cannot round up 0*}
} -result 1

test capacitance-3 {max_capacitance is the largest load of the tables} -body {
    write_case loads full [case_results char_case]
    lib::attribute [pin_of [case_library loads] char_case pad] max_capacitance
} -result 100

# ------------------------------------------------------------------------------
# Reader
# ------------------------------------------------------------------------------

test read-1 {the committed case library is read, with its templates} -body {
    set library [lib::read [file join $cases char_case.lib]]
    set timing [lib::child [pin_of $library char_half pad] timing]
    lib::table $library [lib::child $timing cell_fall]
} -result {{0.05 0.2 0.8} {5 15 50 100} {{1.6 2.1 3.5 5.891} {1.65 2.15 3.55 5.941} {1.8 2.3 3.7 6.091}}}

test read-2 {a library cut off inside a group fails} -body {
    set text [read_text [file join $cases char_case.lib]]
    set path [write_text truncated.lib [string range $text 0 [expr {[string first "pin (pad)" $text] + 20}]]]
    fails {lib::read $path} {*is cut off*}
} -result 1

test read-3 {an attribute without its semicolon fails} -body {
    set text [read_text [file join $cases char_case.lib]]
    set path [write_text nosemicolon.lib [string map {"is_pad : true ;" "is_pad : true"} $text]]
    fails {lib::read $path} {*has no ;*}
} -result 1

test read-4 {a stray word in a group fails} -body {
    set text [read_text [file join $cases char_case.lib]]
    set path [write_text stray.lib [string map {"pad_cell : true ;" "pad_cell true ;"} $text]]
    fails {lib::read $path} {*cannot read 'pad_cell true'*}
} -result 1

test read-5 {text after the library group fails} -body {
    set path [write_text after.lib "[read_text [file join $cases char_case.lib]]\ncell (x) \{ \}\n"]
    fails {lib::read $path} {*text after the library group*}
} -result 1

test read-6 {a table value that is no number fails} -body {
    set text [read_text [file join $cases char_case.lib]]
    set path [write_text word.lib [string map {"1.6, 2.1, 3.5, 5.891" "1.6, 2.1, slow, 5.891"} $text]]
    set library [lib::read $path]
    set timing [lib::child [pin_of $library char_half pad] timing]
    fails {lib::table $library [lib::child $timing cell_fall]} {*'slow' is no number*}
} -result 1

test read-7 {a missing library fails} -body {
    fails {lib::read [file join $work nothing.lib]} {*missing*}
} -result 1

test read-8 {a table off its grid fails} -body {
    set library [lib::read [file join $cases char_case.lib]]
    set timing [lib::child [pin_of $library char_case pad] timing]
    fails {lib::entry [lib::table $library [lib::child $timing cell_fall]] 0.1 50} {*no grid point*}
} -result 1

# ------------------------------------------------------------------------------
# Input cells
# ------------------------------------------------------------------------------

test input-1 {the receiver's pad is an input with its capacitance and slew limit, its core pin the output} -body {
    lassign [write_case input in [case_results char_in]] code message
    set library [case_library input]
    set pad [pin_of $library char_in pad]
    set core [pin_of $library char_in p2c]
    set timing [lib::child $core timing]
    list $code \
        [lmap name {direction is_pad input_voltage related_power_pin related_ground_pin capacitance fall_capacitance max_transition} {
            lib::attribute $pad $name}] \
        [lmap name {direction output_voltage function related_power_pin related_ground_pin max_capacitance max_transition} {
            lib::attribute $core $name}] \
        [dict exists $core attributes is_pad] \
        [lib::attribute $timing related_pin] [lib::attribute $timing timing_sense] \
        [lib::entry [lib::table $library [lib::child $timing cell_fall]] 1.5 0.015] \
        [lib::attribute [lib::child $library cell char_in] cell_leakage_power]
} -result {0 {input true pad iovdd iovss 0.05136 0.05103 4} {output core pad vdd vss 0.05 0.05364} 0 pad positive_unate 0.9436 405.619}

test input-2 {the input cell's energies are on its core pin, from the pad, for each supply} -body {
    write_case energies in [case_results char_in]
    set core [pin_of [case_library energies] char_in p2c]
    set library [case_library energies]
    lmap group [lib::children $core internal_power] {
        list [lib::attribute $group related_pin] [lib::attribute $group related_pg_pin] \
            [lib::entry [lib::table $library [lib::child $group rise_power]] 0.1 0.002]
    }
} -result {{pad iovdd 0.05373} {pad vdd 0.07034}}

test input-3 {an output and an input cell share a library with a template pair each} -body {
    write_case mixed_directions full [case_results char_case] in [case_results char_in]
    set library [case_library mixed_directions]
    set templates [lmap group [lib::children $library lu_table_template] {lindex [dict get $group names] 0}]
    list $templates \
        [lindex [dict get [lib::child [lib::child [pin_of $library char_in p2c] timing] cell_rise] names] 0] \
        [lindex [dict get [lib::child [lib::child [pin_of $library char_case pad] timing] cell_rise] names] 0] \
        [lib::attribute $library default_max_transition] \
        [lmap group [lib::children $library input_voltage] {lindex [dict get $group names] 0}] \
        [lib::attribute [pin_of $library char_case c2p] input_voltage] \
        [lib::attribute [pin_of $library char_case pad] output_voltage]
} -result {{delay_3x4 delay_4x4} delay_4x4 delay_3x4 1.6 {core pad} core pad}

# char_in and a copy named char_aa whose loads differ: the name that sorts
# first takes the plain template name, in whichever order they are given
test input-4 {axes of one shape but other values are numbered by cell name, in either order} -body {
    set other [case_results char_in]
    dict set other cell char_aa
    dict set other loads {0.002 0.005 0.02 0.05}
    set results {}
    foreach {folder first second} [list order_one [case_results char_in] $other order_two $other [case_results char_in]] {
        write_case $folder one $first two $second
        set library [case_library $folder]
        foreach cell {char_aa char_in} {
            lappend results [lindex [dict get [lib::child [lib::child [pin_of $library $cell p2c] timing] cell_fall] names] 0]
        }
        lappend results [lib::numbers [lindex [lib::attribute [lib::child $library lu_table_template delay_4x4_2] index_2] 0]]
    }
    set results
} -result {delay_4x4 delay_4x4_2 {0.002 0.005 0.015 0.05} delay_4x4 delay_4x4_2 {0.002 0.005 0.015 0.05}}

test input-5 {default_max_transition is twice the output cells' top slew, or the input cells' without them} -body {
    set alone [liberty::default_max_transition [list [case_results char_in]]]
    set both [liberty::default_max_transition [list [case_results char_in] [case_results char_case]]]
    set reversed [liberty::default_max_transition [list [case_results char_case] [case_results char_in]]]
    list $alone $both $reversed
} -result {8.0 1.6 1.6}

# The slowest p2c entry is 53.64 ps in rise_transition; 60 ps placed in
# one table, then in the other
test input-6 {the core output's max_transition is its slowest entry, from the rise or the fall table} -body {
    set results {}
    foreach key {rise_transition fall_transition} {
        set changed [case_results char_in]
        set table [dict get $changed $key]
        lset table 2 1 60e-12
        dict set changed $key $table
        write_case slow_$key in $changed
        lappend results [lib::attribute [pin_of [case_library slow_$key] char_in p2c] max_transition]
    }
    set results
} -result {0.06 0.06}

test input-7 {input results without output, with the input off the pad, or with a garbled direction or axis fail} -body {
    set results {}
    foreach {name change pattern} {
        nooutput  {remove output}          {*has no output*}
        offpad    {input p2c}              {*input p2c of an input cell is not its pad pad*}
        direction {direction inout}        {*has the direction 'inout'*}
        slews     {slews {0.1 fast 1.5 4}} {*slews holds 'fast'*}
        loads     {loads {}}               {*has no loads*}
    } {
        set changed [case_results char_in]
        if {[lindex $change 0] eq "remove"} {
            set changed [dict remove $changed [lindex $change 1]]
        } else {
            dict set changed {*}$change
        }
        lassign [write_case broken_$name in $changed] code message
        lappend results $name $code [string match $pattern $message]
    }
    set results
} -result {nooutput 1 1 offpad 1 1 direction 1 1 slews 1 1 loads 1 1}

cleanupTests
