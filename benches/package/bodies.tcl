# ==============================================================================
# bodies.tcl  Body nets of a simulated netlist against the schematic
# ==============================================================================

package require Tcl 8.6

namespace eval bodies {

    # Four-terminal devices, d g s b
    variable transistors {sg13_lv_nmos sg13_lv_pmos sg13_hv_nmos sg13_hv_pmos}

    # Kit devices without a body terminal
    variable bodiless {dantenna dpantenna ntap1 ptap1 rsil rppd rhigh cap_cmim}

    # Largest width difference per model and body, as a share of the width
    variable tolerance 1e-4

    # Fixed word of a refusal, for the planted fault and its readers
    variable word BODY-MISMATCH
}

proc bodies::fail {message} {
    return -code error -errorcode {BODIES} "bodies: $message"
}

# ------------------------------------------------------------------------------
# Reader
# ------------------------------------------------------------------------------

# A SPICE number with its scale letter, in the unit of the bare number.
proc bodies::number {word where} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?[a-z]*$} \
            $word -> value scale]} {
        fail "$where: '$word' is no number"
    }
    if {$scale ne ""} {
        set value [expr {$value * [dict get $scales [string tolower $scale]]}]
    }
    return [expr {double($value)}]
}

# Every .subckt of a file as a dict of name to {ports instances}, each
# instance {name nets model parameters}. Names are lower case, as SPICE
# reads them.
proc bodies::read_netlist {path} {
    if {![file isfile $path]} {
        fail "netlist is missing: $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {[string trim $text] eq ""} {
        fail "netlist is empty: $path"
    }

    # Continuation lines join their line, keeping its number
    set lines {}
    set number 0
    foreach line [split [string tolower $text] \n] {
        incr number
        if {[regexp {^\+(.*)$} $line -> rest]} {
            if {[llength $lines] == 0} {
                fail "$path line $number: continuation with no line before it"
            }
            lset lines end 1 "[lindex $lines end 1] $rest"
            continue
        }
        lappend lines [list $number $line]
    }

    set cells [dict create]
    set current ""
    foreach entry $lines {
        lassign $entry number line
        set where "$path line $number"
        set line [string trim [regsub {\s[;$].*$} $line ""]]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set first [lindex $words 0]
        switch -glob -- $first {
            .subckt {
                if {$current ne ""} {
                    fail "$where: .subckt inside .subckt $current"
                }
                set current [lindex $words 1]
                if {$current eq "" || [dict exists $cells $current]} {
                    fail "$where: .subckt with no name or defined twice"
                }
                set ports [lmap word [lrange $words 2 end] {
                    expr {[string match *=* $word] ? [break] : $word}
                }]
                dict set cells $current [dict create ports $ports instances {}]
            }
            .ends {
                if {$current eq ""} {
                    fail "$where: .ends outside a .subckt"
                }
                set current ""
            }
            .end - .global - .param {}
            .* {
                fail "$where: cannot read '$first'"
            }
            x* - m* {
                set nets {}
                set parameters {}
                set model ""
                foreach word [lrange $words 1 end] {
                    if {[regexp {^([a-z_][\w]*)=(.+)$} $word -> key value]} {
                        dict set parameters $key $value
                    } elseif {[dict size $parameters] > 0} {
                        fail "$where: '$word' after the parameters"
                    } else {
                        lappend nets $word
                    }
                }
                set model [lindex $nets end]
                set nets [lrange $nets 0 end-1]
                if {$model eq "" || [llength $nets] == 0} {
                    fail "$where: instance $first has no nets or no model"
                }
                if {$current eq ""} {
                    fail "$where: instance $first outside a .subckt"
                }
                dict with cells $current {
                    lappend instances [list $first $nets $model $parameters]
                }
            }
            c* - r* - d* - l* {}
            default {
                fail "$where: cannot read '$line'"
            }
        }
    }
    if {$current ne ""} {
        fail "$path ends inside .subckt $current"
    }
    return $cells
}

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

# Every transistor of a cell, flattened, as {model width body}: the width in
# um over all fingers and copies, and the body as a port name of the cell,
# "own drain or source", "own gate" or "internal".
proc bodies::devices {cells cell} {
    if {![dict exists $cells $cell]} {
        fail "no .subckt $cell"
    }
    set ports [dict get $cells $cell ports]
    set found {}
    foreach device [flatten $cells $cell $ports "" 0] {
        lassign $device model nets width
        lassign $nets drain gate source body
        if {$body in $ports} {
            set kind $body
        } elseif {$body eq $drain || $body eq $source} {
            set kind "own drain or source"
        } elseif {$body eq $gate} {
            set kind "own gate"
        } else {
            set kind internal
        }
        lappend found [list $model $width $kind]
    }
    return $found
}

# Transistors of one .subckt with its ports mapped to the caller's nets,
# as {model nets width}. Nets inside take the instance path as prefix.
proc bodies::flatten {cells cell nets prefix depth} {
    variable transistors
    variable bodiless
    if {$depth > 20} {
        fail "$cell nests deeper than 20 levels"
    }
    set ports [dict get $cells $cell ports]
    if {[llength $ports] != [llength $nets]} {
        fail "$cell has [llength $ports] ports and is called with [llength $nets] nets"
    }
    set map [dict create]
    foreach port $ports net $nets {
        dict set map $port $net
    }
    set found {}
    foreach instance [dict get $cells $cell instances] {
        lassign $instance name inner model parameters
        set outer [lmap net $inner {
            expr {[dict exists $map $net] ? [dict get $map $net] : "$prefix$name/$net"}
        }]
        set copies [expr {[dict exists $parameters m] ? [number [dict get $parameters m] "$cell $name m"] : 1.0}]
        if {$model in $transistors} {
            if {[llength $outer] != 4} {
                fail "$cell $name: $model has [llength $outer] nets, not 4"
            }
            if {![dict exists $parameters w]} {
                fail "$cell $name: $model has no width"
            }
            set width [expr {[number [dict get $parameters w] "$cell $name w"] * 1e6 * $copies}]
            lappend found [list $model $outer $width]
        } elseif {[dict exists $cells $model]} {
            if {$copies != 1.0} {
                fail "$cell $name: m on a subcircuit is not read"
            }
            lappend found {*}[flatten $cells $model $outer "$prefix$name/" [expr {$depth + 1}]]
        } elseif {$model ni $bodiless} {
            fail "$cell $name: unknown device $model"
        }
    }
    return $found
}

# Width per model and body, as a dict of model to body to um.
proc bodies::summary {devices} {
    set totals [dict create]
    foreach device $devices {
        lassign $device model width kind
        set sum [expr {[dict exists $totals $model $kind] ? [dict get $totals $model $kind] : 0.0}]
        dict set totals $model $kind [expr {$sum + $width}]
    }
    return $totals
}

# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

# Device names of an extracted netlist have nothing in common with the
# schematic's, and Magic splits every finger into a device of its own, so
# devices cannot be paired. The width of each model is compared per body
# instead. Ports keep their names in both netlists, and a body on an inner
# net counts by what it is tied to (the device's own drain or source, its
# gate, or another inner net), because inner net names differ too. A body
# moved from one net to another moves its width between two entries.
proc bodies::compare {simulated reference} {
    variable tolerance
    set differences {}
    set models [lsort -unique [concat [dict keys $simulated] [dict keys $reference]]]
    foreach model $models {
        set here [expr {[dict exists $simulated $model] ? [dict get $simulated $model] : {}}]
        set there [expr {[dict exists $reference $model] ? [dict get $reference $model] : {}}]
        foreach kind [lsort -unique [concat [dict keys $here] [dict keys $there]]] {
            set a [expr {[dict exists $here $kind] ? [dict get $here $kind] : 0.0}]
            set b [expr {[dict exists $there $kind] ? [dict get $there $kind] : 0.0}]
            if {abs($a - $b) > $tolerance * max($a, $b)} {
                lappend differences [format "%s with body on %s: %.4g um simulated, %.4g um in the schematic" \
                    $model $kind $a $b]
            }
        }
    }
    return $differences
}

# Differences of the bodies of one cell between the netlist that a run
# simulates and its reference; an empty list when they agree.
proc bodies::check {simulated_path reference_path cell} {
    set simulated [summary [devices [read_netlist $simulated_path] $cell]]
    set reference [summary [devices [read_netlist $reference_path] $cell]]
    if {[dict size $reference] == 0} {
        fail "$reference_path: $cell holds no transistor"
    }
    compare $simulated $reference
}
