#!/usr/bin/env tclsh
# ==============================================================================
# run_cases.tcl  Runs the case decks at their corners
# ==============================================================================

set here     [file dirname [file normalize [info script]]]
set run_root /tmp/cases

if {![info exists ::env(PDK_ROOT)]} {
    puts stderr "run_cases: PDK_ROOT is not set"
    exit 1
}
set spiceinit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
if {![file exists $spiceinit]} {
    puts stderr "run_cases: no kit .spiceinit at $spiceinit"
    exit 1
}
if {[auto_execok ngspice] eq ""} {
    puts stderr "run_cases: ngspice is not on PATH"
    exit 1
}
set ::env(PDK) ihp-sg13g2

# ------------------------------------------------------------------------------
# Corners and runs
# ------------------------------------------------------------------------------

set corners {
    tt           {process tt  vdd 1.20  vddio 3.30  temp 25}
    tt_hot       {process tt  vdd 1.20  vddio 3.30  temp 125}
    ss_cold      {process ss  vdd 1.08  vddio 3.00  temp -40}
    ss_cold_high {process ss  vdd 1.08  vddio 3.60  temp -40}
    ff           {process ff  vdd 1.32  vddio 3.60  temp -40}
}

set runs {
    bidir_vdd_off   tt
    bidir_vdd_off   tt_hot
    bidir_vdd_off   ss_cold_high
    receiver_bounce tt
    receiver_bounce ss_cold
    receiver_bounce ff
    receiver_bounce tt_hot
}

# ------------------------------------------------------------------------------
# Deck at one corner
# ------------------------------------------------------------------------------

proc set_corner {text corner} {
    dict with corner {}
    set patterns [list \
        {(?n)^\.lib cornerMOShv\.lib mos_\w+$} ".lib cornerMOShv.lib mos_$process" \
        {(?n)^\.lib cornerMOSlv\.lib mos_\w+$} ".lib cornerMOSlv.lib mos_$process" \
        {(?n)^\.temp .*$}                      ".temp $temp" \
        {(?n)^\.param vdd_on=\S+ vddio=\S+$}   ".param vdd_on=$vdd vddio=$vddio"]
    foreach {pattern line} $patterns {
        if {[regsub -all $pattern $text $line text] != 1} {
            error "deck needs exactly one line matching $pattern"
        }
    }
    return $text
}

proc read_results {log} {
    set results [dict create]
    set errors  {}
    foreach line [split $log \n] {
        if {[regexp {^\s*meas \w+ (\w+) .* failed!$} $line -> name]} {
            dict set results $name failed
        } elseif {[regexp {^(\w+)\s+=\s+(\S+)} $line -> name value]} {
            dict set results $name $value
        } elseif {[regexp {^v\((\w+)\) = (\S+)$} $line -> node value]} {
            dict set results "v_$node" $value
        } elseif {[regexp {^Error} $line] && ![regexp {^Error: measure } $line]} {
            lappend errors $line
        }
    }
    return [list $results $errors]
}

proc run_deck {deck corner_name} {
    global here run_root spiceinit corners
    set source [file join $here $deck.sp]
    if {![file exists $source]} {
        error "no deck $source"
    }
    if {![dict exists $corners $corner_name]} {
        error "no corner $corner_name"
    }

    set dir [file join $run_root ${deck}_$corner_name]
    file mkdir $dir
    file copy -force $spiceinit [file join $dir .spiceinit]
    set channel [open $source]
    set text [read $channel]
    close $channel
    set channel [open [file join $dir $deck.sp] w]
    puts -nonewline $channel [set_corner $text [dict get $corners $corner_name]]
    close $channel

    set previous [pwd]
    cd $dir
    set status [catch {exec ngspice -b $deck.sp >& run.log} message]
    cd $previous
    set channel [open [file join $dir run.log]]
    set log [read $channel]
    close $channel
    if {$status} {
        error "ngspice failed on $deck at $corner_name (see $dir/run.log)"
    }

    lassign [read_results $log] results errors
    if {[llength $errors]} {
        error "ngspice reported errors on $deck at $corner_name:\n[join $errors \n]"
    }
    if {[dict size $results] == 0} {
        error "no results from $deck at $corner_name"
    }

    set channel [open [file join $dir results.txt] w]
    dict for {name value} $results {
        puts $channel [format "%-16s %s" $name $value]
    }
    close $channel
    return $results
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

if {[llength $argv]} {
    set runs $argv
}
if {[llength $runs] % 2} {
    puts stderr "usage: run_cases.tcl ?DECK CORNER ...?"
    exit 1
}

set failures 0
foreach {deck corner_name} $runs {
    if {[catch {run_deck $deck $corner_name} results]} {
        puts stderr "run_cases: $results"
        incr failures
        continue
    }
    puts "$deck at $corner_name"
    dict for {name value} $results {
        if {[string is double -strict $value]} {
            set value [format %.4g $value]
        }
        puts [format "    %-16s %s" $name $value]
    }
}
exit [expr {$failures > 0}]
