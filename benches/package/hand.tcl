# ==============================================================================
# hand.tcl  Ring frequency of the package runs against a hand estimate
# ==============================================================================

package require Tcl 8.6

namespace eval package_hand {
    variable root    [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable results [file join $root build package package.results]

    # The standard pad behind 35 nH and 50 pF at tt, one pad and four
    variable driver     skidpad_out_16ma
    variable corner     tt
    variable inductance 35
    variable load       50
    variable setups     {one 1 four 4}

    # Package resistance in series with every inductor, ohm, and the pad
    # level of the rated current run, V
    variable resistance 0.1
    variable pad_drop   0.4

    # Largest difference between estimate and measurement, as a share of
    # the measurement. Both sides leave out the die's own capacitance and
    # the ringing of the die supplies, and the on-resistance is that of the
    # DC run, which moves the damped frequency by a few percent only. A
    # factor of 2 in L or C moves the frequency by 41 %, and leaving out
    # the shared supply inductor of four pads by 58 %.
    variable tolerance 0.1
}

proc package_hand::fail {message} {
    return -code error -errorcode {PACKAGE_HAND} "package_hand: $message"
}

# Damped ring frequency of the series loop of inductance, on-resistance and
# load after the pad has fallen: the load's voltage obeys
# L C v'' + R C v' + v = 0, so alpha = R / 2L and the loop rings at
# sqrt(1 / LC - alpha^2) / 2 pi.
proc package_hand::ring {inductance capacitance resistance} {
    foreach value [list $inductance $capacitance] {
        if {![string is double -strict $value] || $value <= 0} {
            fail "inductance and capacitance must be above zero, not '$value'"
        }
    }
    if {![string is double -strict $resistance] || $resistance < 0} {
        fail "resistance must be zero or more, not '$resistance'"
    }
    set natural [expr {1.0 / ($inductance * $capacitance)}]
    set alpha [expr {$resistance / (2.0 * $inductance)}]
    if {$alpha * $alpha >= $natural} {
        fail [format "the loop of %.4g nH, %.4g pF and %.4g ohm is damped too far to ring" \
            [expr {$inductance * 1e9}] [expr {$capacitance * 1e12}] $resistance]
    }
    expr {sqrt($natural - $alpha * $alpha) / (2.0 * acos(-1.0))}
}

# Each of n pads that switch together sees its own pin inductor and n times
# the shared supply inductor, because the supply inductor carries n equal
# currents. The loop resistance is the pull-down's on-resistance from the
# rated current run and the series resistance of the same inductors.
proc package_hand::estimate {copies inductance load rated} {
    variable resistance
    variable pad_drop
    if {![string is double -strict $rated] || $rated <= 0} {
        fail "the rated pull-down current must be above zero, not '$rated'"
    }
    set loop [expr {(1 + $copies) * $inductance * 1e-9}]
    set ohms [expr {$pad_drop / $rated + (1 + $copies) * $resistance}]
    dict create loop $loop ohms $ohms ring [ring $loop [expr {$load * 1e-12}] $ohms]
}

proc package_hand::within {measured estimate} {
    variable tolerance
    expr {abs($estimate - $measured) <= $tolerance * abs($measured)}
}

proc package_hand::read_results {path} {
    if {![file isfile $path]} {
        fail "package results are missing: $path; run tclsh benches/package/package.tcl"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {[catch {dict size $text}] || ![dict exists $text figures] || ![dict exists $text currents]} {
        fail "$path is no package results file"
    }
    return $text
}

# Rows of {set-up measured estimate loop ohms verdict}; fails on any row
# outside the tolerance or without its figures.
proc package_hand::check {path} {
    variable driver
    variable corner
    variable inductance
    variable load
    variable setups
    set results [read_results $path]
    if {![dict exists $results currents $driver $corner rated_n]} {
        fail "$path has no rated pull-down current of $driver at $corner"
    }
    set rated [dict get $results currents $driver $corner rated_n]
    set rows {}
    set misses 0
    foreach {setup copies} $setups {
        set key [list figures $driver $corner $setup $inductance $load ring_fall]
        if {![dict exists $results {*}$key]} {
            fail "$path has no ring frequency of $driver at $corner, $setup pad set-up, $inductance nH, $load pF"
        }
        set measured [dict get $results {*}$key]
        if {![string is double -strict $measured] || $measured <= 0} {
            fail "$driver at $corner, $setup pad set-up, $inductance nH, $load pF shows no ring ('$measured')"
        }
        set estimate [estimate $copies $inductance $load $rated]
        set verdict [expr {[within $measured [dict get $estimate ring]] ? "agrees" : "DIFFERS"}]
        if {$verdict ne "agrees"} {
            incr misses
        }
        lappend rows [list $setup $measured [dict get $estimate ring] [dict get $estimate loop] [dict get $estimate ohms] $verdict]
    }
    list $rows $misses
}

proc package_hand::main {argv} {
    variable results
    variable tolerance
    variable driver
    variable corner
    variable inductance
    variable load
    set path $results
    foreach {option value} $argv {
        switch -- $option {
            -results { set path $value }
            default  { fail "unknown option '$option' (-results)" }
        }
    }
    lassign [check $path] rows misses
    puts [format "ring frequency after the fall of %s at %s, %s nH, %s pF, tolerance %.0f %%" \
        $driver $corner $inductance $load [expr {$tolerance * 100}]]
    foreach row $rows {
        lassign $row setup measured estimate loop ohms verdict
        puts [format "  %-5s pad set-up  measured %6.1f MHz  estimate %6.1f MHz (L %5.1f nH, R %5.2f ohm)  %s" \
            $setup [expr {$measured * 1e-6}] [expr {$estimate * 1e-6}] [expr {$loop * 1e9}] $ohms $verdict]
    }
    if {$misses > 0} {
        fail "$misses estimates differ from the measurement by more than [expr {round($tolerance * 100)}] %"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {package_hand::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
