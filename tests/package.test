# ==============================================================================
# package.test  Tests of the package bench, its body check and hand check
# ==============================================================================

package require Tcl 8.6
package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build tests package]
set cases [file join $root tests cases]

source [file join $root benches package package.tcl]
source [file join $root benches package hand.tcl]
source [file join $cases package_waves.tcl]

file delete -force $work
file mkdir $work

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc write_case {name text} {
    global work
    set path [file join $work $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

proc near {a b {tolerance 1e-12}} {
    expr {abs($a - $b) <= $tolerance}
}

proc fails {script pattern} {
    set code [catch {uplevel 1 $script} message]
    expr {$code == 1 && [string match $pattern $message]}
}

# The default case with some values changed
proc case {args} {
    global package_case
    dict merge $package_case $args
}

set setup {
    input v(c2p) load v(load1) pad v(pad1) iovdd v(iovdd) iovss v(iovss)
    iovdd_current i(viovdd) iovss_current i(viovss) vdd 1.2 vddio 3.3 period 20e-9
}

proc figures {name case {second ""}} {
    global work setup
    set waves [measure::read_waves [package_wave_file [file join $work $name.txt] $case $second]]
    package_figures::period $waves $setup 20e-9
}

# Edge times of the case in ns: the load passes level on its rise from
# 1 ns and on its fall from 11 ns, from the case's peak and low.
proc rise_at {case level} {
    expr {1.0 + 2.0 * ($level - [dict get $case tail]) / ([dict get $case peak] - [dict get $case tail])}
}
proc fall_at {case level} {
    expr {11.0 + 2.0 * (3.3 - $level) / (3.3 - [dict get $case low])}
}

# ------------------------------------------------------------------------------
# Figures of one period
# ------------------------------------------------------------------------------

test figures-1 {delay and edges of the default case} -body {
    set figures [figures default $package_case]
    list \
        [near [dict get $figures rise_delay] [expr {([rise_at $package_case 1.65] - 0.1) * 1e-9}]] \
        [near [dict get $figures fall_delay] [expr {([fall_at $package_case 1.65] - 10.1) * 1e-9}]] \
        [near [dict get $figures rise_transition] [expr {([rise_at $package_case 2.97] - [rise_at $package_case 0.33]) * 1e-9}]] \
        [near [dict get $figures fall_transition] [expr {([fall_at $package_case 0.33] - [fall_at $package_case 2.97]) * 1e-9}]]
} -result {1 1 1 1}

test figures-2 {extremes, ring-back, currents and supplies of the default case} -body {
    set figures [figures default $package_case]
    list \
        [near [dict get $figures overshoot] 0.6] \
        [near [dict get $figures undershoot] 0.8] \
        [near [dict get $figures ring_back_fall] 0.5] \
        [near [dict get $figures ring_back_rise] 2.5] \
        [dict get $figures past_fall] [dict get $figures past_rise] \
        [dict get $figures cut_fall] [dict get $figures cut_rise] \
        [dict get $figures short_fall] [dict get $figures short_rise] \
        [near [dict get $figures peak_iovdd] 0.12] \
        [near [dict get $figures peak_iovss] 0.15] \
        [near [dict get $figures bounce] 0.4] \
        [near [dict get $figures lowest_supply] [expr {3.3 - 0.6 - 0.4}]] \
        [near [dict get $figures pad_low] -0.8] [near [dict get $figures pad_high] 3.9]
} -result {1 1 1 1 0 0 0 0 0 0 1 1 1 1 1 1}

test figures-3 {ring-back after a fall just below and just past VIL} -body {
    list \
        [dict get [figures vil_below [case ring 0.79]] past_fall] \
        [dict get [figures vil_past [case ring 0.81]] past_fall]
} -result {0 1}

test figures-4 {ring-back after a rise just above and just past VIH} -body {
    list \
        [dict get [figures vih_above [case trough 2.01]] past_rise] \
        [dict get [figures vih_past [case trough 1.99]] past_rise]
} -result {0 1}

test figures-5 {a ring-back exactly at a level does not pass it} -body {
    list [package_figures::past_level fall 0.8] [package_figures::past_level rise 2.0]
} -result {0 0}

test figures-6 {no overshoot and no undershoot give zero, not a negative figure} -body {
    set figures [figures flat_top [case peak 3.2 trough 3.1 low 0.1 ring 0.2]]
    list [dict get $figures overshoot] [dict get $figures undershoot]
} -result {0.0 0.0}

test figures-7 {bounce takes the larger excursion of either sign with its sign, in both orders} -body {
    list \
        [near [dict get [figures ground_down [case ground_up 0.5 ground_down -0.7]] bounce] -0.7] \
        [near [dict get [figures ground_up [case ground_up 0.7 ground_down -0.5]] bounce] 0.7]
} -result {1 1}

test figures-8 {peak inductor current takes the larger magnitude of either sign, in both orders} -body {
    list \
        [near [dict get [figures current_forward [case iovss_peak 0.15 iovss_back 0.05]] peak_iovss] 0.15] \
        [near [dict get [figures current_back [case iovss_peak 0.05 iovss_back 0.15]] peak_iovss] 0.15]
} -result {1 1}

test figures-9 {lowest supply from the sag or the ground, whichever is worse} -body {
    list \
        [near [dict get [figures sag_large [case sag 1.0 ground_up 0.1]] lowest_supply] 2.2] \
        [near [dict get [figures ground_large [case sag 0.1 ground_up 1.0]] lowest_supply] 2.2]
} -result {1 1}

test figures-10 {the highest ring-back is taken, in both orders} -body {
    set times {0 1 2 3 4 5 6 7}
    lmap values {
        {3.3 3.3 0.2 -0.5 0.6 0.0 0.81 0.0}
        {3.3 3.3 0.2 -0.5 0.81 0.0 0.6 0.0}
    } {
        dict get [package_figures::ring_back $times $values fall 0.33 0.33 0 7] level
    }
} -result {0.81 0.81}

test figures-11 {the lowest ring-back after a rise is taken, in both orders} -body {
    set times {0 1 2 3 4 5 6 7}
    lmap values {
        {0 0 3.1 3.8 2.7 3.3 1.99 3.3}
        {0 0 3.1 3.8 1.99 3.3 2.7 3.3}
    } {
        dict get [package_figures::ring_back $times $values rise 2.97 0.33 0 7] level
    }
} -result {1.99 1.99}

test figures-12 {a ring-back that the next edge cuts short is marked and has no ring frequency} -body {
    set figures [figures cut [case ring 0.2 tail 0.3 rest -0.8]]
    list [near [dict get $figures ring_back_fall] 0.3] [dict get $figures cut_fall] [dict get $figures ring_fall]
} -result {1 1 {}}

test figures-13 {a load that creeps on after its turn by less than a ring is not cut} -body {
    set ring [package_figures::ring_back {0 1 2 3 4} {3.3 1.0 0.0 0.1 0.3} fall 0.33 0.33 0 4]
    list [dict get $ring ring] [dict get $ring cut]
} -result {0 0}

test figures-14 {a fall that does not turn before the window closes ends at the close} -body {
    set ring [package_figures::ring_back {0 1 2 3} {3.3 1.0 0.3 0.1} fall 0.33 0.33 0 3]
    list [dict get $ring level] [dict get $ring cut]
} -result {0.1 0}

test figures-15 {ring frequency from the half period between turn and ring-back} -body {
    set figures [figures default $package_case]
    list [near [dict get $figures ring_fall] 250e6 1e-3] [near [dict get $figures ring_rise] 250e6 1e-3]
} -result {1 1}

test figures-16 {a ring-back just under 10 % of vddio above its turn is no ring, just over is} -body {
    list \
        [dict get [figures small_ring [case ring -0.471 rest -0.8 tail -0.8]] ring_fall] \
        [near [dict get [figures ring [case ring -0.469 rest -0.8 tail -0.8]] ring_fall] 250e6 1e-3]
} -result {{} 1}

test figures-17 {a load that rings past 10 % before the input rises has a delay and no rise time} -body {
    set figures [figures early [case tail 0.4 ring 0.2]]
    list [near [dict get $figures rise_delay] [expr {([rise_at [case tail 0.4] 1.65] - 0.1) * 1e-9}]] \
        [dict get $figures rise_transition] [expr {[dict get $figures fall_transition] > 0}]
} -result {1 {} 1}

test figures-18 {a load that dips below 10 % after the input rises times its rise from the last pass} -body {
    set times {0 1 2 3 4 5 6}
    set inputs {0 1.2 1.2 1.2 1.2 1.2 1.2}
    set values {0 0.5 0.1 0.33 1.65 2.97 3.3}
    package_figures::edge $times $inputs $values rise 0.6 1.65 0.33 2.97 0 6
} -result {3.5 2.0}

test figures-19 {resampling interpolates inside the run and holds its ends} -body {
    package_figures::resample {0 1 2 4} {0 10 20 0} {-1 0 0.5 2 3 5}
} -result {0 0 5.0 20.0 10.0 0}

# ------------------------------------------------------------------------------
# Runs that must fail
# ------------------------------------------------------------------------------

test fails-1 {a load that never moves has no edge} -body {
    fails {figures still [case peak 0 trough 0 high 0 low 0 ring 0]} {*never rises*}
} -result 1

test fails-2 {a load that crosses 50 % and stops short of 90 % has a delay, no rise time and its level at the next edge} -body {
    set figures [figures short [case peak 2.9 trough 2.9 high 2.9]]
    list [expr {[dict get $figures rise_delay] > 0}] [dict get $figures rise_transition] \
        [near [dict get $figures ring_back_rise] 2.9] [dict get $figures short_rise] [dict get $figures short_fall]
} -result {1 {} 1 1 0}

test fails-3 {a load that stops just short of 50 % has no edge} -body {
    fails {figures half [case peak 1.64 trough 1.64 high 1.64]} {*never rises through 1.65*}
} -result 1

test fails-4 {a missing waveform fails} -body {
    fails {measure::read_waves [file join $work none.txt]} {*missing*}
} -result 1

test fails-5 {a truncated waveform fails} -body {
    set path [package_wave_file [file join $work whole.txt] $package_case]
    set handle [open $path]
    set lines [lrange [split [string trim [read $handle]] \n] 0 end-4]
    close $handle
    set waves [measure::read_waves [write_case truncated.txt [join $lines \n]]]
    fails {package_figures::period $waves $setup 20e-9} {*run ends at*short of 40 ns*}
} -result 1

test fails-6 {a waveform with a garbled line fails} -body {
    set path [package_wave_file [file join $work whole.txt] $package_case]
    set handle [open $path]
    set text [read $handle]
    close $handle
    set garbled [write_case garbled.txt [string map {"3.3 0 0" "3.3 x 0"} $text]]
    fails {measure::read_waves $garbled} {*no finite number*}
} -result 1

test fails-7 {a run whose period changes by just over 5 mV has not settled} -body {
    fails {figures moving $package_case [case ring 0.5051]} {*v(load1) changes by 5.1*not settled*}
} -result 1

test fails-8 {a change just under 5 mV between periods passes} -body {
    near [dict get [figures steady $package_case [case ring 0.5049]] repeat v(load1)] 0.0049 1e-9
} -result 1

test fails-9 {a period with none before it cannot be checked} -body {
    set waves [measure::read_waves [package_wave_file [file join $work early.txt] $package_case]]
    fails {package_figures::period $waves $setup 0} {*no period before*}
} -result 1

test fails-10 {an error line in the run's log fails the case} -body {
    set base [file join $work logged]
    package_wave_file $base.txt $package_case
    write_case logged.log "Circuit: package\nError: no such vector\n"
    fails {package_bench::edge_figures $base {vdd 1.2 vddio 3.3}} {*Error: no such vector}
} -result 1

test fails-11 {a pad current of the wrong sign fails} -body {
    write_case currents.log "saturation_n = 7.0e-02\nrated_n = 3.0e-02\nsaturation_p = -1.0e-03\nrated_p = 2.0e-02\n"
    fails {package_bench::current_figures [file join $work currents]} {*saturation_p*does not drive*}
} -result 1

test fails-12 {a missing pad current fails} -body {
    write_case partial.log "saturation_n = 7.0e-02\nrated_n = 3.0e-02\n"
    fails {package_bench::current_figures [file join $work partial]} {*no figure saturation_p*}
} -result 1

# ------------------------------------------------------------------------------
# Bodies
# ------------------------------------------------------------------------------

set schematic [file join $cases package_schematic.spice]
set extracted [file join $cases package_extracted.spice]

test bodies-1 {an extracted netlist with split fingers and other names agrees} -body {
    bodies::check $extracted $schematic padcase
} -result {}

test bodies-2 {the level-up LV NMOS body moved to iovss is found} -body {
    bodies::check [file join $cases package_moved.spice] $schematic padcase
} -result {{sg13_lv_nmos with body on iovss: 1 um simulated, 0 um in the schematic} {sg13_lv_nmos with body on vss: 0 um simulated, 1 um in the schematic}}

test bodies-3 {the refusal carries the fixed word} -body {
    fails {package_bench::check_bodies padcase [dict create \
        simulated [file join $cases package_moved.spice] reference $schematic]} "package: BODY-MISMATCH padcase:*"
} -result 1

test bodies-4 {a body tied to its own source moved to another inner net is found} -body {
    set moved [write_case inner.spice [string map {"X4 net_7_m1 pad iovss net_7_m1" "X4 net_7_m1 pad iovss net_9"} \
        [measure::read_text $extracted case]]]
    bodies::check $moved $schematic padcase
} -result {{sg13_hv_pmos with body on internal: 4 um simulated, 0 um in the schematic} {sg13_hv_pmos with body on own drain or source: 0 um simulated, 4 um in the schematic}}

test bodies-5 {a width just past the tolerance differs, one just inside agrees} -body {
    set text [measure::read_text $extracted case]
    list \
        [llength [bodies::check [write_case wide.spice [string map {"vss sg13_lv_nmos w=1u" "vss sg13_lv_nmos w=1.00011u"} $text]] $schematic padcase]] \
        [llength [bodies::check [write_case close.spice [string map {"vss sg13_lv_nmos w=1u" "vss sg13_lv_nmos w=1.00009u"} $text]] $schematic padcase]]
} -result {1 0}

test bodies-6 {a missing netlist fails} -body {
    fails {bodies::check [file join $cases none.spice] $schematic padcase} {*netlist is missing*}
} -result 1

test bodies-7 {a garbled line fails} -body {
    fails {bodies::check [file join $cases package_garbled.spice] $schematic padcase} {*line 9: 'junk' after the parameters*}
} -result 1

test bodies-8 {an unknown device fails} -body {
    set text [string map {sg13_lv_nmos sg13_lv_nmo} [measure::read_text $extracted case]]
    fails {bodies::check [write_case unknown.spice $text] $schematic padcase} {*unknown device sg13_lv_nmo}
} -result 1

test bodies-9 {a transistor with three nets fails} -body {
    set text [string map {"X7 x1_inb c2p vss vss" "X7 x1_inb c2p vss"} [measure::read_text $extracted case]]
    fails {bodies::check [write_case three.spice $text] $schematic padcase} {*has 3 nets, not 4}
} -result 1

test bodies-10 {a netlist without the cell fails} -body {
    fails {bodies::check $extracted $schematic othercase} {*no .subckt othercase}
} -result 1

test bodies-11 {an empty netlist and an unclosed .subckt fail} -body {
    list \
        [fails {bodies::read_netlist [write_case empty.spice "\n"]} {*netlist is empty*}] \
        [fails {bodies::read_netlist [write_case open.spice ".subckt a b\nX1 b b b b sg13_lv_nmos w=1u\n"]} {*ends inside .subckt a}]
} -result {1 1}

test bodies-12 {a transistor without a width fails} -body {
    fails {bodies::devices [bodies::read_netlist [write_case nowidth.spice ".subckt a b\nX1 b b b b sg13_lv_nmos l=1u\n.ends\n"]] a} {*has no width}
} -result 1

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

set corner {name tt process tt vdd 1.2 temp 25 vddio 3.3}

proc deck_job {copies ports} {
    global corner
    dict create kind edge cell padcase netlist case.spice ports $ports corner $corner \
        diodes diodes.lib setup [expr {$copies == 1 ? "one" : "four"}] copies $copies \
        inductance 35 load 50 name case
}

test deck-1 {four pads share one pair of supply inductors, each has its own line and load} -body {
    set text [package_bench::deck [deck_job 4 {c2p iovdd iovss pad vdd vss}]]
    list \
        [regexp -all -line {^xdut\d c2p iovdd iovss pad\d vdd vss padcase$} $text] \
        [regexp -all -line {^l(iovdd|iovss) \S+ (iovdd|iovss) 35n$} $text] \
        [regexp -all -line {^lpad\d pad\d_pin load\d 35n$} $text] \
        [regexp -all -line {^r\S+ \S+ \S+ 0.1$} $text] \
        [regexp -all -line {^cload\d load\d 0 50p$} $text] \
        [string match "package padcase at tt, four pad set-up, 35 nH, 50 pF\n*" $text]
} -result {4 2 4 6 4 1}

test deck-2 {one pad keeps the cell's own port order} -body {
    set text [package_bench::deck [deck_job 1 {vss vdd iovss iovdd c2p pad}]]
    list \
        [regexp -all -line {^xdut1 vss vdd iovss iovdd c2p pad1 padcase$} $text] \
        [regexp -all -line {^xdut} $text]
} -result {1 1}

test deck-3 {the input is a 20 MHz square wave with equal high and low times} -body {
    set text [package_bench::deck [deck_job 1 {c2p iovdd iovss pad vdd vss}]]
    regexp -line {^vc2p c2p 0 pulse\(0 1.2 5e-09 (\S+) (\S+) (\S+) 5e-08\)$} $text -> rise fall width
    list [expr {$rise == $fall}] [near [expr {$width + $rise}] 25e-9 1e-14]
} -result {1 1}

# ------------------------------------------------------------------------------
# Hand check
# ------------------------------------------------------------------------------

proc results_case {name rated one four} {
    set figures [dict create]
    foreach setup {one four} ring [list $one $four] {
        dict set figures skidpad_out_16ma tt $setup 35 50 ring_fall $ring
    }
    set currents [dict create skidpad_out_16ma [dict create tt [dict create rated_n $rated]]]
    write_case $name.results "[dict create run {} figures $figures currents $currents]\n"
}

# 13 ohm on and 0.2 ohm package in 70 nH and 50 pF, one pad
set one_ring [expr {sqrt(1.0 / (70e-9 * 50e-12) - pow(13.2 / 140e-9, 2)) / (2 * acos(-1))}]

test hand-1 {damped ring frequency of one pad from the loop} -body {
    set estimate [package_hand::estimate 1 35 50 [expr {0.4 / 13.0}]]
    list [near [dict get $estimate loop] 70e-9 1e-18] [near [dict get $estimate ohms] 13.2 1e-9] \
        [near [dict get $estimate ring] $one_ring 1.0]
} -result {1 1 1}

test hand-2 {four pads see the pin inductor and four times the supply inductor} -body {
    set estimate [package_hand::estimate 4 35 50 [expr {0.4 / 13.0}]]
    list [near [dict get $estimate loop] 175e-9 1e-18] [near [dict get $estimate ohms] 13.5 1e-9]
} -result {1 1}

test hand-3 {estimates just inside and just past the tolerance, above and below} -body {
    set tolerance $package_hand::tolerance
    list \
        [package_hand::within 1.0 [expr {1.0 + 0.999 * $tolerance}]] \
        [package_hand::within 1.0 [expr {1.0 + 1.001 * $tolerance}]] \
        [package_hand::within 1.0 [expr {1.0 - 0.999 * $tolerance}]] \
        [package_hand::within 1.0 [expr {1.0 - 1.001 * $tolerance}]]
} -result {1 0 1 0}

test hand-4 {a doubled or halved measurement is caught} -body {
    list [package_hand::within 2.0 1.0] [package_hand::within 0.5 1.0]
} -result {0 0}

test hand-5 {a loop damped too far to ring fails} -body {
    fails {package_hand::ring 1e-9 100e-12 13.0} {*damped too far*}
} -result 1

test hand-6 {the check passes on matching runs and names the set-up that differs} -body {
    set four [dict get [package_hand::estimate 4 35 50 [expr {0.4 / 13.0}]] ring]
    set good [results_case good [expr {0.4 / 13.0}] $one_ring $four]
    set bad [results_case bad [expr {0.4 / 13.0}] $one_ring [expr {$four * 2.0}]]
    lassign [package_hand::check $good] rows misses
    lassign [package_hand::check $bad] bad_rows bad_misses
    list $misses $bad_misses [lindex $bad_rows 1 0] [lindex $bad_rows 1 end]
} -result {0 1 four DIFFERS}

test hand-7 {the script fails as a process on doubled results, and on a missing or garbled file} -body {
    set four [dict get [package_hand::estimate 4 35 50 [expr {0.4 / 13.0}]] ring]
    set doubled [results_case doubled [expr {0.4 / 13.0}] [expr {$one_ring * 2.0}] $four]
    set script [file join $root benches package hand.tcl]
    list \
        [catch {exec [info nameofexecutable] $script -results $doubled 2>@1}] \
        [catch {exec [info nameofexecutable] $script -results [file join $work none.results] 2>@1}] \
        [catch {exec [info nameofexecutable] $script -results [write_case garbled.results "figures \{"] 2>@1}]
} -result {1 1 1}

test hand-8 {a case without a ring fails} -body {
    set case [results_case noring [expr {0.4 / 13.0}] "" 5e7]
    fails {package_hand::check $case} {*shows no ring*}
} -result 1

cleanupTests
