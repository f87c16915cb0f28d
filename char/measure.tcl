# ==============================================================================
# measure.tcl  Readers and edge measurements of ngspice output
# ==============================================================================

package require Tcl 8.6

namespace eval measure {

    # Energy that the supplies may still deliver after a window, as a share
    # of the edge's energy, extrapolated over the last tenth of the window
    variable tail_share 0.01
    variable tail_span  0.1
}

proc measure::fail {message} {
    return -code error -errorcode {MEASURE} "measure: $message"
}

proc measure::read_text {path what} {
    if {![file isfile $path]} {
        fail "$what is missing: $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {[string trim $text] eq ""} {
        fail "$what is empty: $path"
    }
    return $text
}

proc measure::finite {word} {
    expr {[string is double -strict $word] && ![regexp -nocase {nan|inf} $word]}
}

# ------------------------------------------------------------------------------
# Waveforms written by wrdata with wr_singlescale and wr_vecnames
# ------------------------------------------------------------------------------

# Returns a dict of vector name to list of values, with the time under "time".
proc measure::read_waves {path} {
    set lines [split [string trim [read_text $path "waveform file"]] \n]
    set names [string tolower [lindex $lines 0]]
    if {[lindex $names 0] ne "time" || [llength $names] < 2} {
        fail "$path has no header line starting with time"
    }
    set count [llength $names]
    set columns [lrepeat $count {}]
    set number 1
    set last -Inf
    foreach line [lrange $lines 1 end] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != $count} {
            fail "$path line $number: [llength $words] fields where $count are named"
        }
        for {set index 0} {$index < $count} {incr index} {
            set word [lindex $words $index]
            if {![finite $word]} {
                fail "$path line $number: '$word' is no finite number"
            }
            lset columns $index end+1 $word
        }
        set time [lindex $words 0]
        if {$time < $last} {
            fail "$path line $number: time goes back from $last to $time"
        }
        set last $time
    }
    if {$number < 3} {
        fail "$path holds fewer than two time points"
    }
    set waves [dict create]
    foreach name $names column $columns {
        if {[dict exists $waves $name]} {
            fail "$path names $name twice"
        }
        dict set waves $name $column
    }
    return $waves
}

proc measure::vector {waves name} {
    if {![dict exists $waves $name]} {
        fail "no vector $name among [dict keys $waves]"
    }
    return [dict get $waves $name]
}

# ------------------------------------------------------------------------------
# Figures printed in an ngspice log as "name = value"
# ------------------------------------------------------------------------------

# Any error line, failed measure or value that is no number makes the whole
# log worthless, so each is an error here rather than a missing entry.
proc measure::read_log {path} {
    set text [read_text $path "ngspice log"]
    set values [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp -nocase {^\s*(error|fatal)\y|timestep too small|simulation\(s\) aborted|no such command|not a valid} $line]} {
            fail "$path line $number: [string trim $line]"
        }
        if {[regexp -nocase {^\s*\.?meas\S*\s+\S+\s+(\S+).*failed} $line -> name]} {
            fail "$path line $number: measure $name failed"
        }
        if {![regexp {^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*(.*)$} $line -> name value rest]} {
            continue
        }
        # meas lines go on with targ= and trig=; print lines end at the value
        if {$rest ne "" && ![regexp {^(targ|trig|from|to|at)\s*=} $rest]} {
            continue
        }
        set name [string tolower $name]
        if {[regexp -nocase {^[-+]?(nan|inf|failed)} $value]} {
            fail "$path line $number: $name is '$value'"
        }
        if {[finite $value]} {
            dict set values $name $value
        }
    }
    return $values
}

proc measure::value {values name} {
    if {![dict exists $values $name]} {
        fail "no figure $name in the log (found: [lsort [dict keys $values]])"
    }
    return [dict get $values $name]
}

# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

# Every time after $after at which the signal passes $level in the direction
# rise or fall, by linear interpolation. Touching the level counts as a pass.
proc measure::crossings {times values level direction {after -Inf} {until Inf}} {
    switch -- $direction {
        rise    { set sign 1.0 }
        fall    { set sign -1.0 }
        default { fail "direction is rise or fall, not '$direction'" }
    }
    set found {}
    set time0 [lindex $times 0]
    set over0 [expr {$sign * ([lindex $values 0] - $level)}]
    foreach time1 [lrange $times 1 end] value1 [lrange $values 1 end] {
        set over1 [expr {$sign * ($value1 - $level)}]
        if {$over0 < 0 && $over1 >= 0} {
            set at [expr {$time0 + ($time1 - $time0) * $over0 / ($over0 - $over1)}]
            if {$at > $after && $at <= $until} {
                lappend found $at
            }
        }
        set time0 $time1
        set over0 $over1
    }
    return $found
}

proc measure::first_crossing {times values level direction {after -Inf} {until Inf}} {
    set found [crossings $times $values $level $direction $after $until]
    if {[llength $found] == 0} {
        fail "the signal never [expr {$direction eq "rise" ? "rises" : "falls"}] through $level after $after"
    }
    return [lindex $found 0]
}

proc measure::last_crossing {times values level direction {after -Inf} {until Inf}} {
    set found [crossings $times $values $level $direction $after $until]
    if {[llength $found] == 0} {
        fail "the signal never [expr {$direction eq "rise" ? "rises" : "falls"}] through $level after $after"
    }
    return [lindex $found end]
}

# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------

proc measure::greatest {values} {
    if {[llength $values] == 0} {
        fail "no value to pick the greatest from"
    }
    set most [lindex $values 0]
    foreach value $values {
        if {$value > $most} {
            set most $value
        }
    }
    return $most
}

# Delay from the input's first pass through its threshold after $after to the
# output's last pass through its own before $until. An output that passes
# more than once counts as switched only at its last pass.
proc measure::delay {waves input input_direction input_level output output_direction output_level after until} {
    set times [vector $waves time]
    set start [first_crossing $times [vector $waves $input] $input_level $input_direction $after $until]
    set end [last_crossing $times [vector $waves $output] $output_level $output_direction $start $until]
    expr {$end - $start}
}

# Transition between the lower and upper level of the output's swing: from
# the first pass of the level met first to the last pass of the other.
proc measure::transition {waves output direction lower upper after until} {
    if {$lower >= $upper} {
        fail "the lower level $lower is not below the upper $upper"
    }
    set times [vector $waves time]
    set values [vector $waves $output]
    if {$direction eq "rise"} {
        lassign [list $lower $upper] first second
    } else {
        lassign [list $upper $lower] first second
    }
    set start [first_crossing $times $values $first $direction $after $until]
    set end [last_crossing $times $values $second $direction $start $until]
    expr {$end - $start}
}

# Charge that a source delivers between two times, less a standing current
# over the same time. The current is the branch current of the source, so a
# source that feeds the circuit gives a positive charge, and the standing
# current is taken in that sense too.
proc measure::charge {waves current from to standing} {
    set times [vector $waves time]
    set amperes [vector $waves $current]
    if {$from >= $to} {
        fail "charge window from $from to $to is empty"
    }
    if {$from < [lindex $times 0] || $to > [lindex $times end]} {
        fail "charge window $from to $to lies outside the run, [lindex $times 0] to [lindex $times end]"
    }
    if {![finite $standing]} {
        fail "standing current '$standing' is no finite number"
    }
    set total 0.0
    set time0 $from
    set current0 [sample $times $amperes $from]
    foreach time1 $times current1 $amperes {
        if {$time1 <= $from} {
            continue
        }
        if {$time1 >= $to} {
            break
        }
        set total [expr {$total + ($current0 + $current1) / 2.0 * ($time1 - $time0)}]
        set time0 $time1
        set current0 $current1
    }
    set total [expr {$total + ($current0 + [sample $times $amperes $to]) / 2.0 * ($to - $time0)}]
    expr {-$total - $standing * ($to - $from)}
}

# Charge that a source leaves uncounted at the end of the window from
# $from to $to, by its excess over its standing current at $to and a span
# earlier. An excess that decays is a tail, extrapolated as an exponential
# through both. One that holds or grows over the span is taken as an error
# of the standing current, which the energy carries over the whole window.
proc measure::tail {waves current from to span standing} {
    set times [vector $waves time]
    set amperes [vector $waves $current]
    if {$span <= 0.0 || $span > $to - $from} {
        fail "tail span $span does not lie inside the window from $from to $to"
    }
    set end [expr {-[sample $times $amperes $to] - $standing}]
    if {$end == 0.0} {
        return 0.0
    }
    set start [expr {-[sample $times $amperes [expr {$to - $span}]] - $standing}]
    if {$start / $end <= 1.0} {
        return [expr {$end * ($to - $from)}]
    }
    expr {$end * $span / log($start / $end)}
}

# Linear interpolation of a vector at one time, held at its ends.
proc measure::sample {times values at} {
    if {[llength $times] == 0 || [llength $times] != [llength $values]} {
        fail "[llength $times] times and [llength $values] values cannot be sampled"
    }
    set time0 [lindex $times 0]
    set value0 [lindex $values 0]
    if {$at <= $time0} {
        return $value0
    }
    foreach time1 [lrange $times 1 end] value1 [lrange $values 1 end] {
        if {$at <= $time1} {
            if {$time1 == $time0} {
                return $value1
            }
            return [expr {$value0 + ($value1 - $value0) * double($at - $time0) / ($time1 - $time0)}]
        }
        set time0 $time1
        set value0 $value1
    }
    return $value0
}

# ------------------------------------------------------------------------------
# Edge figures
# ------------------------------------------------------------------------------

proc measure::other {direction} {
    switch -- $direction {
        rise    { return fall }
        fall    { return rise }
        default { fail "direction is rise or fall, not '$direction'" }
    }
}

# Fails unless a signal lies within a share of its swing of a level.
proc measure::settled {times values at wanted swing share what} {
    set level [sample $times $values $at]
    if {abs($level - $wanted) > $share * $swing} {
        fail [format "%s is at %.4g V at %.4g ns, not within %.3g %% of %s V" \
            $what $level [expr {$at * 1e9}] [expr {$share * 100.0}] $wanted]
    }
}

# Fails unless the output sits at the rail that the input asks for, with the
# input low and with it high, within a share of the swing.
proc measure::follows {sense low high swing {share 0.1}} {
    foreach level [list $low $high] {
        if {![finite $level]} {
            fail "output level '$level' is no finite number"
        }
    }
    if {$sense eq "negative_unate"} {
        lassign [list $high $low] low high
    } elseif {$sense ne "positive_unate"} {
        fail "sense is positive_unate or negative_unate, not '$sense'"
    }
    if {$low > $share * $swing || $high < (1.0 - $share) * $swing} {
        fail [format "the output is at %.4g V and %.4g V with the input low and high, so it does not follow the input" $low $high]
    }
}

# Static current of a supply in the state that an edge leaves, from the
# setup's static dict of direction, supply and amperes.
proc measure::static {setup direction supply} {
    if {![dict exists $setup static $direction $supply]} {
        fail "no static current of $supply after the $direction edge"
    }
    set amperes [dict get $setup static $direction $supply]
    if {![finite $amperes]} {
        fail "static current of $supply after the $direction edge is '$amperes', no finite number"
    }
    return $amperes
}

# Figures of one output edge in the window from $from to $to. The energy of
# each supply is its charge over the window above its static current in the
# new state, times its voltage. On a rising output the charge that the load
# took in the window, at the voltage of the supply that charges it, comes
# off that supply. A setup with coupling gives, per supply, the capacitance
# (F) from the input to it, whose charge as the input moves is the input
# driver's and is taken out. An edge whose supplies deliver less than
# nothing fails, and so does one whose supplies leave more than tail_share
# of its energy uncounted, by their tail over the last tail_span share of
# the window.
proc measure::edge {waves setup direction from to} {
    other $direction
    set times [vector $waves time]
    set output [dict get $setup output]
    set swing [dict get $setup output_swing]
    set input_swing [dict get $setup input_swing]
    set input_direction [expr {[dict get $setup sense] eq "negative_unate" ? [other $direction] : $direction}]
    set before [expr {$direction eq "rise" ? 0.0 : $swing}]
    set after [expr {$swing - $before}]

    # Output at the old rail when the window opens and at the new one when it closes
    set values [vector $waves $output]
    foreach at [list $from $to] wanted [list $before $after] {
        settled $times $values $at $wanted $swing [dict get $setup settle] $output
    }

    set lower [expr {$swing * [dict get $setup lower] / 100.0}]
    set middle [expr {$swing * [dict get $setup middle] / 100.0}]
    set upper [expr {$swing * [dict get $setup upper] / 100.0}]
    set input_middle [expr {$input_swing * [dict get $setup middle] / 100.0}]
    set figures [dict create \
        delay [delay $waves [dict get $setup input] $input_direction $input_middle $output $direction $middle $from $to] \
        transition [transition $waves $output $direction $lower $upper $from $to]]

    # Energy of each supply, less the load's charge
    set moved [expr {[sample $times $values $to] - [sample $times $values $from]}]
    set inputs [vector $waves [dict get $setup input]]
    set input_moved [expr {[sample $times $inputs $to] - [sample $times $inputs $from]}]
    set span [expr {[dict get $setup tail_span] * ($to - $from)}]
    set total 0.0
    set missed 0.0
    dict for {supply entry} [dict get $setup supplies] {
        lassign $entry current volts
        set standing [static $setup $direction $supply]
        set energy [expr {$volts * [charge $waves $current $from $to $standing]}]
        if {$direction eq "rise" && $supply eq [dict get $setup load_supply]} {
            set energy [expr {$energy - [dict get $setup load] * $volts * $moved}]
        }
        if {[dict exists $setup coupling $supply]} {
            set energy [expr {$energy + [dict get $setup coupling $supply] * $volts * $input_moved}]
        }
        dict set figures energy $supply $energy
        set total [expr {$total + $energy}]
        set missed [expr {$missed + $volts * abs([tail $waves $current $from $to $span $standing])}]
    }
    if {$total < 0.0} {
        fail [format "the supplies deliver %.4g pJ on the %s edge, below zero" [expr {$total * 1e12}] $direction]
    }
    if {$missed > [dict get $setup tail_share] * $total} {
        fail [format "the supplies leave %.4g pJ uncounted at the end of the %s window at %.4g ns, more than %.3g %% of the edge's %.4g pJ" \
            [expr {$missed * 1e12}] $direction [expr {$to * 1e9}] [expr {[dict get $setup tail_share] * 100.0}] [expr {$total * 1e12}]]
    }
    dict set figures total $total
    dict set figures tail $missed

    # The input source is ideal and settles at once, so its current at the
    # window's end is its static one.
    if {[dict get $setup input_source] ne ""} {
        set source [dict get $setup input_source]
        set standing [expr {-[sample $times [vector $waves $source] $to]}]
        dict set figures capacitance [expr {abs([charge $waves $source $from $to $standing]) / $input_swing}]
    }
    return $figures
}

# Figures of every edge of a run, keyed by direction. The edges are
# {direction start} pairs in time order, and each window closes where the
# next one opens, or at the end of the run. A bench with figures of its own
# names the procedure that measures one edge.
proc measure::edges {waves setup edges stop {measure measure::edge}} {
    set times [vector $waves time]
    if {[lindex $times end] < $stop * (1.0 - 1e-6)} {
        fail [format "the run ends at %.4g ns, short of %.4g ns" [expr {[lindex $times end] * 1e9}] [expr {$stop * 1e9}]]
    }
    set stop [expr {min($stop, [lindex $times end])}]
    set figures [dict create]
    set count [llength $edges]
    for {set index 0} {$index < $count} {incr index} {
        lassign [lindex $edges $index] direction from
        set to [expr {$index + 1 < $count ? [lindex $edges $index+1 1] : $stop}]
        if {[dict exists $figures $direction]} {
            fail "two $direction edges in one run"
        }
        dict set figures $direction [$measure $waves $setup $direction $from $to]
    }
    return $figures
}
