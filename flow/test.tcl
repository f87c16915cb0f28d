# ==============================================================================
# test.tcl  Unit tests, rebuild and sign-off of the library
# ==============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set build [file join $root build]
file mkdir [file join $build logs]

set passed 0
set failed 0
set failures {}

proc record {name ok {detail ""}} {
    global passed failed failures
    if {$ok} {
        incr passed
        puts "PASS  $name"
    } else {
        incr failed
        lappend failures $name
        puts "FAIL  $name"
        if {$detail ne ""} {
            puts [string trimright $detail]
        }
    }
}

source [file join $root flow flow.tcl]
proc cells {} {
    return [flow::cells]
}

# Run a command, echo its output, and give back exit status and text.
proc capture {args} {
    set code [catch {exec {*}$args 2>@1} text options]
    if {$code != 0 && [dict get $options -errorcode] eq "NONE"} {
        set code 0
    }
    return [list $code $text]
}

# ------------------------------------------------------------------------------
# Unit tests
# ------------------------------------------------------------------------------

set start [clock milliseconds]
lassign [capture tclsh [file join $root tests all.tcl]] code text
puts $text
puts [format "unit tests       %7.1f s" [expr {([clock milliseconds] - $start) / 1000.0}]]
set last [lindex [split [string trimright $text] \n] end]
if {[regexp {^(\d+) passed, (\d+) failed$} $last -> unit_passed unit_failed]} {
    incr passed $unit_passed
    incr failed $unit_failed
    if {$unit_failed > 0 || $code != 0} {
        lappend failures "unit tests"
    }
} else {
    record "unit tests" 0 "tests/all.tcl ended without a count line"
}

# ------------------------------------------------------------------------------
# Rebuild from source
# ------------------------------------------------------------------------------

set built 1
foreach step {template netlist layout lef extract char} {
    if {!$built} {
        record "build $step" 0 "not run, an earlier step failed"
        continue
    }
    set start [clock milliseconds]
    lassign [capture tclsh [file join $root flow flow.tcl] $step] code text
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    record [format "build %-8s %7.1f s" $step $seconds] [expr {$code == 0}] $text
    if {$code != 0} {
        set built 0
    }
}

# ------------------------------------------------------------------------------
# Own stand-in checks
# ------------------------------------------------------------------------------

if {$built} {
    set start [clock milliseconds]
    lassign [capture tclsh [file join $root flow wide_space.tcl] {*}[cells]] code text
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    puts $text
    record [format "wide space       %7.1f s" $seconds] [expr {$code == 0}]
} else {
    record "wide space" 0 "not run, the build failed"
}

if {$built} {
    set start [clock milliseconds]
    lassign [capture tclsh [file join $root flow metal_option.tcl]] code text
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    puts $text
    record [format "metal option     %7.1f s" $seconds] [expr {$code == 0}]
} else {
    record "metal option" 0 "not run, the build failed"
}

# ------------------------------------------------------------------------------
# Sign-off
# ------------------------------------------------------------------------------

if {$built} {
    set start [clock milliseconds]
    lassign [capture signoff run signoff/skidpad.toml] code text
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    puts $text
    set verdict [lindex [split [string trimright $text] \n] end]
    set ok [expr {$code == 0 && [regexp {^SIGNOFF (PASS|OPEN) } $verdict]}]
    record [format "signoff run      %7.1f s" $seconds] $ok
} else {
    record "signoff run" 0 "not run, the build failed"
}

# ------------------------------------------------------------------------------
# Open items
# ------------------------------------------------------------------------------

puts "\nOpen items (signoff/pending):"
set pending [file join $root signoff pending]
if {[file isfile $pending]} {
    set handle [open $pending]
    puts -nonewline [read $handle]
    close $handle
} else {
    record "pending list present" 0 "signoff/pending is missing"
}

if {[llength $failures] > 0} {
    puts "\nFailed: [join $failures {, }]"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
