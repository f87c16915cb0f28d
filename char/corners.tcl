# ==============================================================================
# corners.tcl  Corner reader for the sign-off limits file
# ==============================================================================

package require Tcl 8.6

namespace eval corners {}

proc corners::fail {message} {
    return -code error -errorcode {CORNERS} "corners: $message"
}

# One TOML value of the forms that the limits file uses: a string, a number,
# a boolean, an inline table of those or an array of those.
proc corners::value {text where} {
    set text [string trim $text]
    if {[regexp {^"([^"]*)"$} $text -> string]} {
        return $string
    }
    if {[string is double -strict $text]} {
        return $text
    }
    if {$text in {true false}} {
        return $text
    }
    if {[regexp {^\{(.*)\}$} $text -> body]} {
        set table [dict create]
        foreach pair [split $body ,] {
            if {[string trim $pair] eq ""} {
                continue
            }
            if {![regexp {^\s*([A-Za-z_][\w-]*)\s*=\s*(.+?)\s*$} $pair -> key inner]} {
                fail "$where: cannot read '$pair' in an inline table"
            }
            dict set table $key [value $inner $where]
        }
        return $table
    }
    if {[regexp {^\[(.*)\]$} $text -> body]} {
        set items {}
        foreach item [split $body ,] {
            if {[string trim $item] ne ""} {
                lappend items [value $item $where]
            }
        }
        return $items
    }
    fail "$where: cannot read the value '$text'"
}

# Every [[corner]] of the file, in its order, as a dict with name, process,
# vdd, temp, vddio and lib. Lines outside corner tables are not read.
proc corners::read {path} {
    if {![file isfile $path]} {
        fail "limits file is missing: $path"
    }
    set handle [open $path]
    set lines [split [::read $handle] \n]
    close $handle

    set found {}
    set inside 0
    set current {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim [regsub {\s#.*$|^#.*$} $line ""]]
        if {$line eq ""} {
            continue
        }
        if {[regexp {^\[\[?\s*([\w.]+)\s*\]\]?$} $line -> table]} {
            if {$inside} {
                lappend found $current
            }
            set inside [expr {[string match {\[\[*} $line] && $table eq "corner"}]
            set current {}
            continue
        }
        if {!$inside} {
            continue
        }
        if {![regexp {^([A-Za-z_][\w-]*)\s*=\s*(.+)$} $line -> key text]} {
            fail "$path line $number: cannot read '$line'"
        }
        dict set current $key [value $text "$path line $number"]
    }
    if {$inside} {
        lappend found $current
    }

    set corners {}
    foreach corner $found {
        foreach key {name process vdd temp params} {
            if {![dict exists $corner $key]} {
                fail "$path: a corner has no $key"
            }
        }
        if {![dict exists $corner params vddio]} {
            fail "$path: corner [dict get $corner name] has no vddio in params"
        }
        foreach key {vdd temp} {
            if {![string is double -strict [dict get $corner $key]]} {
                fail "$path: $key of corner [dict get $corner name] is no number"
            }
        }
        if {[dict get $corner process] ni {tt ss ff sf fs}} {
            fail "$path: corner [dict get $corner name] has the unknown process [dict get $corner process]"
        }
        lappend corners [dict create \
            name    [dict get $corner name] \
            process [dict get $corner process] \
            vdd     [dict get $corner vdd] \
            temp    [dict get $corner temp] \
            vddio   [dict get $corner params vddio] \
            lib     [expr {[dict exists $corner lib] ? [dict get $corner lib] : {}}]]
    }
    if {[llength $corners] == 0} {
        fail "$path has no \[\[corner\]\]"
    }
    return $corners
}

# A bench line with vdd and vddio of its .param line set to the corner's.
# Returns {1 line} for such a line and {0 line} for any other line.
proc corners::supply_line {line corner} {
    if {![regexp -nocase {^\s*\.param\s} $line] || ![regexp {\mvdd=} $line] || ![regexp {\mvddio=} $line]} {
        return [list 0 $line]
    }
    regsub {\mvdd=\S+} $line "vdd=[dict get $corner vdd]" line
    regsub {\mvddio=\S+} $line "vddio=[dict get $corner vddio]" line
    return [list 1 $line]
}
