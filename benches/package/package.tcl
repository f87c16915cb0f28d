# ==============================================================================
# package.tcl  Output pads behind a package, one and four pads
# ==============================================================================

package require Tcl 8.6

# Own files first, because kit_compare.tcl sets the global here
set bench_folder [file dirname [file normalize [info script]]]
source [file join $bench_folder bodies.tcl]
source [file join $bench_folder figures.tcl]
source [file join [file dirname [file dirname $bench_folder]] char kit_compare.tcl]

namespace eval package_bench {
    variable root    [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable out     [file join $root build package]
    variable limits  [file join $root signoff skidpad.limits.toml]
    variable drivers {skidpad_out_comp skidpad_out_16ma sg13g2_IOPadOut16mA}
    variable corners {tt ff}

    # Package and loads
    variable inductances {7 35}
    variable loads       {50 100}
    variable resistance  0.1
    variable setups      {four one}
    variable copies      {one 1 four 4}

    # Input: 20 MHz square wave of straight ramps with the characterisation's
    # middle slew of 0.2 ns between 20 % and 80 %
    variable period  50e-9
    variable ramp    [expr {0.2e-9 / 0.6}]
    variable lead    5e-9

    # Behind 35 nH and 100 pF one edge still rings when the next begins, so
    # the figures come from the last of several periods, which must repeat
    # the one before
    variable count   5

    # Print step and largest time step of the transient
    variable step    10e-12
    variable largest 50e-12
    variable options "method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7 chgtol=1e-17"

    # DC pad levels of the current runs, V below or above the rail
    variable pad_drop 0.4

    # Most ngspice runs at once on the shared machine
    variable most_workers 3
}

proc package_bench::fail {message} {
    return -code error -errorcode {PACKAGE} "package: $message"
}

proc package_bench::number {value} {
    format %.10g $value
}

# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

proc package_bench::is_kit {driver} {
    expr {$driver eq $kit_compare::kit_cell}
}

# The netlist that the runs of a driver simulate and the one its bodies are
# held to: the extracted netlist against the schematic's for own cells, and
# the kit's SPICE netlist for the kit pad, which is its own reference.
proc package_bench::netlists {driver view} {
    variable root
    if {[is_kit $driver]} {
        set kit [kit_compare::kit_netlist]
        set reference [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_io spice sg13g2_io.spi]
        return [dict create simulated [dict get $kit netlist] reference $reference \
            source [dict get $kit source] said [dict get $kit said]]
    }
    set reference [file join $root build spice $driver.spice]
    set simulated [expr {$view eq "schematic" ? $reference : [file join $root build extracted $driver.spice]}]
    foreach path [list $simulated $reference] {
        if {![file isfile $path]} {
            fail "$path is missing; run tclsh flow/flow.tcl netlist $driver and extract $driver"
        }
    }
    dict create simulated $simulated reference $reference source $view said ""
}

# Refuses a driver whose simulated bodies differ from its reference's.
proc package_bench::check_bodies {driver entry} {
    set differences [bodies::check [dict get $entry simulated] [dict get $entry reference] [string tolower $driver]]
    if {[llength $differences] > 0} {
        set lines [lmap difference $differences {string cat "  " $difference}]
        fail "$bodies::word $driver: [dict get $entry simulated] differs from [dict get $entry reference]:\n[join $lines \n]"
    }
}

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

proc package_bench::header {job title} {
    set corner [dict get $job corner]
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    variable options
    join [list \
        $title \
        "* [string repeat = 78]" \
        "* [dict get $job name].sp  written by benches/package/package.tcl" \
        "* [string repeat = 78]" \
        "" \
        ".lib $models/cornerMOSlv.lib mos_[dict get $corner process]" \
        ".lib $models/cornerMOShv.lib mos_[dict get $corner process]" \
        ".include [dict get $job diodes]" \
        ".include [dict get $job netlist]" \
        ".temp [dict get $corner temp]" \
        ".option $options" \
        ""] \n
}

# Ports of the cell in its own order, with pad as given.
proc package_bench::instance {job name pad} {
    set nets [lmap port [dict get $job ports] {
        expr {$port eq "pad" ? $pad : $port}
    }]
    return "$name [join $nets " "] [dict get $job cell]"
}

# Core vdd and vss are ideal sources at the die, so that only iovdd and
# iovss move; c2p is referred to vss.
proc package_bench::edge_deck {job} {
    variable resistance
    variable period
    variable ramp
    variable lead
    variable count
    variable step
    variable largest
    set corner [dict get $job corner]
    set vdd [dict get $corner vdd]
    set inductance "[dict get $job inductance]n"
    set load "[dict get $job load]p"
    set copies [dict get $job copies]
    set title "package [dict get $job cell] at [dict get $corner name], [dict get $job setup] pad set-up, [dict get $job inductance] nH, [dict get $job load] pF"
    set lines [list [header $job $title]]
    lappend lines \
        "* core supplies at the die" \
        "vvdd vdd 0 $vdd" \
        "vvss vss 0 0" \
        "" \
        "* io supplies at the board, each through its inductor" \
        "viovdd board_iovdd 0 [dict get $corner vddio]" \
        "riovdd board_iovdd iovdd_pin $resistance" \
        "liovdd iovdd_pin iovdd $inductance" \
        "viovss board_iovss 0 0" \
        "riovss board_iovss iovss_pin $resistance" \
        "liovss iovss_pin iovss $inductance" \
        "" \
        "* input" \
        [format "vc2p c2p 0 pulse(0 %s %s %s %s %s %s)" $vdd [number $lead] [number $ramp] [number $ramp] \
            [number [expr {$period / 2.0 - $ramp}]] [number $period]] \
        "" \
        "* pads, each with its own line and load"
    for {set copy 1} {$copy <= $copies} {incr copy} {
        lappend lines \
            [instance $job xdut$copy pad$copy] \
            "rpad$copy pad$copy pad${copy}_pin $resistance" \
            "lpad$copy pad${copy}_pin load$copy $inductance" \
            "cload$copy load$copy 0 $load"
    }
    set stop [expr {$lead + $count * $period}]
    lappend lines \
        "" \
        ".control" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "tran [number $step] [number $stop] 0 [number $largest]" \
        "wrdata [dict get $job name].txt v(c2p) v(load1) v(pad1) v(iovdd) v(iovss) i(viovdd) i(viovss)" \
        "quit" \
        ".endc" \
        "" \
        ".end"
    return "[join $lines \n]\n"
}

# Pad currents with ideal supplies: the saturation current of each output
# device with the full vddio across it, and the rated-level currents.
proc package_bench::current_deck {job} {
    variable pad_drop
    set corner [dict get $job corner]
    set vdd [dict get $corner vdd]
    set vddio [dict get $corner vddio]
    set title "package [dict get $job cell] at [dict get $corner name], pad currents"
    join [list [header $job $title] \
        "vvdd vdd 0 $vdd" \
        "vvss vss 0 0" \
        "viovdd iovdd 0 $vddio" \
        "viovss iovss 0 0" \
        "vc2p c2p 0 0" \
        "vpad pad 0 $vddio" \
        [instance $job xdut pad] \
        "" \
        ".control" \
        "op" \
        "let saturation_n = -i(vpad)" \
        "print saturation_n" \
        "alter vpad dc = $pad_drop" \
        "op" \
        "let rated_n = -i(vpad)" \
        "print rated_n" \
        "alter vc2p dc = $vdd" \
        "alter vpad dc = 0" \
        "op" \
        "let saturation_p = i(vpad)" \
        "print saturation_p" \
        "alter vpad dc = [number [expr {$vddio - $pad_drop}]]" \
        "op" \
        "let rated_p = i(vpad)" \
        "print rated_p" \
        "quit" \
        ".endc" \
        "" \
        ".end" ""] \n
}

proc package_bench::deck {job} {
    switch -- [dict get $job kind] {
        edge    { return [edge_deck $job] }
        current { return [current_deck $job] }
    }
    fail "unknown job kind [dict get $job kind]"
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

proc package_bench::edge_figures {base corner} {
    variable period
    variable lead
    variable count
    measure::read_log $base.log
    set waves [measure::read_waves $base.txt]
    set setup [dict create \
        input v(c2p) load v(load1) pad v(pad1) iovdd v(iovdd) iovss v(iovss) \
        iovdd_current i(viovdd) iovss_current i(viovss) \
        vdd [dict get $corner vdd] vddio [dict get $corner vddio] period $period]
    package_figures::period $waves $setup [expr {$lead + ($count - 1) * $period}]
}

proc package_bench::current_figures {base} {
    set values [measure::read_log $base.log]
    set figures [dict create]
    foreach name {saturation_n rated_n saturation_p rated_p} {
        set value [measure::value $values $name]
        if {$value <= 0} {
            fail "$base.log: $name is $value A, so the driver does not drive the pad"
        }
        dict set figures $name $value
    }
    return $figures
}

# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

proc package_bench::setup_name {setup} {
    dict get {one "one pad" four "four pads"} $setup
}

proc package_bench::ring_text {figures direction level} {
    set notes {}
    if {[dict get $figures past_$direction]} {
        lappend notes "past $level"
    }
    if {[dict get $figures cut_$direction]} {
        lappend notes cut
    }
    if {[dict get $figures short_$direction]} {
        lappend notes short
    }
    format "%.2f%s" [dict get $figures ring_back_$direction] [expr {[llength $notes] ? " ([join $notes {, }])" : ""}]
}

# A figure in the unit of its column, or n/a where the run gives none.
proc package_bench::shown {figures key scale digits} {
    set value [dict get $figures $key]
    if {$value eq ""} {
        return n/a
    }
    format %.${digits}f [expr {$value * $scale}]
}

# Rows of the edge table and of the ringing table, one per case, in the
# order of the document.
proc package_bench::rows {results drivers corners setups inductances loads} {
    set edges {}
    set ringing {}
    foreach setup $setups {
        foreach driver $drivers {
            foreach corner $corners {
                foreach inductance $inductances {
                    foreach load $loads {
                        set figures [dict get $results $driver $corner $setup $inductance $load]
                        set key [list [setup_name $setup] $driver $corner $inductance $load]
                        lappend edges [concat $key [list \
                            [shown $figures rise_delay 1e9 2] \
                            [shown $figures fall_delay 1e9 2] \
                            [shown $figures rise_transition 1e9 2] \
                            [shown $figures fall_transition 1e9 2] \
                            [shown $figures ring_fall 1e-6 0]]]
                        lappend ringing [concat $key [list \
                            [shown $figures overshoot 1 2] \
                            [shown $figures undershoot 1 2] \
                            [ring_text $figures fall VIL] \
                            [ring_text $figures rise VIH] \
                            [shown $figures peak_iovss 1e3 0] \
                            [shown $figures peak_iovdd 1e3 0] \
                            [shown $figures bounce 1 2] \
                            [shown $figures lowest_supply 1 2]]]
                    }
                }
            }
        }
    }
    list $edges $ringing
}

proc package_bench::columns {table} {
    set key [list "set-up" driver corner "L (nH)" "C (pF)"]
    switch -- $table {
        edges {
            concat $key [list "delay rise (ns)" "delay fall (ns)" "rise (ns)" "fall (ns)" "ring (MHz)"]
        }
        ringing {
            concat $key [list "overshoot (V)" "undershoot (V)" "after fall (V)" "after rise (V)" \
                "iovss peak (mA)" "iovdd peak (mA)" "iovss bounce (V)" "lowest supply (V)"]
        }
    }
}

proc package_bench::text_table {table rows} {
    set lines [list [join [columns $table] " | "]]
    foreach row $rows {
        lappend lines [join $row " | "]
    }
    join $lines \n
}

proc package_bench::rst_table {table rows} {
    set lines [list ".. list-table::" "   :header-rows: 1" ""]
    foreach row [linsert $rows 0 [columns $table]] {
        set first 1
        foreach cell $row {
            lappend lines [expr {$first ? "   * - $cell" : "     - $cell"}]
            set first 0
        }
    }
    join $lines \n
}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

proc package_bench::usage {} {
    return "tclsh benches/package/package.tcl ?-workers N? ?-drivers {CELL...}? ?-corners {tt ff}? ?-setups {four one}? ?-inductances {7 35}? ?-loads {50 100}? ?-view extracted|schematic?\n       tclsh benches/package/package.tcl -bodies CELL..."
}

# Checks the bodies of each named driver alone; a mismatch prints the fixed
# word and fails.
proc package_bench::bodies_only {drivers} {
    if {[llength $drivers] == 0} {
        fail "-bodies takes at least one cell\n[usage]"
    }
    foreach driver $drivers {
        check_bodies $driver [netlists $driver extracted]
        puts "bodies: $driver agrees with its reference"
    }
}

proc package_bench::main {argv} {
    variable root
    variable out
    variable limits
    variable drivers
    variable corners
    variable setups
    variable copies
    variable inductances
    variable loads
    variable most_workers
    if {![info exists ::env(PDK_ROOT)]} {
        fail "PDK_ROOT is not set"
    }
    cd $root
    if {[lindex $argv 0] eq "-bodies"} {
        bodies_only [lrange $argv 1 end]
        return
    }
    set workers $most_workers
    set view extracted
    if {[llength $argv] % 2} {
        fail "options come in pairs\n[usage]"
    }
    foreach {option value} $argv {
        switch -- $option {
            -workers { set workers $value }
            -drivers { set drivers $value }
            -corners { set corners $value }
            -view    { set view $value }
            -setups      { set setups $value }
            -inductances { set inductances $value }
            -loads       { set loads $value }
            default  { fail "unknown option '$option'\n[usage]" }
        }
    }
    if {![string is integer -strict $workers] || $workers < 1 || $workers > $most_workers} {
        fail "-workers takes a whole number from 1 to $most_workers, not '$workers'"
    }
    if {$view ni {extracted schematic}} {
        fail "-view is extracted or schematic, not '$view'"
    }
    foreach tool {ngspice signoff} {
        if {[auto_execok $tool] eq ""} {
            fail "$tool is not on PATH"
        }
    }
    set start [clock milliseconds]
    set known [dict create]
    foreach entry [corners::read $limits] {
        dict set known [dict get $entry name] $entry
    }
    foreach corner $corners {
        if {![dict exists $known $corner]} {
            fail "$limits has no corner $corner"
        }
    }

    # Netlists and their bodies, before any run
    file mkdir $out
    set entries [dict create]
    foreach driver $drivers {
        set entry [netlists $driver $view]
        check_bodies $driver $entry
        dict set entries $driver $entry
        if {[is_kit $driver] && [dict get $entry source] ne "extracted"} {
            puts "package: signoff extract of $driver printed:"
            puts "  [join [split [dict get $entry said] \n] "\n  "]"
            puts "package: the kit's SPICE netlist stands in: [dict get $entry simulated]"
        }
    }
    set diodes [kit_compare::diode_models \
        [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models diodes.lib] \
        [file join $out diodes_tt0.lib]]

    # Jobs, four pads and the largest package first
    set jobs {}
    foreach setup $setups {
        foreach inductance [lsort -integer -decreasing $inductances] {
            foreach load [lsort -integer -decreasing $loads] {
                foreach driver $drivers {
                    foreach corner $corners {
                        set path [dict get $entries $driver simulated]
                        lappend jobs [dict create kind edge cell $driver netlist $path \
                            ports [kit_compare::subckt_ports $path $driver] corner [dict get $known $corner] \
                            diodes $diodes setup $setup copies [dict get $copies $setup] \
                            inductance $inductance load $load \
                            name ${driver}_${corner}_${setup}_${inductance}nh_${load}pf]
                    }
                }
            }
        }
    }
    foreach driver $drivers {
        foreach corner $corners {
            set path [dict get $entries $driver simulated]
            lappend jobs [dict create kind current cell $driver netlist $path \
                ports [kit_compare::subckt_ports $path $driver] corner [dict get $known $corner] \
                diodes $diodes name ${driver}_${corner}_currents]
        }
    }
    set count [expr {min($workers, [llength $jobs])}]
    if {[catch {pool::run $out $jobs $count package_bench::deck} done]} {
        fail $done
    }

    # Figures
    set results [dict create]
    set currents [dict create]
    foreach job $jobs {
        set name [dict get $job name]
        set base [file join [dict get $done $name] $name]
        set corner [dict get $job corner]
        if {[catch {
            if {[dict get $job kind] eq "current"} {
                dict set currents [dict get $job cell] [dict get $corner name] [current_figures $base]
            } else {
                dict set results [dict get $job cell] [dict get $corner name] [dict get $job setup] \
                    [dict get $job inductance] [dict get $job load] [edge_figures $base $corner]
            }
        } message]} {
            fail "$name: $message"
        }
    }
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]

    set run [dict create \
        command "tclsh benches/package/package.tcl[expr {[llength $argv] ? " $argv" : ""}]" \
        date [clock format [clock seconds] -format "%Y-%m-%d %H:%M UTC" -timezone :UTC] \
        cores [kit_compare::cores] workers $count runs [llength $jobs] seconds [format %.1f $seconds] \
        ngspice [kit_compare::ngspice_version] view $view netlists $entries]
    kit_compare::write_file [file join $out package.results] "[dict create run $run figures $results currents $currents]\n"
    set tables {}
    set texts {}
    foreach setup $setups {
        lassign [rows $results $drivers $corners $setup $inductances $loads] edges ringing
        lappend tables [rst_table edges $edges] [rst_table ringing $ringing]
        lappend texts [text_table edges $edges] [text_table ringing $ringing]
    }
    kit_compare::write_file [file join $out table.rst] "[join $tables \n\n]\n"
    set text [join $texts \n\n]
    append text \n
    foreach driver $drivers {
        set lows {}
        set highs {}
        foreach corner $corners {
            foreach setup $setups {
                foreach inductance $inductances {
                    foreach load $loads {
                        lappend lows [dict get $results $driver $corner $setup $inductance $load pad_low]
                        lappend highs [dict get $results $driver $corner $setup $inductance $load pad_high]
                    }
                }
            }
        }
        append text [format "\ndie pad of %s from %.3f V to %.3f V over every case" $driver \
            [package_figures::least $lows] [measure::greatest $highs]]
    }
    dict for {driver entry} $currents {
        dict for {corner figures} $entry {
            append text [format "\npad currents of %s at %s: %.2f mA and %.2f mA at full vddio, %.2f mA and %.2f mA at 0.4 V from the rail" \
                $driver $corner [expr {[dict get $figures saturation_n] * 1e3}] [expr {[dict get $figures saturation_p] * 1e3}] \
                [expr {[dict get $figures rated_n] * 1e3}] [expr {[dict get $figures rated_p] * 1e3}]]
        }
    }
    set largest [dict create]
    foreach job $jobs {
        if {[dict get $job kind] ne "edge"} {
            continue
        }
        dict for {name change} [dict get $results [dict get $job cell] [dict get [dict get $job corner] name] \
                [dict get $job setup] [dict get $job inductance] [dict get $job load] repeat] {
            if {![dict exists $largest $name] || $change > [dict get $largest $name]} {
                dict set largest $name $change
            }
        }
    }
    dict for {name change} $largest {
        append text [format "\nlargest change of %s from the fourth to the fifth period: %.2f mV" $name [expr {$change * 1e3}]]
    }
    append text "\n\n[format "%d ngspice runs on %d workers (%d cores) in %.1f s, ngspice %s" \
        [llength $jobs] $count [dict get $run cores] $seconds [dict get $run ngspice]]"
    kit_compare::write_file [file join $out summary.txt] "$text\n"
    puts $text
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {package_bench::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
