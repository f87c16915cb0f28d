# ==============================================================================
# figures.tcl  Ringing, bounce and edge figures of a package run
# ==============================================================================

package require Tcl 8.6

namespace eval package_figures {

    # Thresholds in percent of vddio
    variable lower  10
    variable middle 50
    variable upper  90

    # Smallest ring-back above its turn that counts as a ring, in percent
    # of vddio
    variable least_swing 10

    # LVCMOS 3.3 V input levels, V
    variable vil 0.8
    variable vih 2.0

    # Largest change of a node between the last two periods, V
    variable repeat 0.005
}

proc package_figures::fail {message} {
    return -code error -errorcode {PACKAGE_FIGURES} "package_figures: $message"
}

# ------------------------------------------------------------------------------
# Windows
# ------------------------------------------------------------------------------

# Times and values from $from to $to, with both ends interpolated.
proc package_figures::window {times values from to} {
    if {$from >= $to} {
        fail "window from $from to $to is empty"
    }
    if {$from < [lindex $times 0] || $to > [lindex $times end]} {
        fail [format "window %.4g to %.4g ns lies outside the run, %.4g to %.4g ns" \
            [expr {$from * 1e9}] [expr {$to * 1e9}] [expr {[lindex $times 0] * 1e9}] [expr {[lindex $times end] * 1e9}]]
    }
    set inner_times [list $from]
    set inner_values [list [measure::sample $times $values $from]]
    foreach time $times value $values {
        if {$time > $from && $time < $to} {
            lappend inner_times $time
            lappend inner_values $value
        }
    }
    lappend inner_times $to
    lappend inner_values [measure::sample $times $values $to]
    list $inner_times $inner_values
}

# Linear interpolation at rising query times in one pass, held at the ends.
proc package_figures::resample {times values queries} {
    set count [llength $times]
    set index 0
    set found {}
    foreach at $queries {
        while {$index + 1 < $count && [lindex $times $index+1] < $at} {
            incr index
        }
        if {$index + 1 >= $count || $at <= [lindex $times $index]} {
            lappend found [lindex $values [expr {$at <= [lindex $times $index] ? $index : $count - 1}]]
            continue
        }
        set time0 [lindex $times $index]
        set time1 [lindex $times $index+1]
        set value0 [lindex $values $index]
        set value1 [lindex $values $index+1]
        lappend found [expr {$value0 + ($value1 - $value0) * double($at - $time0) / ($time1 - $time0)}]
    }
    return $found
}

proc package_figures::least {values} {
    expr {-[measure::greatest [lmap value $values {expr {-$value}}]]}
}

proc package_figures::largest_magnitude {values} {
    measure::greatest [lmap value $values {expr {abs($value)}}]
}

# The value farthest from zero, with its sign.
proc package_figures::farthest {values} {
    set far [largest_magnitude $values]
    expr {[least $values] == -$far ? -$far : $far}
}

# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------

# Delay from the input's pass through its middle level to the load's first
# pass through its own, and the transition from the load's last pass
# through the level it leaves before that to its first pass through the
# level it reaches. A ringing load passes these levels again, which the
# ring-back figures report. Where the ringing of the previous edge has
# already carried the load past the level it leaves when the input passes
# its middle, the edge has no start of its own and the transition is empty,
# because a load below that level would have to pass it on its way. A load
# that stays short of the level it reaches has no transition either.
proc package_figures::edge {times inputs values direction input_middle middle low high from to} {
    set started [measure::first_crossing $times $inputs $input_middle $direction $from $to]
    set halfway [measure::first_crossing $times $values $middle $direction $started $to]
    if {$direction eq "rise"} {
        lassign [list $low $high] leaves reaches
    } else {
        lassign [list $high $low] leaves reaches
    }
    set delay [expr {$halfway - $started}]
    set passes [measure::crossings $times $values $leaves $direction $started $halfway]
    if {[llength $passes] == 0} {
        return [list $delay ""]
    }
    set arrivals [measure::crossings $times $values $reaches $direction $halfway $to]
    if {[llength $arrivals] == 0} {
        return [list $delay ""]
    }
    list $delay [expr {[lindex $arrivals 0] - [lindex $passes end]}]
}

# ------------------------------------------------------------------------------
# Ring-back
# ------------------------------------------------------------------------------

# Highest level after a fall (direction fall) or lowest after a rise, in the
# window from $from to $to. It is taken after the first turn of the signal
# once it has passed $level, so that the edge itself is left out. Returns a
# dict of the level, the times of the turn and of the level, and three
# flags. ring is 1 where the level lies at least $least beyond the turn.
# cut is 1 for a ring whose signal still moved towards the level when the
# window closed, so that the next edge cut it short. short is 1 where the
# signal never passed $level, and the level is then the one at the close of
# the window, where the next edge finds it.
proc package_figures::ring_back {times values direction level least from to} {
    lassign [window $times $values $from $to] times values
    switch -- $direction {
        fall    { set sign 1.0 }
        rise    { set sign -1.0 }
        default { fail "direction is rise or fall, not '$direction'" }
    }

    # Fold the rise onto the fall
    set folded [lmap value $values {expr {$sign * $value}}]
    set found [measure::crossings $times $folded [expr {$sign * $level}] fall $from $to]
    if {[llength $found] == 0} {
        return [dict create level [lindex $values end] turn $to at $to ring 0 cut 0 short 1]
    }
    set passed [lindex $found 0]

    # First turn after the pass, then the extreme of the rest
    set count [llength $times]
    set turn 0
    while {$turn < $count && [lindex $times $turn] < $passed} {
        incr turn
    }
    while {$turn + 1 < $count && [lindex $folded $turn+1] <= [lindex $folded $turn]} {
        incr turn
    }
    set extreme $turn
    for {set index $turn} {$index < $count} {incr index} {
        if {[lindex $folded $index] > [lindex $folded $extreme]} {
            set extreme $index
        }
    }
    set last [expr {$count - 1}]
    set ring [expr {[lindex $folded $extreme] - [lindex $folded $turn] >= $least}]
    dict create \
        level [expr {$sign * [lindex $folded $extreme]}] \
        turn [lindex $times $turn] \
        at [lindex $times $extreme] \
        ring $ring \
        cut [expr {$ring && $extreme == $last && [lindex $folded $last-1] < [lindex $folded $last]}] \
        short 0
}

# Ring frequency from the half period between the first turn after an edge
# and the ring-back; empty where no whole half period was seen.
proc package_figures::ring_frequency {ring} {
    if {![dict get $ring ring] || [dict get $ring cut]} {
        return ""
    }
    expr {1.0 / (2.0 * ([dict get $ring at] - [dict get $ring turn]))}
}

# ------------------------------------------------------------------------------
# Periods
# ------------------------------------------------------------------------------

# Largest difference of each named vector between the measured period and
# the one before it. A run whose period still changes by more than repeat
# has not settled into its steady ringing and fails.
proc package_figures::repeats {waves names start period} {
    variable repeat
    set times [measure::vector $waves time]
    if {$start - $period < [lindex $times 0]} {
        fail [format "no period before the one at %.4g ns to compare with" [expr {$start * 1e9}]]
    }
    set changes [dict create]
    foreach name $names {
        set values [measure::vector $waves $name]
        lassign [window $times $values $start [expr {$start + $period}]] inner_times inner_values
        set earlier [resample $times $values [lmap time $inner_times {expr {$time - $period}}]]
        set largest 0.0
        foreach value $inner_values before $earlier {
            set largest [expr {max($largest, abs($value - $before))}]
        }
        if {$largest > $repeat} {
            fail [format "%s changes by %.4g mV from one period to the next at %.4g ns, more than %.4g mV, so the run has not settled" \
                $name [expr {$largest * 1e3}] [expr {$start * 1e9}] [expr {$repeat * 1e3}]]
        }
        dict set changes $name $largest
    }
    return $changes
}

# Whether a ring-back passes an input level: after a fall the load must
# stay at or below vil, after a rise at or above vih.
proc package_figures::past_level {direction level} {
    variable vil
    variable vih
    switch -- $direction {
        fall    { return [expr {$level > $vil}] }
        rise    { return [expr {$level < $vih}] }
        default { fail "direction is rise or fall, not '$direction'" }
    }
}

# Figures of the period that opens at $start with the input's rise and
# closes a period later. The setup holds the vector names (input, load,
# pad, iovdd and iovss at the die, iovdd_current and iovss_current of the
# inductors), vdd and vddio, and the period.
proc package_figures::period {waves setup start} {
    variable least_swing
    variable lower
    variable middle
    variable upper
    set period [dict get $setup period]
    set vdd [dict get $setup vdd]
    set vddio [dict get $setup vddio]
    set times [measure::vector $waves time]
    set stop [expr {$start + $period}]
    set half [expr {$start + $period / 2.0}]
    if {[lindex $times end] < $stop * (1.0 - 1e-9)} {
        fail [format "the run ends at %.4g ns, short of %.4g ns" [expr {[lindex $times end] * 1e9}] [expr {$stop * 1e9}]]
    }
    set load [dict get $setup load]
    set input [dict get $setup input]
    set iovss [dict get $setup iovss]
    set iovdd [dict get $setup iovdd]
    set figures [dict create]
    dict set figures repeat [repeats $waves [list $load $iovss] $start $period]

    # Edges at the load
    set low [expr {$vddio * $lower / 100.0}]
    set high [expr {$vddio * $upper / 100.0}]
    set values [measure::vector $waves $load]
    set inputs [measure::vector $waves $input]
    foreach direction {rise fall} from [list $start $half] to [list $half $stop] {
        lassign [edge $times $inputs $values $direction [expr {$vdd * $middle / 100.0}] \
            [expr {$vddio * $middle / 100.0}] $low $high $from $to] delay transition
        dict set figures ${direction}_delay $delay
        dict set figures ${direction}_transition $transition
    }
    foreach direction {fall rise} level [list $low $high] from [list $half $start] to [list $stop $half] {
        set ring [ring_back $times $values $direction $level [expr {$vddio * $least_swing / 100.0}] $from $to]
        dict set figures ring_back_$direction [dict get $ring level]
        dict set figures cut_$direction [dict get $ring cut]
        dict set figures short_$direction [dict get $ring short]
        dict set figures past_$direction [past_level $direction [dict get $ring level]]
        dict set figures ring_$direction [ring_frequency $ring]
    }

    # Extremes over the whole period
    lassign [window $times $values $start $stop] -> inner
    dict set figures overshoot [expr {max(0.0, [measure::greatest $inner] - $vddio)}]
    dict set figures undershoot [expr {max(0.0, -[least $inner])}]
    foreach supply {iovdd iovss} {
        lassign [window $times [measure::vector $waves [dict get $setup ${supply}_current]] $start $stop] -> inner
        dict set figures peak_$supply [largest_magnitude $inner]
    }
    lassign [window $times [measure::vector $waves [dict get $setup pad]] $start $stop] -> pad
    dict set figures pad_low [least $pad]
    dict set figures pad_high [measure::greatest $pad]
    lassign [window $times [measure::vector $waves $iovss] $start $stop] -> ground
    dict set figures bounce [farthest $ground]
    lassign [window $times [measure::vector $waves $iovdd] $start $stop] -> supply
    dict set figures lowest_supply [least [lmap high $supply low $ground {expr {$high - $low}}]]
    return $figures
}
