# ==============================================================================
# check_hand.tcl  Hand estimates against the characterised Liberty
# ==============================================================================

package require Tcl 8.6

set here [file dirname [file normalize [info script]]]
source [file join $here read_liberty.tcl]
source [file join $here describe.tcl]

namespace eval hand {
    variable root         [file dirname [file dirname [file normalize [info script]]]]
    variable libs         [file join $root build lib]
    variable results      [file join $root build char]
    variable netlists     [file join $root build extracted]
    variable descriptions [file join $root char cells.tcl]

    # Oxide thickness (m) of the kit's PSP model cards, toxo at tt
    variable oxide {
        sg13_hv_nmos 7.4256e-9
        sg13_hv_pmos 6.945e-9
        sg13_lv_nmos 2.2404e-9
        sg13_lv_pmos 1.9704e-9
    }

    # Substrate doping (m^-3) of the same cards, nsubo
    variable doping {
        sg13_hv_nmos 1.8552e23
        sg13_hv_pmos 4.2268e23
        sg13_lv_nmos 1.0483e23
        sg13_lv_pmos 4.6011e23
    }

    # Threshold voltage magnitudes (V), targets of the SG13G2 Process
    # Specification, sections 2.1, 2.2, 2.4 and 2.5
    variable threshold {
        sg13_hv_nmos 0.70
        sg13_hv_pmos 0.65
        sg13_lv_nmos 0.50
        sg13_lv_pmos 0.47
    }

    # Sign of the gate charge that forms the channel
    variable polarity {
        sg13_hv_nmos  1
        sg13_hv_pmos -1
        sg13_lv_nmos  1
        sg13_lv_pmos -1
    }

    # Junction capacitance at zero bias of the same cards: bottom (F/m2) and
    # STI sidewall (F/m)
    variable junction {
        sg13_hv_nmos {0.00085856 2.4557e-11}
        sg13_hv_pmos {0.0008095  4.2583e-11}
        sg13_lv_nmos {0.00097636 2.5279e-11}
        sg13_lv_pmos {0.00086306 3.1915e-11}
    }

    # Physical constants
    variable epsilon_ox [expr {3.9 * 8.854e-12}]
    variable epsilon_si [expr {11.7 * 8.854e-12}]
    variable charge     1.602e-19
    variable thermal    0.02585
    variable intrinsic  1e16

    # Bounds, each tight enough to fail a figure off by a factor of 2. The
    # core output of an input cell drives its load while its own gate still
    # moves, so its load part lies above the full-drive estimate.
    variable slope_bounds       {output {0.9 1.1} input {1.0 1.5}}
    variable switching_bounds   {1.0 2.0}
    variable rating_tolerance   0.02
    variable energy_factor      1.4
    variable capacitance_factor 1.4

    # An input cell's energy estimate below this share of the sum of its
    # parts' sizes is a difference of like parts, whose ratio to the figure
    # says little. Its row takes the distance of the figure from the
    # estimate over that sum, within energy_factor less one either way. The
    # output cells keep their ratio rows.
    variable cancel_share       0.5

    # Share of its swing within which a net at rest is held on the rail that
    # it was driven to, the settling band of the characterisation
    variable held_share 0.005

    variable supplies {vdd vdd iovdd vddio}
    variable grounds  {vss iovss}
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
# An estimate below zero takes a figure below zero.
proc hand::within {figure estimate low high} {
    if {$estimate == 0} {
        fail "estimate is zero"
    }
    set ratio [expr {double($figure) / $estimate}]
    list $ratio [expr {$ratio >= $low && $ratio <= $high}]
}

proc hand::model_value {table model what} {
    if {![dict exists $table $model]} {
        fail "no $what for $model"
    }
    dict get $table $model
}

proc hand::cox {model} {
    variable oxide
    variable epsilon_ox
    expr {$epsilon_ox / [model_value $oxide $model "oxide thickness"]}
}

# Share of the oxide capacitance that the gate keeps below threshold, where
# the depletion layer at strong inversion lies in series with the oxide.
proc hand::depletion_share {model} {
    variable doping
    variable epsilon_si
    variable charge
    variable thermal
    variable intrinsic
    set density [model_value $doping $model doping]
    set potential [expr {2.0 * $thermal * log($density / $intrinsic)}]
    set depth [expr {sqrt(2.0 * $epsilon_si * $potential / ($charge * $density))}]
    set depletion [expr {$epsilon_si / $depth}]
    expr {$depletion / ([cox $model] + $depletion)}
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
                lassign $words name drain gate source body model
                set device [dict create name $name drain $drain gate $gate source $source body $body model $model]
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
                if {[llength $words] < 4} {
                    fail "$path: cannot read the capacitor '$line'"
                }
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

# ------------------------------------------------------------------------------
# Energy of one edge
# ------------------------------------------------------------------------------

# How each net moves on one output edge, in two phases of {net {from to
# source rail}}: the described nets are driven from their rest levels to
# the rail of their direction, then relax into their rest levels after the
# edge. source delivers the net's charge in the phase (empty for a ground
# or the input's driver), and rail is the top of the net's swing. A net
# that rises is charged from its supply and one that falls is discharged
# into a ground. A net that rests within the held share of its driven rail
# stays held by its driver, so the charge that relaxing nets couple onto
# it goes to that rail whatever the sign of its leakage offset. A net of
# the description's partial key is driven straight to its next rest level
# and held there, because its driver stops a threshold short of the rail.
proc hand::motion {description levels rest edge} {
    variable supplies
    variable grounds
    variable held_share
    set rising [expr {($edge eq "rise") == ([dict get $description sense] eq "positive_unate")}]
    set before [expr {$rising ? 0 : 1}]
    set after [expr {$rising ? 1 : 0}]
    set drive [dict create]
    set relax [dict create]
    foreach {net supply} $supplies {
        set level [dict get $levels $net]
        dict set drive $net [list $level $level $net $level]
        dict set relax $net [list $level $level $net $level]
    }
    foreach net $grounds {
        dict set drive $net [list 0.0 0.0 "" 0.0]
        dict set relax $net [list 0.0 0.0 "" 0.0]
    }
    set input [dict get $description input]
    set high [dict get $levels [lindex [cells::rails $description] 0]]
    set driven [expr {$rising ? $high : 0.0}]
    dict set drive $input [list [expr {$high - $driven}] $driven "" $high]
    dict set relax $input [list $driven $driven "" $high]
    foreach {net direction supply} [dict get $description nets] {
        set rail [dict get $levels $supply]
        set up [expr {($direction eq "rise") == $rising}]
        set driven [expr {$up ? $rail : 0.0}]
        set holder [expr {$up ? $supply : ""}]
        set start [rest_level $rest $before $net]
        set end [rest_level $rest $after $net]
        if {[dict exists $description partial] && $net in [dict get $description partial]} {
            set driven $end
        }
        if {abs($end - $driven) <= $held_share * $rail} {
            set source $holder
        } else {
            set source [expr {$end > $driven ? $supply : ""}]
        }
        dict set drive $net [list $start $driven $holder $rail]
        dict set relax $net [list $driven $end $source $rail]
    }
    list $drive $relax
}

# Level of a described net with the input low (state 0) or high (1).
proc hand::rest_level {rest state net} {
    set which [expr {$state ? "high" : "low"}]
    if {[catch {dict exists $rest $state $net} found] || !$found} {
        fail "no rest level of $net with the input $which"
    }
    set level [dict get $rest $state $net]
    if {![string is double -strict $level]} {
        fail "the rest level of $net with the input $which is no number: '$level'"
    }
    return $level
}

# Overdrive (V) at flat band, below which the gate draws accumulation
# charge from the body with its whole Cox: the threshold less the surface
# potential and the depletion charge at strong inversion.
proc hand::flat_band {model} {
    variable doping
    variable epsilon_si
    variable charge
    variable thermal
    variable intrinsic
    variable threshold
    set density [model_value $doping $model doping]
    set potential [expr {2.0 * $thermal * log($density / $intrinsic)}]
    set depletion [expr {sqrt(2.0 * $epsilon_si * $charge * $density * $potential)}]
    expr {[model_value $threshold $model threshold] - $potential - $depletion / [cox $model]}
}

# Channel and body charge per unit of gate capacitance (V) of a device
# whose gate sits at a level between 0 and the rail of its net. An NMOS
# source is taken at 0 V, and a PMOS source at top: the rail, at which the
# device is off, or the supply of its well where that lies lower, as for
# an HV PMOS on vdd whose gate swings to vddio. The body charge is the
# depletion share below threshold, and goes negative in accumulation.
proc hand::inversion {model level top} {
    variable polarity
    variable threshold
    set overdrive [expr {[model_value $polarity $model polarity] > 0 ? $level : $top - $level}]
    set limit [model_value $threshold $model threshold]
    list [expr {max($overdrive - $limit, 0.0)}] \
         [expr {min(max($overdrive, 0.0), $limit) * [depletion_share $model] + min($overdrive - [flat_band $model], 0.0)}]
}

# Energy (J) that each supply delivers on one output edge, without the load,
# as {supply energy ...} and its parts as {{supply part} energy ...}, summed
# over both phases of the motion. Every capacitor plate takes C times the
# change of its voltage across, and the net's source delivers it at its
# voltage. The gate charge above threshold is channel charge and passes
# half through the source and half through the drain; below threshold the
# gate keeps its depletion share of Cox against the body, and past flat
# band the whole Cox. Overlap capacitance and crowbar current are left out.
proc hand::edge_energy {devices capacitors description levels rest edge} {
    variable polarity
    variable junction
    set energy [dict create vdd 0.0 iovdd 0.0]
    set parts [dict create]

    set present {}
    foreach device $devices {
        lappend present {*}[dict values [dict filter $device key drain gate source body]]
    }
    foreach capacitor $capacitors {
        lappend present {*}[lrange $capacitor 0 1]
    }
    foreach {net direction supply} [dict get $description nets] {
        if {$net ni $present} {
            fail "net $net of the description is not in the netlist"
        }
    }

    # Wiring and junctions. The characterisation counts an input cell's
    # supplies without the input's wiring to them, which the input's driver
    # charges, so that wiring is left out here too.
    set input [dict get $description input]
    set uncounted [expr {[dict get $description direction] eq "input" ? {vdd iovdd} : {}}]
    set plates {}
    foreach capacitor $capacitors {
        lassign $capacitor one other farads
        if {($one eq $input && $other in $uncounted) || ($other eq $input && $one in $uncounted)} {
            continue
        }
        set part "wiring between [join [lsort [list $one $other]] { and }]"
        lappend plates [list $one $farads $other $part] [list $other $farads $one $part]
    }
    foreach device $devices {
        set model [dict get $device model]
        set body [dict get $device body]
        lassign [model_value $junction $model "junction capacitance"] bottom side
        foreach {terminal area perimeter} {drain ad pd source as ps} {
            set net [dict get $device $terminal]
            set farads [expr {$bottom * [dict get $device $area] + $side * [dict get $device $perimeter]}]
            lappend plates [list $net $farads $body "junctions of $net"] \
                           [list $body $farads $net "junctions of $net"]
        }
    }

    foreach phase [motion $description $levels $rest $edge] label {"" ", relaxing"} {
        foreach plate $plates {
            lassign $plate net farads across part
            set charge [expr {$farads * ([step $phase $net] - [step $phase $across])}]
            deliver $phase $levels $net $charge $part$label
        }

        # Gates
        foreach device $devices {
            set gate [dict get $device gate]
            if {[step $phase $gate] == 0} {
                continue
            }
            lassign [dict get $phase $gate] from to source rail
            set model [dict get $device model]
            set oxide [expr {[dict get $device w] * [dict get $device l] * [cox $model]}]
            set sign [model_value $polarity $model polarity]
            set top $rail
            if {$sign < 0 && [dict exists $levels [dict get $device body]]} {
                set top [expr {min($rail, [dict get $levels [dict get $device body]])}]
            }
            lassign [inversion $model $from $top] channel_from depletion_from
            lassign [inversion $model $to $top] channel_to depletion_to
            set channel [expr {$oxide * ($channel_to - $channel_from)}]
            set depletion [expr {$oxide * ($depletion_to - $depletion_from)}]
            deliver $phase $levels $gate [expr {$sign * ($channel + $depletion)}] "gates on $gate$label"
            deliver $phase $levels [dict get $device body] [expr {-$sign * $depletion}] "body charge of $model on $gate$label"
            foreach terminal {source drain} {
                deliver $phase $levels [dict get $device $terminal] [expr {-$sign * $channel / 2.0}] "channel of $model on $gate$label"
            }
        }
    }
    list $energy $parts
}

proc hand::step {phase net} {
    if {![dict exists $phase $net]} {
        return 0.0
    }
    lassign [dict get $phase $net] from to
    expr {$to - $from}
}

# Adds the energy of a charge on a net's plates to the supply that feeds
# it in the phase, in the caller's energy and parts.
proc hand::deliver {phase levels net charge part} {
    upvar 1 energy energy parts parts
    if {![dict exists $phase $net]} {
        return
    }
    set source [lindex [dict get $phase $net] 2]
    if {$source eq ""} {
        return
    }
    set joules [expr {[dict get $levels $source] * $charge}]
    dict set energy $source [expr {[dict get $energy $source] + $joules}]
    set key [list $source $part]
    dict set parts $key [expr {([dict exists $parts $key] ? [dict get $parts $key] : 0.0) + $joules}]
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
    foreach key {cell corner vdd vddio direction drive rest} {
        if {[catch {dict exists $results $key} found] || !$found} {
            fail "$path has no $key"
        }
    }
    if {[dict get $results direction] ni {output input}} {
        fail "$path has the direction '[dict get $results direction]'"
    }
    if {[dict get $results direction] eq "input"} {
        return $results
    }
    foreach group {bench rating} {
        if {![dict exists $results $group]} {
            fail "$path has no $group"
        }
        foreach key {vol voh} {
            if {![dict exists $results $group $key]} {
                fail "$path has no $key in $group"
            }
        }
    }
    return $results
}

proc hand::pin {library cell name} {
    lib::child [lib::child $library cell $cell] pin $name
}

proc hand::delay_entry {library cell pad kind slew load} {
    set timing [lib::child [pin $library $cell $pad] timing]
    lib::entry [lib::table $library [lib::child $timing $kind]] $slew $load
}

# Energy table (pJ) of one supply on one edge, from its internal_power group.
proc hand::energy_table {library cell pad supply kind} {
    foreach group [lib::children [pin $library $cell $pad] internal_power] {
        if {[lib::attribute $group related_pg_pin] eq $supply} {
            return [lib::table $library [lib::child $group $kind]]
        }
    }
    fail "$cell pin $pad has no internal_power of $supply"
}

proc hand::energy_entry {library cell pad supply kind slew load} {
    lib::entry [energy_table $library $cell $pad $supply $kind] $slew $load
}

# Energy (pJ) at zero input slew and one load, extrapolated through the
# two smallest slews of the table. This takes off the crowbar current of
# a first stage that the input itself switches, which grows with the slew.
proc hand::zero_slew {table load} {
    set slews [lindex $table 0]
    if {[llength $slews] < 2} {
        fail "a table of one slew cannot be taken to zero slew"
    }
    lassign $slews first second
    set near [lib::entry $table $first $load]
    set far [lib::entry $table $second $load]
    expr {$near - $first * ($far - $near) / ($second - $first)}
}

# ------------------------------------------------------------------------------
# Checks of one cell at one corner
# ------------------------------------------------------------------------------

proc hand::row {name figure estimate low high} {
    lassign [within $figure $estimate $low $high] ratio ok
    list $name $figure $estimate $ratio $ok $low $high
}

# Row of an energy, from the estimate and the sum of its parts' sizes: a
# ratio row, or for a difference of like parts of an input cell a distance
# row.
proc hand::energy_row {name figure estimate gross direction} {
    variable energy_factor
    variable cancel_share
    if {$gross <= 0} {
        fail "$name has no parts"
    }
    if {$direction ne "input" || abs($estimate) >= $cancel_share * $gross} {
        return [row $name $figure $estimate [expr {1.0 / $energy_factor}] $energy_factor]
    }
    set bound [expr {$energy_factor - 1.0}]
    set distance [expr {($figure - $estimate) / $gross}]
    list "$name, distance over parts [format %.4g $gross]" $figure $estimate $distance \
        [expr {abs($distance) <= $bound}] [expr {-$bound}] $bound
}

# Sum of the sizes of one supply's parts of an edge (J).
proc hand::gross {parts supply} {
    set sum 0.0
    dict for {key value} $parts {
        if {[lindex $key 0] eq $supply} {
            set sum [expr {$sum + abs($value)}]
        }
    }
    return $sum
}

# Rows {name figure estimate ratio ok low high} of one cell at one corner.
proc hand::cell {library cell description results devices capacitors} {
    variable slope_bounds
    variable switching_bounds
    variable rating_tolerance
    variable energy_factor
    variable capacitance_factor
    set direction [dict get $description direction]
    set output [cells::output $description]
    set input [dict get $description input]
    set vddio [dict get $results vddio]
    set levels [dict create vdd [dict get $results vdd] iovdd $vddio]
    set swing [dict get $levels [lindex [cells::rails $description] 1]]
    set table [lib::table $library [lib::child [lib::child [pin $library $cell $output] timing] cell_fall]]
    lassign $table slews loads
    set slew [lindex $slews 0]
    set load [lindex $loads 0]
    if {[llength $loads] < 2} {
        fail "$cell has one load, so no load part of its delay"
    }
    lassign [lrange $loads end-1 end] light heavy
    set drive [dict get $results drive]
    set rows {}

    # Load part of each delay, between the two heaviest loads
    set step [expr {($heavy - $light) * 1e-12}]
    lassign [dict get $slope_bounds $direction] low high
    foreach edge {fall rise} currents {{i_sink_full i_sink_half} {i_source_full i_source_half}} {
        set figure [expr {[delay_entry $library $cell $output cell_$edge $slew $heavy] - [delay_entry $library $cell $output cell_$edge $slew $light]}]
        set estimate [expr {[slope $swing [dict get $drive [lindex $currents 0]] [dict get $drive [lindex $currents 1]]] * $step * 1e9}]
        lappend rows [row "cell_$edge [format %g $heavy] pF less [format %g $light] pF (ns)" $figure $estimate $low $high]
    }

    if {$direction eq "output"} {
        # Whole delay into the heavy load over ln 2 R_eq C, with the switching
        # resistance R_eq = 3/4 vddio / I of the stage 2 device at full voltage
        lassign $switching_bounds low high
        foreach edge {fall rise} current {i_sink_full i_source_full} {
            set resistance [expr {0.75 * $vddio / [dict get $drive $current]}]
            set figure [delay_entry $library $cell $output cell_$edge $slew $heavy]
            set estimate [expr {log(2.0) * $resistance * $heavy * 1e-3}]
            lappend rows [row "cell_$edge [format %g $heavy] pF over ln2 R_eq C (ns)" $figure $estimate $low $high]
        }

        # Pad levels of the DC bench against those at the rated currents
        set low [expr {1.0 - $rating_tolerance}]
        set high [expr {1.0 + $rating_tolerance}]
        lappend rows [row "VOL at IOL [format %g [expr {[dict get $description iol] * 1e3}]] mA (V)" \
            [dict get $results bench vol] [dict get $results rating vol] $low $high]
        lappend rows [row "vddio less VOH at IOH [format %g [expr {[dict get $description ioh] * 1e3}]] mA (V)" \
            [expr {$vddio - [dict get $results bench voh]}] [expr {$vddio - [dict get $results rating voh]}] $low $high]
    }

    # Energy of each supply on each edge, at zero slew for an input cell
    set skipped [dict keys [unestimated $description]]
    foreach edge {rise fall} {
        lassign [edge_energy $devices $capacitors $description $levels [dict get $results rest] $edge] estimate parts
        foreach supply {iovdd vdd} {
            set name "$edge energy of $supply"
            if {$name in $skipped} {
                continue
            }
            set energies [energy_table $library $cell $output $supply ${edge}_power]
            if {$direction eq "input"} {
                set figure [zero_slew $energies $load]
                append name " at zero slew"
            } else {
                set figure [lib::entry $energies $slew $load]
            }
            lappend rows [energy_row "$name (pJ)" $figure [expr {[dict get $estimate $supply] * 1e12}] \
                              [expr {[gross $parts $supply] * 1e12}] $direction]
        }
    }

    # Input capacitance
    set estimate [expr {([gate_capacitance $devices $input] + [wiring_capacitance $capacitors $input]) * 1e12}]
    set figure [lib::attribute [pin $library $cell $input] capacitance]
    set low [expr {1.0 / $capacitance_factor}]
    lappend rows [row "$input capacitance (pF)" $figure $estimate $low $capacitance_factor]
    return $rows
}

# Figures of a cell that no row estimates, with the reason for each. On
# the rising pad of an input cell, iovdd takes back the channel charge of
# the first stage PMOS and charges the junctions of its internal nodes,
# parts of like size, and the crowbar current of the first stage exceeds
# their difference at every slew of the tables.
proc hand::unestimated {description} {
    if {[dict get $description direction] ne "input"} {
        return {}
    }
    dict create "rise energy of iovdd" \
        "its parts nearly cancel, and the crowbar current of the first stage exceeds their sum"
}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

# Parts of the energy estimate of each edge and supply, largest first,
# down to a thousandth of the largest.
proc hand::print_parts {cell corner devices capacitors description levels rest} {
    foreach edge {rise fall} {
        lassign [edge_energy $devices $capacitors $description $levels $rest $edge] energy parts
        foreach supply {iovdd vdd} {
            puts [format "PART %-3s %-17s %s edge, %s, estimate %.4g pJ" $corner $cell $edge $supply [expr {[dict get $energy $supply] * 1e12}]]
            set mine [dict filter $parts script {key value} {expr {[lindex $key 0] eq $supply}}]
            set sorted [lsort -stride 2 -index 1 -real -decreasing [concat {*}[lmap {key value} $mine {list $key [expr {abs($value)}]}]]]
            set largest [expr {[llength $sorted] ? [lindex $sorted 1] : 0.0}]
            foreach {key magnitude} $sorted {
                if {$magnitude < $largest * 1e-3} {
                    break
                }
                puts [format "PART %-3s %-17s   %-44s %10.5f pJ" $corner $cell [lindex $key 1] [expr {[dict get $mine $key] * 1e12}]]
            }
        }
    }
}

# -lib names a folder of Liberty files or one of them; the results of each
# corner lie in RESULTS/CORNER/CELL.results, and the netlists in
# NETLISTS/CELL.spice.
proc hand::main {argv} {
    variable libs
    variable results
    variable netlists
    variable descriptions
    set show_parts 0
    foreach {option value} $argv {
        switch -- $option {
            -lib          { set libs [file normalize $value] }
            -results      { set results [file normalize $value] }
            -netlists     { set netlists [file normalize $value] }
            -descriptions { set descriptions [file normalize $value] }
            -parts        { set show_parts [string is true -strict $value] }
            default       { fail "unknown option '$option' (-lib -results -netlists -descriptions -parts)" }
        }
    }
    if {[file isdirectory $libs]} {
        set paths [lsort [glob -nocomplain -directory $libs skidpad_*.lib]]
    } else {
        set paths [list $libs]
    }
    if {[llength $paths] == 0} {
        fail "no Liberty file in $libs"
    }
    cells::read $descriptions
    set missed 0
    set checked 0
    foreach path $paths {
        set library [lib::read $path]
        if {![regexp {^skidpad_(\w+)$} [lindex [dict get $library names] 0] -> corner]} {
            fail "$path: the library is not named skidpad_CORNER"
        }
        set cells [lmap group [lib::children $library cell] {lindex [dict get $group names] 0}]
        if {[llength $cells] == 0} {
            fail "$path holds no cell"
        }
        foreach cell $cells {
            set description [cells::get $cell]
            lassign [read_netlist [file join $netlists $cell.spice]] devices capacitors
            set figures [read_results [file join $results $corner $cell.results]]
            foreach row [hand::cell $library $cell $description $figures $devices $capacitors] {
                lassign $row name figure estimate ratio ok low high
                set measure [expr {[string match "*distance over parts*" $name] ? "distance" : "ratio"}]
                puts [format "%-4s %-3s %-17s %-38s %10.4g %10.4g  %s %6.3f  bounds %s to %s" \
                    [expr {$ok ? "PASS" : "FAIL"}] $corner $cell $name $figure $estimate $measure $ratio \
                    [format %.3g $low] [format %.3g $high]]
                incr checked
                if {!$ok} {
                    incr missed
                }
            }
            dict for {name reason} [unestimated $description] {
                puts [format "NOTE %-3s %-17s %s is not estimated, because %s" $corner $cell $name $reason]
            }
            if {$show_parts} {
                print_parts $cell $corner $devices $capacitors $description \
                    [dict create vdd [dict get $figures vdd] iovdd [dict get $figures vddio]] \
                    [dict get $figures rest]
            }
        }
    }
    if {$missed > 0} {
        fail "$missed of $checked figures lie outside their hand estimates"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {hand::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
