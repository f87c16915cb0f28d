# ==============================================================================
# receiver_study.test  Tests of the receiver threshold and stage 2 studies
# ==============================================================================

package require Tcl 8.6
package require tcltest 2
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]

source [file join $root studies receiver run_thresholds.tcl]
source [file join $root studies receiver run_stage2.tcl]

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

proc point {name temp vddio} {
    dict create name $name process $name vdd 1.2 temp $temp vddio $vddio lib {}
}

# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------

test limits-1 {each locked row gives its own min and max} -body {
    list [thresholds::row_limits [case receiver_limits.toml] in_vth_rise] \
        [thresholds::row_limits [case receiver_limits.toml] in_vth_fall]
} -result {{0.8 2.0} {0.9 1.9}}

test limits-2 {a row that is not in the file fails} -body {
    fails {thresholds::row_limits [case receiver_limits.toml] in_vth_middle} {*0 rows named in_vth_middle*}
} -result 1

test limits-3 {a row named twice fails} -body {
    fails {thresholds::row_limits [case receiver_limits_twice.toml] in_vth_rise} {*2 rows named in_vth_rise*}
} -result 1

test limits-4 {a row without its max fails} -body {
    fails {thresholds::row_limits [case receiver_limits_nomax.toml] in_vth_rise} {*no number for max*}
} -result 1

test limits-5 {a row with min above max fails} -body {
    fails {thresholds::row_limits [case receiver_limits_swapped.toml] in_vth_rise} {*min 2.0 not below max 0.8*}
} -result 1

test limits-6 {a missing limits file fails} -body {
    fails {thresholds::row_limits [case receiver_nothing.toml] in_vth_rise} {*missing or empty*}
} -result 1

# ------------------------------------------------------------------------------
# Threshold jobs and figures
# ------------------------------------------------------------------------------

test points-1 {27 points, each with its corner's vdd} -body {
    set points [thresholds::points]
    list [llength $points] \
        [lsort -unique [lmap point $points {format %s/%s [dict get $point name] [dict get $point vdd]}]] \
        [lsort -unique -real [lmap point $points {dict get $point temp}]] \
        [lsort -unique -real [lmap point $points {dict get $point vddio}]]
} -result {27 {ff/1.32 ss/1.08 tt/1.2} {-40 25 125} {3.0 3.3 3.6}}

test jobs-1 {54 jobs with names of their own} -body {
    set jobs [thresholds::jobs ".subckt skidpad_in\n.ends" ".subckt skidpad_in_plain\n.ends"]
    list [llength $jobs] [llength [lsort -unique [lmap job $jobs {dict get $job name}]]] \
        [dict get [lindex $jobs 0] name] [dict get [lindex $jobs end] name]
} -result {54 54 skidpad_in_tt_m40_3p0 skidpad_in_plain_ff_125_3p6}

test jobs-2 {the plain variant's deck holds its subcircuit and instantiates it} -body {
    set jobs [thresholds::jobs ".subckt skidpad_in\n.ends" [case_text receiver_netlist.spice]]
    set job [lindex $jobs end]
    set text [thresholds::deck $job]
    list [regexp -all -line {^xin\s+iovdd iovss p2c pad vdd vss skidpad_in_plain$} $text] \
        [regexp -all -line {^\.param vdd=1.32 vddio=3.6$} $text] \
        [regexp -all -line {^\.temp 125$} $text] \
        [regexp -all -line {^\.lib \S+/cornerMOShv\.lib mos_ff$} $text]
} -result {1 1 1 1}

test jobs-3 {the Schmitt variant's deck keeps skidpad_in} -body {
    set text [thresholds::deck [lindex [thresholds::jobs ".subckt skidpad_in\n.ends" ""] 0]]
    list [regexp -all -line {^xin\s+.* skidpad_in$} $text] [regexp -all {skidpad_in_plain} $text]
} -result {1 0}

test figures-1 {both points are read} -body {
    thresholds::figures [case receiver_in_dc.out]
} -result {rise 1.703500e+00 fall 1.157500e+00}

test figures-2 {a failed measure fails} -body {
    fails {thresholds::figures [case receiver_in_dc_failed.out]} {*measure vth_fall failed*}
} -result 1

# ------------------------------------------------------------------------------
# Ranges and margins
# ------------------------------------------------------------------------------

set low_first  [list \
    [thresholds::row skidpad_in [point tt 25 3.3] {rise 1.60 fall 1.05}] \
    [thresholds::row skidpad_in [point ss 25 3.6] {rise 1.83 fall 1.27}]]
set low_second [lreverse $low_first]

test span-1 {ends of the range whichever row comes first} -body {
    set first [thresholds::span $low_first rise]
    set second [thresholds::span $low_second rise]
    list [dict get $first low] [dict get $first high] [dict get $second low] [dict get $second high] \
        [dict get $first low_row point name] [dict get $second low_row point name]
} -result {1.60 1.83 1.60 1.83 tt tt}

test span-2 {the hysteresis of each row and its range} -body {
    set span [thresholds::span $low_first hysteresis]
    list [near [dict get $span low] 0.55] [near [dict get $span high] 0.56]
} -result {1 1}

test span-3 {no rows fail} -body {
    fails {thresholds::span {} rise} {*no row*}
} -result 1

test margins-1 {margins to both limits, negative just outside} -body {
    set inside [thresholds::margins {low 0.8001 high 1.9999} {0.8 2.0}]
    set outside [thresholds::margins {low 0.7999 high 2.0001} {0.8 2.0}]
    list [expr {[lindex $inside 0] > 0}] [expr {[lindex $inside 1] > 0}] \
        [expr {[lindex $outside 0] < 0}] [expr {[lindex $outside 1] < 0}]
} -result {1 1 1 1}

test report-1 {a point just past the limit is counted outside} -body {
    set rows [list \
        [thresholds::row skidpad_in [point tt 25 3.3] {rise 2.0001 fall 1.1}] \
        [thresholds::row skidpad_in_plain [point tt 25 3.3] {rise 1.43 fall 1.43}]]
    set text [thresholds::report $rows {rise {0.8 2.0} fall {0.8 2.0}}]
    list [regexp {1 of 2 switching points of skidpad_in lie outside} $text] \
        [regexp {0 of 2 switching points of skidpad_in_plain lie outside} $text]
} -result {1 1}

test report-2 {a variant without figures fails} -body {
    set rows [list [thresholds::row skidpad_in [point tt 25 3.3] {rise 1.7 fall 1.1}]]
    fails {thresholds::report $rows {rise {0.8 2.0} fall {0.8 2.0}}} {*no figures of skidpad_in_plain*}
} -result 1

# ------------------------------------------------------------------------------
# Stage 2
# ------------------------------------------------------------------------------

test stage2-jobs-1 {18 delay runs at the swept widths and one threshold run per corner and temperature} -body {
    set jobs [stage2::jobs [case_text receiver_netlist.spice]]
    set delays [lsearch -all -inline -index 1 $jobs delay]
    set job [lsearch -inline -index 3 $jobs p8_n2_ss_m40_3p6]
    list [llength $jobs] [llength $delays] \
        [lmap run [lsearch -all -inline -index 1 $jobs threshold] {dict get $run name}] \
        [regexp -all -line {^XMHV_P stage2 stage1 vdd vdd sg13_hv_pmos w=8u l=0.5u ng=2 m=1$} [dict get $job text]] \
        [regexp -all -line {^XMHV_N stage2 stage1 vss vss sg13_hv_nmos w=2u l=0.6u ng=1 m=1$} [dict get $job text]] \
        [regexp -all -line {^\.param vdd=1.08 vddio=3.6 ramp=333p$} [dict get $job text]]
} -result {20 18 {threshold_tt_25_3p3 threshold_ss_m40_3p0} 1 1 1}

test stage2-deck-1 {the threshold deck holds the drawn pull-up alone, on} -body {
    set text [stage2::threshold_deck [case_text receiver_netlist.spice] [point ss -40 3.0]]
    list [regexp -all -line {^XMHV_P 0 0 vdd vdd sg13_hv_pmos w=6u l=0.5u ng=2 m=1$} $text] \
        [regexp -all -line {^let threshold = @n.xmhv_p.nsg13_hv_pmos\[vth\]$} $text] \
        [regexp -all {XMHV_N} $text]
} -result {1 1 0}

test stage2-delays-1 {both delays are read in ns} -body {
    set delays [stage2::delays [case receiver_stage2.out]]
    list [near [dict get $delays rise] 0.7275491] [near [dict get $delays fall] 0.4975584]
} -result {1 1}

test stage2-delays-2 {a delay below zero fails} -body {
    fails {stage2::delays [case receiver_stage2_negative.out]} {*delay_rise is -2.000000e-11, not a delay*}
} -result 1

test stage2-delays-3 {a missing log fails} -body {
    fails {stage2::delays [case receiver_nothing.out]} {*missing*}
} -result 1

test stage2-threshold-1 {the threshold is read} -body {
    stage2::threshold [case receiver_threshold.out]
} -result 7.470162e-01

test stage2-threshold-2 {a garbled threshold fails} -body {
    fails {stage2::threshold [case receiver_threshold_garbled.out]} {*no figure threshold*}
} -result 1

test stage2-slowest-1 {the slowest edge whichever run and edge it is} -body {
    list \
        [stage2::slowest {{rise 0.728 fall 0.498} {rise 0.718 fall 0.441}}] \
        [stage2::slowest {{rise 0.718 fall 0.441} {rise 0.728 fall 0.498}}] \
        [stage2::slowest {{rise 0.40 fall 0.52} {rise 0.45 fall 0.44}}]
} -result {{0.728 rise 0} {0.728 rise 1} {0.52 fall 0}}

test stage2-slowest-2 {no delays, or a delay without its fall, fail} -body {
    list [fails {stage2::slowest {}} {*no delays*}] [fails {stage2::slowest {{rise 0.7}}} {*no fall*}]
} -result {1 1}

cleanupTests
