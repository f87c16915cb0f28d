# ==============================================================================
# verilog.test  Tests of the Verilog model writer
# ==============================================================================

package require Tcl 8.6
package require tcltest 2
namespace import ::tcltest::*

set root   [file dirname [file dirname [file normalize [info script]]]]
set cases  [file join $root tests cases]
set work   [file join $root build tests verilog]
set writer [file join $root char write_verilog.tcl]

file delete -force $work
file mkdir $work

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

# Runs the writer and returns {code message text}
proc write {name liberty} {
    global writer work
    set out [file join $work $name.v]
    set code [catch {exec tclsh $writer -lib $liberty -out $out 2>@1} message]
    set text ""
    if {[file isfile $out]} {
        set handle [open $out]
        set text [read $handle]
        close $handle
    }
    list $code $message $text
}

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

test verilog-1 {the specify delays are the entries at the middle slew and 15 pF, cell by cell} -body {
    lassign [write case [file join $cases char_case.lib]] code message text
    list $code {*}[lmap {all rise fall} [regexp -all -inline {\(c2p => pad\) = \(([^,]+), ([^)]+)\);} $text] {list $rise $fall}]
} -result {0 {1.4 1.8} {1.7 2.15}}

test verilog-2 {one module per cell, with the pins of the Liberty and the supplies} -body {
    lassign [write ports [file join $cases char_case.lib]] code message text
    list [regexp -all {\mmodule\M} $text] \
        [regexp {module char_case \(c2p, pad, iovdd, iovss, vdd, vss\);} $text] \
        [regexp {module char_half \(c2p, pad, iovdd, iovss, vdd, vss\);} $text] \
        [regexp -all {input c2p;} $text] [regexp -all {output pad;} $text] [regexp -all {inout pad;} $text] \
        [regexp -all {assign pad = c2p;} $text]
} -result {2 1 1 2 2 0 2}

test verilog-3 {the model compiles in Icarus Verilog} -body {
    lassign [write compiled [file join $cases char_case.lib]] code message text
    set code [catch {exec iverilog -g2012 -o [file join $work compiled.vvp] [file join $work compiled.v] 2>@1} output]
    list $code $output
} -result {0 {}}

test verilog-4 {a Liberty without cell_fall fails} -body {
    lassign [write nofall [file join $cases char_case_nofall.lib]] code message text
    list $code [string match {*has no cell_fall*} $message]
} -result {1 1}

test verilog-5 {a missing Liberty fails} -body {
    lassign [write missing [file join $work nothing.lib]] code message text
    list $code [string match {*missing*} $message]
} -result {1 1}

# ------------------------------------------------------------------------------
# Input cells
# ------------------------------------------------------------------------------

# Library of the input case, from its results with some keys changed
proc input_library {name {changes {}}} {
    global root cases work
    set handle [open [file join $cases char_in.results]]
    set results [string trim [read $handle]]
    close $handle
    foreach {key value} $changes {
        dict set results $key $value
    }
    set path [file join $work $name.results]
    set handle [open $path w]
    puts -nonewline $handle $results
    close $handle
    exec tclsh [file join $root char write_liberty.tcl] -results $path -out [file join $work $name]
    file join $work $name skidpad_case.lib
}

# cell_rise and cell_fall of the case at 1.5 ns and 15 fF
test verilog-6 {the receiver's model copies the pad to p2c, with the delays at the middle slew and 15 fF} -body {
    lassign [write input [input_library input]] code message text
    list $code [regexp {module char_in \(pad, p2c, iovdd, iovss, vdd, vss\);} $text] \
        [regexp {input pad;} $text] [regexp {output p2c;} $text] [regexp {assign p2c = pad;} $text] \
        [regexp -inline {\(pad => p2c\) = \([^)]+\);} $text] \
        [regexp {//   cell_rise  pad to p2c, slew 1.5 ns, load 0.015 pF: 0.7493 ns} $text]
} -result {0 1 1 1 1 {{(pad => p2c) = (0.7493, 0.9436);}} 1}

test verilog-7 {the receiver's model compiles in Icarus Verilog beside the output cells} -body {
    lassign [write input_compiled [input_library input_compiled]] code message text
    set cases_v [lindex [write outputs_compiled [file join $cases char_case.lib]] 2]
    set handle [open [file join $work both.v] w]
    puts -nonewline $handle "$text\n$cases_v"
    close $handle
    set code [catch {exec iverilog -g2012 -o [file join $work both.vvp] [file join $work both.v] 2>@1} output]
    list $code $output
} -result {0 {}}

test verilog-8 {a core output without a 15 fF point in its tables fails} -body {
    lassign [write off_grid [input_library off_grid {loads {0.002 0.005 0.02 0.05}}]] code message text
    list $code [string match {*no grid point at 1.5, 0.015*} $message]
} -result {1 1}

cleanupTests
