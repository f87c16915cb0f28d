# ==============================================================================
# run_thresholds.tcl  Receiver switching points over corners and supplies
# ==============================================================================

package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] .. sizing run_sizing.tcl]

namespace eval thresholds {
    variable root    [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable bench   [file join $root benches in_dc.sp]
    variable plain   [file join $root studies receiver plain_first_stage.spice]
    variable limits  [file join $root signoff skidpad.limits.toml]
    variable cell    skidpad_in
    variable variants {skidpad_in skidpad_in_plain}
    variable workers 2

    # Points: every corner's process and vdd at each temperature and vddio
    variable corners {tt ss ff}
    variable temps   {-40 25 125}
    variable vddios  {3.0 3.3 3.6}

    # Locked rows whose limits the margins are taken to
    variable rows {rise in_vth_rise fall in_vth_fall}
}

proc thresholds::fail {message} {
    return -code error -errorcode {THRESHOLDS} "thresholds: $message"
}

# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------

# min and max of one [[spec]] row of the limits file, as {min max}.
proc thresholds::row_limits {path name} {
    set text [sizing::read_file $path "limits file"]
    set inside 0
    set row {}
    set found {}
    foreach line [concat [split $text \n] {[[end]]}] {
        set line [string trim [regsub {\s#.*$|^#.*$} $line ""]]
        if {[regexp {^\[\[?\s*([\w.]+)\s*\]\]?$} $line]} {
            if {$inside && [dict exists $row name] && [dict get $row name] eq $name} {
                lappend found $row
            }
            set inside [expr {$line eq {[[spec]]}}]
            set row {}
            continue
        }
        if {$inside && [regexp {^(name|min|max)\s*=\s*(.+)$} $line -> key value]} {
            dict set row $key [corners::value $value $path]
        }
    }
    if {[llength $found] != 1} {
        fail "$path has [llength $found] rows named $name, not 1"
    }
    set row [lindex $found 0]
    foreach key {min max} {
        if {![dict exists $row $key] || ![measure::finite [dict get $row $key]]} {
            fail "$path: the row $name has no number for $key"
        }
    }
    if {[dict get $row min] >= [dict get $row max]} {
        fail "$path: the row $name has min [dict get $row min] not below max [dict get $row max]"
    }
    list [dict get $row min] [dict get $row max]
}

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

proc thresholds::points {} {
    variable corners
    variable temps
    variable vddios
    set points {}
    foreach name $corners {
        foreach temp $temps {
            foreach vddio $vddios {
                set point [sizing::corner $name]
                dict set point temp $temp
                dict set point vddio $vddio
                lappend points $point
            }
        }
    }
    return $points
}

# Job name of a variant at a point, e.g. skidpad_in_ss_m40_3p0.
proc thresholds::job_name {variant point} {
    set temp [string map {- m} [dict get $point temp]]
    set vddio [string map {. p} [format %.1f [dict get $point vddio]]]
    return ${variant}_[dict get $point name]_${temp}_$vddio
}

proc thresholds::jobs {netlist plain} {
    variable bench
    variable variants
    set jobs {}
    foreach variant $variants {
        set text $netlist
        if {$variant ne "skidpad_in"} {
            append text \n $plain
        }
        foreach point [points] {
            lappend jobs [dict create name [job_name $variant $point] variant $variant \
                point $point bench $bench corner $point cell $variant netlist $text]
        }
    }
    return $jobs
}

proc thresholds::deck {job} {
    variable cell
    set sizing::written_for $cell
    sizing::deck $job
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

proc thresholds::figures {path} {
    set figures [sizing::log_figures $path {vth_rise vth_fall}]
    dict create rise [dict get $figures vth_rise] fall [dict get $figures vth_fall]
}

# The row with the least value of a key, the first of equal ones.
proc thresholds::least {rows key} {
    if {[llength $rows] == 0} {
        fail "no row to pick the least $key from"
    }
    set best [lindex $rows 0]
    foreach row [lrange $rows 1 end] {
        if {[dict get $row $key] < [dict get $best $key]} {
            set best $row
        }
    }
    return $best
}

proc thresholds::greatest {rows key} {
    if {[llength $rows] == 0} {
        fail "no row to pick the greatest $key from"
    }
    set best [lindex $rows 0]
    foreach row [lrange $rows 1 end] {
        if {[dict get $row $key] > [dict get $best $key]} {
            set best $row
        }
    }
    return $best
}

# Range of one figure (rise, fall or hysteresis) over some rows, with the
# rows that give its ends.
proc thresholds::span {rows key} {
    set least [least $rows $key]
    set most [greatest $rows $key]
    dict create low [dict get $least $key] low_row $least high [dict get $most $key] high_row $most
}

# Margins of a range to the limits {min max}; a negative one lies outside.
proc thresholds::margins {span limits} {
    lassign $limits low high
    list [expr {[dict get $span low] - $low}] [expr {$high - [dict get $span high]}]
}

proc thresholds::row {variant point figures} {
    dict create \
        variant $variant \
        point $point \
        rise [dict get $figures rise] \
        fall [dict get $figures fall] \
        hysteresis [expr {[dict get $figures rise] - [dict get $figures fall]}]
}

proc thresholds::where {row} {
    set point [dict get $row point]
    format "%s, %g C, %.1f V" [dict get $point name] [dict get $point temp] [dict get $point vddio]
}

# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

proc thresholds::report {rows limits} {
    variable variants
    set lines {}
    foreach variant $variants {
        set own {}
        foreach row $rows {
            if {[dict get $row variant] eq $variant} {
                lappend own $row
            }
        }
        if {[llength $own] == 0} {
            fail "no figures of $variant"
        }
        lappend lines "Switching points of $variant (V)" "" \
            [format "%-6s  %9s  %9s  %9s  %9s  %10s" corner "temp (C)" "vddio (V)" rise fall hysteresis]
        foreach row $own {
            set point [dict get $row point]
            lappend lines [format "%-6s  %9g  %9.1f  %9.4f  %9.4f  %10.4f" [dict get $point name] \
                [dict get $point temp] [dict get $point vddio] [dict get $row rise] [dict get $row fall] \
                [dict get $row hysteresis]]
        }
        lappend lines "" [format "%-10s  %7s  %-20s  %7s  %-20s  %13s  %13s" \
            edge "low (V)" "at" "high (V)" "at" "to min (V)" "to max (V)"]
        foreach edge {rise fall} {
            set span [span $own $edge]
            lappend lines [format "%-10s  %7.4f  %-20s  %7.4f  %-20s  %13.4f  %13.4f" $edge \
                [dict get $span low] [where [dict get $span low_row]] \
                [dict get $span high] [where [dict get $span high_row]] \
                {*}[margins $span [dict get $limits $edge]]]
        }
        set span [span $own hysteresis]
        lappend lines [format "%-10s  %7.4f  %-20s  %7.4f  %-20s" hysteresis \
            [dict get $span low] [where [dict get $span low_row]] \
            [dict get $span high] [where [dict get $span high_row]]]
        set outside 0
        foreach row $own {
            foreach edge {rise fall} {
                lassign [dict get $limits $edge] low high
                if {[dict get $row $edge] < $low || [dict get $row $edge] > $high} {
                    incr outside
                }
            }
        }
        lappend lines "" "$outside of [expr {2 * [llength $own]}] switching points of $variant lie outside their limits." ""
    }
    join $lines \n
}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

proc thresholds::main {argv} {
    variable root
    variable cell
    variable plain
    variable limits
    variable rows
    variable workers
    set usage "usage: run_thresholds.tcl ?-workers N?"
    lassign [sizing::take_workers $argv $workers $usage] workers argv
    if {[llength $argv] > 0} {
        fail $usage
    }
    if {[auto_execok ngspice] eq ""} {
        fail "ngspice is not on PATH"
    }
    set bounds [dict create]
    dict for {edge name} $rows {
        dict set bounds $edge [row_limits $limits $name]
    }
    set netlist [sizing::read_file [file join $root build spice $cell.spice] "schematic netlist"]
    set jobs [jobs $netlist [sizing::read_file $plain "plain receiver"]]
    set out [file join $root build receiver thresholds]
    file mkdir $out
    set start [clock milliseconds]
    set done [pool::run $out $jobs [expr {min($workers, [llength $jobs])}] thresholds::deck]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]

    set found {}
    foreach job $jobs {
        set name [dict get $job name]
        lappend found [row [dict get $job variant] [dict get $job point] \
            [figures [file join [dict get $done $name] $name.log]]]
    }
    set text [report $found $bounds]
    append text [format "%d runs on %d workers in %.0f s" [llength $jobs] $workers $seconds]
    sizing::publish $out $text
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {thresholds::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
