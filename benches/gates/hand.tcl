# ==============================================================================
# hand.tcl  Settled g1n and g1p against one threshold
# ==============================================================================

package require Tcl 8.6

namespace eval estimate {
    variable root    [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable results [file join $root build gates]
    variable corners {tt ss}

    # Figure over estimate. Once below its threshold, M2 discharges g1n
    # further by about n vT ln(I t / (C n vT)) in the time t, with I the
    # criterion current and C mostly the gate oxide of M1, one or two
    # sub-threshold swings in 20 ns. Where M2 has not yet reached its
    # threshold at 20 ns, g1n lies above it by the overdrive of the current
    # that M2 still carries. The bounds leave a fifth of a threshold below
    # and half a threshold above for these, and the same holds for g1p and
    # M2P. Half or twice the estimate fails.
    variable bounds {0.8 1.5}
}

proc estimate::fail {message} {
    return -code error -errorcode {ESTIMATE} "hand: $message"
}

proc estimate::number {result path what} {
    if {![dict exists $result {*}$path]} {
        fail "the results hold no $what"
    }
    set value [dict get $result {*}$path]
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
        fail "$what is '$value', no finite number"
    }
    return $value
}

# One corner's results as written by gates.tcl.
proc estimate::read {path} {
    if {![file isfile $path]} {
        fail "results are missing: $path"
    }
    set handle [open $path]
    set text [string trim [::read $handle]]
    close $handle
    if {[catch {dict size $text}] || $text eq ""} {
        fail "$path is no dict of results"
    }
    return $text
}

# Rows of figure against estimate: g1n above iovss after the pad falls
# against M2's threshold with its body on its source, and g1p below iovdd
# after the pad rises against M2P's threshold with its body on iovss.
proc estimate::compare {result} {
    variable bounds
    lassign $bounds low high
    set vddio [number $result vddio "vddio"]
    set rows {}
    foreach {gate figure threshold} [list \
        g1n [number $result {edges fall g1n level} "g1n level"] \
            [number $result {drive m2_threshold} "M2 threshold"] \
        g1p [expr {$vddio - [number $result {edges rise g1p level} "g1p level"]}] \
            [number $result {drive m2p_threshold} "M2P threshold"]] {
        if {$threshold <= 0.0} {
            fail "the $gate estimate is $threshold V, not above zero"
        }
        set ratio [expr {$figure / $threshold}]
        lappend rows [list $gate $figure $threshold $ratio [expr {$ratio >= $low && $ratio <= $high}]]
    }
    return $rows
}

proc estimate::main {argv} {
    variable results
    variable corners
    variable bounds
    foreach {option value} $argv {
        switch -- $option {
            -results { set results [file normalize $value] }
            -corners { set corners $value }
            default  { fail "unknown option '$option' (-results -corners)" }
        }
    }
    if {[llength $argv] % 2} {
        fail "options take a value each"
    }
    set missed 0
    foreach corner $corners {
        set path [file join $results $corner.results]
        set result [read $path]
        puts "hand: $corner, [dict get $result netlist]"
        foreach row [compare $result] {
            lassign $row gate figure threshold ratio ok
            puts [format "  %s %.3f V from its rail, one threshold %.3f V, ratio %.3f, bounds %s to %s: %s" \
                $gate $figure $threshold $ratio {*}$bounds [expr {$ok ? "pass" : "FAIL"}]]
            incr missed [expr {!$ok}]
        }
    }
    if {$missed} {
        fail "$missed figures lie outside their bounds"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {estimate::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
