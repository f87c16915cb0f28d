# ==============================================================================
# all.tcl  Runs every unit test file of the project
# ==============================================================================
#
# Each tests/*.test file runs in its own tclsh, so one file's exit or state
# cannot hide another's result. A skipped test counts as failed, because a
# check that does not run is no pass.

package require Tcl 8.6

set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0

foreach file [lsort [glob -nocomplain -directory $here *.test]] {
    set name [file tail $file]
    set code [catch {exec [info nameofexecutable] $file 2>@1} output]
    puts $output

    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} \
            $output -> total file_passed file_skipped file_failed]} {
        puts "$name: no tcltest summary, counted as one failure"
        incr failed
        continue
    }
    incr passed $file_passed
    incr failed [expr {$file_failed + $file_skipped}]
    if {$code && $file_failed == 0} {
        puts "$name: exited abnormally after its summary, counted as one failure"
        incr failed
    }
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
