# ==============================================================================
# receiver.tcl  Speed and ring-back benches of the input receivers
# ==============================================================================

package require Tcl 8.6

# Own files first, because kit_compare.tcl sets the global here
set bench_folder [file dirname [file normalize [info script]]]
source [file join $bench_folder judge.tcl]
source [file join [file dirname $bench_folder] package figures.tcl]
source [file join [file dirname $bench_folder] package bodies.tcl]
source [file join [file dirname [file dirname $bench_folder]] char kit_compare.tcl]

namespace eval receiver_bench {
    variable root      [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable folder    [file join $root benches receiver]
    variable out       [file join $root build receiver]
    variable limits    [file join $root signoff skidpad.limits.toml]
    variable ports     {iovdd iovss p2c pad vdd vss}
    variable own       skidpad_in
    variable plain     skidpad_in_plain
    variable kit       sg13g2_IOPadIn
    variable receivers {skidpad_in skidpad_in_plain sg13g2_IOPadIn}
    variable parts     {switching speed ring}

    # Corners of each part; slow_room is the point of the kit's input
    # performance report, ss devices at room temperature
    variable speed_corners     {tt ss slow_room}
    variable ring_corners      {tt ss ff}
    variable switching_corners {tt ss ff slow_room}
    variable slow_room         {name slow_room process ss vdd 1.08 vddio 2.97 temp 25}
    variable resistors         {tt res_typ ss res_wcs ff res_bcs}

    # Source network between the ideal source and the pad, and the core load
    variable source_resistance 50
    variable source_inductance 7e-9
    variable load              10e-15

    # Speed: rates in MHz, source edges (0 to 100 %) in percent of the
    # period, periods per run and print points per period
    variable rates   {50 100 200 400}
    variable shares  {tt {10} ss {10} slow_room {10 20}}
    variable periods 6
    variable points  1000

    # Ring-back sweeps in V, each running away from the edge's final level,
    # and the fine step near the first second edge
    variable fall_levels {0.80 0.90 1.00 1.10 1.20 1.30 1.40 1.50 1.60 1.70 1.80}
    variable rise_levels {2.60 2.50 2.40 2.30 2.20 2.10 2.00 1.90 1.80 1.70 1.60}
    variable fine_step   0.01

    # skidpad_out_16ma rings at 53 MHz (four pads, tt) and 85 MHz (one pad,
    # ff) behind 35 nH and 50 pF. The slightly slower 50 MHz keeps the pad
    # longer near its ring-back level, which is the harder case.
    variable ring_frequency   50e6
    variable ring_periods     6
    variable ring_lead        5e-9
    variable ring_ramp        10e-12
    variable ring_step        10e-12
    variable ring_largest     50e-12
    variable ring_capacitance 1e-12

    # Ring-backs after a fall on the boards, V: four pads behind 35 nH at tt
    # and one pad behind 35 nH at ff
    variable boards {tt 1.15 ff 1.38}

    # Switching levels: the pad ramps across vddio and back, each way in
    # switching_ramp, printed at switching_step
    variable switching_ramp 1e-3
    variable switching_step 1e-6

    variable options "method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7 chgtol=1e-17"

    # Most ngspice runs at once on the shared machine
    variable most_workers 2
}

proc receiver_bench::fail {message} {
    return -code error -errorcode {RECEIVER} "receiver: $message"
}

proc receiver_bench::number {value} {
    format %.10g $value
}

# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

# The extracted netlist of skidpad_in where it exists, else the schematic's.
# Returns {view path}.
proc receiver_bench::own_netlist {build} {
    variable own
    set extracted [file join $build extracted $own.spice]
    set schematic [file join $build spice $own.spice]
    if {[file isfile $extracted]} {
        return [list extracted $extracted]
    }
    if {[file isfile $schematic]} {
        return [list schematic $schematic]
    }
    fail "neither $extracted nor $schematic exists; run tclsh flow/flow.tcl netlist $own"
}

# Netlist of every receiver as a dict of cell to {view path}.
proc receiver_bench::netlists {} {
    variable root
    variable own
    variable plain
    variable kit
    dict create \
        $own [own_netlist [file join $root build]] \
        $plain [list schematic [file join $root studies receiver plain_first_stage.spice]] \
        $kit [list "kit SPICE" [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_io spice sg13g2_io.spi]]
}

# Ports of one .subckt in order, which must be the receiver's six.
proc receiver_bench::subckt_ports {path cell} {
    variable ports
    if {![file isfile $path] || [file size $path] == 0} {
        fail "netlist of $cell is missing or empty: $path"
    }
    set text [regsub -all {\n\+} [kit_compare::read_file $path] " "]
    set found ""
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] ne ".subckt" || [lindex $words 1] ne $cell} {
            continue
        }
        if {$found ne ""} {
            fail "$path defines $cell twice"
        }
        set found {}
        foreach word [lrange $words 2 end] {
            if {[string match *=* $word]} {
                break
            }
            lappend found [string tolower $word]
        }
    }
    if {$found eq ""} {
        fail "$path has no .subckt $cell"
    }
    if {[lsort $found] ne [lsort $ports]} {
        fail "$path: $cell has the ports '$found', not '$ports'"
    }
    return $found
}

# ------------------------------------------------------------------------------
# Sources
# ------------------------------------------------------------------------------

# Source edges of a square wave: rises at lead plus whole periods, falls half
# a period later, each {direction start}, and the end of the run.
proc receiver_bench::timeline {period lead count} {
    set edges {}
    for {set index 0} {$index < $count} {incr index} {
        set rise [expr {$lead + $index * $period}]
        lappend edges [list rise $rise] [list fall [expr {$rise + $period / 2.0}]]
    }
    dict create edges $edges stop [expr {$lead + $count * $period}]
}

# Series RLC whose capacitor, after a step from one level to another, rings
# at frequency and turns for the second time at level. Between turns the
# swing shrinks by exp(-pi alpha / omega), so the second turn lies at
# to + (from - to) exp(-2 pi alpha / omega). Returns a dict of resistance,
# inductance and capacitance, and the first turn (undershoot or overshoot).
proc receiver_bench::ring_network {from to level frequency capacitance} {
    set share [expr {double($level - $to) / ($from - $to)}]
    if {$share <= 0.0 || $share >= 1.0} {
        fail "a ring-back to $level V does not lie between the edge's start at $from V and its end at $to V"
    }
    set pi [expr {acos(-1.0)}]
    set omega [expr {2.0 * $pi * $frequency}]
    set alpha [expr {-log($share) * $omega / (2.0 * $pi)}]
    set inductance [expr {1.0 / (($omega * $omega + $alpha * $alpha) * $capacitance)}]
    dict create \
        resistance [expr {2.0 * $alpha * $inductance}] \
        inductance $inductance \
        capacitance $capacitance \
        first_turn [expr {$to - ($from - $to) * sqrt($share)}]
}

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

proc receiver_bench::fill {template values} {
    variable folder
    set path [file join $folder $template]
    if {![file isfile $path]} {
        fail "deck template is missing: $path"
    }
    set map {}
    dict for {key value} $values {
        lappend map @[string toupper $key]@ $value
    }
    set text [string map $map [kit_compare::read_file $path]]
    if {[regexp {@[A-Z_]+@} $text left]} {
        fail "$template: $left is not filled"
    }
    return $text
}

proc receiver_bench::common {job} {
    variable options
    variable resistors
    variable load
    variable source_resistance
    variable source_inductance
    set corner [dict get $job corner]
    set process [dict get $corner process]
    dict create \
        name      [dict get $job name] \
        cell      [dict get $job cell] \
        corner    [dict get $corner name] \
        process   $process \
        resistors [dict get $resistors $process] \
        temp      [dict get $corner temp] \
        vdd       [dict get $corner vdd] \
        vddio     [dict get $corner vddio] \
        models    [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models] \
        diodes    [dict get $job diodes] \
        netlist   [dict get $job netlist] \
        ports     [dict get $job ports] \
        options   $options \
        load      [number $load] \
        rsource   [number $source_resistance] \
        lsource   [number $source_inductance]
}

proc receiver_bench::deck {job} {
    variable switching_ramp
    variable switching_step
    variable ring_ramp
    variable ring_step
    variable ring_largest
    variable ring_capacitance
    set values [common $job]
    switch -- [dict get $job kind] {
        switching {
            dict set values ramp [number $switching_ramp]
            dict set values stop [number [expr {2.0 * $switching_ramp}]]
            dict set values step [number $switching_step]
            dict set values half [number [expr {[dict get $values vdd] / 2.0}]]
            return [fill switching.sp $values]
        }
        speed {
            set period [dict get $job period]
            set ramp [dict get $job ramp]
            dict set values rate [dict get $job rate]
            dict set values share [dict get $job share]
            dict set values lead [number [dict get $job lead]]
            dict set values ramp [number $ramp]
            dict set values width [number [expr {$period / 2.0 - $ramp}]]
            dict set values period [number $period]
            dict set values step [number [dict get $job step]]
            dict set values largest [number [dict get $job step]]
            dict set values stop [number [dict get $job stop]]
            return [fill speed.sp $values]
        }
        ring {
            set network [dict get $job network]
            set start [dict get $job start]
            dict set values direction [dict get $job direction]
            dict set values level [dict get $job level]
            dict set values from [number [dict get $job from]]
            dict set values to [number [dict get $job to]]
            dict set values start [number $start]
            dict set values end [number [expr {$start + $ring_ramp}]]
            dict set values rring [number [dict get $network resistance]]
            dict set values lring [number [dict get $network inductance]]
            dict set values cring [number [dict get $network capacitance]]
            dict set values step [number $ring_step]
            dict set values largest [number $ring_largest]
            dict set values stop [number [dict get $job stop]]
            return [fill ring.sp $values]
        }
    }
    fail "unknown job kind [dict get $job kind]"
}

# ------------------------------------------------------------------------------
# Jobs
# ------------------------------------------------------------------------------

proc receiver_bench::base_job {kind cell entry corner diodes name} {
    lassign $entry view path
    dict create kind $kind cell $cell netlist $path ports [subckt_ports $path $cell] \
        corner $corner diodes $diodes name $name
}

proc receiver_bench::switching_jobs {entries corners diodes} {
    set jobs {}
    dict for {cell entry} $entries {
        foreach corner $corners {
            lappend jobs [base_job switching $cell $entry $corner $diodes \
                switching_${cell}_[dict get $corner name]]
        }
    }
    return $jobs
}

proc receiver_bench::speed_jobs {entries corners diodes} {
    variable rates
    variable shares
    variable periods
    variable points
    set jobs {}
    dict for {cell entry} $entries {
        foreach corner $corners {
            set name [dict get $corner name]
            foreach share [dict get $shares $name] {
                foreach rate $rates {
                    set period [expr {1e-6 / $rate}]
                    set lead [expr {$period / 4.0}]
                    set times [timeline $period $lead $periods]
                    set job [base_job speed $cell $entry $corner $diodes \
                        speed_${cell}_${name}_${rate}mhz_${share}pc]
                    lappend jobs [dict merge $job [dict create \
                        rate $rate share $share period $period lead $lead \
                        ramp [expr {$period * $share / 100.0}] step [expr {$period / $points}] \
                        edges [dict get $times edges] stop [dict get $times stop]]]
                }
            }
        }
    }
    return $jobs
}

# One ring-back run per cell, corner, direction and level.
proc receiver_bench::ring_job {cell entry corner diodes direction level} {
    variable ring_frequency
    variable ring_periods
    variable ring_lead
    variable ring_capacitance
    set vddio [dict get $corner vddio]
    if {$direction eq "fall"} {
        lassign [list $vddio 0.0] from to
    } else {
        lassign [list 0.0 $vddio] from to
    }
    set level [format %.2f $level]
    set job [base_job ring $cell $entry $corner $diodes \
        ring_${cell}_[dict get $corner name]_${direction}_${level}]
    dict merge $job [dict create \
        direction $direction level $level from $from to $to start $ring_lead \
        stop [expr {$ring_lead + $ring_periods / $ring_frequency}] \
        network [ring_network $from $to $level $ring_frequency $ring_capacitance]]
}

proc receiver_bench::ring_jobs {entries corners diodes} {
    variable fall_levels
    variable rise_levels
    set jobs {}
    dict for {cell entry} $entries {
        foreach corner $corners {
            foreach direction {fall rise} levels [list $fall_levels $rise_levels] {
                foreach level $levels {
                    lappend jobs [ring_job $cell $entry $corner $diodes $direction $level]
                }
            }
        }
    }
    return $jobs
}

proc receiver_bench::run_jobs {folder jobs workers} {
    set count [expr {min($workers, [llength $jobs])}]
    if {[catch {pool::run $folder $jobs $count receiver_bench::deck} done]} {
        fail $done
    }
    return $done
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

proc receiver_bench::switching_figures {log vddio} {
    set values [measure::read_log $log]
    set figures [dict create]
    foreach direction {rise fall} {
        set level [measure::value $values vth_$direction]
        if {$level <= 0.0 || $level >= $vddio} {
            fail [format "%s: the %s switching level %.4g V lies outside 0 to %s V" $log $direction $level $vddio]
        }
        dict set figures $direction $level
    }
    return $figures
}

proc receiver_bench::speed_figures {base job} {
    measure::read_log $base.log
    set waves [measure::read_waves $base.txt]
    set corner [dict get $job corner]
    set toggle [receiver_judge::toggle $waves [dict create \
        source v(src) pad v(pad) output v(p2c) half [expr {[dict get $corner vdd] / 2.0}] \
        period [dict get $job period] edges [dict get $job edges] stop [dict get $job stop]]]
    lassign [receiver_judge::rate_verdict $toggle] pass reason
    dict set toggle pass $pass
    dict set toggle reason $reason
    if {[dict get $toggle follows]} {
        dict set toggle duty [receiver_judge::duty_range [dict get $toggle duties]]
    } else {
        dict set toggle duty {}
    }
    return $toggle
}

proc receiver_bench::ring_figures {base job} {
    measure::read_log $base.log
    set waves [measure::read_waves $base.txt]
    set corner [dict get $job corner]
    set figures [receiver_judge::ring $waves [dict create \
        source v(src) pad v(pad) output v(p2c) direction [dict get $job direction] \
        start [dict get $job start] half [expr {[dict get $corner vdd] / 2.0}] \
        vddio [dict get $corner vddio] commanded [dict get $job level]]]
    dict set figures commanded [dict get $job level]
    return $figures
}

# Figures of every finished job into results, keyed by part, cell and corner.
proc receiver_bench::collect {results jobs done} {
    foreach job $jobs {
        set name [dict get $job name]
        set base [file join [dict get $done $name] $name]
        set cell [dict get $job cell]
        set corner [dict get $job corner]
        set corner_name [dict get $corner name]
        if {[catch {
            switch -- [dict get $job kind] {
                switching {
                    dict set results switching $cell $corner_name [switching_figures $base.log [dict get $corner vddio]]
                }
                speed {
                    dict set results speed $cell $corner_name [dict get $job share] [dict get $job rate] \
                        [speed_figures $base $job]
                }
                ring {
                    dict set results ring $cell $corner_name [dict get $job direction] [dict get $job level] \
                        [ring_figures $base $job]
                }
            }
        } message]} {
            fail "$name: $message"
        }
    }
    return $results
}

# First second edge of every sweep, from every run so far.
proc receiver_bench::ring_answers {results} {
    set answers [dict create]
    dict for {cell corners} [dict get $results ring] {
        dict for {corner directions} $corners {
            dict for {direction runs} $directions {
                set list [lmap level [dict keys $runs] {dict get $runs $level}]
                dict set answers $cell $corner $direction [receiver_judge::first_second_edge $list $direction]
            }
        }
    }
    return $answers
}

# Fine runs between the last clean coarse level and the first one with a
# second edge, where the sweep found both.
proc receiver_bench::fine_jobs {answers entries corners diodes} {
    variable fine_step
    set jobs {}
    dict for {cell by_corner} $answers {
        foreach corner $corners {
            dict for {direction answer} [dict get $by_corner [dict get $corner name]] {
                if {![dict get $answer found] || [dict get $answer clean_commanded] eq ""} {
                    continue
                }
                foreach level [receiver_judge::fine_levels [dict get $answer clean_commanded] \
                        [dict get $answer commanded] $fine_step] {
                    lappend jobs [ring_job $cell [dict get $entries $cell] $corner $diodes $direction $level]
                }
            }
        }
    }
    return $jobs
}

# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

proc receiver_bench::corner_label {corner share} {
    if {$corner eq "slow_room"} {
        return "SLOW_ROOM, edges $share %"
    }
    return "$corner, edges $share %"
}

proc receiver_bench::duty_text {duty} {
    if {[llength $duty] == 0} {
        return n/a
    }
    lassign $duty low high
    if {[format %.1f $low] eq [format %.1f $high]} {
        return [format %.1f $low]
    }
    format "%.1f to %.1f" $low $high
}

proc receiver_bench::speed_rows {results receivers} {
    variable rates
    set summary {}
    set detail {}
    foreach cell $receivers {
        if {![dict exists $results speed $cell]} {
            continue
        }
        dict for {corner by_share} [dict get $results speed $cell] {
            dict for {share by_rate} $by_share {
                set verdicts [dict map {rate figures} $by_rate {dict get $figures pass}]
                lassign [receiver_judge::highest_rate $verdicts] kind rate
                switch -- $kind {
                    above { set highest "above $rate MHz" }
                    rate  { set highest "$rate MHz" }
                    none  { set highest "fails at $rate MHz" }
                }
                set duty [expr {$kind eq "none" ? "n/a" : [duty_text [dict get $by_rate $rate duty]]}]
                set failure "none"
                foreach tried [lsort -real [dict keys $by_rate]] {
                    if {![dict get $by_rate $tried pass]} {
                        set failure "$tried MHz: [dict get $by_rate $tried reason]"
                        break
                    }
                }
                lappend summary [list $cell [corner_label $corner $share] $highest $duty $failure]
                set row [list $cell [corner_label $corner $share]]
                foreach rate $rates {
                    set figures [dict get $by_rate $rate]
                    if {[dict get $figures pass]} {
                        lappend row [duty_text [dict get $figures duty]]
                    } else {
                        lappend row "fail, [dict get $figures reason]"
                    }
                }
                lappend detail $row
            }
        }
    }
    list $summary $detail
}

proc receiver_bench::level_text {answer which} {
    set commanded [dict get $answer ${which}commanded]
    if {$commanded eq ""} {
        return n/a
    }
    format "%.2f (%.3f)" $commanded [dict get $answer ${which}pad]
}

proc receiver_bench::ring_rows {answers receivers corners} {
    set rows {}
    foreach cell $receivers {
        if {![dict exists $answers $cell]} {
            continue
        }
        foreach corner $corners {
            if {![dict exists $answers $cell $corner]} {
                continue
            }
            set row [list $cell $corner]
            foreach direction {fall rise} {
                set answer [dict get $answers $cell $corner $direction]
                if {![dict get $answer found]} {
                    lappend row none [level_text $answer clean_]
                } else {
                    set first [level_text $answer ""]
                    if {[dict get $answer clean_commanded] eq ""} {
                        append first ", at the start of the sweep"
                    }
                    if {![dict get $answer monotonic]} {
                        append first ", a clean run lies beyond it"
                    }
                    lappend row $first [level_text $answer clean_]
                }
            }
            lappend rows $row
        }
    }
    return $rows
}

proc receiver_bench::switching_rows {results receivers} {
    set rows {}
    foreach cell $receivers {
        if {![dict exists $results switching $cell]} {
            continue
        }
        dict for {corner figures} [dict get $results switching $cell] {
            lappend rows [list $cell $corner [format %.3f [dict get $figures rise]] \
                [format %.3f [dict get $figures fall]] \
                [format %.3f [expr {[dict get $figures rise] - [dict get $figures fall]}]]]
        }
    }
    return $rows
}

proc receiver_bench::columns {table} {
    variable rates
    switch -- $table {
        summary   { return {receiver "corner and source edges" "highest passing rate" "p2c duty at that rate (%)" "first failure"} }
        detail    { return [concat {receiver "corner and source edges"} [lmap rate $rates {string cat "$rate MHz, duty (%)"}]] }
        ring      { return {receiver corner "fall: first second edge (V)" "fall: last clean (V)" "rise: first second edge (V)" "rise: last clean (V)"} }
        switching { return {receiver corner "p2c rises at (V)" "p2c falls at (V)" "hysteresis (V)"} }
    }
}

proc receiver_bench::text_table {table rows} {
    set lines [list [join [columns $table] " | "]]
    foreach row $rows {
        lappend lines [join $row " | "]
    }
    join $lines \n
}

proc receiver_bench::rst_table {table rows} {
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

# Whether each receiver shows a second edge at the ring-back of the boards.
# A board level between the last clean pad level and the first with a
# second edge is not decided by the sweep.
proc receiver_bench::board_lines {answers receivers} {
    variable boards
    set lines {}
    dict for {corner level} $boards {
        foreach cell $receivers {
            if {![dict exists $answers $cell $corner fall]} {
                continue
            }
            set answer [dict get $answers $cell $corner fall]
            if {[dict get $answer found] && [dict get $answer pad] <= $level} {
                set verdict "second edge (first at a pad level of [format %.3f [dict get $answer pad]] V)"
            } elseif {[dict get $answer clean_pad] ne "" && [dict get $answer clean_pad] >= $level} {
                set verdict "clean (clean up to a pad level of [format %.3f [dict get $answer clean_pad]] V)"
            } else {
                set verdict "not decided by the sweep"
            }
            lappend lines [format "ring-back of %.2f V after a fall at %s: %s %s" $level $corner $cell $verdict]
        }
    }
    return $lines
}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

proc receiver_bench::usage {} {
    return "tclsh benches/receiver/receiver.tcl ?-workers 1|2? ?-parts {switching speed ring}? ?-receivers {CELL...}? ?-corners {CORNER...}?"
}

proc receiver_bench::corner_entries {names} {
    variable limits
    variable slow_room
    set known [dict create slow_room $slow_room]
    foreach entry [corners::read $limits] {
        dict set known [dict get $entry name] $entry
    }
    lmap name $names {
        if {![dict exists $known $name]} {
            fail "$limits has no corner $name"
        }
        dict get $known $name
    }
}

proc receiver_bench::main {argv} {
    variable root
    variable out
    variable own
    variable receivers
    variable parts
    variable most_workers
    variable speed_corners
    variable ring_corners
    variable switching_corners
    if {![info exists ::env(PDK_ROOT)]} {
        fail "PDK_ROOT is not set"
    }
    cd $root
    set workers $most_workers
    set only {}
    if {[llength $argv] % 2} {
        fail "options come in pairs\n[usage]"
    }
    foreach {option value} $argv {
        switch -- $option {
            -workers   { set workers $value }
            -parts     { set parts $value }
            -receivers { set receivers $value }
            -corners   { set only $value }
            default    { fail "unknown option '$option'\n[usage]" }
        }
    }
    if {![string is integer -strict $workers] || $workers < 1 || $workers > $most_workers} {
        fail "-workers takes a whole number from 1 to $most_workers, not '$workers'"
    }
    foreach part $parts {
        if {$part ni {switching speed ring}} {
            fail "unknown part '$part'\n[usage]"
        }
    }
    foreach corner $only {
        if {$corner ni [concat $speed_corners $ring_corners $switching_corners]} {
            fail "unknown corner '$corner'\n[usage]"
        }
    }
    if {[llength $only] > 0} {
        foreach name {speed_corners ring_corners switching_corners} {
            set $name [lmap corner [set $name] {expr {$corner in $only ? $corner : [continue]}}]
        }
    }
    if {[auto_execok ngspice] eq ""} {
        fail "ngspice is not on PATH"
    }
    set start [clock milliseconds]

    # Netlists
    set all [netlists]
    set entries [dict create]
    foreach cell $receivers {
        if {![dict exists $all $cell]} {
            fail "unknown receiver '$cell' ([join [dict keys $all] {, }])"
        }
        dict set entries $cell [dict get $all $cell]
        subckt_ports [lindex [dict get $all $cell] 1] $cell
    }
    if {[dict exists $entries $own]} {
        lassign [dict get $entries $own] view path
        puts "receiver: $own from its $view netlist $path"
        if {$view eq "extracted"} {
            set schematic [file join $root build spice $own.spice]
            set differences [bodies::check $path $schematic $own]
            if {[llength $differences] > 0} {
                fail "$bodies::word $own: $path differs from $schematic:\n  [join $differences "\n  "]"
            }
            puts "receiver: the bodies of $path agree with $schematic"
        }
    }
    file mkdir $out
    set diodes [kit_compare::diode_models \
        [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models diodes.lib] \
        [file join $out diodes_tt0.lib]]

    # First pass: switching levels, speed and the coarse ring-back sweep
    set jobs {}
    if {"switching" in $parts} {
        lappend jobs {*}[switching_jobs $entries [corner_entries $switching_corners] $diodes]
    }
    if {"speed" in $parts} {
        lappend jobs {*}[speed_jobs $entries [corner_entries $speed_corners] $diodes]
    }
    if {"ring" in $parts} {
        lappend jobs {*}[ring_jobs $entries [corner_entries $ring_corners] $diodes]
    }
    set results [dict create]
    set done [run_jobs [file join $out coarse] $jobs $workers]
    set results [collect $results $jobs $done]
    set runs [llength $jobs]

    # Second pass: fine ring-back steps near each first second edge
    set answers [dict create]
    if {"ring" in $parts} {
        set answers [ring_answers $results]
        set fine [fine_jobs $answers $entries [corner_entries $ring_corners] $diodes]
        if {[llength $fine] > 0} {
            set done [run_jobs [file join $out fine] $fine $workers]
            set results [collect $results $fine $done]
            set answers [ring_answers $results]
            incr runs [llength $fine]
        }
    }
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]

    # Results and tables
    set run [dict create \
        command "tclsh benches/receiver/receiver.tcl[expr {[llength $argv] ? " $argv" : ""}]" \
        date [clock format [clock seconds] -format "%Y-%m-%d %H:%M UTC" -timezone :UTC] \
        cores [kit_compare::cores] workers [expr {min($workers, $runs)}] runs $runs \
        seconds [format %.1f $seconds] ngspice [kit_compare::ngspice_version] \
        netlists $entries diodes $diodes]
    kit_compare::write_file [file join $out receiver.results] \
        "[dict create run $run figures $results answers $answers]\n"
    set texts {}
    set tables {}
    if {[dict exists $results switching]} {
        set rows [switching_rows $results $receivers]
        lappend texts [text_table switching $rows]
        lappend tables [rst_table switching $rows]
    }
    if {[dict exists $results speed]} {
        lassign [speed_rows $results $receivers] summary detail
        lappend texts [text_table summary $summary] [text_table detail $detail]
        lappend tables [rst_table summary $summary] [rst_table detail $detail]
    }
    if {[dict size $answers] > 0} {
        set rows [ring_rows $answers $receivers $ring_corners]
        lappend texts [text_table ring $rows] [join [board_lines $answers $receivers] \n]
        lappend tables [rst_table ring $rows]
    }
    kit_compare::write_file [file join $out tables.rst] "[join $tables \n\n]\n"
    set text [join $texts \n\n]
    append text "\n\nnetlists:"
    dict for {cell entry} $entries {
        append text "\n  $cell: [lindex $entry 0], [lindex $entry 1]"
    }
    append text "\ndiode models: $diodes"
    append text "\n\n[format "%d ngspice runs on %d workers (%d cores) in %.1f s, ngspice %s" \
        $runs [dict get $run workers] [dict get $run cores] $seconds [dict get $run ngspice]]"
    kit_compare::write_file [file join $out summary.txt] "$text\n"
    puts $text
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {receiver_bench::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
