# ==============================================================================
# receiver.test  Tests of the receiver speed and ring-back benches
# ==============================================================================

package require Tcl 8.6
package require tcltest 2
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set work  [file join $root build tests receiver]
set cases [file join $root tests cases]

source [file join $root benches receiver receiver.tcl]
source [file join $cases receiver_waves.tcl]

file delete -force $work
file mkdir $work

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc near {a b {tolerance 1e-9}} {
    expr {abs($a - $b) <= $tolerance}
}

proc fails {script pattern} {
    set code [catch {uplevel 1 $script} message]
    expr {$code == 1 && [string match $pattern $message]}
}

proc write_case {name text} {
    global work
    set path [file join $work $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# Toggle setup of the square case, in seconds
set toggle_setup [dict create source v(src) pad v(pad) output v(p2c) half 0.6 period 10e-9 \
    edges [dict get [receiver_bench::timeline 10e-9 2.5e-9 3] edges] stop 32.5e-9]

# Judges the square case with p2c passes and dips, and a pad case that
# defaults to the source.
proc toggle {name passes {dips {}} {pad {}}} {
    global work receiver_square toggle_setup
    set source [receiver_square_points $receiver_square]
    set pad_points [receiver_square_points [dict merge $receiver_square $pad]]
    set path [receiver_wave_file [file join $work $name.txt] \
        [dict create src $source pad $pad_points p2c [receiver_output_points $passes $dips 32.5]] 32.5]
    receiver_judge::toggle [measure::read_waves $path] $toggle_setup
}

proc lagged {rise fall} {
    global receiver_square
    receiver_lagged $receiver_square $rise $fall
}

proc verdict {name passes {dips {}}} {
    receiver_judge::rate_verdict [toggle $name $passes $dips]
}

# Judges a ring case: pad and source ring the same unless the source is
# given, p2c passes as listed.
proc ring {name direction turn level passes {source ""} {commanded ""} {start ""}} {
    global work
    set pad [receiver_ring_points $direction 3.3 $turn $level]
    if {$source eq ""} {
        set source $level
    }
    if {$commanded eq ""} {
        set commanded $level
    }
    set path [receiver_wave_file [file join $work $name.txt] [dict create \
        src [receiver_ring_points $direction 3.3 $turn $source] pad $pad \
        p2c [receiver_output_points $passes {} 40 [expr {$start ne "" ? $start : $direction eq "fall" ? 1.2 : 0.0}]]] 40]
    receiver_judge::ring [measure::read_waves $path] [dict create \
        source v(src) pad v(pad) output v(p2c) direction $direction start 5e-9 \
        half 0.6 vddio 3.3 commanded $commanded]
}

proc run {level second {pad ""}} {
    dict create commanded $level pad [expr {$pad eq "" ? $level : $pad}] second $second
}

# ------------------------------------------------------------------------------
# Toggle rate
# ------------------------------------------------------------------------------

test toggle-1 {p2c half a nanosecond behind every edge follows with a duty of 50 %} -body {
    set found [toggle default [lagged 0.5 0.5]]
    list [dict get $found follows] [lmap duty [dict get $found duties] {near $duty 50.0 1e-6}] \
        [near [lindex [dict get $found delays] 0] 0.5e-9 1e-15] \
        [receiver_judge::rate_verdict $found]
} -result {1 {1 1 1} 1 {1 pass}}

test toggle-2 {a duty of 39.9 % fails and 40.1 % passes} -body {
    list [verdict duty_399 [lagged 1.5 0.49]] [verdict duty_401 [lagged 1.5 0.51]]
} -result {{0 {duty 39.9 %}} {1 pass}}

test toggle-3 {a duty of 60.1 % fails and 59.9 % passes} -body {
    list [verdict duty_601 [lagged 0.49 1.5]] [verdict duty_599 [lagged 0.51 1.5]]
} -result {{0 {duty 60.1 %}} {1 pass}}

test toggle-4 {duty limits of exactly 40 % and 60 % pass} -body {
    set low [dict create follows 1 missed 0 extra 0 wrong 0 duties {40.0 50.0}]
    set high [dict create follows 1 missed 0 extra 0 wrong 0 duties {50.0 60.0}]
    list [receiver_judge::rate_verdict $low] [receiver_judge::rate_verdict $high]
} -result {{1 pass} {1 pass}}

test toggle-5 {one extra edge after the last fall fails} -body {
    set found [toggle extra_one [concat [lagged 0.5 0.5] {{31.0 rise}}]]
    list [dict get $found extra] [dict get $found follows] [receiver_judge::rate_verdict $found]
} -result {1 0 {0 {1 extra edge(s)}}}

test toggle-6 {a dip of p2c to 0.59 V gives two extra edges, one to 0.61 V none} -body {
    set deep [toggle dip_deep [lagged 0.5 0.5] {{15.0 0.59}}]
    set shallow [toggle dip_shallow [lagged 0.5 0.5] {{15.0 0.61}}]
    list [dict get $deep extra] [dict get $deep follows] [dict get $shallow extra] [dict get $shallow follows]
} -result {2 0 0 1}

test toggle-7 {p2c that stays high over one fall misses that fall and the next rise} -body {
    set passes [lagged 0.5 0.5]
    set found [toggle missed [lreplace $passes 3 4]]
    list [dict get $found missed] [dict get $found extra] [dict get $found wrong] [receiver_judge::rate_verdict $found]
} -result {2 0 0 {0 {2 missed edge(s)}}}

test toggle-8 {an output edge just after the next input edge starts is late, just before it is not} -body {
    set late [toggle late [lagged 5.01 5.01]]
    set inside [toggle inside [lagged 4.99 4.99]]
    list [dict get $late follows] [dict get $late missed] [dict get $late wrong] [dict get $inside follows]
} -result {0 1 5 1}

test toggle-9 {an inverted p2c has the wrong sense in every window} -body {
    set passes [lmap pass [lagged 0.5 0.5] {
        list [lindex $pass 0] [expr {[lindex $pass 1] eq "rise" ? "fall" : "rise"}]
    }]
    set found [toggle inverted $passes]
    list [dict get $found wrong] [dict get $found follows]
} -result {6 0}

test toggle-10 {a p2c pulse before the first input edge counts as extra} -body {
    set found [toggle early [concat {{1.0 rise} {1.5 fall}} [lagged 0.5 0.5]]]
    list [dict get $found extra] [dict get $found follows]
} -result {2 0}

test toggle-11 {a p2c that never moves is a failed measurement} -body {
    fails {toggle still {}} {*never passes 0.6 V*measured nothing*}
} -result 1

test toggle-12 {a pad that stops at 1.99 V fails, one that touches VIH passes} -body {
    list \
        [fails {toggle pad_short [lagged 0.5 0.5] {} {high 1.99}} {*pad gives the edges*rise window*}] \
        [dict get [toggle pad_touch [lagged 0.5 0.5] {} {high 2.0}] follows]
} -result {1 1}

test toggle-13 {a pad that falls to 0.81 V only fails, one that touches VIL passes} -body {
    list \
        [fails {toggle pad_high_low [lagged 0.5 0.5] {} {low 0.81}} {*pad gives the edges*fall window*}] \
        [dict get [toggle pad_low_touch [lagged 0.5 0.5] {} {low 0.8 start 0.8}] follows]
} -result {1 1}

test toggle-14 {a pad that starts between VIL and VIH fails} -body {
    fails {toggle pad_middle [lagged 0.5 0.5] {} {start 1.2}} {*pad starts at 1.2 V*}
} -result 1

test toggle-15 {a run that ends before the last window closes fails} -body {
    set path [receiver_wave_file [file join $work short.txt] [dict create \
        src [receiver_square_points $receiver_square] pad [receiver_square_points $receiver_square] \
        p2c [receiver_output_points [lagged 0.5 0.5] {} 32.5]] 32.0]
    fails {receiver_judge::toggle [measure::read_waves $path] $toggle_setup} {*run ends at 32 ns, short of 32.5 ns*}
} -result 1

test toggle-16 {a missing waveform fails} -body {
    fails {measure::read_waves [file join $work none.txt]} {*missing*}
} -result 1

test toggle-17 {a garbled waveform fails} -body {
    fails {measure::read_waves [file join $cases receiver_garbled.txt]} {*line 4*no finite number*}
} -result 1

test toggle-18 {a waveform without the p2c vector fails} -body {
    set path [write_case nop2c.txt "time v(src) v(pad)\n0 0 0\n32.5e-9 0 0\n"]
    fails {receiver_judge::toggle [measure::read_waves $path] $toggle_setup} {*no vector v(p2c)*}
} -result 1

# ------------------------------------------------------------------------------
# Duty and highest rate
# ------------------------------------------------------------------------------

test duty-1 {the duty range takes the lowest and highest, in both orders} -body {
    list [receiver_judge::duty_range {45.0 55.0 50.0}] [receiver_judge::duty_range {55.0 50.0 45.0}]
} -result {{45.0 55.0} {45.0 55.0}}

test duty-2 {the worst duty of several periods fails a rate, first or last} -body {
    set first [dict create follows 1 missed 0 extra 0 wrong 0 duties {39.9 50.0 50.0}]
    set last [dict create follows 1 missed 0 extra 0 wrong 0 duties {50.0 50.0 60.1}]
    list [lindex [receiver_judge::rate_verdict $first] 0] [lindex [receiver_judge::rate_verdict $last] 0]
} -result {0 0}

test duty-3 {an empty duty list fails} -body {
    fails {receiver_judge::duty_range {}} {*no duty cycle*}
} -result 1

test highest-1 {the search stops at the first failure, in either order of the rates} -body {
    list \
        [receiver_judge::highest_rate {50 1 100 1 200 0 400 1}] \
        [receiver_judge::highest_rate {400 1 200 0 100 1 50 1}]
} -result {{rate 100} {rate 100}}

test highest-2 {rates sort as numbers, not as words} -body {
    receiver_judge::highest_rate {400 1 50 1 100 0 200 1}
} -result {rate 50}

test highest-3 {every rate passing is above the list, the lowest failing is none} -body {
    list \
        [receiver_judge::highest_rate {50 1 100 1 200 1 400 1}] \
        [receiver_judge::highest_rate {50 0 100 1 200 1 400 1}]
} -result {{above 400} {none 50}}

test highest-4 {no rate at all fails} -body {
    fails {receiver_judge::highest_rate {}} {*no rate*}
} -result 1

# ------------------------------------------------------------------------------
# Ring-back
# ------------------------------------------------------------------------------

test ring-1 {a clean fall has one edge, and the pad's ring-back and undershoot are measured} -body {
    set found [ring clean fall -1.5 1.2 {{7 fall}}]
    list [dict get $found edges] [dict get $found second] \
        [near [dict get $found pad] 1.2] [near [dict get $found source] 1.2] [near [dict get $found pad_extreme] -1.5]
} -result {1 0 1 1 1}

test ring-2 {p2c that rises and falls again at the ring-back shows a second edge} -body {
    set found [ring second fall -1.5 1.9 {{7 fall} {19 rise} {21 fall}}]
    list [dict get $found edges] [dict get $found second] [near [dict get $found second_at] 19e-9 1e-15]
} -result {3 1 1}

test ring-3 {one further pass of p2c is already a second edge} -body {
    set found [ring second_one fall -1.5 1.9 {{7 fall} {19 rise}}]
    list [dict get $found edges] [dict get $found second]
} -result {2 1}

test ring-4 {a rise with a dip and a second edge, and one without} -body {
    set clean [ring rise_clean rise 4.8 2.4 {{7 rise}}]
    set second [ring rise_second rise 4.8 1.0 {{7 rise} {19 fall} {21 rise}}]
    list [dict get $clean second] [near [dict get $clean pad] 2.4] [near [dict get $clean pad_extreme] 4.8] \
        [dict get $second second]
} -result {0 1 1 1}

test ring-5 {a p2c that never moves is a failed measurement} -body {
    fails {ring still fall -1.5 1.2 {}} {*never passes*measured nothing*}
} -result 1

test ring-6 {a first output edge of the wrong sense fails} -body {
    fails {ring wrong fall -1.5 1.2 {{7 rise}} "" "" 0.0} {*first pass is a rise after a pad fall*}
} -result 1

test ring-7 {an output edge before the pad edge fails} -body {
    fails {ring before fall -1.5 1.2 {{4 fall}}} {*before the edge*}
} -result 1

test ring-8 {a source 6 mV off the commanded level fails, 4 mV off passes} -body {
    list \
        [fails {ring off fall -1.5 1.206 {{7 fall}} 1.206 1.2} {*source rings back to 1.2060 V, not to the commanded 1.2000 V*}] \
        [dict get [ring near fall -1.5 1.204 {{7 fall}} 1.204 1.2] second]
} -result {1 0}

test ring-9 {a pad that never passes 10 % of vddio fails} -body {
    set shallow {0 3.3 5 3.3 10 0.34 20 1.2 30 0.34 40 0.34}
    set path [receiver_wave_file [file join $work shallow.txt] [dict create \
        src [receiver_ring_points fall 3.3 -1.5 1.2] pad $shallow p2c {0 1.2 6.95 1.2 7.05 0 40 0}] 40]
    fails {receiver_judge::ring [measure::read_waves $path] [dict create \
        source v(src) pad v(pad) output v(p2c) direction fall start 5e-9 half 0.6 vddio 3.3 commanded 1.2]} \
        {*pad never passes 0.33 V*}
} -result 1

test sweep-1 {the first second edge after a fall is the lowest level, in either order of runs} -body {
    set runs [list [run 0.80 0] [run 0.90 0] [run 1.00 1] [run 1.10 1]]
    set forward [receiver_judge::first_second_edge $runs fall]
    set backward [receiver_judge::first_second_edge [lreverse $runs] fall]
    list [dict get $forward commanded] [dict get $forward clean_commanded] \
        [dict get $backward commanded] [dict get $backward clean_commanded] [dict get $forward monotonic]
} -result {1.00 0.90 1.00 0.90 1}

test sweep-2 {the first second edge after a rise is the highest level, in either order of runs} -body {
    set runs [list [run 2.40 1] [run 2.60 0] [run 2.30 1] [run 2.50 0]]
    set found [receiver_judge::first_second_edge $runs rise]
    set again [receiver_judge::first_second_edge [lreverse $runs] rise]
    list [dict get $found commanded] [dict get $found clean_commanded] [dict get $again commanded]
} -result {2.40 2.50 2.40}

test sweep-3 {a sweep without a second edge gives its last clean level} -body {
    set found [receiver_judge::first_second_edge [list [run 1.80 0] [run 0.80 0] [run 1.30 0]] fall]
    list [dict get $found found] [dict get $found clean_commanded]
} -result {0 1.80}

test sweep-4 {a second edge at the first level has no clean level before it} -body {
    set found [receiver_judge::first_second_edge [list [run 0.90 1] [run 0.80 1]] fall]
    list [dict get $found found] [dict get $found commanded] [dict get $found clean_commanded]
} -result {1 0.80 {}}

test sweep-5 {a clean run beyond the first second edge is marked} -body {
    dict get [receiver_judge::first_second_edge [list [run 0.80 0] [run 0.90 1] [run 1.00 0]] fall] monotonic
} -result 0

test sweep-6 {the pad level travels with its run} -body {
    set found [receiver_judge::first_second_edge [list [run 1.00 0 1.012] [run 1.10 1 1.108]] fall]
    list [dict get $found pad] [dict get $found clean_pad]
} -result {1.108 1.012}

test sweep-7 {an empty sweep fails} -body {
    fails {receiver_judge::first_second_edge {} fall} {*no run*}
} -result 1

test fine-1 {fine levels lie strictly between the bracketing levels, in sweep order} -body {
    list [receiver_judge::fine_levels 0.90 1.00 0.01] [receiver_judge::fine_levels 2.00 1.90 0.01]
} -result {{0.910 0.920 0.930 0.940 0.950 0.960 0.970 0.980 0.990} {1.990 1.980 1.970 1.960 1.950 1.940 1.930 1.920 1.910}}

# ------------------------------------------------------------------------------
# Sources and decks
# ------------------------------------------------------------------------------

# Second turn of the capacitor of a series RLC after a step, by its
# damped response.
proc second_turn {network from to} {
    set resistance [dict get $network resistance]
    set inductance [dict get $network inductance]
    set capacitance [dict get $network capacitance]
    set alpha [expr {$resistance / (2.0 * $inductance)}]
    set omega [expr {sqrt(1.0 / ($inductance * $capacitance) - $alpha * $alpha)}]
    set time [expr {2.0 * acos(-1.0) / $omega}]
    expr {$to + ($from - $to) * exp(-$alpha * $time) * (cos($omega * $time) + $alpha / $omega * sin($omega * $time))}
}

test network-1 {the RLC turns a second time at the commanded level after a fall and a rise} -body {
    set fall [receiver_bench::ring_network 3.3 0.0 1.15 50e6 1e-12]
    set rise [receiver_bench::ring_network 0.0 3.6 1.6 50e6 1e-12]
    list [near [second_turn $fall 3.3 0.0] 1.15 1e-9] [near [second_turn $rise 0.0 3.6] 1.6 1e-9] \
        [near [dict get $fall first_turn] [expr {-sqrt(3.3 * 1.15)}] 1e-9] \
        [near [dict get $rise first_turn] [expr {3.6 + sqrt(3.6 * 2.0)}] 1e-9]
} -result {1 1 1 1}

test network-2 {the RLC rings at the given frequency} -body {
    set network [receiver_bench::ring_network 3.3 0.0 1.15 50e6 1e-12]
    set alpha [expr {[dict get $network resistance] / (2.0 * [dict get $network inductance])}]
    set omega [expr {sqrt(1.0 / ([dict get $network inductance] * 1e-12) - $alpha * $alpha)}]
    near [expr {$omega / (2.0 * acos(-1.0))}] 50e6 1e-3
} -result 1

test network-3 {a ring-back level beyond the edge's start or at its end fails} -body {
    list \
        [fails {receiver_bench::ring_network 3.3 0.0 3.4 50e6 1e-12} {*does not lie between*}] \
        [fails {receiver_bench::ring_network 3.3 0.0 0.0 50e6 1e-12} {*does not lie between*}] \
        [fails {receiver_bench::ring_network 0.0 3.3 3.3 50e6 1e-12} {*does not lie between*}]
} -result {1 1 1}

test timeline-1 {the square wave rises at whole periods and falls half a period later} -body {
    set times [receiver_bench::timeline 10.0 2.5 2]
    list [dict get $times edges] [dict get $times stop]
} -result {{{rise 2.5} {fall 7.5} {rise 12.5} {fall 17.5}} 22.5}

# A job of the given kind for the deck writer, with a made-up kit root
proc deck_job {kind args} {
    global cases
    set corner {name tt process tt vdd 1.2 vddio 3.3 temp 25}
    set job [dict create kind $kind cell skidpad_in netlist [file join $cases receiver_ports.spice] \
        ports {iovdd iovss p2c pad vdd vss} corner $corner diodes /case/diodes.lib name case_$kind]
    dict merge $job $args
}

test deck-1 {the speed deck holds the source, the network and the receiver in its port order} -setup {
    set saved [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : ""}]
    set ::env(PDK_ROOT) /case/pdk
} -body {
    set text [receiver_bench::deck [deck_job speed rate 100 share 10 period 10e-9 lead 2.5e-9 \
        ramp 1e-9 step 10e-12 stop 62.5e-9]]
    list \
        [regexp {\nvsrc +src +0 pulse\(0 3.3 2.5e-09 1e-09 1e-09 4e-09 1e-08\)} $text] \
        [regexp {\nrsrc +src +line 50\n} $text] [regexp {\nlsrc +line +pad +7e-09\n} $text] \
        [regexp {\nxrx +iovdd iovss p2c pad vdd vss skidpad_in\n} $text] \
        [regexp {cornerRES.lib res_typ} $text] [regexp {@} $text]
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -result {1 1 1 1 1 0}

test deck-2 {the ring deck steps into the RLC of the commanded level} -setup {
    set saved [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : ""}]
    set ::env(PDK_ROOT) /case/pdk
} -body {
    set corner {name ss process ss vdd 1.08 vddio 3.0 temp 125}
    set job [receiver_bench::ring_job skidpad_in [list schematic [file join $cases receiver_ports.spice]] \
        $corner /case/diodes.lib fall 1.2]
    set network [dict get $job network]
    set text [receiver_bench::deck $job]
    list \
        [regexp {\nvstep +step +0 +pwl\(0 3 5e-09 3 5.01e-09 0\)} $text] \
        [regexp "\nrring +step +ring_r +[receiver_bench::number [dict get $network resistance]]\n" $text] \
        [regexp {cornerRES.lib res_wcs} $text] [regexp {\.temp 125} $text] [dict get $job name]
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -result {1 1 1 1 ring_skidpad_in_ss_fall_1.20}

test deck-3 {a template left with a placeholder fails} -body {
    fails {receiver_bench::fill speed.sp {cell x}} {*is not filled*}
} -result 1

# ------------------------------------------------------------------------------
# Netlists and switching levels
# ------------------------------------------------------------------------------

test netlist-1 {the extracted netlist is taken where it exists, else the schematic's} -body {
    set build [file join $work build_both]
    file mkdir [file join $build extracted] [file join $build spice]
    write_case build_both/extracted/skidpad_in.spice "* case\n"
    write_case build_both/spice/skidpad_in.spice "* case\n"
    set both [lindex [receiver_bench::own_netlist $build] 0]
    file delete [file join $build extracted skidpad_in.spice]
    set schematic [lindex [receiver_bench::own_netlist $build] 0]
    list $both $schematic
} -result {extracted schematic}

test netlist-2 {no netlist of skidpad_in fails} -body {
    fails {receiver_bench::own_netlist [file join $work nobuild]} {*run tclsh flow/flow.tcl netlist skidpad_in*}
} -result 1

test ports-1 {ports are read in order across a continuation line} -body {
    receiver_bench::subckt_ports [file join $cases receiver_ports.spice] skidpad_in
} -result {iovdd iovss p2c pad vdd vss}

test ports-2 {a cell with other ports, a missing cell and a cell defined twice fail} -body {
    set twice [write_case twice.spice ".subckt skidpad_in iovdd iovss p2c pad vdd vss\n.ends\n.subckt skidpad_in iovdd iovss p2c pad vdd vss\n.ends\n"]
    list \
        [fails {receiver_bench::subckt_ports [file join $cases receiver_ports.spice] skidpad_in_c2p} {*has the ports*}] \
        [fails {receiver_bench::subckt_ports [file join $cases receiver_ports.spice] nokit_in} {*has no .subckt nokit_in*}] \
        [fails {receiver_bench::subckt_ports $twice skidpad_in} {*defines skidpad_in twice*}] \
        [fails {receiver_bench::subckt_ports [file join $work none.spice] skidpad_in} {*missing or empty*}]
} -result {1 1 1 1}

test switching-1 {switching levels are read from the log} -body {
    set figures [receiver_bench::switching_figures [file join $cases receiver_switching.out] 3.3]
    list [near [dict get $figures rise] 1.704] [near [dict get $figures fall] 1.158]
} -result {1 1}

test switching-2 {a failed measure and a level outside the supply fail} -body {
    list \
        [fails {receiver_bench::switching_figures [file join $cases receiver_switching_failed.out] 3.3} {*line *Error: measure*vth_fall*}] \
        [fails {receiver_bench::switching_figures [file join $cases receiver_switching.out] 1.5} {*rise switching level 1.704 V lies outside*}]
} -result {1 1}

# ------------------------------------------------------------------------------
# Board ring-backs
# ------------------------------------------------------------------------------

proc answer {found commanded pad clean_commanded clean_pad} {
    dict create found $found commanded $commanded pad $pad clean_commanded $clean_commanded \
        clean_pad $clean_pad monotonic 1
}

test board-1 {a receiver is clean, shows a second edge or is undecided at a board level} -body {
    set answers [dict create \
        clean {tt {fall {}}} second {tt {fall {}}} between {tt {fall {}}} start {tt {fall {}}}]
    dict set answers clean tt fall [answer 1 1.20 1.20 1.19 1.19]
    dict set answers second tt fall [answer 1 1.15 1.15 1.14 1.14]
    dict set answers between tt fall [answer 1 1.151 1.151 1.149 1.149]
    dict set answers start tt fall [answer 1 0.80 0.80 "" ""]
    set receiver_bench::boards {tt 1.15}
    lmap line [receiver_bench::board_lines $answers {clean second between start}] {
        lindex [split $line :] 1
    }
} -result {{ clean clean (clean up to a pad level of 1.190 V)} { second second edge (first at a pad level of 1.150 V)} { between not decided by the sweep} { start second edge (first at a pad level of 0.800 V)}}

cleanupTests
