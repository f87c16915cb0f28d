# ==============================================================================
# sta.test  OpenSTA run of the committed tt Liberty around kit flip-flops
# ==============================================================================

package require Tcl 8.6
package require tcltest 2
namespace import ::tcltest::*

set root   [file dirname [file dirname [file normalize [info script]]]]
set work   [file join $root build tests sta]
set ours   [file join $root lib skidpad_tt.lib]
set kit    [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib sg13g2_stdcell_typ_1p20V_25C.lib]

source [file join $root char read_liberty.tcl]

file delete -force $work
file mkdir $work

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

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

# One kit flip-flop drives every output pad of the library, and another
# takes the receiver's p2c from the input pad
set design [write_text top.v [join {
    "module top (clock, reset, data, pad_in, pad_full, pad_half, pad_comp);"
    "  input clock, reset, data, pad_in;"
    "  output pad_full, pad_half, pad_comp;"
    "  wire q, p2c;"
    "  sg13g2_dfrbp_1 flop (.CLK(clock), .RESET_B(reset), .D(data), .Q(q));"
    "  skidpad_out_16ma full (.c2p(q), .pad(pad_full));"
    "  skidpad_out_8ma half (.c2p(q), .pad(pad_half));"
    "  skidpad_out_comp comp (.c2p(q), .pad(pad_comp));"
    "  skidpad_in receiver (.pad(pad_in), .p2c(p2c));"
    "  sg13g2_dfrbp_1 capture (.CLK(clock), .RESET_B(reset), .D(p2c), .Q());"
    "endmodule"
    ""} \n]]

# Runs OpenSTA on the design with a load on the output ports and an edge
# (ns) into pad_in, then the given commands; returns its output, or an
# error when the run did not finish.
proc run_sta {name liberty load edge commands} {
    global kit design
    if {[auto_execok sta] eq ""} {
        error "sta is not on PATH"
    }
    set script [write_text $name.tcl [join [list \
        "read_liberty $kit" \
        "read_liberty $liberty" \
        "read_verilog $design" \
        "link_design top" \
        "create_clock -name clock -period 50 \[get_ports clock\]" \
        "set_input_delay 0 -clock clock \[get_ports pad_in\]" \
        "set_input_transition $edge \[get_ports pad_in\]" \
        "set_load $load \[all_outputs\]" \
        {*}$commands \
        "puts \"run finished\"" \
        ""] \n]]
    catch {exec sta -no_init -no_splash -exit $script 2>@1} output
    if {![string match "*run finished*" $output] || [regexp -nocase -line {^(error|warning)} $output]} {
        error "sta did not finish cleanly:\n$output"
    }
    return $output
}

# The list of violated checks, {kind pin}, with a load on the pad ports and
# on the receiver's p2c net (pF), besides the flip-flop's D
proc violations {liberty load {edge 1.5} {core 0}} {
    set output [run_sta run_[file rootname [file tail $liberty]]_${load}_${edge}_$core $liberty $load $edge \
        [list "set_load $core \[get_nets p2c\]" "report_check_types -max_slew -max_capacitance -violators -digits 6"]]
    set found {}
    set kind ""
    foreach line [split $output \n] {
        set line [string trim $line]
        if {[regexp {^max (slew|capacitance)$} $line -> which]} {
            set kind $which
        }
        if {[regexp {^(\S+)\s.*\(VIOLATED\)$} $line -> pin]} {
            lappend found [list $kind $pin]
        }
    }
    return $found
}

# The committed library as it was before the pad carried its own slew limit
proc old_limits {} {
    set text [read_text $::ours]
    set old [regsub -all -line {^\s*max_transition : [0-9.]+ ;\n} $text ""]
    if {$old eq $text} {
        error "the committed library has no max_transition to take out"
    }
    write_text skidpad_tt_old.lib $old
}

# Delay (ns) of the receiver on the slowest path from pad_in to the
# capturing flip-flop, or an error when no such path is found.
proc receiver_delay {liberty edge} {
    set output [run_sta path_[file rootname [file tail $liberty]]_$edge $liberty 50 $edge [list \
        "report_checks -from \[get_ports pad_in\] -to capture/D -path_delay max -digits 6"]]
    if {![regexp -line {^\s*([0-9.]+)\s+[0-9.]+\s+[v^]\s+receiver/p2c \(skidpad_in\)} $output -> delay]} {
        error "no path through receiver/p2c:\n$output"
    }
    return $delay
}

# Entries of the receiver's delay tables at one slew (ns), of both edges
proc receiver_entries {liberty slew} {
    set library [lib::read $liberty]
    set timing [lib::child [lib::child [lib::child $library cell skidpad_in] pin p2c] timing]
    set entries {}
    foreach kind {cell_rise cell_fall} {
        lassign [lib::table $library [lib::child $timing $kind]] slews loads rows
        lappend entries {*}[lindex $rows [lsearch -real $slews $slew]]
    }
    return $entries
}

# The committed library without the receiver's timing group
proc without_arc {} {
    set text [read_text $::ours]
    set cell [string first "cell (skidpad_in)" $text]
    set start [string first "      timing () \{" $text $cell]
    set end [string first "\n      \}\n" $text $start]
    if {$cell < 0 || $start < 0 || $end < 0} {
        error "the committed library has no timing group of skidpad_in to take out"
    }
    write_text skidpad_tt_noarc.lib [string replace $text $start [expr {$end + 8}] ""]
}

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

test sta-1 {a kit flip-flop drives every pad: no slew or capacitance violation at 50 pF} -body {
    violations $ours 50
} -result {}

test sta-2 {no violation at 100 pF, the top of the tables} -body {
    violations $ours 100
} -result {}

test sta-3 {the library's old limits give the slew violation of every pad at 50 pF} -body {
    lsort [violations [old_limits] 50]
} -result {{slew comp/pad} {slew full/pad} {slew half/pad}}

test sta-4 {a load just past 100 pF violates both limits of every pad} -body {
    lsort [violations $ours 100.5]
} -result {{capacitance comp/pad} {capacitance full/pad} {capacitance half/pad} {slew comp/pad} {slew full/pad} {slew half/pad}}

test sta-5 {a missing Liberty ends the run with an error} -body {
    set code [catch {violations [file join $work nothing.lib] 50} message]
    list $code [string match "*did not finish cleanly*" $message]
} -result {1 1}

test sta-6 {the path from pad_in to the capturing flip-flop passes the receiver with a delay of its tables at 1.5 ns} -body {
    set delay [receiver_delay $ours 1.5]
    set entries [receiver_entries $ours 1.5]
    expr {$delay >= 0.9 * [tcl::mathfunc::min {*}$entries] && $delay <= 1.1 * [tcl::mathfunc::max {*}$entries]}
} -result 1

test sta-7 {without the receiver's arc no path from pad_in reaches the flip-flop} -body {
    set code [catch {receiver_delay [without_arc] 1.5} message]
    list $code [string match "*no path through receiver/p2c*" $message]
} -result {1 1}

test sta-8 {a pad edge at the top of the receiver's tables passes, one just past it violates the pad's limit} -body {
    list [violations $ours 50 4.0] [violations $ours 50 4.05]
} -result {{} {{slew receiver/pad}}}

# The D pin of the capturing flip-flop adds 1.4 fF to 2.7 fF to the net
test sta-9 {p2c with 195 fF of wire passes, with 199 fF it violates both its limits} -body {
    list [violations $ours 50 1.5 0.195] [lsort [violations $ours 50 1.5 0.199]]
} -result {{} {{capacitance receiver/p2c} {slew receiver/p2c}}}

cleanupTests
