# ==============================================================================
# check_hand.tcl  Hand estimates against the characterised Liberty
# ==============================================================================

package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] read_liberty.tcl]

namespace eval hand {
    variable root    [file dirname [file dirname [file normalize [info script]]]]
    variable libs    [file join $root build lib]
    variable results [file join $root build char]
    variable netlist [file join $root build extracted skidpad_out_16ma.spice]

    # Oxide thickness (m) of the kit's PSP model cards, toxo at tt
    variable oxide {
        sg13_hv_nmos 7.4256e-9
        sg13_hv_pmos 6.945e-9
        sg13_lv_nmos 2.2404e-9
        sg13_lv_pmos 1.9704e-9
    }
    variable epsilon_ox [expr {3.9 * 8.854e-12}]

    # Junction capacitance at zero bias of the HV model cards: bottom (F/m2)
    # and STI sidewall (F/m)
    variable junction {
        sg13_hv_nmos {0.00085856 2.4557e-11}
        sg13_hv_pmos {0.0008095  4.2583e-11}
    }

    # Nets that swing the full vddio on every edge
    variable io_nets {pad pre lvl x1_a x1_b}

    # Bounds, each tight enough to fail a figure off by a factor of 2
    variable slope_tolerance  0.10
    variable energy_factor    1.4
    variable capacitance_factor 1.4

    variable iol 16e-3
    variable light_pf 50
    variable heavy_pf 100
}

proc hand::fail {message} {
    return -code error -errorcode {HAND} "check_hand: $message"
}

# ------------------------------------------------------------------------------
# Estimates
# ------------------------------------------------------------------------------

# Time per farad for the output to swing from the rail to half of vddio,
# by the mean of the stage 2 currents at full and at half drain voltage.
proc hand::slope {vddio full half} {
    if {$full <= 0 || $half <= 0} {
        fail "stage 2 currents must be positive, not $full and $half A"
    }
    expr {($vddio / 2.0) / (($full + $half) / 2.0)}
}

# Ratio of a figure to its estimate, and whether it lies within the bounds.
proc hand::within {figure estimate low high} {
    if {$estimate <= 0} {
        fail "estimate $estimate is not positive"
    }
    set ratio [expr {$figure / $estimate}]
    list $ratio [expr {$ratio >= $low && $ratio <= $high}]
}

proc hand::cox {model} {
    variable oxide
    variable epsilon_ox
    if {![dict exists $oxide $model]} {
        fail "no oxide thickness for $model"
    }
    expr {$epsilon_ox / [dict get $oxide $model]}
}

proc hand::si {word} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {[regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?\d+)?)([fpnum]?)$} $word -> value prefix]} {
        if {$prefix eq ""} {
            return $value
        }
        return [expr {$value * [dict get $scale [string tolower $prefix]]}]
    }
    fail "cannot read the value '$word'"
}

# Devices and capacitors of a flat extracted netlist.
proc hand::read_netlist {path} {
    if {![file isfile $path]} {
        fail "extracted netlist is missing: $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set devices {}
    set capacitors {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        switch -regexp -- [string tolower [lindex $words 0]] {
            {^x} {
                lassign $words name drain gate source bulk model
                set device [dict create name $name drain $drain gate $gate source $source model $model]
                foreach word [lrange $words 6 end] {
                    if {[regexp {^(\w+)=(\S+)$} $word -> key value]} {
                        dict set device $key [si $value]
                    }
                }
                foreach key {w l ad pd as ps} {
                    if {![dict exists $device $key]} {
                        fail "$path: $name has no $key"
                    }
                }
                lappend devices $device
            }
            {^c} {
                lappend capacitors [list [lindex $words 1] [lindex $words 2] [si [lindex $words 3]]]
            }
        }
    }
    if {[llength $devices] == 0} {
        fail "$path holds no device"
    }
    list $devices $capacitors
}

# Gate area times oxide capacitance of the devices whose gate is on a net.
proc hand::gate_capacitance {devices nets} {
    set total 0.0
    foreach device $devices {
        if {[dict get $device gate] in $nets} {
            set total [expr {$total + [dict get $device w] * [dict get $device l] * [cox [dict get $device model]]}]
        }
    }
    return $total
}

# Extracted coupling with at least one end on the nets, each capacitor once.
proc hand::wiring_capacitance {capacitors nets} {
    set total 0.0
    foreach capacitor $capacitors {
        lassign $capacitor one other farads
        if {$one in $nets || $other in $nets} {
            set total [expr {$total + $farads}]
        }
    }
    return $total
}

# Zero-bias junction capacitance of drains and sources on the nets.
proc hand::junction_capacitance {devices nets} {
    variable junction
    set total 0.0
    foreach device $devices {
        set model [dict get $device model]
        if {![dict exists $junction $model]} {
            continue
        }
        lassign [dict get $junction $model] bottom side
        foreach {terminal area perimeter} {drain ad pd source as ps} {
            if {[dict get $device $terminal] in $nets} {
                set total [expr {$total + $bottom * [dict get $device $area] + $side * [dict get $device $perimeter]}]
            }
        }
    }
    return $total
}

# ------------------------------------------------------------------------------
# Liberty figures
# ------------------------------------------------------------------------------

proc hand::read_results {path} {
    if {![file isfile $path]} {
        fail "characterisation results are missing: $path"
    }
    set handle [open $path]
    set results [string trim [read $handle]]
    close $handle
    foreach key {corner vdd vddio drive bench} {
        if {[catch {dict exists $results $key} found] || !$found} {
            fail "$path has no $key"
        }
    }
    return $results
}

proc hand::pad_pin {library} {
    set cell [lib::child $library cell skidpad_out_16ma]
    lib::child $cell pin pad
}

proc hand::delay_entry {library kind slew load} {
    set timing [lib::child [pad_pin $library] timing]
    lib::entry [lib::table $library [lib::child $timing $kind]] $slew $load
}

# Rise plus fall energy (pJ) of every internal_power group of the pad.
proc hand::cycle_energy {library slew load} {
    set total 0.0
    set groups [lib::children [pad_pin $library] internal_power]
    if {[llength $groups] == 0} {
        fail "the pad has no internal_power"
    }
    foreach group $groups {
        foreach kind {rise_power fall_power} {
            set total [expr {$total + [lib::entry [lib::table $library [lib::child $group $kind]] $slew $load]}]
        }
    }
    return $total
}

proc hand::pin_capacitance {library} {
    set cell [lib::child $library cell skidpad_out_16ma]
    lib::attribute [lib::child $cell pin c2p] capacitance
}

# ------------------------------------------------------------------------------
# Checks of one corner
# ------------------------------------------------------------------------------

# Rows {name figure estimate ratio low high ok} of one corner.
proc hand::corner {library results devices capacitors} {
    variable light_pf
    variable heavy_pf
    variable slope_tolerance
    variable energy_factor
    variable capacitance_factor
    variable io_nets
    variable iol
    set vddio [dict get $results vddio]
    set slews [lindex [lib::table $library [lib::child [lib::child [pad_pin $library] timing] cell_fall]] 0]
    set loads [lindex [lib::table $library [lib::child [lib::child [pad_pin $library] timing] cell_fall]] 1]
    set slew [lindex $slews 0]
    set rows {}

    # Load part of each delay, 50 to 100 pF
    set step [expr {($heavy_pf - $light_pf) * 1e-12}]
    set drive [dict get $results drive]
    foreach edge {fall rise} currents {{i_sink_full i_sink_half} {i_source_full i_source_half}} {
        set figure [expr {([delay_entry $library cell_$edge $slew $heavy_pf] - [delay_entry $library cell_$edge $slew $light_pf]) * 1e-9}]
        set estimate [expr {[slope $vddio [dict get $drive [lindex $currents 0]] [dict get $drive [lindex $currents 1]]] * $step}]
        set low [expr {1.0 - $slope_tolerance}]
        set high [expr {1.0 + $slope_tolerance}]
        lappend rows [list "cell_$edge 100 pF less 50 pF (ns)" [expr {$figure * 1e9}] [expr {$estimate * 1e9}] {*}[within $figure $estimate $low $high] $low $high]
    }

    # The on-resistance bounds the falling delay from below
    set resistance [expr {[dict get $results bench vol] / $iol}]
    set figure [delay_entry $library cell_fall $slew $heavy_pf]
    set estimate [expr {log(2.0) * $resistance * $heavy_pf * 1e-3}]
    lappend rows [list "cell_fall 100 pF over ln2 R_on C (ns)" $figure $estimate {*}[within $figure $estimate 1.0 Inf] 1.0 Inf]

    # Internal energy of a rise and a fall
    set switched [expr {[gate_capacitance $devices [lrange $io_nets 1 end]] \
        + [wiring_capacitance $capacitors $io_nets] + [junction_capacitance $devices $io_nets]}]
    set figure [cycle_energy $library $slew [lindex $loads 0]]
    set estimate [expr {$switched * $vddio * $vddio * 1e12}]
    set low [expr {1.0 / $energy_factor}]
    lappend rows [list "rise plus fall energy (pJ)" $figure $estimate {*}[within $figure $estimate $low $energy_factor] $low $energy_factor]

    # c2p capacitance
    set estimate [expr {([gate_capacitance $devices c2p] + [wiring_capacitance $capacitors c2p]) * 1e12}]
    set figure [pin_capacitance $library]
    set low [expr {1.0 / $capacitance_factor}]
    lappend rows [list "c2p capacitance (pF)" $figure $estimate {*}[within $figure $estimate $low $capacitance_factor] $low $capacitance_factor]
    return $rows
}

# -lib and -results name either folders, checked corner by corner, or one
# Liberty file and its results.
proc hand::main {argv} {
    variable libs
    variable results
    variable netlist
    foreach {option value} $argv {
        switch -- $option {
            -lib     { set libs [file normalize $value] }
            -results { set results [file normalize $value] }
            -netlist { set netlist [file normalize $value] }
            default  { fail "unknown option '$option' (-lib -results -netlist)" }
        }
    }
    set pairs {}
    if {[file isdirectory $libs]} {
        foreach path [lsort [glob -nocomplain -directory $libs skidpad_*.lib]] {
            set corner [string range [file rootname [file tail $path]] 8 end]
            lappend pairs $corner $path [file join $results $corner.results]
        }
    } else {
        lappend pairs [file rootname [file tail $libs]] $libs $results
    }
    if {[llength $pairs] == 0} {
        fail "no Liberty file in $libs"
    }
    lassign [read_netlist $netlist] devices capacitors
    set missed 0
    foreach {corner path file} $pairs {
        set library [lib::read $path]
        set figures [read_results $file]
        foreach row [corner $library $figures $devices $capacitors] {
            lassign $row name figure estimate ratio ok low high
            puts [format "%-4s %-3s %-38s %10.4g %10.4g  ratio %6.3f  bounds %s to %s" \
                [expr {$ok ? "PASS" : "FAIL"}] [dict get $figures corner] $name $figure $estimate $ratio \
                [format %.3g $low] [format %.3g $high]]
            if {!$ok} {
                incr missed
            }
        }
    }
    if {$missed > 0} {
        fail "$missed figures lie outside their hand estimates"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {hand::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
