# ==============================================================================
# run_stage2.tcl  Receiver stage 2 width sweep at its slowest point
# ==============================================================================

package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] devices.tcl]

namespace eval stage2 {
    variable root    [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable bench   [file join $root studies receiver stage2_delay.sp]
    variable cell    skidpad_in
    variable workers 2

    # tt for the balance of both edges, ss cold at both vddio for the slow rise
    variable points  {{tt 25 3.3} {ss -40 3.0} {ss -40 3.6}}
    variable balance tt
    variable slow    ss

    # Total widths (um) of the stage 2 devices; the finger counts stay as drawn
    variable pull_up     XMHV_P
    variable pull_down   XMHV_N
    variable up_widths   {4 6 8}
    variable down_widths {1 2}
}

proc stage2::fail {message} {
    return -code error -errorcode {STAGE2} "stage2: $message"
}

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

proc stage2::point_name {point} {
    set temp [string map {- m} [dict get $point temp]]
    set vddio [string map {. p} [format %.1f [dict get $point vddio]]]
    return [dict get $point name]_${temp}_$vddio
}

proc stage2::jobs {netlist} {
    variable bench
    variable cell
    variable points
    variable pull_up
    variable pull_down
    variable up_widths
    variable down_widths
    set jobs {}
    foreach up $up_widths {
        foreach down $down_widths {
            set sized [sizing::resize [sizing::resize $netlist $pull_up $up] $pull_down $down]
            foreach spot $points {
                set point [devices::point {*}$spot]
                lappend jobs [dict create part delay name p${up}_n${down}_[point_name $point] \
                    up $up down $down point $point \
                    text [sizing::deck_text $bench $point $sized $cell]]
            }
        }
    }
    set seen {}
    foreach spot $points {
        set point [devices::point {*}$spot]
        set key [dict get $point name]_[dict get $point temp]
        if {$key in $seen} {
            continue
        }
        lappend seen $key
        lappend jobs [dict create part threshold name threshold_[point_name $point] point $point \
            text [threshold_deck $netlist $point]]
    }
    return $jobs
}

# The drawn pull-up alone, on with its gate and drain at vss, as stage 1
# leaves it at the start of a rising p2c edge.
proc stage2::threshold_deck {netlist point} {
    variable pull_up
    set line [devices::line $netlist $pull_up {0 0 vdd vdd}]
    devices::deck "threshold  $pull_up with its gate and drain at vss" $point \
        [list "vvdd vdd 0 [dict get $point vdd]" $line] \
        [list \
            "save @[devices::instance $line]\[vth\]" \
            "op" \
            "let threshold = @[devices::instance $line]\[vth\]" \
            "print threshold"]
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

# Both delays of one log in ns.
proc stage2::delays {path} {
    set figures [sizing::log_figures $path {delay_rise delay_fall}]
    dict for {name value} $figures {
        if {$value <= 0.0} {
            fail "$path: $name is $value, not a delay"
        }
        dict set figures $name [expr {$value * 1e9}]
    }
    dict create rise [dict get $figures delay_rise] fall [dict get $figures delay_fall]
}

proc stage2::threshold {path} {
    set value [dict get [sizing::log_figures $path {threshold}] threshold]
    if {$value <= 0.0} {
        fail "$path: a threshold of $value V is not positive"
    }
    return $value
}

# The slower edge over a list of delay dicts, as {delay edge index}; the
# first of equal ones.
proc stage2::slowest {delays} {
    if {[llength $delays] == 0} {
        fail "no delays to pick the slowest from"
    }
    set found {}
    set index 0
    foreach delay $delays {
        foreach edge {rise fall} {
            if {![dict exists $delay $edge]} {
                fail "a delay dict has no $edge"
            }
            set value [dict get $delay $edge]
            if {$found eq "" || $value > [lindex $found 0]} {
                set found [list $value $edge $index]
            }
        }
        incr index
    }
    return $found
}

# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

proc stage2::report {jobs figures} {
    variable cell
    variable points
    variable pull_up
    variable pull_down
    variable up_widths
    variable down_widths
    variable balance
    variable slow
    set spots [lmap spot $points {devices::point {*}$spot}]
    set lines [list "Pad to p2c delays (ns) of $cell against the widths (um) of $pull_up and $pull_down" ""]
    set header [format "%-6s  %-6s" [string range $pull_up 1 end] [string range $pull_down 1 end]]
    foreach point $spots {
        set label [format "%s %g C %.1f V" [dict get $point name] [dict get $point temp] [dict get $point vddio]]
        append header [format "  %-17s" $label]
    }
    append header [format "  %10s  %12s" "rise/fall" "slowest"]
    lappend lines $header
    set sub [format "%-6s  %-6s" "" ""]
    foreach point $spots {
        append sub [format "  %8s %8s" rise fall]
    }
    append sub [format "  %10s  %12s" "at $balance" "at $slow"]
    lappend lines $sub
    foreach up $up_widths {
        foreach down $down_widths {
            set line [format "%-6s  %-6s" $up $down]
            set delays {}
            foreach point $spots {
                set delay [dict get $figures p${up}_n${down}_[point_name $point]]
                append line [format "  %8.3f %8.3f" [dict get $delay rise] [dict get $delay fall]]
                if {[dict get $point name] eq $balance} {
                    set ratio [expr {[dict get $delay rise] / [dict get $delay fall]}]
                }
                if {[dict get $point name] eq $slow} {
                    lappend delays $delay
                }
            }
            lassign [slowest $delays] value edge index
            append line [format "  %10.2f  %7.3f %-4s" $ratio $value $edge]
            lappend lines $line
        }
    }
    lappend lines "" "Threshold of the drawn $pull_up with its gate and drain at vss" "" \
        [format "%-6s  %8s  %7s  %13s  %14s" corner "temp (C)" "vdd (V)" "threshold (V)" "overdrive (V)"]
    foreach job $jobs {
        if {[dict get $job part] ne "threshold"} {
            continue
        }
        set point [dict get $job point]
        set value [dict get $figures [dict get $job name]]
        lappend lines [format "%-6s  %8g  %7.2f  %13.3f  %14.3f" [dict get $point name] [dict get $point temp] \
            [dict get $point vdd] $value [expr {[dict get $point vdd] - $value}]]
    }
    join $lines \n
}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

proc stage2::main {argv} {
    variable root
    variable cell
    variable workers
    set usage "usage: run_stage2.tcl ?-workers N?"
    lassign [sizing::take_workers $argv $workers $usage] workers argv
    if {[llength $argv] > 0} {
        fail $usage
    }
    if {[auto_execok ngspice] eq ""} {
        fail "ngspice is not on PATH"
    }
    set sizing::written_for $cell
    set netlist [sizing::read_file [file join $root build spice $cell.spice] "schematic netlist"]
    set jobs [jobs $netlist]
    set out [file join $root build receiver stage2]
    file mkdir $out
    set start [clock milliseconds]
    set done [pool::run $out $jobs [expr {min($workers, [llength $jobs])}] devices::written]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]

    set figures [dict create]
    foreach job $jobs {
        set name [dict get $job name]
        set log [file join [dict get $done $name] $name.log]
        if {[dict get $job part] eq "delay"} {
            dict set figures $name [delays $log]
        } else {
            dict set figures $name [threshold $log]
        }
    }
    set text [report $jobs $figures]
    append text \n\n [format "%d runs on %d workers in %.0f s" [llength $jobs] $workers $seconds]
    sizing::publish $out $text
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {stage2::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
