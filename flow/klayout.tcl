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
