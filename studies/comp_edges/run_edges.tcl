# ==============================================================================
# run_edges.tcl  Gate nodes of the compensated pad over both edges
# ==============================================================================

package require Tcl 8.6

set here [file dirname [file normalize [info script]]]
source [file join $here .. sizing run_sizing.tcl]

namespace eval edges {
    variable root    [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable bench    [file join $root studies comp_edges comp_edges.sp]
    variable residual [file join $root studies comp_edges residual.sp]
    variable cell    skidpad_out_comp
    variable corners {tt ss}
    variable workers 3

    # M2 and M2P take the swept width together, in fingers of this width (um)
    variable pull_ups {XM2 XM2P}
    variable finger   4

    # Figures of one run, in the columns of the report
    variable rise_names {rise_delay rise_edge g1p_lag g1p_drop_1 g1p_drop_3 g1p_drop_10 g1p_drop_end crowbar_rise_pct other_rise_pct}
    variable fall_names {fall_delay fall_edge g1n_lag g1n_1 g1n_3 g1n_10 g1n_end crowbar_fall_pct other_fall_pct}
    variable levels     {0p6 0p8 1p0 1p2 1p4}
}

proc edges::fail {message} {
    return -code error -errorcode {EDGES} "edges: $message"
}

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

# The netlist with every named device set to a total width in whole fingers.
proc edges::resize {netlist devices width} {
    variable finger
    if {![string is double -strict $width] || $width <= 0} {
        fail "the width '$width' is no positive number"
    }
    set fingers [expr {$width / $finger}]
    if {$fingers != int($fingers)} {
        fail "$width um is no whole number of $finger um fingers"
    }
    set fingers [expr {int($fingers)}]
    set lines [split $netlist \n]
    foreach device $devices {
        set index [sizing::device_line $lines $device]
        set line [lindex $lines $index]
        if {[regsub {\mw=\S+} $line "w=${width}u" line] != 1 || [regsub {\mng=\S+} $line "ng=$fingers" line] != 1} {
            fail "$device has no width and finger count: [string trim $line]"
        }
        lset lines $index $line
    }
    join $lines \n
}

# The study bench names the cell itself, so no other cell takes its place.
proc edges::deck {job} {
    variable cell
    set sizing::written_for $cell
    sizing::deck [dict merge $job [list cell $cell]]
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

# Figures of one log, times in ns and voltages in V.
proc edges::figures {path} {
    variable rise_names
    variable fall_names
    set figures [sizing::log_figures $path [concat $rise_names $fall_names]]
    foreach name {rise_delay rise_edge g1p_lag fall_delay fall_edge g1n_lag} {
        set value [dict get $figures $name]
        if {$value <= 0.0} {
            fail "$path: $name is $value, not a time"
        }
        dict set figures $name [expr {$value * 1e9}]
    }
    foreach name {crowbar_rise_pct crowbar_fall_pct other_rise_pct other_fall_pct} {
        if {[dict get $figures $name] < 0.0} {
            fail "$path: $name is [dict get $figures $name], so the charge runs the wrong way"
        }
    }
    return $figures
}

# Shares of M1 and M1p in the hold current, one per gate level, as fractions.
proc edges::residual_figures {path} {
    variable levels
    set names {sink_off source_off}
    foreach level $levels {
        lappend names m1_share_$level m1p_share_$level
    }
    set figures [sizing::log_figures $path $names]
    foreach name {sink_off source_off} {
        if {[dict get $figures $name] <= 0.0} {
            fail "$path: $name is [dict get $figures $name] A, so the hold device does not conduct"
        }
    }
    return $figures
}

proc edges::table {title names rows} {
    set lines [list $title ""]
    set header [format "%-6s  %9s" corner "M2, M2P"]
    foreach name $names {
        append header [format "  %12s" $name]
    }
    lappend lines $header
    foreach row $rows {
        lassign $row corner width figures
        set line [format "%-6s  %9s" $corner $width]
        foreach name $names {
            append line [format "  %12.3f" [dict get $figures $name]]
        }
        lappend lines $line
    }
    join $lines \n
}

proc edges::report {jobs done} {
    variable rise_names
    variable fall_names
    variable levels
    set rows {}
    set shares {}
    foreach job $jobs {
        set name [dict get $job name]
        set log [file join [dict get $done $name] $name.log]
        if {[dict get $job part] eq "residual"} {
            set figures [residual_figures $log]
            foreach side {m1 m1p} {
                set line [format "%-6s  %-4s" [dict get $job corner name] $side]
                foreach level $levels {
                    append line [format "  %7.3f" [dict get $figures ${side}_share_$level]]
                }
                lappend shares $line
            }
        } else {
            lappend rows [list [dict get $job corner name] [dict get $job width] [figures $log]]
        }
    }
    set header [format "%-6s  %-4s" corner side]
    foreach level $levels {
        append header [format "  %7s" [string map {p .} $level]]
    }
    join [list \
        "Share of M1 (M1p) in the hold current over MNINV (MPINV) alone, pad 0.2 V from its rail," \
        "by g1n (drop of g1p below iovdd) in V" \
        "" \
        $header \
        {*}$shares \
        "" \
        [table "Rising pad edge: times in ns, g1p drop below iovdd in V, M2P and iovss charge in %" $rise_names $rows] \
        "" \
        [table "Falling pad edge: times in ns, g1n in V, M2 and iovdd charge in %" $fall_names $rows]] \n
}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

proc edges::main {argv} {
    variable root
    variable cell
    variable bench
    variable corners
    variable workers
    variable pull_ups
    variable residual
    set usage "usage: run_edges.tcl ?-workers N? ?WIDTH ...?"
    lassign [sizing::take_workers $argv $workers $usage] workers argv
    if {[auto_execok ngspice] eq ""} {
        fail "ngspice is not on PATH"
    }
    set netlist [sizing::read_file [file join $root build spice $cell.spice] "schematic netlist"]

    set jobs {}
    foreach name $corners {
        lappend jobs [dict create part residual name residual_$name \
            bench $residual corner [sizing::corner $name] netlist $netlist]
    }
    set widths $argv
    if {[llength $widths] == 0} {
        set widths drawn
    }
    foreach width $widths {
        set copy $netlist
        if {$width ne "drawn"} {
            set copy [resize $netlist $pull_ups $width]
        }
        set label [join [lmap device $pull_ups {sizing::drawn_width $copy $device}] ", "]
        foreach name $corners {
            lappend jobs [dict create part edges name edges_${name}_$width width $label \
                bench $bench corner [sizing::corner $name] netlist $copy]
        }
    }
    set out [file join $root build comp_edges]
    file mkdir $out
    set done [pool::run $out $jobs [expr {min($workers, [llength $jobs])}] edges::deck]

    set text [report $jobs $done]
    sizing::publish $out $text
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {edges::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
