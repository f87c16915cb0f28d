# ==============================================================================
# measure.test  Tests of the ngspice readers and edge measurements
# ==============================================================================

package require Tcl 8.6
package require tcltest 2
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set work  [file join $root build tests measure]

source [file join $root char measure.tcl]
source [file join $cases char_waves.tcl]
source [file join $cases char_tail_waves.tcl]

file delete -force $work
file mkdir $work

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc near {a b {tolerance 1e-15}} {
    expr {abs($a - $b) <= $tolerance}
}

proc fails {script pattern} {
    set code [catch {uplevel 1 $script} message]
    expr {$code == 1 && [string match $pattern $message]}
}

proc write_text {name text} {
    global work
    set path [file join $work $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# Setup of the characterisation: 20 % to 80 %, 0.5 % settling, 0.5 pF,
# 1 uA static on iovdd, and a tail of 1 % of the edge's energy at most.
proc setup {args} {
    dict merge [dict create \
        input v(c2p) output v(pad) input_swing 1.2 output_swing 3.3 sense positive_unate \
        lower 20 middle 50 upper 80 settle 0.005 \
        supplies [dict create vdd {i(vvdd) 1.2} iovdd {i(viovdd) 3.3}] \
        load 0.5e-12 load_supply iovdd input_source i(vin) \
        static {rise {vdd 0 iovdd 1e-6} fall {vdd 0 iovdd 1e-6}} \
        tail_share 0.01 tail_span 0.1] $args
}

# A ramp of the input at 1 ns and a pad that follows 1 ns later. The pad
# moves 0 to 3.3 V between 2 and 3 ns, then back between 7 and 8 ns.
set edge_waves [dict create \
    time  {0 1e-9 2e-9 3e-9 6e-9 7e-9 8e-9 10e-9} \
    v(c2p) {0 0.6 1.2 1.2 0.6 0 0 0} \
    v(pad) {0 0 0 3.3 3.3 3.3 0 0}]

set rise_energy [expr {3.3 * $wave_rise_charge + 1.2 * $wave_vdd_charge - 0.5e-12 * 3.3 * 3.3}]
set fall_energy [expr {3.3 * $wave_fall_charge + 1.2 * $wave_vdd_charge}]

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
# Delays and transitions
# ------------------------------------------------------------------------------

test delay-1 {rising and falling delays, 50 % to 50 %} -body {
    list \
        [near [measure::delay $edge_waves v(c2p) rise 0.6 v(pad) rise 1.65 0 5e-9] 1.5e-9] \
        [near [measure::delay $edge_waves v(c2p) fall 0.6 v(pad) fall 1.65 5e-9 10e-9] 1.5e-9]
} -result {1 1}

test delay-2 {an inverting delay pairs a rising input with a falling output} -body {
    set waves [dict create time {0 1 2 3 4} v(a) {0 1 1 1 1} v(y) {1 1 0 0 0}]
    measure::delay $waves v(a) rise 0.5 v(y) fall 0.5 0 4
} -result 1.0

test delay-3 {a fall window holds no rise, so the rising delay there fails} -body {
    fails {measure::delay $edge_waves v(c2p) rise 0.6 v(pad) rise 1.65 5e-9 10e-9} {*never rises*}
} -result 1

test delay-4 {a ringing output counts at its last pass, early pass first} -body {
    set waves [dict create time {0 1 2 3 4 5 6} v(a) {0 1 1 1 1 1 1} v(y) {0 0 1 0.2 1 1 1}]
    measure::delay $waves v(a) rise 0.5 v(y) rise 0.5 0 6
} -result 2.875

test delay-5 {a ringing output counts at its last pass, late pass first} -body {
    set waves [dict create time {0 1 2 3 4 5 6} v(a) {0 1 1 1 1 1 1} v(y) {0 0 0.2 0.2 1 0.2 1}]
    measure::delay $waves v(a) rise 0.5 v(y) rise 0.5 0 6
} -result 4.875

test transition-1 {rising and falling transitions, 20 % to 80 %} -body {
    list \
        [near [measure::transition $edge_waves v(pad) rise 0.66 2.64 0 5e-9] 0.6e-9] \
        [near [measure::transition $edge_waves v(pad) fall 0.66 2.64 5e-9 10e-9] 0.6e-9]
} -result {1 1}

test transition-2 {the transition runs from the first lower pass to the last upper pass} -body {
    set waves [dict create time {0 1 2 3 4 5} v(y) {0 0.5 1 0.7 1 1}]
    near [measure::transition $waves v(y) rise 0.2 0.8 0 5] [expr {3.0 + 1.0 / 3.0 - 0.4}] 1e-12
} -result 1

test transition-3 {levels in the wrong order fail} -body {
    fails {measure::transition $edge_waves v(pad) rise 2.64 0.66 0 5e-9} {*not below*}
} -result 1

test greatest-1 {the greater of two, in either order} -body {
    list [measure::greatest {1.5e-14 2.5e-14}] [measure::greatest {2.5e-14 1.5e-14}]
} -result {2.5e-14 2.5e-14}

test greatest-2 {no value fails} -body {
    fails {measure::greatest {}} {*no value*}
} -result 1

# ------------------------------------------------------------------------------
# Interpolation and charge
# ------------------------------------------------------------------------------

test sample-1 {a time between two points is interpolated} -body {
    list [measure::sample {0 1 3} {0 2 6} 0.25] [measure::sample {0 1 3} {0 2 6} 2.0]
} -result {0.5 4.0}

test sample-2 {a time on a point gives its value, and times outside the run the end values} -body {
    list [measure::sample {0 1 3} {0 2 6} 1] [measure::sample {0 1 3} {0 2 6} -1] [measure::sample {0 1 3} {0 2 6} 5]
} -result {2.0 0 6}

test sample-3 {a step at one time gives the value after it} -body {
    measure::sample {0 1 1 2} {0 0 5 5} 1
} -result 0.0

test sample-5 {whole-number times and values are interpolated without integer division} -body {
    list [measure::sample {0 4} {0 1} 1] [measure::sample {0 10} {10 0} 5]
} -result {0.25 5.0}

test sample-4 {times and values of unequal length fail, and an empty vector} -body {
    list [fails {measure::sample {0 1} {0} 0.5} {*cannot be sampled*}] \
         [fails {measure::sample {} {} 0.5} {*cannot be sampled*}]
} -result {1 1}

test charge-1 {a pulse of current, less the standing current} -body {
    set waves [dict create time {0 1 2 3 4} i(v) {-1e-6 -3e-6 -3e-6 -1e-6 -1e-6}]
    near [measure::charge $waves i(v) 0 4 1e-6] 4e-6 1e-18
} -result 1

test charge-2 {a source that takes current back gives a negative charge} -body {
    set waves [dict create time {0 1 2 3 4} i(v) {0 2e-6 2e-6 0 0}]
    near [measure::charge $waves i(v) 0 4 0.0] -4e-6 1e-18
} -result 1

test charge-3 {a window outside the run fails} -body {
    set waves [dict create time {0 1 2} i(v) {0 0 0}]
    fails {measure::charge $waves i(v) 0 3 0.0} {*outside the run*}
} -result 1

# The window closes halfway through the last step, where the current is
# the standing one: the tail adds half a step of the current before it.
test charge-4 {the last part step before the window's end is counted} -body {
    set waves [dict create time {0 1 2 4} i(v) {0 -2 -2 0}]
    measure::charge $waves i(v) 0 3 1.0
} -result 1.5

test charge-5 {a window that ends where it starts fails} -body {
    set waves [dict create time {0 1 2} i(v) {0 0 0}]
    fails {measure::charge $waves i(v) 1 1 0.0} {*is empty*}
} -result 1

test charge-6 {a standing current that is no number fails} -body {
    set waves [dict create time {0 1 2} i(v) {0 0 0}]
    list [fails {measure::charge $waves i(v) 0 2 nan} {*no finite number*}] \
         [fails {measure::charge $waves i(v) 0 2 {}} {*no finite number*}]
} -result {1 1}

# ------------------------------------------------------------------------------
# Tail after a window
# ------------------------------------------------------------------------------

# Branch current of a source with 1 nA static and an excess of 1 uA times
# e^(-t / 2), at whole times.
proc exponential {times} {
    lmap time $times {expr {-1e-9 - 1e-6 * exp(-$time / 2.0)}}
}

test tail-1 {an exponential excess extrapolates to its end value times its time constant} -body {
    set waves [dict create time {0 2 4 6 8 10} i(v) [exponential {0 2 4 6 8 10}]]
    near [measure::tail $waves i(v) 0 10 2 1e-9] [expr {1e-6 * exp(-5.0) * 2.0}] 1e-18
} -result 1

test tail-2 {an excess that holds over the span counts over the whole window} -body {
    set waves [dict create time {0 1 2 3 4} i(v) {-5e-9 -5e-9 -3e-9 -3e-9 -3e-9}]
    near [measure::tail $waves i(v) 1 4 2 1e-9] 6e-9 1e-21
} -result 1

test tail-3 {an excess that grows, or that changes sign over the span, counts over the whole window} -body {
    set growing [dict create time {0 1 2} i(v) {-1e-9 -2e-9 -3e-9}]
    set turning [dict create time {0 1 2} i(v) {-3e-9 -3e-9 1e-9}]
    list [near [measure::tail $growing i(v) 0 2 1 0.0] 6e-9 1e-21] \
         [near [measure::tail $turning i(v) 0 2 1 0.0] -2e-9 1e-21]
} -result {1 1}

test tail-4 {a decaying excess below the static current is a negative tail, and none is none} -body {
    set waves [dict create time {0 2 4} i(v) [lmap time {0 2 4} {expr {-1e-9 + 1e-6 * exp(-$time / 2.0)}}]]
    list [near [measure::tail $waves i(v) 0 4 2 1e-9] [expr {-1e-6 * exp(-2.0) * 2.0}] 1e-18] \
         [measure::tail [dict create time {0 1 2} i(v) {-2e-9 -1e-9 -1e-9}] i(v) 0 2 1 1e-9]
} -result {1 0.0}

test tail-5 {a span longer than the window, or of no length, fails} -body {
    set waves [dict create time {0 1 2} i(v) {0 0 0}]
    list [fails {measure::tail $waves i(v) 1 2 1.5 0} {*does not lie inside*}] \
         [fails {measure::tail $waves i(v) 0 2 0 0} {*does not lie inside*}]
} -result {1 1}

# ------------------------------------------------------------------------------
# Settling and following
# ------------------------------------------------------------------------------

test settled-1 {a level just inside the band passes, just outside fails, on both sides} -body {
    set results {}
    foreach level {3.2835001 3.2834999 3.3164999 3.3165001} {
        lappend results [catch {measure::settled {0 1} [list $level $level] 0.5 3.3 3.3 0.005 v(pad)}]
    }
    set results
} -result {0 1 0 1}

test settled-2 {the failure names the signal, level and time} -body {
    fails {measure::settled {0 1e-9} {0 0} 0.5e-9 3.3 3.3 0.005 v(pad)} {measure: v(pad) is at 0 V at 0.5 ns, not within 0.5 % of 3.3 V}
} -result 1

test follows-1 {a pad at 10 % with the input low and at 90 % with it high follows} -body {
    measure::follows positive_unate 0.33 2.97 3.3
} -result {}

test follows-2 {a pad just past 10 % low, or just short of 90 % high, does not follow} -body {
    list [fails {measure::follows positive_unate 0.3301 2.97 3.3} {*does not follow*}] \
         [fails {measure::follows positive_unate 0.33 2.9699 3.3} {*does not follow*}]
} -result {1 1}

test follows-3 {an inverting cell follows with the levels the other way round} -body {
    list [catch {measure::follows negative_unate 3.3 0 3.3}] \
         [fails {measure::follows negative_unate 0 3.3 3.3} {*does not follow*}]
} -result {0 1}

test follows-4 {a garbled level or an unknown sense fails} -body {
    list [fails {measure::follows positive_unate nan 3.3 3.3} {*no finite number*}] \
         [fails {measure::follows positive_unate 0 high 3.3} {*no finite number*}] \
         [fails {measure::follows both 0 3.3 3.3} {*positive_unate or negative_unate*}]
} -result {1 1 1}

# ------------------------------------------------------------------------------
# Edge figures
# ------------------------------------------------------------------------------

proc figures_of {columns edges args} {
    measure::edges [wave_seconds $columns] [setup {*}$args] $edges 20e-9
}

test edges-1 {rising then falling output: delay, transition, energy and charge} -body {
    set figures [figures_of $low_first {{rise 0.95e-9} {fall 10.95e-9}}]
    list \
        [near [dict get $figures rise delay] 1.45e-9] \
        [near [dict get $figures fall delay] 1.45e-9] \
        [near [dict get $figures rise transition] 0.6e-9] \
        [near [dict get $figures fall transition] 0.6e-9] \
        [near [dict get $figures rise energy iovdd] [expr {$rise_energy - 1.2 * $wave_vdd_charge}] 1e-18] \
        [near [dict get $figures rise energy vdd] [expr {1.2 * $wave_vdd_charge}] 1e-20] \
        [near [dict get $figures rise total] $rise_energy 1e-18] \
        [near [dict get $figures fall total] $fall_energy 1e-18] \
        [near [dict get $figures rise capacitance] [expr {$wave_input_charge / 1.2}] 1e-20] \
        [near [dict get $figures fall capacitance] [expr {$wave_input_charge / 1.2}] 1e-20]
} -result {1 1 1 1 1 1 1 1 1 1}

test edges-2 {falling then rising output: the load comes off the rising edge only} -body {
    set figures [figures_of $high_first {{fall 0.95e-9} {rise 10.95e-9}}]
    list \
        [near [dict get $figures rise delay] 1.45e-9] \
        [near [dict get $figures fall delay] 1.45e-9] \
        [near [dict get $figures rise total] $rise_energy 1e-18] \
        [near [dict get $figures fall total] $fall_energy 1e-18]
} -result {1 1 1 1}

test edges-3 {an inverting cell: the pad falls as the input rises} -body {
    set columns $low_first
    dict set columns v(pad) [lmap value [dict get $high_first v(pad)] {set value}]
    dict set columns i(viovdd) [dict get $high_first i(viovdd)]
    set figures [figures_of $columns {{fall 0.95e-9} {rise 10.95e-9}} sense negative_unate]
    list [near [dict get $figures fall delay] 1.45e-9] [near [dict get $figures rise delay] 1.45e-9] \
         [near [dict get $figures rise total] $rise_energy 1e-18]
} -result {1 1 1}

test edges-4 {edges in the wrong order for the waveform fail on settling} -body {
    fails {figures_of $low_first {{fall 0.95e-9} {rise 10.95e-9}}} "*v(pad) is at 0 V at 0.95 ns, not within 0.5 % of 3.3 V*"
} -result 1

test edges-5 {a pad just inside the settling band passes, just outside fails} -body {
    set results {}
    foreach level [list [expr {3.3 * 0.995 + 1e-6}] [expr {3.3 * 0.995 - 1e-6}]] {
        set columns $low_first
        dict set columns v(pad) [list 0 0 0 0 $level $level $level $level $level $level 0 0 0]
        lappend results [catch {figures_of $columns {{rise 0.95e-9} {fall 10.95e-9}}}]
    }
    set results
} -result {0 1}

test edges-6 {a pad just past 80 % gives a transition, just short of it fails} -body {
    set results {}
    foreach level [list [expr {3.3 * 0.8 + 1e-6}] [expr {3.3 * 0.8 - 1e-6}]] {
        set columns $low_first
        dict set columns v(pad) [list 0 0 0 0 $level $level $level $level $level 3.3 0 0 0]
        lappend results [catch {figures_of $columns {{rise 0.95e-9} {fall 10.95e-9}} settle 0.25} message]
    }
    list {*}$results [string match "*never rises through 2.64*" $message]
} -result {0 1 1}

# The load that makes the rising edge deliver exactly nothing
set zero_load [expr {(3.3 * $wave_rise_charge + 1.2 * $wave_vdd_charge) / (3.3 * 3.3)}]

test edges-7 {an edge total just above zero passes, just below fails} -body {
    list \
        [catch {figures_of $low_first {{rise 0.95e-9} {fall 10.95e-9}} load [expr {$zero_load * (1 - 1e-6)}]}] \
        [fails {figures_of $low_first {{rise 0.95e-9} {fall 10.95e-9}} load [expr {$zero_load * (1 + 1e-6)}]} "*on the rise edge, below zero*"]
} -result {0 1}

test edges-8 {the load taken off the falling edge instead makes that edge negative} -body {
    set columns $high_first
    dict set columns i(viovdd) [dict get $low_first i(viovdd)]
    fails {figures_of $columns {{fall 0.95e-9} {rise 10.95e-9}} load 2e-12} "*below zero*"
} -result 1

test edges-13 {input coupling comes back on the input's rise and off on its fall, in both orders} -body {
    set results {}
    foreach {columns edges} [list $low_first {{rise 0.95e-9} {fall 10.95e-9}} $high_first {{fall 0.95e-9} {rise 10.95e-9}}] {
        set plain [figures_of $columns $edges]
        set coupled [figures_of $columns $edges coupling {iovdd 1e-15}]
        foreach direction {rise fall} sign {1 -1} {
            set change [expr {[dict get $coupled $direction energy iovdd] - [dict get $plain $direction energy iovdd]}]
            lappend results [near $change [expr {$sign * 1e-15 * 3.3 * 1.2}] 1e-21]
        }
    }
    set results
} -result {1 1 1 1}

test edges-14 {coupling to one supply leaves the other supply's energy as it was} -body {
    set plain [figures_of $low_first {{rise 0.95e-9} {fall 10.95e-9}}]
    set coupled [figures_of $low_first {{rise 0.95e-9} {fall 10.95e-9}} coupling {vdd 2e-15}]
    list [near [dict get $coupled rise energy iovdd] [dict get $plain rise energy iovdd] 1e-21] \
         [near [expr {[dict get $coupled rise energy vdd] - [dict get $plain rise energy vdd]}] [expr {2e-15 * 1.2 * 1.2}] 1e-21]
} -result {1 1}

test edges-9 {a run that ends short of its stop time fails} -body {
    set columns $low_first
    dict set columns time [lreplace $grid end end 19]
    fails {figures_of $columns {{rise 0.95e-9} {fall 10.95e-9}}} "*the run ends at 19 ns, short of 20 ns*"
} -result 1

test edges-10 {two edges of one direction fail, and an unknown direction} -body {
    list [fails {figures_of $low_first {{rise 0.95e-9} {rise 10.95e-9}}} "*two rise edges*"] \
         [fails {figures_of $low_first {{up 0.95e-9} {fall 10.95e-9}}} "*rise or fall*"]
} -result {1 1}

test edges-11 {a missing supply current fails} -body {
    set columns $low_first
    dict unset columns i(vvdd)
    fails {figures_of $columns {{rise 0.95e-9} {fall 10.95e-9}}} "*no vector i(vvdd)*"
} -result 1

test edges-12 {a waveform file with a garbled line fails before any figure} -body {
    set path [wave_file [file join $work garbled_edges.txt] $low_first]
    set handle [open $path a]
    puts $handle "2.1e-08 1.2 3.3 0 0 -1e-6-"
    close $handle
    fails {measure::read_waves $path} "*is no finite number*"
} -result 1

# ------------------------------------------------------------------------------
# Slow charging tail
# ------------------------------------------------------------------------------

# The runs of char_tail_waves.tcl in both edge orders, with 100 pF
proc tail_figures {first args} {
    global tail_static
    set second [expr {$first eq "rise" ? "fall" : "rise"}]
    measure::edges [wave_seconds [tail_columns $first]] \
        [setup load 100e-12 input_source "" static $tail_static {*}$args] \
        [list [list $first 0.95e-9] [list $second 60.95e-9]] 120.95e-9
}

# The window that closes on the rising edge's tail, in each order
proc rise_window {first} {
    expr {$first eq "rise" ? {0.95e-9 60.95e-9} : {60.95e-9 120.95e-9}}
}

set tail_rise_energy [expr {3.3 * [dict get $tail_iovdd_charge rise] + 1.2 * [dict get $tail_vdd_charge rise]}]
set tail_fall_energy [expr {3.3 * [dict get $tail_iovdd_charge fall] + 1.2 * [dict get $tail_vdd_charge fall]}]

# The rising window closes at 12 time constants, with the pad 20 uV short
# of its rail and iovdd still carrying 0.41 uA of the load's current. The
# internal energy comes out within 1e-6 of the pulses on the rising edge in
# both orders. Where the falling edge follows, its window opens 0.05 ns
# before the rising tail ends, so it holds 1e-4 more.
test slow-1 {a slow tail costs no error, with the rising edge first or last} -body {
    set results {}
    foreach first {rise fall} {
        set figures [tail_figures $first]
        lappend results \
            [near [dict get $figures rise total] $tail_rise_energy [expr {1e-6 * $tail_rise_energy}]] \
            [near [dict get $figures fall total] $tail_fall_energy [expr {1e-4 * $tail_fall_energy}]]
    }
    set results
} -result {1 1 1 1}

# The end-of-window current over the whole window and the load's C V^2, as
# before: 8 % short of the internal energy.
test slow-2 {the end-of-window current taken as static errs on the same tail} -body {
    set results {}
    foreach first {rise fall} {
        set waves [wave_seconds [tail_columns $first]]
        lassign [rise_window $first] from to
        set old 0.0
        foreach {current volts} {i(vvdd) 1.2 i(viovdd) 3.3} {
            set end [expr {-[measure::sample [dict get $waves time] [dict get $waves $current] $to]}]
            set old [expr {$old + $volts * [measure::charge $waves $current $from $to $end]}]
        }
        set old [expr {$old - 100e-12 * 3.3 * 3.3}]
        lappend results [expr {$old < 0.93 * $tail_rise_energy}]
    }
    set results
} -result {1 1}

# Energy that iovdd would still deliver: its excess at the window's end
# times the 5 ns time constant
proc expected_tail {first} {
    global tail_static
    set waves [wave_seconds [tail_columns $first]]
    set to [lindex [rise_window $first] 1]
    set end [expr {-[measure::sample [dict get $waves time] [dict get $waves i(viovdd)] $to] - [dict get $tail_static rise iovdd]}]
    expr {3.3 * $end * 5e-9}
}

test slow-3 {the tail is the excess at the end times its time constant, in both orders} -body {
    lmap first {rise fall} {
        set tail [dict get [tail_figures $first] rise tail]
        near $tail [expr {[expected_tail $first]}] [expr {1e-6 * $tail}]
    }
} -result {1 1}

test slow-4 {a tail just inside its share of the edge's energy passes, just past it fails} -body {
    set results {}
    foreach first {rise fall} {
        set share [expr {[expected_tail $first] / $tail_rise_energy}]
        lappend results \
            [catch {tail_figures $first tail_share [expr {$share * (1 + 1e-4)}]}] \
            [fails {tail_figures $first tail_share [expr {$share * (1 - 1e-4)}]} "*uncounted at the end of the rise window*"]
    }
    set results
} -result {0 1 0 1}

test slow-5 {a missing static current fails, and one that is no number} -body {
    set missing [dict remove [dict get $tail_static rise] iovdd]
    list \
        [fails {tail_figures rise static [dict create rise $missing fall [dict get $tail_static fall]]} "*no static current of iovdd after the rise edge*"] \
        [fails {tail_figures rise static [dict create rise [dict get $tail_static rise]]} "*no static current of vdd after the fall edge*"] \
        [fails {tail_figures rise static [dict create rise {vdd 8e-10 iovdd nan} fall [dict get $tail_static fall]]} "*'nan', no finite number*"]
} -result {1 1 1}

# iovdd held over the last 10 ns of the run at its current 10 ns before
# the end, 3 uA above the static current
test slow-6 {a window that closes on an excess that does not decay fails} -body {
    set columns [tail_columns fall]
    set iovdd [dict get $columns i(viovdd)]
    set held [lindex $iovdd end-200]
    dict set columns i(viovdd) [lreplace $iovdd end-200 end {*}[lrepeat 201 $held]]
    fails {measure::edges [wave_seconds $columns] [setup load 100e-12 input_source "" static $tail_static] \
        {{fall 0.95e-9} {rise 60.95e-9}} 120.95e-9} "*uncounted at the end of the rise window at 121 ns*"
} -result 1

# ------------------------------------------------------------------------------
# Waveform files
# ------------------------------------------------------------------------------

test waves-1 {a wrdata file is read by vector name} -body {
    set path [write_text good.txt "time v(c2p) v(pad)\n0 0 0\n1e-9 1.2 3.3\n"]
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
    fails {measure::read_waves [write_text nan.txt "time v(pad)\n0 0\n1e-9 nan\n"]} {*no finite number*}
} -result 1

test waves-5 {a word that is no number fails} -body {
    fails {measure::read_waves [write_text word.txt "time v(pad)\n0 0\n1e-9 high\n"]} {*no finite number*}
} -result 1

test waves-6 {time that goes back fails} -body {
    fails {measure::read_waves [write_text back.txt "time v(pad)\n0 0\n2e-9 1\n1e-9 2\n"]} {*goes back*}
} -result 1

test waves-7 {an empty file fails} -body {
    fails {measure::read_waves [write_text empty.txt ""]} {*empty*}
} -result 1

test waves-8 {a vector that the file lacks fails} -body {
    set waves [measure::read_waves [write_text lacks.txt "time v(pad)\n0 0\n1e-9 1\n"]]
    fails {measure::vector $waves i(vvdd)} {*no vector*}
} -result 1

# ------------------------------------------------------------------------------
# ngspice logs
# ------------------------------------------------------------------------------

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

test log-6 {an error line of ngspice fails the log, a word that only begins with error does not} -body {
    set good [measure::read_text [file join $cases char_good.out] log]
    list [fails {measure::read_log [write_text error.log "$good\nError: singular matrix\n"]} {*singular matrix*}] \
         [fails {measure::read_log [write_text fatal.log "$good\n  fatal error in netlist\n"]} {*fatal error*}] \
         [dict exists [measure::read_log [write_text errors.log "$good\nerrors_seen = 0\n"]] errors_seen]
} -result {1 1 1}

test log-7 {an error line alone fails the log, and a word that only starts with error does not} -body {
    set error_log [file join $work error_line.out]
    set handle [open $error_log w]
    puts $handle "Circuit: case\nError: unknown subckt: xdut c2p pad cell\nleak0_vdd = 1.0e-11"
    close $handle
    set word_log [file join $work error_word.out]
    set handle [open $word_log w]
    puts $handle "Circuit: case\nerrors_counted = 0\nleak0_vdd = 1.0e-11"
    close $handle
    list \
        [fails {measure::read_log $error_log} {*line 2: Error: unknown subckt*}] \
        [measure::value [measure::read_log $word_log] leak0_vdd]
} -result {1 1.0e-11}

cleanupTests
