# ==============================================================================
# devices.tcl  Single-device decks and swept curves of the receiver
# ==============================================================================

package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] .. sizing run_sizing.tcl]

namespace eval devices {}

proc devices::fail {message} {
    return -code error -errorcode {DEVICES} "devices: $message"
}

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

# The netlist line of one device with its drain, gate, source and bulk
# moved to the given nodes. Size and model stay as drawn.
proc devices::line {netlist device nodes} {
    if {[llength $nodes] != 4} {
        fail "a device takes four nodes, not '$nodes'"
    }
    set lines [split $netlist \n]
    set fields [regexp -all -inline {\S+} [lindex $lines [sizing::device_line $lines $device]]]
    if {[llength $fields] < 7 || ![regexp {^sg13_(hv|lv)_(nmos|pmos)$} [lindex $fields 5]]} {
        fail "$device is no kit MOS device: [join $fields]"
    }
    join [concat [lindex $fields 0] $nodes [lrange $fields 5 end]]
}

# Name under which ngspice keeps the model instance of a device line.
proc devices::instance {line {prefix ""}} {
    set fields [regexp -all -inline {\S+} $line]
    string tolower "n.$prefix[lindex $fields 0].n[lindex $fields 5]"
}

# A deck of the kit's MOS sections at a corner's process and temperature.
proc devices::deck {title corner body control} {
    if {![info exists ::env(PDK_ROOT)]} {
        fail "PDK_ROOT is not set"
    }
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set process [dict get $corner process]
    join [list \
        $title \
        ".lib $models/cornerMOSlv.lib mos_$process" \
        ".lib $models/cornerMOShv.lib mos_$process" \
        ".temp [dict get $corner temp]" \
        {*}$body \
        ".control" \
        {*}$control \
        ".endc" \
        ".end" \
        ""] \n
}

# A sizing corner moved to another temperature and vddio.
proc devices::point {process temp vddio} {
    set corner [sizing::corner $process]
    dict set corner temp $temp
    dict set corner vddio $vddio
    return $corner
}

# Pool job whose deck is already written.
proc devices::written {job} {
    dict get $job text
}

# ------------------------------------------------------------------------------
# Curves
# ------------------------------------------------------------------------------

# A curve written by wrdata with wr_singlescale and wr_vecnames: the sweep
# and one vector of the given name, as {sweep values}. The sweep must rise.
proc devices::read_curve {path name} {
    set lines [split [string trim [measure::read_text $path "curve"]] \n]
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $header] != 2 || [string tolower [lindex $header 1]] ne [string tolower $name]} {
        fail "$path has the header '[join $header]', not a sweep and $name"
    }
    set sweep {}
    set values {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 2 || ![measure::finite [lindex $words 0]] || ![measure::finite [lindex $words 1]]} {
            fail "$path line $number: '[string trim $line]' is no pair of numbers"
        }
        lassign $words at value
        if {[llength $sweep] > 0 && $at <= [lindex $sweep end]} {
            fail "$path line $number: the sweep goes from [lindex $sweep end] to $at"
        }
        lappend sweep $at
        lappend values $value
    }
    if {[llength $sweep] < 2} {
        fail "$path holds fewer than two points"
    }
    list $sweep $values
}

# Value of a curve at a point of its sweep, by linear interpolation.
proc devices::at {curve x} {
    lassign $curve sweep values
    if {![measure::finite $x]} {
        fail "'$x' is no point of a sweep"
    }
    if {$x < [lindex $sweep 0] || $x > [lindex $sweep end]} {
        fail "$x lies outside the sweep, [lindex $sweep 0] to [lindex $sweep end]"
    }
    set low 0
    set high [expr {[llength $sweep] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $sweep $middle] <= $x} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set x0 [lindex $sweep $low]
    set x1 [lindex $sweep $high]
    set y0 [lindex $values $low]
    set y1 [lindex $values $high]
    expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}
}
