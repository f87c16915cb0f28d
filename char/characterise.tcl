# ==============================================================================
# characterise.tcl  ngspice characterisation of the described cells
# ==============================================================================

package require Tcl 8.6

set here [file dirname [file normalize [info script]]]
source [file join $here measure.tcl]
source [file join $here corners.tcl]
source [file join $here describe.tcl]
source [file join $here pool.tcl]

namespace eval char {
    variable root         [file dirname [file dirname [file normalize [info script]]]]
    variable limits       [file join $root signoff skidpad.limits.toml]
    variable descriptions [file join $root char cells.tcl]
    variable netlists     [file join $root build extracted]
    variable out          [file join $root build char]

    # Table axes by pad direction: input slew (ns, between the slew
    # thresholds) and load (pF). The pad of an input cell sees slow board
    # edges, and its core pin drives gates and the wire that reaches them.
    variable axes {
        output {slews {0.05 0.2 0.8}     loads {5 15 50 100}}
        input  {slews {0.1 0.4 1.5 4.0}  loads {0.002 0.015 0.05 0.2}}
    }

    # Thresholds in percent of the swing
    variable lower   20
    variable middle  50
    variable upper   80

    # Simulator settings, the same for every run
    variable options   "method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7 chgtol=1e-17"
    variable leak_gmin 1e-15

    # Time given to each edge: fixed part plus a part per pF of load (ns),
    # and the share of the swing within which the pad must have settled.
    # At 0.5 ns per pF the rising window of skidpad_out_8ma at ss and 100 pF
    # closes on a charging tail above the tail share below, so each pF takes
    # 0.55 ns.
    variable settle_ns     10.0
    variable settle_per_pf 0.55
    variable settle        0.005
    variable points        2000
}

proc char::fail {message} {
    return -code error -errorcode {CHAR} "characterise: $message"
}

proc char::cores {} {
    if {![catch {exec nproc} count] && [string is integer -strict $count] && $count > 0} {
        return $count
    }
    return 1
}

proc char::write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc char::read_file {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc char::netlist {cell} {
    variable netlists
    file join $netlists $cell.spice
}

# Wiring capacitance (F) between a net and each supply, from the lines
# "Cname a b value" of an extracted netlist.
proc char::coupling {path net} {
    if {![file isfile $path]} {
        fail "netlist is missing: $path"
    }
    set found [dict create vdd 0.0 iovdd 0.0]
    foreach line [split [read_file $path] \n] {
        if {![regexp -nocase {^c} $line]} {
            continue
        }
        if {[llength $line] != 4 || ![string is double -strict [lindex $line 3]]} {
            fail "cannot read the capacitor line '$line' of $path"
        }
        lassign $line name a b value
        foreach {one other} [list $a $b $b $a] {
            if {$one eq $net && [dict exists $found $other]} {
                dict set found $other [expr {[dict get $found $other] + $value}]
            }
        }
    }
    return $found
}

# Slews or loads of a cell's tables.
proc char::axis {description name} {
    variable axes
    set direction [dict get $description direction]
    if {![dict exists $axes $direction $name]} {
        fail "no $name for a cell of direction '$direction'"
    }
    dict get $axes $direction $name
}

# Voltage of a supply at a corner.
proc char::volts {corner supply} {
    dict get $corner [expr {$supply eq "iovdd" ? "vddio" : "vdd"}]
}

# Top of the input's swing and of the output's.
proc char::swings {description corner} {
    lmap supply [cells::rails $description] {volts $corner $supply}
}

# Input level that drives the output low, and the one that drives it high.
proc char::input_levels {job} {
    set high [lindex [swings [dict get $job description] [dict get $job corner]] 0]
    if {[dict get $job description sense] eq "positive_unate"} {
        return [list 0 $high]
    }
    list $high 0
}

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

proc char::header {job title {supplies 1}} {
    variable options
    set corner [dict get $job corner]
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set process [dict get $corner process]
    set lines [list \
        "* [dict get $job cell] [dict get $corner name] $title" \
        ".lib $models/cornerMOSlv.lib mos_$process" \
        ".lib $models/cornerMOShv.lib mos_$process" \
        ".include [netlist [dict get $job cell]]" \
        ".temp [dict get $corner temp]" \
        ".option $options"]
    if {$supplies} {
        lappend lines \
            "vvdd vdd 0 [dict get $corner vdd]" \
            "vvss vss 0 0" \
            "viovdd iovdd 0 [dict get $corner vddio]" \
            "viovss iovss 0 0"
    }
    return "[join $lines \n]\n"
}

proc char::instance {job {subcircuit ""}} {
    set description [dict get $job description]
    if {$subcircuit eq ""} {
        set subcircuit [dict get $job cell]
    }
    return "xdut [dict get $description ports] $subcircuit"
}

# Node of a described net in the decks: a port by its own name, an internal
# net inside the instance.
proc char::node {description net} {
    if {$net in [dict get $description ports]} {
        return $net
    }
    return xdut.$net
}

# Edge times of a run with a rising and a falling input ramp, in seconds.
# A description may set its own fixed part of the window (settle_ns).
proc char::timeline {description slew load} {
    variable lower
    variable upper
    variable settle_ns
    variable settle_per_pf
    set fixed $settle_ns
    if {[dict exists $description settle_ns]} {
        set fixed [dict get $description settle_ns]
    }
    set ramp [expr {$slew * 1e-9 * 100.0 / ($upper - $lower)}]
    set window [expr {($fixed + $settle_per_pf * $load) * 1e-9}]
    set rise [expr {0.5e-9 + $ramp}]
    set fall [expr {$rise + $window}]
    dict create ramp $ramp window $window rise $rise fall $fall stop [expr {$fall + $window}]
}

proc char::edge_deck {job} {
    variable points
    set description [dict get $job description]
    set input [dict get $description input]
    set output [cells::output $description]
    set high [lindex [swings $description [dict get $job corner]] 0]
    set times [timeline $description [dict get $job slew] [dict get $job load]]
    dict with times {}
    set half [expr {$ramp / 2.0}]
    set source [format "vin %s 0 pwl(0 0 %.6e 0 %.6e %s %.6e %s %.6e 0)" $input \
        [expr {$rise - $half}] [expr {$rise + $half}] $high \
        [expr {$fall - $half}] $high [expr {$fall + $half}]]
    set step [expr {$window / $points}]
    return [header $job "slew [dict get $job slew] ns load [dict get $job load] pF"][join [list \
        $source \
        [instance $job] \
        "cload $output 0 [dict get $job load]p" \
        ".control" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        [format "tran %.4e %.6e 0 %.4e" [expr {$step / 10.0}] $stop $step] \
        "wrdata [dict get $job name].txt v($input) v($output) i(vin) i(vvdd) i(viovdd) i(vvss) i(viovss)" \
        "quit" \
        ".endc" \
        ".end" \
        ""] \n]
}

# Static power of each supply with the input held low and high.
proc char::leakage_deck {job} {
    variable leak_gmin
    set description [dict get $job description]
    set input [dict get $description input]
    set lines [list "vin $input 0 0" [instance $job] ".control" "option gmin=$leak_gmin"]
    set high [lindex [swings $description [dict get $job corner]] 0]
    foreach state {0 1} level [list 0 $high] {
        lappend lines \
            "alter vin dc = $level" \
            "op" \
            "let leak${state}_vdd = -v(vdd) * i(vvdd)" \
            "let leak${state}_iovdd = -v(iovdd) * i(viovdd)" \
            "let leak${state}_output = v([cells::output $description])" \
            "print leak${state}_vdd" \
            "print leak${state}_iovdd" \
            "print leak${state}_output"

        # Rest level of each described net
        foreach {net direction supply} [dict get $description nets] {
            lappend lines \
                "let rest${state}_$net = v([node $description $net])" \
                "print rest${state}_$net"
        }
    }
    lappend lines "quit" ".endc" ".end" ""
    return [header $job leakage][join $lines \n]
}

# A copy of the cell's subcircuit in which each net of the description's
# follow key is joined to the net that it follows by a 0 V source; returns
# {name text}.
proc char::followed {job} {
    set cell [dict get $job cell]
    set path [netlist $cell]
    if {![file isfile $path]} {
        fail "extracted netlist is missing: $path"
    }
    set lines [split [read_file $path] \n]
    set first [lsearch -regexp $lines "(?i)^\\s*\\.subckt\\s+[string map {. \\.} $cell](\\s|\$)"]
    set last [lsearch -start [expr {max($first, 0)}] -regexp $lines {(?i)^\s*\.ends\M}]
    if {$first < 0 || $last < 0} {
        fail "$path holds no subcircuit $cell"
    }
    set name ${cell}_followed
    set copy [list [regsub -nocase "^(\\s*\\.subckt\\s+)\\S+" [lindex $lines $first] "\\1$name"]]
    lappend copy {*}[lrange $lines [expr {$first + 1}] [expr {$last - 1}]]
    dict for {net leader} [dict get $job description follow] {
        lappend copy "vfollow_$net $net $leader 0"
    }
    lappend copy ".ends $name"
    list $name "[join $copy \n]\n"
}

# Output stage currents with the output held at the rail and at half of
# its swing. A net that follows another during an edge is joined to it,
# because in DC the cell's own devices would pull it where they do only
# after the edge.
proc char::drive_deck {job} {
    set description [dict get $job description]
    set swing [lindex [swings $description [dict get $job corner]] 1]
    set half [expr {$swing / 2.0}]
    lassign [input_levels $job] low high
    set copy ""
    set subcircuit ""
    if {[dict exists $description follow]} {
        lassign [followed $job] subcircuit copy
    }
    set lines [list "vin [dict get $description input] 0 0" "vout [cells::output $description] 0 $swing" \
        [instance $job $subcircuit] ".control"]
    foreach {name input output sign} [list \
            sink_full   $low  $swing -1 \
            sink_half   $low  $half  -1 \
            source_full $high 0      1 \
            source_half $high $half  1] {
        lappend lines \
            "alter vin dc = $input" \
            "alter vout dc = $output" \
            "op" \
            "let i_$name = $sign * i(vout)" \
            "print i_$name"
    }
    lappend lines "quit" ".endc" ".end" ""
    return [header $job "output stage currents"]$copy[join $lines \n]
}

# Pad levels at the rated currents of the description, for the hand check
# against the DC bench.
proc char::rating_deck {job} {
    set description [dict get $job description]
    lassign [input_levels $job] low high
    set lines [list \
        "vin [dict get $description input] 0 $low" \
        "ipad 0 [dict get $description pad] [dict get $description iol]" \
        [instance $job] \
        ".control" \
        "op" \
        "let rated_vol = v([dict get $description pad])" \
        "print rated_vol" \
        "alter vin dc = $high" \
        "alter ipad dc = -[dict get $description ioh]" \
        "op" \
        "let rated_voh = v([dict get $description pad])" \
        "print rated_voh" \
        "quit" ".endc" ".end" ""]
    return [header $job "pad levels at the rated currents"][join $lines \n]
}

# The cell's DC bench, with the corner's supplies in its parameter line.
proc char::bench_deck {job} {
    variable root
    set corner [dict get $job corner]
    set bench [file join $root [dict get $job description bench]]
    if {![file isfile $bench]} {
        fail "DC bench of [dict get $job cell] is missing: $bench"
    }
    set lines [split [read_file $bench] \n]
    set body {}
    set changed 0
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\s*\.end\s*$} $line]} {
            continue
        }
        lassign [corners::supply_line $line $corner] found line
        set changed [expr {$changed || $found}]
        lappend body $line
    }
    if {!$changed} {
        fail "$bench has no .param line with vdd and vddio"
    }
    return "[header $job [lindex $lines 0] 0][join $body \n]\n.end\n"
}

# ------------------------------------------------------------------------------
# Workers
# ------------------------------------------------------------------------------

proc char::deck {job} {
    return [[dict get $job kind]_deck $job]
}

proc char::run_jobs {jobs count} {
    variable out
    if {[catch {pool::run $out $jobs $count char::deck} done]} {
        fail $done
    }
    return $done
}

# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------

proc char::output {done job suffix} {
    file join [dict get $done [dict get $job name]] [dict get $job name].$suffix
}

# Static current of each supply after each output edge, from the static
# power of the leakage run in the state that the edge leaves.
proc char::static_currents {description corner leakage} {
    set volts [dict create vdd [dict get $corner vdd] iovdd [dict get $corner vddio]]
    set static [dict create]
    foreach direction {rise fall} {
        set state [expr {($direction eq "rise") == ([dict get $description sense] eq "positive_unate")}]
        foreach supply {vdd iovdd} {
            if {![dict exists $leakage $state $supply]} {
                fail "no static power of $supply with the input [expr {$state ? "high" : "low"}]"
            }
            dict set static $direction $supply [expr {[dict get $leakage $state $supply] / [dict get $volts $supply]}]
        }
    }
    return $static
}

# Level (V) of each described net in each input state, {state {net level}}.
proc char::rest_levels {description figures} {
    set rest [dict create]
    foreach state {0 1} {
        foreach {net direction supply} [dict get $description nets] {
            set name [string tolower rest${state}_$net]
            if {![dict exists $figures $name]} {
                fail "no rest level of $net with the input [expr {$state ? "high" : "low"}]"
            }
            dict set rest $state $net [dict get $figures $name]
        }
    }
    return $rest
}

# Delay, transition and energy of both output edges of one edge run, and
# the input's capacitance on each input edge.
proc char::edge_figures {done job static} {
    variable lower
    variable middle
    variable upper
    variable settle
    set description [dict get $job description]
    set corner [dict get $job corner]
    lassign [swings $description $corner] input_swing output_swing
    set times [timeline $description [dict get $job slew] [dict get $job load]]
    dict with times {}
    set guard 50e-12
    set first [expr {[dict get $description sense] eq "positive_unate" ? "rise" : "fall"}]
    set edges [list \
        [list $first [expr {$rise - $ramp / 2.0 - $guard}]] \
        [list [measure::other $first] [expr {$fall - $ramp / 2.0 - $guard}]]]
    set setup [dict create \
        input v([dict get $description input]) output v([cells::output $description]) \
        input_swing $input_swing output_swing $output_swing sense [dict get $description sense] \
        lower $lower middle $middle upper $upper settle $settle \
        supplies [dict create vdd [list i(vvdd) [volts $corner vdd]] iovdd [list i(viovdd) [volts $corner iovdd]]] \
        load [expr {[dict get $job load] * 1e-12}] load_supply [lindex [cells::rails $description] 1] input_source i(vin) \
        static $static tail_share $measure::tail_share tail_span $measure::tail_span]

    # A pad's driver charges the pad's wiring to the supplies, and on a fast
    # pad edge the supply that takes that charge shows more than the cell's
    # own energy as negative. An input cell's supplies are therefore counted
    # without it. The core input of an output cell couples a few fF, which
    # stays in.
    if {[dict get $description direction] eq "input"} {
        dict set setup coupling [coupling [netlist [dict get $job cell]] [dict get $description input]]
    }
    if {[catch {
        measure::read_log [output $done $job log]
        set waves [measure::read_waves [output $done $job txt]]
        set measured [measure::edges $waves $setup $edges $stop]
    } message]} {
        fail "[dict get $job name]: $message"
    }
    set figures [dict create]
    foreach direction {rise fall} {
        set edge [dict get $measured $direction]
        dict set figures cell_$direction [dict get $edge delay]
        dict set figures ${direction}_transition [dict get $edge transition]
        foreach supply {vdd iovdd} {
            dict set figures ${direction}_energy_$supply [dict get $edge energy $supply]
        }
        set total [dict get $edge total]
        dict set figures ${direction}_tail [expr {$total > 0.0 ? [dict get $edge tail] / $total : 0.0}]
        set input_direction [expr {$direction eq $first ? "rise" : "fall"}]
        dict set figures ${input_direction}_capacitance [dict get $edge capacitance]
    }
    return $figures
}

proc char::log_figures {done job names} {
    if {[catch {
        set values [measure::read_log [output $done $job log]]
        set figures [dict create]
        foreach name $names {
            dict set figures $name [measure::value $values $name]
        }
    } message]} {
        fail "[dict get $job name]: $message"
    }
    return $figures
}

# A table as a list of rows, one row per slew, one entry per load.
proc char::table {edges key slews loads} {
    set rows {}
    foreach slew $slews {
        set row {}
        foreach load $loads {
            lappend row [dict get $edges [list $slew $load] $key]
        }
        lappend rows $row
    }
    return $rows
}

proc char::collect {cell description corner done jobs} {
    variable lower
    variable middle
    variable upper
    variable options
    variable leak_gmin
    variable points
    set name [dict get $corner name]
    set slews [axis $description slews]
    set loads [axis $description loads]
    set results [dict create \
        cell $cell corner $name process [dict get $corner process] \
        vdd [dict get $corner vdd] vddio [dict get $corner vddio] temp [dict get $corner temp] \
        slews $slews loads $loads lower $lower middle $middle upper $upper \
        options $options points $points leak_gmin $leak_gmin netlist [file tail [netlist $cell]]]
    set mine [lmap job $jobs {
        expr {[dict get $job cell] eq $cell && [dict get $job corner name] eq $name ? $job : [continue]}
    }]

    # Leakage first, because every edge takes its static currents
    set leakage [lmap job $mine {expr {[dict get $job kind] eq "leakage" ? $job : [continue]}}]
    if {[llength $leakage] != 1} {
        fail "no leakage run of $cell at $name, so no edge has its static currents"
    }
    set leakage [lindex $leakage 0]
    set names {leak0_vdd leak0_iovdd leak0_output leak1_vdd leak1_iovdd leak1_output}
    foreach state {0 1} {
        foreach {net direction supply} [dict get $description nets] {
            lappend names [string tolower rest${state}_$net]
        }
    }
    set figures [log_figures $done $leakage $names]
    if {[catch {measure::follows [dict get $description sense] [dict get $figures leak0_output] \
            [dict get $figures leak1_output] [lindex [swings $description $corner] 1]} message]} {
        fail "[dict get $leakage name]: $message"
    }
    dict set results leakage [dict create \
        0 [dict create vdd [dict get $figures leak0_vdd] iovdd [dict get $figures leak0_iovdd]] \
        1 [dict create vdd [dict get $figures leak1_vdd] iovdd [dict get $figures leak1_iovdd]]]
    set static [static_currents $description $corner [dict get $results leakage]]
    dict set results rest [rest_levels $description $figures]

    set edges [dict create]
    set capacitance {rise {} fall {}}
    set largest {0.0}
    foreach job $mine {
        switch -- [dict get $job kind] {
            edge {
                set figures [edge_figures $done $job $static]
                dict set edges [list [dict get $job slew] [dict get $job load]] $figures
                dict lappend capacitance rise [dict get $figures rise_capacitance]
                dict lappend capacitance fall [dict get $figures fall_capacitance]
                foreach direction {rise fall} {
                    set share [dict get $figures ${direction}_tail]
                    if {$share > [lindex $largest 0]} {
                        set largest [list $share [dict get $job slew] [dict get $job load] $direction]
                    }
                }
            }
            drive {
                dict set results drive [log_figures $done $job {i_sink_full i_sink_half i_source_full i_source_half}]
            }
            rating {
                set figures [log_figures $done $job {rated_vol rated_voh}]
                dict set results rating [dict create vol [dict get $figures rated_vol] voh [dict get $figures rated_voh]]
            }
            bench {
                dict set results bench [log_figures $done $job [dict get $description figures]]
            }
        }
    }
    foreach key {width input pad direction function sense iol ioh} {
        if {[dict exists $description $key]} {
            dict set results $key [dict get $description $key]
        }
    }
    dict set results output [cells::output $description]

    # Largest tail after a window: share of its edge's energy, slew, load and edge
    dict set results largest_tail $largest

    foreach key {cell_rise cell_fall rise_transition fall_transition
                 rise_energy_vdd rise_energy_iovdd fall_energy_vdd fall_energy_iovdd} {
        dict set results $key [table $edges $key $slews $loads]
    }

    # The larger charge of all runs, so the driver sees the worst load
    dict set results rise_capacitance [measure::greatest [dict get $capacitance rise]]
    dict set results fall_capacitance [measure::greatest [dict get $capacitance fall]]
    dict set results capacitance_spread [list \
        [tcl::mathfunc::min {*}[dict get $capacitance rise] {*}[dict get $capacitance fall]] \
        [tcl::mathfunc::max {*}[dict get $capacitance rise] {*}[dict get $capacitance fall]]]
    return $results
}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

# Every run of the described cells at the corners, the longest edge runs
# first so that the workers end together. An input cell has no rated pad
# current and no DC bench of its own.
proc char::jobs {described corners} {
    set edges {}
    dict for {cell description} $described {
        set slews [axis $description slews]
        foreach load [axis $description loads] {
            foreach corner $corners {
                foreach slew $slews {
                    set index [lsearch $slews $slew]
                    set stop [dict get [timeline $description $slew $load] stop]
                    lappend edges [list $stop [dict create kind edge cell $cell description $description \
                        corner $corner slew $slew load $load \
                        name ${cell}_[dict get $corner name]_edge_s${index}_[string map {. p} $load]pf]]
                }
            }
        }
    }
    set jobs [lmap entry [lsort -real -decreasing -index 0 $edges] {lindex $entry 1}]
    dict for {cell description} $described {
        set kinds {leakage drive}
        if {[dict get $description direction] eq "output"} {
            lappend kinds rating bench
        }
        foreach corner $corners {
            foreach kind $kinds {
                lappend jobs [dict create kind $kind cell $cell description $description \
                    corner $corner name ${cell}_[dict get $corner name]_$kind]
            }
        }
    }
    return $jobs
}

proc char::main {argv} {
    variable limits
    variable descriptions
    variable netlists
    variable out
    variable points
    set workers [cores]
    set only {}
    set cells {}
    foreach {option value} $argv {
        switch -- $option {
            -cells        { set cells $value }
            -workers      { set workers $value }
            -limits       { set limits [file normalize $value] }
            -descriptions { set descriptions [file normalize $value] }
            -netlists     { set netlists [file normalize $value] }
            -out          { set out [file normalize $value] }
            -corners      { set only $value }
            -points       { set points $value }
            default       { fail "unknown option '$option' (-cells -workers -limits -descriptions -netlists -out -corners -points)" }
        }
    }
    if {![string is integer -strict $points] || $points < 100} {
        fail "-points takes a whole number of at least 100, not '$points'"
    }
    if {![info exists ::env(PDK_ROOT)]} {
        fail "PDK_ROOT is not set"
    }
    if {![string is integer -strict $workers] || $workers < 1} {
        fail "-workers takes a whole number of at least 1, not '$workers'"
    }
    if {[llength $cells] == 0} {
        fail "no cell to characterise (-cells)"
    }
    if {[auto_execok ngspice] eq ""} {
        fail "ngspice is not on PATH"
    }
    if {[catch {cells::read $descriptions} message]} {
        fail $message
    }
    set described [dict create]
    foreach cell $cells {
        if {[catch {cells::get $cell} description]} {
            fail $description
        }
        dict set described $cell $description
        if {![file isfile [netlist $cell]] || [file size [netlist $cell]] == 0} {
            fail "extracted netlist is missing or empty: [netlist $cell]"
        }
    }
    if {[catch {corners::read $limits} corners]} {
        fail $corners
    }
    if {[llength $only] > 0} {
        set corners [lmap corner $corners {expr {[dict get $corner name] in $only ? $corner : [continue]}}]
        if {[llength $corners] != [llength $only]} {
            fail "not every corner of '$only' is in $limits"
        }
    }

    set jobs [jobs $described $corners]

    file mkdir $out
    set start [clock milliseconds]
    set done [run_jobs $jobs [expr {min($workers, [llength $jobs])}]]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]

    foreach corner $corners {
        set folder [file join $out [dict get $corner name]]
        file delete -force $folder
        file mkdir $folder
        dict for {cell description} $described {
            set path [file join $folder $cell.results]
            set results [collect $cell $description $corner $done $jobs]
            write_file $path "$results\n"
            lassign [dict get $results largest_tail] share slew load direction
            puts [format "characterise: %s at %s written to %s, largest tail %.3g %% of the edge's energy%s" \
                $cell [dict get $corner name] $path [expr {$share * 100.0}] \
                [expr {$share > 0.0 ? " ($direction edge, $slew ns, $load pF)" : ""}]]
        }
    }
    set summary [format "%d cells, %d ngspice runs on %d workers in %.1f s" \
        [dict size $described] [llength $jobs] $workers $seconds]
    write_file [file join $out summary.txt] "$summary\n"
    puts "characterise: $summary"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {char::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
