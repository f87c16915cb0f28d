# ==============================================================================
# pool.tcl  Pool of single-thread ngspice workers
# ==============================================================================

namespace eval pool {
    variable out      ""
    variable deck     ""
    variable pending  {}
    variable running  0
    variable failures {}
    variable done     {}
    variable idle     0
}

proc pool::folder {worker} {
    variable out
    file join $out worker_$worker
}

proc pool::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# One folder per worker, each with the kit's start-up file and one thread.
proc pool::prepare {count} {
    variable out
    set init [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    if {![file isfile $init]} {
        error "the kit's ngspice start-up file is missing: $init"
    }
    set channel [open $init]
    set text [read $channel]
    close $channel
    foreach old [glob -nocomplain -directory $out -type d worker_*] {
        file delete -force $old
    }
    for {set worker 1} {$worker <= $count} {incr worker} {
        file mkdir [folder $worker]
        # ngspice reads .spiceinit from the folder in which it starts.
        write_file [file join [folder $worker] .spiceinit] "$text\nset num_threads=1\n"
    }
}

# Starts the next job whose deck can be written; a deck that cannot is a
# failure of its job.
proc pool::start {worker} {
    variable pending
    variable running
    variable deck
    variable failures
    while {[llength $pending] > 0} {
        set job [lindex $pending 0]
        set pending [lrange $pending 1 end]
        set name [dict get $job name]
        if {[catch {{*}$deck $job} text]} {
            lappend failures "$name: $text"
            continue
        }
        set folder [folder $worker]
        write_file [file join $folder $name.sp] $text
        set here [pwd]
        cd $folder
        set channel [open |[list ngspice -b $name.sp 2>@1] r]
        cd $here
        fconfigure $channel -blocking 0
        set ::pool::logs($name) [open [file join $folder $name.log] w]
        fileevent $channel readable [list pool::finished $worker $channel $name]
        incr running
        return
    }
}

proc pool::finished {worker channel name} {
    variable running
    variable failures
    variable done
    puts -nonewline $::pool::logs($name) [read $channel]
    if {![eof $channel]} {
        return
    }
    close $::pool::logs($name)
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message]} {
        lappend failures "$name in [folder $worker]: [lindex [split $message \n] end]"
    }
    dict set done $name [folder $worker]
    incr running -1
    start $worker
    if {$running == 0} {
        set ::pool::idle 1
    }
}

# Run every job on count workers under folder; deck is a command that takes
# a job and gives its deck. Returns a dict of job name to run folder, or
# raises an error naming every run that failed.
proc pool::run {folder jobs count deck_command} {
    variable out $folder
    variable deck $deck_command
    variable pending $jobs
    variable running 0
    variable failures {}
    variable done [dict create]
    prepare $count
    set ::env(PDK) ihp-sg13g2
    set ::env(OMP_NUM_THREADS) 1
    unset -nocomplain ::env(SPICE_USERINIT_DIR)
    for {set worker 1} {$worker <= $count} {incr worker} {
        start $worker
    }
    if {$running > 0} {
        vwait ::pool::idle
    }
    if {[llength $failures] > 0} {
        error "[llength $failures] runs failed:\n  [join $failures "\n  "]"
    }
    return $done
}
