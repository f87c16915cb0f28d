# ==============================================================================
# run_sizing.tcl  Stage 2 currents and level-up width sweep
# ==============================================================================

package require Tcl 8.6

set here [file dirname [file normalize [info script]]]
source [file join $here .. .. char measure.tcl]
source [file join $here .. .. char corners.tcl]
source [file join $here .. .. char pool.tcl]

namespace eval sizing {
    variable root    [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable limits  [file join $root signoff skidpad.limits.toml]
    variable stage2  [file join $root studies sizing stage2_currents.sp]
    variable levelup [file join $root benches out_16ma_levelup.sp]
    variable workers 3

    # Both decks name this cell, and another cell takes its place
    variable written_for skidpad_out_16ma

    # DC ratings (A) and the design window of the margin (percent)
    variable ratings {skidpad_out_16ma 16e-3 skidpad_out_8ma 8e-3 skidpad_out_comp 4e-3}
    variable window  {10 20}

    # Cells whose rating one device carries alone: the IOL device, then the IOH device
    variable carriers {skidpad_out_comp {XMNINV XMPINV}}

    # Stage 2 corners: the limit voltages at ss, full drain voltage at ff
    variable limit_corner ss
    variable full_corner  ff

    # Level-up sizing point: the ss corner made cold and at the high vddio
    variable sizing_corner ss
    variable sizing_temp   -40
    variable sizing_vddio  3.6
    variable pull_downs    {XMPULL_A XMPULL_B}
    variable widths        {4 5 6 8 10}
    variable delay_limit   3.0
}

proc sizing::fail {message} {
    return -code error -errorcode {SIZING} "sizing: $message"
}

# Writes a study's report to report.txt in its folder and prints it.
proc sizing::publish {out text} {
    set channel [open [file join $out report.txt] w]
    puts $channel $text
    close $channel
    puts $text
}

proc sizing::read_file {path what} {
    if {![file isfile $path] || [file size $path] == 0} {
        fail "$what is missing or empty: $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

proc sizing::device_line {lines device} {
    set found [lsearch -all -regexp $lines "(?i)^$device\\s"]
    if {[llength $found] != 1} {
        fail "the netlist holds [llength $found] lines of $device, not 1"
    }
    return [lindex $found 0]
}

# Total width of one device in um, as the netlist gives it.
proc sizing::drawn_width {netlist device} {
    set line [lindex [split $netlist \n] [device_line [split $netlist \n] $device]]
    if {![regexp {\mw=([-+0-9.eE]+)u(\s|$)} $line -> width] || ![measure::finite $width]} {
        fail "$device has no width in um: [string trim $line]"
    }
    return $width
}

# The cell netlist with every named device set to a new total width.
proc sizing::resize {netlist devices width} {
    set lines [split $netlist \n]
    foreach device $devices {
        set index [device_line $lines $device]
        set line [lindex $lines $index]
        if {[regsub {\mw=\S+} $line "w=${width}u" line] != 1} {
            fail "$device has no width: [string trim $line]"
        }
        lset lines $index $line
    }
    join $lines \n
}

# The netlist with a zero-volt source in the source lead of a device, named
# vprobe_NAME. Its current is positive for a sink device's drain current when
# NAME is sink, and for a source device's when NAME is source.
proc sizing::probe {netlist device name} {
    if {$name ni {sink source}} {
        fail "a probe is named sink or source, not '$name'"
    }
    set lines [split $netlist \n]
    set index [device_line $lines $device]
    set fields [regexp -all -inline {\S+} [lindex $lines $index]]
    if {[llength $fields] < 6} {
        fail "$device has no drain, gate, source and bulk: [string trim [lindex $lines $index]]"
    }
    set rail [lindex $fields 3]
    set node probe_$name
    lset fields 3 $node
    if {$name eq "sink"} {
        set source "vprobe_$name $node $rail 0"
    } else {
        set source "vprobe_$name $rail $node 0"
    }
    join [lreplace $lines $index $index [join $fields] $source] \n
}

# Control lines that print the probed currents of the stage 2 deck's
# instances at the limit voltages.
proc sizing::probe_lines {} {
    list \
        "let sink_limit_device   = i(v.xsink_limit.vprobe_sink)" \
        "let source_limit_device = i(v.xsource_limit.vprobe_source)" \
        "print sink_limit_device source_limit_device"
}

# A run deck from a bench: the bench's title, the kit's MOS corner sections,
# the netlist, then the bench with the corner's supplies and the given cell.
# Extra control lines go in just before the bench's .endc.
proc sizing::deck_text {bench corner netlist cell {extra {}}} {
    variable written_for
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set lines [split [read_file $bench "bench"] \n]
    set process [dict get $corner process]
    set body {}
    set supplies 0
    set instances 0
    set inserted 0
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\s*\.end\s*$} $line]} {
            continue
        }
        if {[llength $extra] > 0 && [regexp -nocase {^\s*\.endc\s*$} $line]} {
            lappend body {*}$extra
            incr inserted
        }
        lassign [corners::supply_line $line $corner] found line
        incr supplies $found
        if {[regexp -nocase {^\s*x} $line]} {
            incr instances [regsub "\\s$written_for\\s*$" $line " $cell" line]
        }
        lappend body $line
    }
    if {$supplies != 1} {
        fail "$bench has $supplies .param lines with vdd and vddio, not 1"
    }
    if {$instances == 0} {
        fail "$bench has no instance of $written_for"
    }
    if {[llength $extra] > 0 && $inserted != 1} {
        fail "$bench has $inserted .endc lines, not 1"
    }
    return [join [list \
        [lindex $lines 0] \
        ".lib $models/cornerMOSlv.lib mos_$process" \
        ".lib $models/cornerMOShv.lib mos_$process" \
        ".temp [dict get $corner temp]" \
        [string trimright $netlist] \
        {*}$body \
        ".end" \
        ""] \n]
}

proc sizing::deck {job} {
    set extra {}
    if {[dict exists $job extra]} {
        set extra [dict get $job extra]
    }
    deck_text [dict get $job bench] [dict get $job corner] [dict get $job netlist] [dict get $job cell] $extra
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

# Named figures of one ngspice log, each a finite number.
proc sizing::log_figures {path names} {
    set values [measure::read_log $path]
    set figures [dict create]
    foreach name $names {
        dict set figures $name [measure::value $values $name]
    }
    return $figures
}

# Stage 2 figures of one log; with probed set, also the currents of the
# devices that carry the rating.
proc sizing::stage2_figures {path {probed 0}} {
    set names {
        sink_limit sink_full source_limit source_full
        sink_limit_pad sink_full_pad source_limit_pad source_full_pad}
    set currents {sink_limit sink_full source_limit source_full}
    if {$probed} {
        lappend names sink_limit_device source_limit_device
        lappend currents sink_limit_device source_limit_device
    }
    set figures [log_figures $path $names]
    foreach name $currents {
        if {[dict get $figures $name] <= 0.0} {
            fail "$path: $name is [dict get $figures $name] A, so stage 2 does not conduct"
        }
    }
    return $figures
}

proc sizing::levelup_figures {path} {
    set figures [log_figures $path {delay_rise delay_fall delay_ns}]
    dict for {name value} $figures {
        if {$value <= 0.0} {
            fail "$path: $name is $value, not a delay"
        }
    }
    return $figures
}

# Margin of a current over the rating, in percent.
proc sizing::margin {current rating} {
    foreach {name value} [list current $current rating $rating] {
        if {![measure::finite $value]} {
            fail "the $name '$value' is no finite number"
        }
    }
    if {$rating <= 0.0} {
        fail "the rating $rating A is not positive"
    }
    if {$current <= 0.0} {
        fail "the current $current A is not positive"
    }
    expr {100.0 * ($current / $rating - 1.0)}
}

proc sizing::judge {margin} {
    variable window
    lassign $window low high
    if {$margin < $low} {
        return below
    }
    if {$margin > $high} {
        return above
    }
    return inside
}

# Width at which the delay reaches the limit, between the widest width that
# misses it and the next wider one, by linear interpolation. A delay at the
# limit meets it.
proc sizing::limit_width {sweep limit} {
    if {[dict size $sweep] < 2} {
        fail "a sweep of [dict size $sweep] widths cannot bracket the limit"
    }
    dict for {width delay} $sweep {
        if {![measure::finite $width] || ![measure::finite $delay]} {
            fail "the sweep point '$width $delay' is no pair of finite numbers"
        }
    }
    set widths [lsort -real -decreasing [dict keys $sweep]]
    set wider [lindex $widths 0]
    if {[dict get $sweep $wider] > $limit} {
        fail "the widest pull-down ($wider um) misses the $limit ns limit"
    }
    foreach width [lrange $widths 1 end] {
        set delay [dict get $sweep $width]
        if {$delay > $limit} {
            set passing [dict get $sweep $wider]
            return [expr {$width + ($wider - $width) * ($delay - $limit) / ($delay - $passing)}]
        }
        set wider $width
    }
    fail "every width of the sweep meets the $limit ns limit"
}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

proc sizing::corner {name} {
    variable limits
    foreach corner [corners::read $limits] {
        if {[dict get $corner name] eq $name} {
            return $corner
        }
    }
    fail "$limits has no corner $name"
}

proc sizing::jobs {cell parts netlist} {
    variable stage2
    variable levelup
    variable limit_corner
    variable full_corner
    variable sizing_corner
    variable sizing_temp
    variable sizing_vddio
    variable pull_downs
    variable widths
    variable carriers
    set jobs {}
    if {"levelup" in $parts} {
        set point [corner $sizing_corner]
        dict set point temp $sizing_temp
        dict set point vddio $sizing_vddio
        foreach width $widths {
            lappend jobs [dict create part levelup name levelup_w$width width $width \
                bench $levelup corner $point cell $cell \
                netlist [resize $netlist $pull_downs $width]]
        }
    }
    if {"stage2" in $parts} {
        set extra {}
        set probed $netlist
        if {[dict exists $carriers $cell]} {
            lassign [dict get $carriers $cell] sink source
            set probed [probe [probe $netlist $sink sink] $source source]
            set extra [probe_lines]
        }
        foreach name [list $limit_corner $full_corner] {
            lappend jobs [dict create part stage2 name stage2_$name \
                bench $stage2 corner [corner $name] cell $cell netlist $probed extra $extra]
        }
    }
    return $jobs
}

proc sizing::report {cell parts netlist done jobs} {
    variable carriers
    variable ratings
    variable pull_downs
    variable window
    variable limit_corner
    variable full_corner
    variable sizing_corner
    variable sizing_temp
    variable sizing_vddio
    variable delay_limit
    set lines {}
    set sweep [dict create]
    foreach job $jobs {
        set log [file join [dict get $done [dict get $job name]] [dict get $job name].log]
        if {[dict get $job part] eq "stage2"} {
            set figures([dict get $job corner name]) [stage2_figures $log [dict exists $carriers $cell]]
        } else {
            set levelup([dict get $job width]) [levelup_figures $log]
            dict set sweep [dict get $job width] [dict get $levelup([dict get $job width]) delay_ns]
        }
    }

    if {"stage2" in $parts} {
        set rating [dict get $ratings $cell]
        lappend lines \
            [format "Stage 2 of %s, rating %g mA, margin window %g %% to %g %%" \
                $cell [expr {$rating * 1e3}] {*}$window] \
            "" \
            [format "%-20s  %-6s  %8s  %13s  %10s  %s" figure corner "pad (V)" "current (mA)" "margin (%)" window]
        set rows {
            "IOL, stage 2 NMOS" sink_limit   sink_limit_pad
            "IOH, stage 2 PMOS" source_limit source_limit_pad
        }
        if {[dict exists $carriers $cell]} {
            lassign [dict get $carriers $cell] sink source
            set rows [list \
                "IOL, [string range $sink 1 end]"   sink_limit_device   sink_limit_pad \
                "IOH, [string range $source 1 end]" source_limit_device source_limit_pad]
        }
        foreach {label name pad} $rows {
            set current [dict get $figures($limit_corner) $name]
            set percent [margin $current $rating]
            lappend lines [format "%-20s  %-6s  %8.3f  %13.2f  %10.1f  %s" $label $limit_corner \
                [dict get $figures($limit_corner) $pad] [expr {$current * 1e3}] $percent [judge $percent]]
        }
        if {[dict exists $carriers $cell]} {
            foreach {label name pad} {
                "IOL, whole pad" sink_limit   sink_limit_pad
                "IOH, whole pad" source_limit source_limit_pad
            } {
                lappend lines [format "%-20s  %-6s  %8.3f  %13.2f" $label $limit_corner \
                    [dict get $figures($limit_corner) $pad] [expr {[dict get $figures($limit_corner) $name] * 1e3}]]
            }
        }
        foreach {label name pad} {
            "NMOS, full drain" sink_full   sink_full_pad
            "PMOS, full drain" source_full source_full_pad
        } {
            lappend lines [format "%-20s  %-6s  %8.3f  %13.2f" $label $full_corner \
                [dict get $figures($full_corner) $pad] [expr {[dict get $figures($full_corner) $name] * 1e3}]]
        }
        lappend lines ""
    }

    if {"levelup" in $parts} {
        lappend lines \
            [format "Level-up of %s at %s, %g C, vddio %g V" $cell $sizing_corner \
                $sizing_temp $sizing_vddio] \
            "" \
            [format "%-15s  %15s  %15s  %9s" "pull-down (um)" "delay_rise (ns)" "delay_fall (ns)" delay_ns]
        foreach width [lsort -real [dict keys $sweep]] {
            lappend lines [format "%-15s  %15.3f  %15.3f  %9.3f" $width \
                [expr {[dict get $levelup($width) delay_rise] * 1e9}] \
                [expr {[dict get $levelup($width) delay_fall] * 1e9}] \
                [dict get $levelup($width) delay_ns]]
        }
        set reach [limit_width $sweep $delay_limit]
        set drawn [drawn_width $netlist [lindex $pull_downs 0]]
        lappend lines "" [format "The delay reaches %g ns at %.2f um, and the drawn %g um is %.2f times that." \
            $delay_limit $reach $drawn [expr {$drawn / $reach}]]
    }
    return [join $lines \n]
}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

# Leading -workers N of a command line, as {workers rest}, with the given
# count when the line has none
proc sizing::take_workers {argv workers usage} {
    if {[lindex $argv 0] eq "-workers"} {
        set workers [lindex $argv 1]
        set argv [lrange $argv 2 end]
    }
    if {![string is integer -strict $workers] || $workers < 1} {
        fail "-workers takes a whole number of at least 1, not '$workers'\n$usage"
    }
    list $workers $argv
}

proc sizing::main {argv} {
    variable root
    variable ratings
    variable workers
    set usage "usage: run_sizing.tcl ?-workers N? CELL ?stage2? ?levelup?"
    lassign [take_workers $argv $workers $usage] workers argv
    set cell [lindex $argv 0]
    set parts [lrange $argv 1 end]
    if {$cell eq ""} {
        fail $usage
    }
    if {[llength $parts] == 0} {
        set parts {stage2 levelup}
    }
    foreach part $parts {
        if {$part ni {stage2 levelup}} {
            fail "unknown part '$part'\n$usage"
        }
    }
    if {"stage2" in $parts && ![dict exists $ratings $cell]} {
        fail "no rating for $cell (known: [dict keys $ratings])"
    }
    if {[auto_execok ngspice] eq ""} {
        fail "ngspice is not on PATH"
    }
    set netlist [read_file [file join $root build spice $cell.spice] "schematic netlist"]

    set jobs [jobs $cell $parts $netlist]
    set out [file join $root build sizing $cell]
    file mkdir $out
    set done [pool::run $out $jobs [expr {min($workers, [llength $jobs])}] sizing::deck]

    set text [report $cell $parts $netlist $done $jobs]
    sizing::publish $out $text
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {sizing::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
