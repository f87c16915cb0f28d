# ==============================================================================
# write_liberty.tcl  Liberty files of the skid-pad library per corner
# ==============================================================================

package require Tcl 8.6

namespace eval liberty {
    variable root   [file dirname [file dirname [file normalize [info script]]]]
    variable input  [file join $root build char]
    variable output [file join $root build lib]
    variable height 180.0

    # Keys that every cell of one corner must share
    variable shared {corner process vdd vddio temp lower middle upper}

    variable needed {
        cell width input pad direction function sense slews loads
        cell_rise cell_fall rise_transition fall_transition
        rise_energy_vdd rise_energy_iovdd fall_energy_vdd fall_energy_iovdd
        rise_capacitance fall_capacitance leakage
    }
    variable tables {
        cell_rise cell_fall rise_transition fall_transition
        rise_energy_vdd rise_energy_iovdd fall_energy_vdd fall_energy_iovdd
    }
}

proc liberty::fail {message} {
    return -code error -errorcode {LIBERTY} "write_liberty: $message"
}

proc liberty::read_results {path} {
    variable needed
    variable shared
    variable tables
    if {![file isfile $path]} {
        fail "characterisation results are missing: $path (run char/characterise.tcl)"
    }
    set handle [open $path]
    set results [string trim [read $handle]]
    close $handle
    if {[catch {dict size $results}]} {
        fail "$path is no dict"
    }
    foreach key [list {*}$shared {*}$needed] {
        if {![dict exists $results $key]} {
            fail "$path has no $key"
        }
    }
    switch -- [dict get $results direction] {
        output {
            dict set results output [dict get $results pad]
        }
        input {
            if {![dict exists $results output]} {
                fail "$path has no output"
            }
            if {[dict get $results input] ne [dict get $results pad]} {
                fail "$path: the input [dict get $results input] of an input cell is not its pad [dict get $results pad]"
            }
        }
        default {
            fail "$path has the direction '[dict get $results direction]'"
        }
    }
    foreach key {slews loads} {
        if {[llength [dict get $results $key]] == 0} {
            fail "$path has no $key"
        }
        foreach value [dict get $results $key] {
            if {![string is double -strict $value] || $value <= 0} {
                fail "$path: $key holds '$value'"
            }
        }
    }
    set rows [llength [dict get $results slews]]
    set columns [llength [dict get $results loads]]
    foreach key $tables {
        set table [dict get $results $key]
        if {[llength $table] != $rows} {
            fail "$path: $key has [llength $table] rows for $rows slews"
        }
        foreach row $table {
            if {[llength $row] != $columns} {
                fail "$path: a row of $key has [llength $row] entries for $columns loads"
            }
            foreach value $row {
                if {![string is double -strict $value]} {
                    fail "$path: $key holds '$value'"
                }
            }
        }
    }
    foreach state {0 1} {
        foreach supply {vdd iovdd} {
            if {![dict exists $results leakage $state $supply]} {
                fail "$path: no leakage of $supply in state $state"
            }
        }
    }
    return $results
}

# ------------------------------------------------------------------------------
# Formatting
# ------------------------------------------------------------------------------

proc liberty::number {value} {
    set text [format %.6g $value]
    if {[string first e $text] >= 0} {
        set text [format %.6f $value]
        set text [string trimright [string trimright $text 0] .]
    }
    return $text
}

proc liberty::index {values scale} {
    join [lmap value $values {number [expr {$value * $scale}]}] ", "
}

proc liberty::table {indent kind template results key scale} {
    set pad [string repeat " " $indent]
    set rows [lmap row [dict get $results $key] {
        format {%s    "%s"} $pad [index $row $scale]
    }]
    return [join [list \
        "$pad$kind ($template) \{" \
        "$pad  values ( \\" \
        "[join $rows ", \\\n"] \\" \
        "$pad  ) ;" \
        "$pad\}"] \n]
}

# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------

# The c2p capacitance is the larger of the rise and fall charge, so that
# the driver sees the worse of the two.
proc liberty::capacitance {results} {
    expr {max([dict get $results rise_capacitance], [dict get $results fall_capacitance])}
}

# The pad's max_transition is the slowest entry of both transition tables,
# rounded up in the fourth digit, so that a slew interpolated inside the
# tables never passes it by a rounding error.
proc liberty::max_transition {results} {
    set entries [concat {*}[dict get $results rise_transition] {*}[dict get $results fall_transition]]
    round_up [tcl::mathfunc::max {*}$entries] 4
}

# The library's default applies to the core inputs, which carry no limit of
# their own: twice the top slew of the output cells' tables, or of every
# cell's where no output cell is given.
proc liberty::default_max_transition {cells} {
    set outputs [lmap results $cells {expr {[dict get $results direction] eq "output" ? $results : [continue]}}]
    if {[llength $outputs] == 0} {
        set outputs $cells
    }
    expr {2.0 * [tcl::mathfunc::max {*}[lmap results $outputs {lindex [dict get $results slews] end}]]}
}

proc liberty::round_up {value digits} {
    if {$value <= 0} {
        fail "cannot round up $value"
    }
    set step [expr {10.0 ** (floor(log10($value)) - $digits + 1)}]
    expr {ceil($value / $step - 1e-9) * $step}
}

# ------------------------------------------------------------------------------
# Library
# ------------------------------------------------------------------------------

# Level, supplies and voltage group of a pin, by whether it is the pad.
proc liberty::side {results pin} {
    if {$pin eq [dict get $results pad]} {
        return {pad iovdd iovss}
    }
    return {core vdd vss}
}

proc liberty::cell {results delay_template energy_template} {
    variable height
    set cell [dict get $results cell]
    set input [dict get $results input]
    set output [dict get $results output]
    set pad [dict get $results pad]

    # Leakage in pW per state and supply
    set states {}
    set total 0.0
    foreach state {0 1} when [list !$input $input] {
        foreach supply {iovdd vdd} {
            set watts [dict get $results leakage $state $supply]
            lappend states $when $supply [expr {$watts * 1e12}]
            set total [expr {$total + $watts * 1e12 / 2.0}]
        }
    }

    set lines {}
    lappend lines \
        "  cell ($cell) \{" \
        "    pad_cell : true ;" \
        "    area : [number [expr {[dict get $results width] * $height}]] ;" \
        "    dont_touch : true ;" \
        "    dont_use : true ;" \
        "    cell_leakage_power : [number $total] ;" \
        ""
    foreach {pin type voltage} {vdd primary_power vdd vss primary_ground vss
                                iovdd primary_power iovdd iovss primary_ground iovss} {
        lappend lines \
            "    pg_pin ($pin) \{" \
            "      voltage_name : $voltage ;" \
            "      pg_type : $type ;" \
            "    \}"
    }
    lappend lines ""
    foreach {when supply watts} $states {
        lappend lines \
            "    leakage_power () \{" \
            "      when : \"$when\" ;" \
            "      related_pg_pin : $supply ;" \
            "      value : [number $watts] ;" \
            "    \}"
    }

    # Input pin; a pad input takes slews up to the top of its tables
    lassign [side $results $input] level power ground
    lappend lines \
        "" \
        "    pin ($input) \{" \
        "      direction : input ;"
    if {$input eq $pad} {
        lappend lines "      is_pad : true ;"
    }
    lappend lines \
        "      input_voltage : $level ;" \
        "      related_power_pin : $power ;" \
        "      related_ground_pin : $ground ;" \
        "      capacitance : [number [expr {[capacitance $results] * 1e12}]] ;" \
        "      rise_capacitance : [number [expr {[dict get $results rise_capacitance] * 1e12}]] ;" \
        "      fall_capacitance : [number [expr {[dict get $results fall_capacitance] * 1e12}]] ;"
    if {$input eq $pad} {
        lappend lines "      max_transition : [number [lindex [dict get $results slews] end]] ;"
    }
    lappend lines "    \}"

    # Output pin with its arc and energies
    lassign [side $results $output] level power ground
    lappend lines \
        "" \
        "    pin ($output) \{" \
        "      direction : output ;"
    if {$output eq $pad} {
        lappend lines "      is_pad : true ;"
    }
    lappend lines \
        "      output_voltage : $level ;" \
        "      function : \"[dict get $results function]\" ;" \
        "      related_power_pin : $power ;" \
        "      related_ground_pin : $ground ;" \
        "      max_capacitance : [number [lindex [dict get $results loads] end]] ;" \
        "      max_transition : [number [expr {[max_transition $results] * 1e9}]] ;" \
        "      timing () \{" \
        "        related_pin : \"$input\" ;" \
        "        timing_sense : [dict get $results sense] ;" \
        "        timing_type : combinational ;" \
        [table 8 cell_rise $delay_template $results cell_rise 1e9] \
        [table 8 rise_transition $delay_template $results rise_transition 1e9] \
        [table 8 cell_fall $delay_template $results cell_fall 1e9] \
        [table 8 fall_transition $delay_template $results fall_transition 1e9] \
        "      \}"
    foreach supply {iovdd vdd} {
        lappend lines \
            "      internal_power () \{" \
            "        related_pin : \"$input\" ;" \
            "        related_pg_pin : $supply ;" \
            [table 8 rise_power $energy_template $results rise_energy_$supply 1e12] \
            [table 8 fall_power $energy_template $results fall_energy_$supply 1e12] \
            "      \}"
    }
    lappend lines \
        "    \}" \
        "  \}"
    return [join $lines \n]
}

# Table templates of the cells, one pair for each set of axes, as
# {axes {delay energy} ...}. Axes of one shape but other values take a
# number, in the order of the cell names.
proc liberty::templates {cells} {
    set found [dict create]
    set names {}
    foreach results [lsort -command {apply {{a b} {string compare [dict get $a cell] [dict get $b cell]}}} $cells] {
        set axes [list [dict get $results slews] [dict get $results loads]]
        if {[dict exists $found $axes]} {
            continue
        }
        set shape [llength [lindex $axes 0]]x[llength [lindex $axes 1]]
        set suffix ""
        set count 1
        while {"delay_$shape$suffix" in $names} {
            incr count
            set suffix _$count
        }
        lappend names delay_$shape$suffix
        dict set found $axes [list delay_$shape$suffix energy_$shape$suffix]
    }
    return $found
}

# One library of every cell of a corner; the cells must share the corner
# and the table axes.
proc liberty::library {cells} {
    variable shared
    if {[llength $cells] == 0} {
        fail "no cell for the library"
    }
    set results [lindex $cells 0]
    foreach other [lrange $cells 1 end] {
        foreach key $shared {
            if {[dict get $other $key] ne [dict get $results $key]} {
                fail "[dict get $other cell] has $key '[dict get $other $key]', [dict get $results cell] '[dict get $results $key]'"
            }
        }
    }
    set names [lmap other $cells {dict get $other cell}]
    if {[llength [lsort -unique $names]] != [llength $names]} {
        fail "a cell is given twice among $names"
    }
    set templates [templates $cells]
    set corner [dict get $results corner]
    set vdd [dict get $results vdd]
    set vddio [dict get $results vddio]
    set temp [dict get $results temp]
    set condition [format "%s_%sV_%sV_%sC" $corner \
        [string map {. p} [format %.2f $vdd]] [string map {. p} [format %.2f $vddio]] \
        [string map {- m} [number $temp]]]
    set lower [dict get $results lower]
    set middle [dict get $results middle]
    set upper [dict get $results upper]

    set lines {}
    lappend lines \
        "/* ==============================================================================" \
        "   skidpad_$corner.lib  Liberty of the skid-pad library at corner $corner" \
        "   ==============================================================================" \
        "   Generated by char/write_liberty.tcl from the runs of char/characterise.tcl" \
        "   on the netlists of signoff extract in build/extracted/. Do not edit." \
        "" \
        "   Corner $corner: process [dict get $results process], vdd [number $vdd] V, vddio [number $vddio] V, [number $temp] C." \
        "   Input edges are straight ramps. A pad swings 0 V to vddio and a core pin" \
        "   0 V to vdd, and every threshold is a share of its own pin's swing. Delays" \
        "   run from $middle % of the input swing to $middle % of the output swing. Slews" \
        "   run between $lower % and $upper %. Energies are from all supplies, less the" \
        "   static power of the new state, and rise_power is less the charge that the" \
        "   output's supply gives the load in the edge's window, at its voltage." \
        "*/" \
        "" \
        "library (skidpad_$corner) \{" \
        "  technology (cmos) ;" \
        "  delay_model : table_lookup ;" \
        "  revision : \"1.0\" ;" \
        "" \
        "  time_unit : \"1ns\" ;" \
        "  voltage_unit : \"1V\" ;" \
        "  current_unit : \"1mA\" ;" \
        "  pulling_resistance_unit : \"1kohm\" ;" \
        "  leakage_power_unit : \"1pW\" ;" \
        "  capacitive_load_unit (1, pf) ;" \
        "" \
        "  input_threshold_pct_rise : $middle ;" \
        "  input_threshold_pct_fall : $middle ;" \
        "  output_threshold_pct_rise : $middle ;" \
        "  output_threshold_pct_fall : $middle ;" \
        "  slew_lower_threshold_pct_rise : $lower ;" \
        "  slew_lower_threshold_pct_fall : $lower ;" \
        "  slew_upper_threshold_pct_rise : $upper ;" \
        "  slew_upper_threshold_pct_fall : $upper ;" \
        "  slew_derate_from_library : 1 ;" \
        "" \
        "  default_cell_leakage_power : 0 ;" \
        "  default_fanout_load : 1 ;" \
        "  default_inout_pin_cap : 0 ;" \
        "  default_input_pin_cap : 0 ;" \
        "  default_output_pin_cap : 0 ;" \
        "  default_leakage_power_density : 0 ;" \
        "  default_max_transition : [number [default_max_transition $cells]] ;" \
        "" \
        "  nom_process : 1 ;" \
        "  nom_voltage : [number $vdd] ;" \
        "  nom_temperature : [number $temp] ;" \
        "  operating_conditions ($condition) \{" \
        "    process : 1 ;" \
        "    voltage : [number $vdd] ;" \
        "    temperature : [number $temp] ;" \
        "  \}" \
        "  default_operating_conditions : $condition ;" \
        "" \
        "  voltage_map (vdd, [number $vdd]) ;" \
        "  voltage_map (vss, 0) ;" \
        "  voltage_map (iovdd, [number $vddio]) ;" \
        "  voltage_map (iovss, 0) ;" \
        ""
    foreach {kind level top} [list input core $vdd input pad $vddio output core $vdd output pad $vddio] {
        set letter [string index $kind 0]
        lappend lines \
            "  ${kind}_voltage ($level) \{" \
            "    v${letter}l : 0 ;" \
            "    v${letter}h : [number $top] ;" \
            "    v${letter}min : 0 ;" \
            "    v${letter}max : [number $top] ;" \
            "  \}"
    }
    dict for {axes pair} $templates {
        lassign $axes slews loads
        lassign $pair delay_template energy_template
        set slews [index $slews 1]
        set loads [index $loads 1]
        lappend lines \
            "" \
            "  lu_table_template ($delay_template) \{" \
            "    variable_1 : input_net_transition ;" \
            "    variable_2 : total_output_net_capacitance ;" \
            "    index_1 (\"$slews\") ;" \
            "    index_2 (\"$loads\") ;" \
            "  \}" \
            "  power_lut_template ($energy_template) \{" \
            "    variable_1 : input_transition_time ;" \
            "    variable_2 : total_output_net_capacitance ;" \
            "    index_1 (\"$slews\") ;" \
            "    index_2 (\"$loads\") ;" \
            "  \}"
    }
    foreach name [lsort $names] {
        set results [lindex $cells [lsearch -exact $names $name]]
        lassign [dict get $templates [list [dict get $results slews] [dict get $results loads]]] delay_template energy_template
        lappend lines "" [cell $results $delay_template $energy_template]
    }
    lappend lines "\}" ""
    return [join $lines \n]
}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

proc liberty::main {argv} {
    variable input
    variable output
    set files {}
    foreach {option value} $argv {
        switch -- $option {
            -in      { set input [file normalize $value] }
            -out     { set output [file normalize $value] }
            -results { lappend files [file normalize $value] }
            default  { fail "unknown option '$option' (-in -out -results)" }
        }
    }
    if {[llength $files] == 0} {
        set files [lsort [glob -nocomplain -directory $input -type f */*.results]]
    }
    if {[llength $files] == 0} {
        fail "no characterisation results in $input (run char/characterise.tcl)"
    }
    set corners [dict create]
    foreach file $files {
        set results [read_results $file]
        dict lappend corners [dict get $results corner] $results
    }
    file mkdir $output
    dict for {corner cells} $corners {
        set path [file join $output skidpad_$corner.lib]
        set handle [open $path w]
        puts -nonewline $handle [library $cells]
        close $handle
        puts "write_liberty: $path"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {liberty::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
