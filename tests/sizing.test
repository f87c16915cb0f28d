# ==============================================================================
# sizing.test  Tests of the sizing driver's decks, figures and margins
# ==============================================================================

package require Tcl 8.6
package require tcltest 2
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]

source [file join $root studies sizing run_sizing.tcl]

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc case {name} {
    global cases
    file join $cases $name
}

proc near {a b {tolerance 1e-9}} {
    expr {abs($a - $b) <= $tolerance}
}

proc fails {script pattern} {
    set code [catch {uplevel 1 $script} message]
    expr {$code == 1 && [string match $pattern $message]}
}

proc case_text {name} {
    sizing::read_file [case $name] "case"
}

set corner {name ss process ss vdd 1.08 temp -40 vddio 3.6 lib {}}

# ------------------------------------------------------------------------------
# Stage 2 figures
# ------------------------------------------------------------------------------

test stage2-1 {every current and held pad voltage is read} -body {
    set figures [sizing::stage2_figures [case sizing_stage2.out]]
    list [dict get $figures sink_limit] [dict get $figures source_limit] \
        [dict get $figures sink_full] [dict get $figures source_full] \
        [dict get $figures sink_limit_pad] [dict get $figures source_limit_pad]
} -result {1.850000e-02 1.700000e-02 4.250000e-02 3.600000e-02 4.000000e-01 2.400000e+00}

test stage2-2 {a log without one figure fails} -body {
    fails {sizing::stage2_figures [case sizing_stage2_missing.out]} {*no figure source_full*}
} -result 1

test stage2-3 {a current of nan fails} -body {
    fails {sizing::stage2_figures [case sizing_stage2_nan.out]} {*sink_limit is 'nan'*}
} -result 1

test stage2-4 {a device that does not conduct fails} -body {
    fails {sizing::stage2_figures [case sizing_stage2_off.out]} {*source_limit is -2.5*does not conduct*}
} -result 1

test stage2-5 {a log cut short fails} -body {
    fails {sizing::stage2_figures [case sizing_stage2_truncated.out]} {*no figure*}
} -result 1

test stage2-6 {a missing log fails} -body {
    fails {sizing::stage2_figures [case sizing_nothing.out]} {*missing*}
} -result 1

test stage2-7 {the probed device currents are read beside the pad currents} -body {
    set figures [sizing::stage2_figures [case sizing_stage2_comp.out] 1]
    list [dict get $figures sink_limit_device] [dict get $figures source_limit_device] \
        [dict get $figures sink_limit]
} -result {4.618000e-03 4.564000e-03 4.625000e-03}

test stage2-8 {a probed log without the device currents fails} -body {
    fails {sizing::stage2_figures [case sizing_stage2.out] 1} {*no figure sink_limit_device*}
} -result 1

test stage2-9 {a probed device that does not conduct fails} -body {
    fails {sizing::stage2_figures [case sizing_stage2_comp_off.out] 1} {*source_limit_device is -3.0*does not conduct*}
} -result 1

# ------------------------------------------------------------------------------
# Margins
# ------------------------------------------------------------------------------

test margin-1 {18.47 mA over 16 mA} -body {
    near [sizing::margin 18.47e-3 16e-3] 15.4375
} -result 1

test margin-2 {9.2 mA over the 8 mA rating} -body {
    near [sizing::margin 9.2e-3 8e-3] 15.0
} -result 1

test margin-3 {a current below the rating gives a negative margin} -body {
    near [sizing::margin 15.2e-3 16e-3] -5.0
} -result 1

test margin-4 {just below and just above the 10 % edge of the window} -body {
    list [sizing::judge [sizing::margin 17.59e-3 16e-3]] [sizing::judge [sizing::margin 17.61e-3 16e-3]]
} -result {below inside}

test margin-5 {just below and just above the 20 % edge of the window} -body {
    list [sizing::judge [sizing::margin 19.19e-3 16e-3]] [sizing::judge [sizing::margin 19.21e-3 16e-3]]
} -result {inside above}

test margin-9 {just below and just above both edges of the window at 4 mA} -body {
    lmap current {4.39e-3 4.41e-3 4.79e-3 4.81e-3} {sizing::judge [sizing::margin $current 4e-3]}
} -result {below inside inside above}

test margin-6 {a current of 0 A fails} -body {
    fails {sizing::margin 0.0 16e-3} {*not positive*}
} -result 1

test margin-7 {a current that is no number fails} -body {
    fails {sizing::margin 18mA 16e-3} {*no finite number*}
} -result 1

test margin-8 {a rating of 0 A fails} -body {
    fails {sizing::margin 18e-3 0.0} {*rating*not positive*}
} -result 1

# ------------------------------------------------------------------------------
# Level-up figures and the width at the limit
# ------------------------------------------------------------------------------

test levelup-1 {both edges and delay_ns are read} -body {
    set figures [sizing::levelup_figures [case sizing_levelup.out]]
    list [dict get $figures delay_rise] [dict get $figures delay_fall] [dict get $figures delay_ns]
} -result {8.000000e-10 1.100000e-09 1.10000e+00}

test levelup-2 {a failed measure fails} -body {
    fails {sizing::levelup_figures [case sizing_levelup_failed.out]} {*measure delay_fall failed*}
} -result 1

test limit-1 {the width at the limit, sweep in rising order} -body {
    near [sizing::limit_width {4 3.04 5 1.46 6 1.11 8 1.02 10 1.00} 3.0] [expr {4.0 + 0.04 / 1.58}]
} -result 1

test limit-2 {the same sweep in falling order} -body {
    near [sizing::limit_width {10 1.00 8 1.02 6 1.11 5 1.46 4 3.04} 3.0] [expr {4.0 + 0.04 / 1.58}]
} -result 1

test limit-3 {a delay just past the limit misses it} -body {
    near [sizing::limit_width {4 3.0001 5 2.0} 3.0] [expr {4.0 + 0.0001 / 1.0001}]
} -result 1

test limit-4 {a delay at the limit meets it} -body {
    fails {sizing::limit_width {4 3.0 5 2.0} 3.0} {*every width*meets*}
} -result 1

test limit-5 {the crossing nearest the wide end is taken} -body {
    list \
        [near [sizing::limit_width {4 3.5 5 2.5 6 3.2 8 1.0} 3.0] [expr {6.0 + 2.0 * 0.2 / 2.2}]] \
        [near [sizing::limit_width {8 1.0 6 3.2 5 2.5 4 3.5} 3.0] [expr {6.0 + 2.0 * 0.2 / 2.2}]]
} -result {1 1}

test limit-6 {a widest width that misses the limit fails} -body {
    fails {sizing::limit_width {4 5.0 10 3.1} 3.0} {*widest*misses*}
} -result 1

test limit-7 {a garbled sweep point fails} -body {
    fails {sizing::limit_width {4 abc 10 1.0} 3.0} {*no pair of finite numbers*}
} -result 1

test limit-8 {a single point fails} -body {
    fails {sizing::limit_width {4 5.0} 3.0} {*cannot bracket*}
} -result 1

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

test resize-1 {both pull-downs take the new width, every other device stays} -body {
    set text [sizing::resize [case_text sizing_netlist.spice] {XMPULL_A XMPULL_B} 6]
    list [regexp -all -line {^XMPULL_[AB] .* w=6u l=0.45u ng=2 } $text] \
        [regexp -all {w=10u} $text] [regexp -all -line {^XMBUF_N .* w=4u } $text]
} -result {2 0 1}

test resize-2 {a device named twice fails} -body {
    fails {sizing::resize [case_text sizing_netlist_twice.spice] {XMPULL_A XMPULL_B} 6} {*2 lines of XMPULL_A*}
} -result 1

test resize-3 {a device without a width fails} -body {
    fails {sizing::resize [case_text sizing_netlist_nowidth.spice] {XMPULL_A XMPULL_B} 6} {*XMPULL_B has no width*}
} -result 1

test resize-4 {a device that is not in the netlist fails} -body {
    fails {sizing::resize [case_text sizing_netlist.spice] {XMPULL_C} 6} {*0 lines of XMPULL_C*}
} -result 1

test resize-5 {the drawn width of each pull-down and of the buffer NMOS} -body {
    set text [case_text sizing_netlist.spice]
    list [sizing::drawn_width $text XMPULL_A] [sizing::drawn_width $text XMPULL_B] [sizing::drawn_width $text XMBUF_N]
} -result {10 10 4}

test resize-6 {a device without a width in um fails} -body {
    fails {sizing::drawn_width [case_text sizing_netlist_nowidth.spice] XMPULL_B} {*XMPULL_B has no width in um*}
} -result 1

test probe-1 {the sink device's source moves onto the probe, which returns to its rail} -body {
    set text [sizing::probe [case_text sizing_netlist_comp.spice] XMNINV sink]
    list [regexp -all -line {^XMNINV pad pre probe_sink iovss sg13_hv_nmos w=39u l=0.6u ng=3 m=1$} $text] \
        [regexp -all -line {^vprobe_sink probe_sink iovss 0$} $text] \
        [regexp -all -line {^XM1A pad g1n iovss iovss } $text] \
        [expr {[lsearch [split $text \n] vprobe*] - [lsearch [split $text \n] XMNINV*]}]
} -result {1 1 1 1}

test probe-2 {the source device's probe runs from its rail to the probe node} -body {
    set text [sizing::probe [case_text sizing_netlist_comp.spice] XMPINV source]
    list [regexp -all -line {^XMPINV pad pre probe_source iovdd sg13_hv_pmos } $text] \
        [regexp -all -line {^vprobe_source iovdd probe_source 0$} $text] \
        [regexp -all -line {^XM1P_A pad g1p iovdd iovdd } $text]
} -result {1 1 1}

test probe-3 {a device that is not in the netlist fails} -body {
    fails {sizing::probe [case_text sizing_netlist_comp.spice] XMOUT_NA sink} {*0 lines of XMOUT_NA*}
} -result 1

test probe-4 {a device named twice fails} -body {
    fails {sizing::probe [case_text sizing_netlist_twice.spice] XMPULL_A sink} {*2 lines of XMPULL_A*}
} -result 1

test probe-5 {a device line without its four terminals fails} -body {
    fails {sizing::probe [case_text sizing_netlist_comp.spice] XMSHORT sink} {*XMSHORT has no drain*}
} -result 1

test probe-6 {a probe of another name fails} -body {
    fails {sizing::probe [case_text sizing_netlist_comp.spice] XMNINV drain} {*not 'drain'*}
} -result 1

test jobs-1 {stage 2 jobs of the compensated pad carry both probes and their print lines} -body {
    set jobs [sizing::jobs skidpad_out_comp stage2 [case_text sizing_netlist_comp.spice]]
    set job [lindex $jobs 0]
    list [llength $jobs] \
        [regexp -all -line {^vprobe_(sink probe_sink iovss|source iovdd probe_source) 0$} [dict get $job netlist]] \
        [llength [dict get $job extra]] [dict get $job corner name] [dict get [lindex $jobs 1] corner name]
} -result {2 2 3 ss ff}

test jobs-2 {stage 2 jobs of the 16 mA pad are not probed} -body {
    set netlist [case_text sizing_netlist.spice]
    set jobs [sizing::jobs skidpad_out_16ma stage2 $netlist]
    list [llength $jobs] [expr {[dict get [lindex $jobs 0] netlist] eq $netlist}] \
        [dict get [lindex $jobs 0] extra]
} -result {2 1 {}}

test deck-1 {title first, corner sections, supplies and the given cell} -body {
    set text [sizing::deck_text [case sizing_bench.sp] $corner ".subckt stand_in\n.ends\n" skidpad_out_8ma]
    set lines [split $text \n]
    list [lindex $lines 0] \
        [regexp -all -line {^\.lib \S+/cornerMOS[lh]v\.lib mos_ss$} $text] \
        [regexp -all -line {^\.temp -40$} $text] \
        [regexp -all -line {^\.param vdd=1.08 vddio=3.6 vol=0.4$} $text] \
        [regexp -all -line {^xdut .* skidpad_out_8ma$} $text] \
        [regexp -all -line {^xother .* skidpad_out_16ma_spare$} $text] \
        [regexp -all -line {^\.end$} $text] [lindex $lines end-1]
} -result {{sizing_bench  Bench case of the sizing driver} 2 1 1 1 1 1 .end}

test deck-2 {a bench without the supply parameters fails} -body {
    fails {sizing::deck_text [case sizing_bench_noparam.sp] $corner "" skidpad_out_16ma} {*0 .param lines*}
} -result 1

test deck-3 {a bench without the cell fails} -body {
    fails {sizing::deck_text [case sizing_bench_nocell.sp] $corner "" skidpad_out_16ma} {*no instance of skidpad_out_16ma*}
} -result 1

test deck-5 {extra control lines go in once, just before .endc} -body {
    set text [sizing::deck_text [case sizing_bench.sp] $corner "" skidpad_out_16ma {{let a = 1} {print a}}]
    set lines [split $text \n]
    set at [lsearch -exact $lines {print a}]
    list [regexp -all -line {^let a = 1$} $text] [lindex $lines [expr {$at - 2}]] [lindex $lines [expr {$at + 1}]]
} -result {1 {print i(vpad)} .endc}

test deck-6 {extra control lines without a .endc in the bench fail} -body {
    fails {sizing::deck_text [case sizing_bench_noendc.sp] $corner "" skidpad_out_16ma {{print a}}} {*0 .endc lines*}
} -result 1

test deck-4 {a missing bench fails} -body {
    fails {sizing::deck_text [case sizing_nothing.sp] $corner "" skidpad_out_16ma} {*missing*}
} -result 1

test workers-1 {a leading -workers N sets the count and leaves the rest, and the default holds without it} -body {
    list [sizing::take_workers {-workers 2 skidpad_out_comp stage2} 3 usage] \
         [sizing::take_workers {skidpad_out_comp} 3 usage]
} -result {{2 {skidpad_out_comp stage2}} {3 skidpad_out_comp}}

test workers-2 {a count of zero, a garbled count or a missing one fails} -body {
    list [fails {sizing::take_workers {-workers 0 skidpad_out_comp} 3 usage} {*at least 1*}] \
         [fails {sizing::take_workers {-workers two skidpad_out_comp} 3 usage} {*whole number*}] \
         [fails {sizing::take_workers {-workers} 3 usage} {*whole number*}]
} -result {1 1 1}

cleanupTests
