# ==============================================================================
# sta.test  OpenSTA run of the committed tt Liberty behind a kit flip-flop
# ==============================================================================

package require Tcl 8.6
package require tcltest 2
namespace import ::tcltest::*

set root   [file dirname [file dirname [file normalize [info script]]]]
set work   [file join $root build tests sta]
set ours   [file join $root lib skidpad_tt.lib]
set kit    [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib sg13g2_stdcell_typ_1p20V_25C.lib]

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

# One kit flip-flop drives every output pad of the library
set design [write_text top.v [join {
    "module top (clock, reset, data, pad_full, pad_half, pad_comp);"
    "  input clock, reset, data;"
    "  output pad_full, pad_half, pad_comp;"
    "  wire q;"
    "  sg13g2_dfrbp_1 flop (.CLK(clock), .RESET_B(reset), .D(data), .Q(q));"
    "  skidpad_out_16ma full (.c2p(q), .pad(pad_full));"
    "  skidpad_out_8ma half (.c2p(q), .pad(pad_half));"
    "  skidpad_out_comp comp (.c2p(q), .pad(pad_comp));"
    "endmodule"
    ""} \n]]

# Runs OpenSTA with a load on the pad port and gives back the list of
# violated checks, {kind pin}, or an error when the run did not finish.
proc violations {liberty load} {
    global kit design
    if {[auto_execok sta] eq ""} {
        error "sta is not on PATH"
    }
    set script [write_text run_[file rootname [file tail $liberty]]_$load.tcl [join [list \
        "read_liberty $kit" \
        "read_liberty $liberty" \
        "read_verilog $design" \
        "link_design top" \
        "create_clock -name clock -period 50 \[get_ports clock\]" \
        "set_load $load \[get_ports pad_*\]" \
        "report_check_types -max_slew -max_capacitance -violators -digits 6" \
        "puts \"run finished\"" \
        ""] \n]]
    catch {exec sta -no_init -no_splash -exit $script 2>@1} output
    if {![string match "*run finished*" $output] || [regexp -nocase -line {^(error|warning)} $output]} {
        error "sta did not finish cleanly:\n$output"
    }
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

cleanupTests
