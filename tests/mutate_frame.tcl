# ==============================================================================
# mutate_frame.tcl  Failure mutations of the pad frame reader
# ==============================================================================

package require Tcl 8.6

set root    [file dirname [file dirname [file normalize [info script]]]]
set reader  [file join $root template read_kit_frame.tcl]
set scratch [file join $root build mutation]
set jobs    3
set limit   300

# ------------------------------------------------------------------------------
# Failure sites
# ------------------------------------------------------------------------------

# Each fail or garbled call becomes a note that carries on
proc failure_sites {path} {
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set sites {}
    set number 0
    foreach line $lines {
        incr number
        if {[regexp {^\s*proc } $line]} {
            continue
        }
        set mutated $line
        if {[regsub {(?:kitframe::)?fail "} $line {kitframe::note "} mutated]
                || [regsub {garbled (?:\$line|\[line\]) "} $line {kitframe::note "} mutated]} {
            lappend sites $number $mutated
        }
    }
    return [list $lines $sites]
}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

proc copy_tree {name} {
    global root scratch
    set target [file join $scratch $name]
    file delete -force $target
    file mkdir $target
    foreach folder {template tests} {
        file copy [file join $root $folder] [file join $target $folder]
    }
    return $target
}

proc start {name lines} {
    global running limit
    set target [copy_tree $name]
    set channel [open [file join $target template read_kit_frame.tcl] w]
    puts -nonewline $channel [join $lines \n]
    close $channel

    # Memory is capped too, because a parser loop that no longer stops at the
    # end of its input grows its word list without bound
    set test [file join $target tests template.test]
    set command "ulimit -v 4000000 && exec timeout $limit [info nameofexecutable] $test"

    # A reader that carries on past an empty output name writes into the
    # working folder, which is kept inside the copy for that reason
    cd $target
    set pipe [open |[list sh -c $command 2>@1] r]
    fconfigure $pipe -blocking 0
    dict set running $pipe $name
    set ::output($pipe) ""
    fileevent $pipe readable [list collect $pipe]
}

proc collect {pipe} {
    global running results output
    append output($pipe) [read $pipe]
    if {![eof $pipe]} {
        return
    }
    fconfigure $pipe -blocking 1
    set code [catch {close $pipe} message options]
    set name [dict get $running $pipe]
    set text $output($pipe)
    dict unset running $pipe
    unset output($pipe)

    # Killed means a test failed, the file stopped without its summary or it
    # ran out of time
    if {[regexp {Total\s+\d+\s+Passed\s+\d+\s+Skipped\s+\d+\s+Failed\s+(\d+)} $text -> failed]} {
        set verdict [expr {$failed > 0 ? "killed ($failed failed)" : "survived"}]
    } elseif {$code && [lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS"
            && [lindex [dict get $options -errorcode] 2] == 124} {
        set verdict "killed (time limit)"
    } else {
        set verdict "killed (no summary)"
    }
    dict set results $name $verdict
    set ::changed 1
}

proc run_all {queue} {
    global running jobs
    set running [dict create]
    while {[llength $queue] > 0 || [dict size $running] > 0} {
        while {[llength $queue] > 0 && [dict size $running] < $jobs} {
            set queue [lassign $queue name lines]
            start $name $lines
        }
        vwait ::changed
    }
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

lassign [failure_sites $reader] lines sites
set results [dict create]

run_all [list original $lines]
if {[dict get $results original] ne "survived"} {
    puts "tests fail on the unchanged reader: [dict get $results original]"
    exit 1
}

set queue {}
foreach {number mutated} $sites {
    lappend queue line_$number [lreplace $lines $number-1 $number-1 $mutated]
}
run_all $queue

set survivors 0
foreach {number mutated} $sites {
    set verdict [dict get $results line_$number]
    if {$verdict eq "survived"} {
        incr survivors
    }
    puts [format "%5d  %-22s %s" $number $verdict [string trim $mutated]]
}
puts "[expr {[llength $sites] / 2}] failure sites, $survivors survived"
exit [expr {$survivors > 0}]
