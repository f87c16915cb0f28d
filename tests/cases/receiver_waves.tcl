# ==============================================================================
# receiver_waves.tcl  Case waveforms of the receiver bench tests
# ==============================================================================

# Times are in ns. The square wave case has a period of 10 ns, its first
# rise 2.5 ns after the start, three periods and source edges of 1 ns; the
# run ends at 32.5 ns. p2c swings from 0 to 1.2 V and passes 0.6 V in the
# middle of a 0.1 ns ramp.
set receiver_square {
    period 10
    lead   2.5
    count  3
    ramp   1
    high   3.3
    low    0
    start  0
}

# Breakpoints {time value ...} of a trapezoid square wave.
proc receiver_square_points {case} {
    set period [dict get $case period]
    set lead [dict get $case lead]
    set ramp [dict get $case ramp]
    set high [dict get $case high]
    set low [dict get $case low]
    set points [list 0 [dict get $case start]]
    for {set index 0} {$index < [dict get $case count]} {incr index} {
        set rise [expr {$lead + $index * $period}]
        set fall [expr {$rise + $period / 2.0}]
        lappend points $rise $low [expr {$rise + $ramp}] $high $fall $high [expr {$fall + $ramp}] $low
    }
    lappend points [expr {$lead + [dict get $case count] * $period}] $low
    return $points
}

# Breakpoints of p2c from its passes {time direction} in time order and its
# dips {time level}, each a 0.2 ns triangle from the level p2c holds. The
# wave starts low, or high where the first pass is a fall.
proc receiver_output_points {passes dips stop {start ""}} {
    set events {}
    foreach pass $passes {
        lappend events [list [lindex $pass 0] pass [lindex $pass 1]]
    }
    foreach dip $dips {
        lappend events [list [lindex $dip 0] dip [lindex $dip 1]]
    }
    set events [lsort -real -index 0 $events]
    if {$start eq ""} {
        set start [expr {[llength $passes] > 0 && [lindex $passes 0 1] eq "fall" ? 1.2 : 0.0}]
    }
    set level $start
    set points [list 0 $level]
    foreach event $events {
        lassign $event time kind value
        if {$kind eq "pass"} {
            set next [expr {$value eq "rise" ? 1.2 : 0.0}]
            lappend points [expr {$time - 0.05}] $level [expr {$time + 0.05}] $next
            set level $next
        } else {
            lappend points [expr {$time - 0.1}] $level $time $value [expr {$time + 0.1}] $level
        }
    }
    lappend points $stop $level
    return $points
}

# Passes of p2c a lag after each source edge of the square case.
proc receiver_lagged {case rise_lag fall_lag} {
    set passes {}
    for {set index 0} {$index < [dict get $case count]} {incr index} {
        set rise [expr {[dict get $case lead] + $index * [dict get $case period]}]
        lappend passes [list [expr {$rise + $rise_lag}] rise] \
            [list [expr {$rise + [dict get $case period] / 2.0 + $fall_lag}] fall]
    }
    return $passes
}

# Linear interpolation of breakpoints at one time, held at the ends.
proc receiver_sample {points at} {
    set times {}
    set values {}
    foreach {time value} $points {
        lappend times $time
        lappend values $value
    }
    measure::sample $times $values $at
}

# A wrdata file of time v(src) v(pad) v(p2c), time in seconds, sampled at
# every breakpoint of the three columns. columns is a dict of src, pad and
# p2c to breakpoints in ns; stop ends the file.
proc receiver_wave_file {path columns stop} {
    set times {}
    foreach name {src pad p2c} {
        foreach {time value} [dict get $columns $name] {
            if {$time >= 0 && $time <= $stop} {
                lappend times $time
            }
        }
    }
    lappend times $stop
    set lines [list "time v(src) v(pad) v(p2c)"]
    foreach time [lsort -real -unique $times] {
        set row [list [expr {$time * 1e-9}]]
        foreach name {src pad p2c} {
            lappend row [receiver_sample [dict get $columns $name] $time]
        }
        lappend lines [join $row " "]
    }
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    return $path
}

# A fall (or rise) at 5 ns from one rail to the other through a first turn
# at 10 ns and a ring-back at 20 ns, resting at the final rail from 30 ns to
# the end at 40 ns. Returns breakpoints in ns.
proc receiver_ring_points {direction vddio turn level} {
    if {$direction eq "fall"} {
        return [list 0 $vddio 5 $vddio 10 $turn 20 $level 30 0 40 0]
    }
    return [list 0 0 5 0 10 $turn 20 $level 30 $vddio 40 $vddio]
}
