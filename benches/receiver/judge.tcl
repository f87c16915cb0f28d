# ==============================================================================
# judge.tcl  Toggle, duty and ring-back judgement of receiver runs
# ==============================================================================

package require Tcl 8.6

namespace eval receiver_judge {

    # LVCMOS 3.3 V input levels, V
    variable vil 0.8
    variable vih 2.0

    # p2c duty cycle that a rate must hold, percent
    variable duty_low  40.0
    variable duty_high 60.0

    # Largest difference between the source's ring-back and the commanded
    # level, V
    variable command_tolerance 0.005

    # Level that an edge at the pad or source must pass before its ring-back
    # counts, in percent of vddio from the rail it leaves
    variable ring_pass 10
}

proc receiver_judge::fail {message} {
    return -code error -errorcode {RECEIVER_JUDGE} "receiver_judge: $message"
}

proc receiver_judge::ns {seconds} {
    format %.4g [expr {$seconds * 1e9}]
}

# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------

# Every pass of a signal through level in either direction, as a time-ordered
# list of {time direction}.
proc receiver_judge::passes {times values level} {
    set found {}
    foreach direction {rise fall} {
        foreach at [measure::crossings $times $values $level $direction] {
            lappend found [list $at $direction]
        }
    }
    lsort -real -index 0 $found
}

# Edges of the pad judged against VIL and VIH: a rise is counted when the
# pad reaches VIH after it last lay at or below VIL, a fall when it reaches
# VIL after it last lay at or above VIH. Each edge is {direction leave
# reach}, where leave is the pad's last pass out of the level it left. A pad
# that starts between the two levels has no state and fails.
proc receiver_judge::pad_edges {times values low high} {
    set first [lindex $values 0]
    if {$first <= $low} {
        set state low
    } elseif {$first >= $high} {
        set state high
    } else {
        fail [format "the pad starts at %.4g V, between %s V and %s V" $first $low $high]
    }
    set edges {}
    set leave [lindex $times 0]
    set time0 [lindex $times 0]
    set value0 $first
    foreach time1 [lrange $times 1 end] value1 [lrange $values 1 end] {
        if {$state eq "low"} {
            if {$value0 <= $low && $value1 > $low} {
                set leave [expr {$time0 + ($time1 - $time0) * ($low - $value0) / ($value1 - $value0)}]
            }
            if {$value1 >= $high} {
                set reach [expr {$value0 >= $high ? $time0 : $time0 + ($time1 - $time0) * ($high - $value0) / ($value1 - $value0)}]
                lappend edges [list rise $leave $reach]
                set state high
                set leave $reach
            }
        } else {
            if {$value0 >= $high && $value1 < $high} {
                set leave [expr {$time0 + ($time1 - $time0) * ($value0 - $high) / ($value0 - $value1)}]
            }
            if {$value1 <= $low} {
                set reach [expr {$value0 <= $low ? $time0 : $time0 + ($time1 - $time0) * ($value0 - $low) / ($value0 - $value1)}]
                lappend edges [list fall $leave $reach]
                set state low
                set leave $reach
            }
        }
        set time0 $time1
        set value0 $value1
    }
    return $edges
}

# ------------------------------------------------------------------------------
# Toggle rate
# ------------------------------------------------------------------------------

# Judges one run of a pad square wave. The setup holds the vector names
# (pad, output), the output's middle level (half), the period, the
# source edges as {direction start} in time order and the end of the run
# (stop). Each edge's window runs from its start to the next edge's start,
# or to stop. The pad must give exactly one edge of the source's sense in
# every window and none before the first. The output passes when every
# window holds exactly one pass through half, of the window's sense, and no
# pass lies before the first window. An output that never passes half is a
# failed measurement.
proc receiver_judge::toggle {waves setup} {
    variable vil
    variable vih
    set times [measure::vector $waves time]
    set stop [dict get $setup stop]
    set edges [dict get $setup edges]
    if {[llength $edges] == 0} {
        fail "the setup has no source edge"
    }
    if {[lindex $times end] < $stop * (1.0 - 1e-9)} {
        fail "the run ends at [ns [lindex $times end]] ns, short of [ns $stop] ns"
    }
    set starts [lmap edge $edges {lindex $edge 1}]
    set bounds [concat $starts [list $stop]]
    set pad_values [measure::vector $waves [dict get $setup pad]]
    set output_values [measure::vector $waves [dict get $setup output]]

    # Pad edges, one per window
    set pad [pad_edges $times $pad_values $vil $vih]
    set windows [lrepeat [llength $edges] {}]
    foreach edge $pad {
        lassign $edge direction leave reach
        set index [window_of $bounds $reach]
        if {$index < 0} {
            fail "the pad has a $direction edge at [ns $reach] ns, before the first source edge"
        }
        if {$index >= [llength $edges]} {
            continue
        }
        lset windows $index end+1 $direction
    }
    foreach edge $edges found $windows {
        lassign $edge direction start
        if {$found ne [list $direction]} {
            set level [expr {$direction eq "rise" ? $vih : $vil}]
            fail "the pad gives the edges '$found' against VIL $vil V and VIH $vih V in the $direction window from [ns $start] ns, not one $direction to $level V"
        }
    }

    # Output passes, counted per window
    set outputs [passes $times $output_values [dict get $setup half]]
    if {[llength $outputs] == 0} {
        fail "the output never passes [dict get $setup half] V, so the run measured nothing"
    }
    set counts [lrepeat [llength $edges] {}]
    set early 0
    foreach output $outputs {
        lassign $output at direction
        set index [window_of $bounds $at]
        if {$index < 0} {
            incr early
        } elseif {$index < [llength $edges]} {
            lset counts $index end+1 $output
        }
    }
    set missed 0
    set extra $early
    set wrong 0
    set matched {}
    foreach edge $edges found $counts {
        if {[llength $found] == 0} {
            incr missed
            lappend matched ""
            continue
        }
        incr extra [expr {[llength $found] - 1}]
        if {[lindex $found 0 1] ne [lindex $edge 0]} {
            incr wrong
            lappend matched ""
        } else {
            lappend matched [lindex $found 0 0]
        }
    }
    set follows [expr {$missed == 0 && $extra == 0 && $wrong == 0}]

    # Duty from each output rise to the next fall, over the period
    set duties {}
    if {$follows} {
        set period [dict get $setup period]
        for {set index 0} {$index + 1 < [llength $edges]} {incr index} {
            if {[lindex $edges $index 0] eq "rise"} {
                set high [expr {[lindex $matched $index+1] - [lindex $matched $index]}]
                lappend duties [expr {100.0 * $high / $period}]
            }
        }
        if {[llength $duties] == 0} {
            fail "no rise followed by a fall at the output, so no duty cycle"
        }
    }
    dict create follows $follows missed $missed extra $extra wrong $wrong duties $duties \
        delays [lmap edge $edges at $matched {expr {$at eq "" ? "" : $at - [lindex $edge 1]}}]
}

# Index of the window holding a time: -1 before the first bound, the count
# of windows at or after the last.
proc receiver_judge::window_of {bounds at} {
    set index -1
    foreach bound $bounds {
        if {$at < $bound} {
            return $index
        }
        incr index
    }
    return $index
}

# Lowest and highest of a list of duty cycles.
proc receiver_judge::duty_range {duties} {
    if {[llength $duties] == 0} {
        fail "no duty cycle to range"
    }
    set sorted [lsort -real $duties]
    list [lindex $sorted 0] [lindex $sorted end]
}

# Verdict of one rate: the output follows the pad and every duty cycle lies
# within duty_low and duty_high. Returns {pass reason}.
proc receiver_judge::rate_verdict {toggle} {
    variable duty_low
    variable duty_high
    set reasons {}
    foreach key {missed extra wrong} word {missed "extra" "of the wrong sense"} {
        set count [dict get $toggle $key]
        if {$count > 0} {
            lappend reasons "$count $word"
        }
    }
    if {[llength $reasons] > 0} {
        return [list 0 "[join $reasons {, }] edge(s)"]
    }
    lassign [duty_range [dict get $toggle duties]] low high
    if {$low < $duty_low || $high > $duty_high} {
        set shown [format %.1f $low]
        if {[format %.1f $high] ne $shown} {
            append shown [format " to %.1f" $high]
        }
        return [list 0 "duty $shown %"]
    }
    return [list 1 pass]
}

# Highest rate of a set of verdicts, stepping up from the lowest rate and
# stopping at the first failure. verdicts is a dict of rate to pass flag.
# Returns {kind rate}: kind is above (no rate failed, rate the highest
# tried), rate (rate the last to pass) or none (the lowest rate failed).
proc receiver_judge::highest_rate {verdicts} {
    if {[dict size $verdicts] == 0} {
        fail "no rate to judge"
    }
    set passed ""
    foreach rate [lsort -real [dict keys $verdicts]] {
        if {![dict get $verdicts $rate]} {
            if {$passed eq ""} {
                return [list none $rate]
            }
            return [list rate $passed]
        }
        set passed $rate
    }
    list above $passed
}

# ------------------------------------------------------------------------------
# Ring-back
# ------------------------------------------------------------------------------

# Judges one run of a pad edge that rings back. The setup holds the vector
# names (source, pad, output), the direction of the edge, its start, half,
# vddio and the commanded ring-back level. The source must ring back to the
# commanded level within command_tolerance. The output must not move before
# the edge and must pass half first in the edge's sense; one that never
# passes half is a failed measurement. Every further pass is a second edge.
proc receiver_judge::ring {waves setup} {
    variable command_tolerance
    variable ring_pass
    set times [measure::vector $waves time]
    set direction [dict get $setup direction]
    set start [dict get $setup start]
    set stop [lindex $times end]
    set vddio [dict get $setup vddio]
    switch -- $direction {
        fall    { set level [expr {$vddio * $ring_pass / 100.0}] }
        rise    { set level [expr {$vddio * (100 - $ring_pass) / 100.0}] }
        default { fail "direction is rise or fall, not '$direction'" }
    }

    # Source and pad ring-back
    set figures [dict create]
    foreach name {source pad} {
        set values [measure::vector $waves [dict get $setup $name]]
        set found [package_figures::ring_back $times $values $direction $level 0.0 $start $stop]
        if {[dict get $found short]} {
            fail "the $name never passes $level V after the $direction at [ns $start] ns"
        }
        dict set figures $name [dict get $found level]
        lassign [package_figures::window $times $values $start $stop] -> inner
        dict set figures ${name}_extreme [expr {$direction eq "fall" ? [package_figures::least $inner] : [measure::greatest $inner]}]
    }
    set commanded [dict get $setup commanded]
    if {abs([dict get $figures source] - $commanded) > $command_tolerance} {
        fail [format "the source rings back to %.4f V, not to the commanded %.4f V" [dict get $figures source] $commanded]
    }

    # Output passes
    set outputs [passes $times [measure::vector $waves [dict get $setup output]] [dict get $setup half]]
    if {[llength $outputs] == 0} {
        fail "the output never passes [dict get $setup half] V, so the run measured nothing"
    }
    lassign [lindex $outputs 0] first sense
    if {$first < $start} {
        fail "the output passes [dict get $setup half] V at [ns $first] ns, before the edge at [ns $start] ns"
    }
    if {$sense ne $direction} {
        fail "the output's first pass is a $sense after a pad $direction"
    }
    dict set figures edges [llength $outputs]
    dict set figures second [expr {[llength $outputs] > 1}]
    dict set figures second_at [expr {[llength $outputs] > 1 ? [lindex $outputs 1 0] : ""}]
    return $figures
}

# First level of a ring-back sweep at which the output shows a second edge.
# The sweep runs away from the edge's final level: upwards after a fall,
# downwards after a rise, whatever the order of runs. runs is a list of
# dicts with commanded, pad and second. Returns a dict with found (0 or 1),
# the commanded and pad levels of the first run with a second edge, those
# of the last clean run before it (empty at the start of the sweep), and
# monotonic, which is 0 where a clean run follows a run with a second edge.
proc receiver_judge::first_second_edge {runs direction} {
    switch -- $direction {
        fall    { set order -increasing }
        rise    { set order -decreasing }
        default { fail "direction is rise or fall, not '$direction'" }
    }
    if {[llength $runs] == 0} {
        fail "no run in the sweep"
    }
    set result [dict create found 0 commanded "" pad "" clean_commanded "" clean_pad "" monotonic 1]
    set clean ""
    foreach run [lsort -real $order -index 1 [lmap run $runs {list $run [dict get $run commanded]}]] {
        set run [lindex $run 0]
        if {[dict get $result found]} {
            if {![dict get $run second]} {
                dict set result monotonic 0
            }
            continue
        }
        if {[dict get $run second]} {
            dict set result found 1
            dict set result commanded [dict get $run commanded]
            dict set result pad [dict get $run pad]
            if {$clean ne ""} {
                dict set result clean_commanded [dict get $clean commanded]
                dict set result clean_pad [dict get $clean pad]
            }
        } else {
            set clean $run
        }
    }
    if {![dict get $result found] && $clean ne ""} {
        dict set result clean_commanded [dict get $clean commanded]
        dict set result clean_pad [dict get $clean pad]
    }
    return $result
}

# Levels of the fine sweep between the last clean level and the first one
# with a second edge, excluding both, in the order of the sweep.
proc receiver_judge::fine_levels {clean first step} {
    if {$step <= 0} {
        fail "the fine step $step is not above zero"
    }
    set count [expr {round(abs($first - $clean) / $step)}]
    set sign [expr {$first > $clean ? 1 : -1}]
    set levels {}
    for {set index 1} {$index < $count} {incr index} {
        lappend levels [format %.3f [expr {$clean + $sign * $index * $step}]]
    }
    return $levels
}
