# ==============================================================================
# comp_edges.test  Tests of the compensated pad's edge study
# ==============================================================================

package require Tcl 8.6
package require tcltest 2
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]

source [file join $root studies comp_edges run_edges.tcl]

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc case {name} {
    global cases
    file join $cases $name
}

proc fails {script pattern} {
    set code [catch {uplevel 1 $script} message]
    expr {$code == 1 && [string match $pattern $message]}
}

proc case_text {name} {
    sizing::read_file [case $name] "case"
}

# ------------------------------------------------------------------------------
# Widths
# ------------------------------------------------------------------------------

test resize-1 {M2 and M2P take the width in 4 um fingers, every other device stays} -body {
    set text [edges::resize [case_text sizing_netlist_comp.spice] {XMNINV XMPINV} 12]
    list [regexp -all -line {^XMNINV .* w=12u l=0.6u ng=3 m=1$} $text] \
        [regexp -all -line {^XMPINV .* w=12u l=0.5u ng=3 m=1$} $text] \
        [regexp -all -line {^XM1A .* w=39u l=0.6u ng=3 } $text]
} -result {1 1 1}

test resize-2 {a width just off a whole finger fails} -body {
    fails {edges::resize [case_text sizing_netlist_comp.spice] {XMNINV} 12.5} {*no whole number of 4 um fingers*}
} -result 1

test resize-3 {a width that is no number fails} -body {
    fails {edges::resize [case_text sizing_netlist_comp.spice] {XMNINV} 12u} {*no positive number*}
} -result 1

test resize-4 {a device that is not in the netlist fails} -body {
    fails {edges::resize [case_text sizing_netlist_comp.spice] {XM2} 16} {*0 lines of XM2*}
} -result 1

test resize-5 {a device without a finger count fails} -body {
    fails {edges::resize [case_text sizing_netlist_comp.spice] {XMSHORT} 16} {*XMSHORT has no width and finger count*}
} -result 1

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

test figures-1 {times come out in ns, levels and shares as printed} -body {
    set figures [edges::figures [case edges_good.out]]
    list [format %.4f [dict get $figures fall_edge]] [format %.4f [dict get $figures g1p_lag]] \
        [dict get $figures g1n_3] [dict get $figures g1p_drop_end] [dict get $figures crowbar_fall_pct]
} -result {2.3504 0.2295 8.999837e-01 1.020225e+00 7.343630e-01}

test figures-2 {a log without one figure fails} -body {
    fails {edges::figures [case edges_missing.out]} {*no figure g1n_3*}
} -result 1

test figures-3 {a lag of zero fails} -body {
    fails {edges::figures [case edges_zero_lag.out]} {*g1n_lag is 0.0*not a time*}
} -result 1

test figures-4 {a negative M2 charge fails} -body {
    fails {edges::figures [case edges_reverse.out]} {*crowbar_fall_pct*wrong way*}
} -result 1

test figures-5 {a missing log fails} -body {
    fails {edges::figures [case edges_nothing.out]} {*missing*}
} -result 1

test residual-1 {every share and both hold currents are read} -body {
    set figures [edges::residual_figures [case residual_good.out]]
    list [dict get $figures sink_off] [dict get $figures m1_share_1p0] [dict get $figures m1p_share_1p4]
} -result {4.064968e-03 3.771611e-01 1.348179e+00}

test residual-2 {a hold device that does not conduct fails} -body {
    fails {edges::residual_figures [case residual_off.out]} {*source_off is 0.0*does not conduct*}
} -result 1

test residual-3 {a log without one share fails} -body {
    fails {edges::residual_figures [case residual_missing.out]} {*no figure m1p_share_1p4*}
} -result 1

cleanupTests
