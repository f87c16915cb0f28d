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

cleanupTests
