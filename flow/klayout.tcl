# ==============================================================================
# klayout.tcl  Batch runs of the project's KLayout decks
# ==============================================================================

namespace eval klayout {}

proc klayout::read_file {path} {
    if {![file isfile $path]} {
        return ""
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Runs a deck with its -rd values, keeping its output as NAME.stdout and
# NAME.stderr under out, and returns the standard output. A failed run
# raises the deck's own lines (those that start with "prefix: ") or else
# the last lines that KLayout printed.
proc klayout::run {deck prefix out name values} {
    set stdout [file join $out $name.stdout]
    set stderr [file join $out $name.stderr]
    file delete -force $stdout $stderr
    set arguments {}
    dict for {key value} $values {
        lappend arguments -rd $key=$value
    }
    set code [catch {exec klayout -b -r $deck {*}$arguments > $stdout 2> $stderr} message]

    if {$code != 0} {
        set lines [split [string trim [read_file $stderr]] \n]
        set own [lsearch -all -inline $lines "$prefix: *"]
        if {[llength $own] > 0} {
            set skip [string length "$prefix: "]
            error [join [lmap line $own {string range $line $skip end}] "; "]
        }
        if {[llength $lines] == 0 || [lindex $lines 0] eq ""} {
            set lines [list $message]
        }
        error "klayout failed: [join [lrange $lines end-4 end] { / }]"
    }
    return [read_file $stdout]
}

# Lines that a deck printed before its end line. Output that is empty, has
# no end line or goes on after it raises an error.
proc klayout::body {text end} {
    set lines [split [string trimright $text \n] \n]
    if {[llength $lines] == 0 || [lindex $lines 0] eq ""} {
        error "the deck printed nothing"
    }
    set index [lsearch -exact $lines $end]
    if {$index < 0} {
        error "no end line"
    }
    if {$index < [llength $lines] - 1} {
        error "line after the end line: '[lindex $lines $index+1]'"
    }
    return [lrange $lines 0 end-1]
}
