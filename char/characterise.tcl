# ==============================================================================
# characterise.tcl  ngspice characterisation of skidpad_out_16ma
# ==============================================================================

package require Tcl 8.6

if {![info exists ::env(PDK_ROOT)]} {
    puts stderr "characterise: PDK_ROOT is not set"
    exit 1
}

set here [file dirname [file normalize [info script]]]
source [file join $here measure.tcl]
source [file join $here corners.tcl]
source [file join $here pool.tcl]

namespace eval char {
    variable root    [file dirname [file dirname [file normalize [info script]]]]
    variable cell    skidpad_out_16ma
    variable ports   {c2p iovdd iovss pad vdd vss}
    variable limits  [file join $root signoff skidpad.limits.toml]
    variable netlist [file join $root build extracted skidpad_out_16ma.spice]
    variable bench   [file join $root benches out_16ma_dc.sp]
    variable out     [file join $root build char]
    variable models  [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]

    # Table axes: input slew (ns, between the slew thresholds) and load (pF)
    variable slews   {0.05 0.2 0.8}
    variable loads   {5 15 50 100}

    # Thresholds in percent of the swing
    variable lower   20
    variable middle  50
    variable upper   80

    # Simulator settings, the same for every run
    variable options "method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7 chgtol=1e-17"
    variable leak_gmin 1e-15

    # Time given to each edge: fixed part plus a part per pF of load (ns)
    variable settle_ns 10.0
    variable settle_per_pf 0.5
    variable points 2000

    variable workers ""
}

proc char::fail {message} {
    puts stderr "characterise: $message"
    exit 1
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

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

proc char::header {corner title {supplies 1}} {
    variable models
    variable netlist
    variable options
    set process [dict get $corner process]
    set lines [list \
        "* $title" \
        ".lib $models/cornerMOSlv.lib mos_$process" \
        ".lib $models/cornerMOShv.lib mos_$process" \
        ".include $netlist" \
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

# Edge times of a run with a rising and a falling c2p ramp, in seconds.
proc char::timeline {slew load} {
    variable lower
    variable upper
    variable settle_ns
    variable settle_per_pf
    set ramp [expr {$slew * 1e-9 * 100.0 / ($upper - $lower)}]
    set window [expr {($settle_ns + $settle_per_pf * $load) * 1e-9}]
    set rise [expr {0.5e-9 + $ramp}]
    set fall [expr {$rise + $window}]
    dict create ramp $ramp window $window rise $rise fall $fall stop [expr {$fall + $window}]
}

proc char::edge_deck {job} {
    variable cell
    variable ports
    variable points
    set corner [dict get $job corner]
    set vdd [dict get $corner vdd]
    set times [timeline [dict get $job slew] [dict get $job load]]
    dict with times {}
    set half [expr {$ramp / 2.0}]
    set source [format "vc2p c2p 0 pwl(0 0 %.6e 0 %.6e %s %.6e %s %.6e 0)" \
        [expr {$rise - $half}] [expr {$rise + $half}] $vdd \
        [expr {$fall - $half}] $vdd [expr {$fall + $half}]]
    set step [expr {$window / $points}]
    return [header $corner "$cell [dict get $corner name] slew [dict get $job slew] ns load [dict get $job load] pF"][join [list \
        $source \
        "xdut $ports $cell" \
        "cload pad 0 [dict get $job load]p" \
        ".control" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        [format "tran %.4e %.6e 0 %.4e" [expr {$step / 10.0}] $stop $step] \
        "wrdata [dict get $job name].txt v(c2p) v(pad) i(vc2p) i(vvdd) i(viovdd) i(vvss) i(viovss)" \
        "quit" \
        ".endc" \
        ".end" \
        ""] \n]
}

# Static power of each supply with c2p held low and high.
proc char::leakage_deck {job} {
    variable cell
    variable ports
    variable leak_gmin
    set corner [dict get $job corner]
    set lines [list "vc2p c2p 0 0" "xdut $ports $cell" ".control" "option gmin=$leak_gmin"]
    foreach state {0 1} level [list 0 [dict get $corner vdd]] {
        lappend lines \
            "alter vc2p dc = $level" \
            "op" \
            "let leak${state}_vdd = -v(vdd) * i(vvdd)" \
            "let leak${state}_iovdd = -v(iovdd) * i(viovdd)" \
            "let leak${state}_pad = v(pad)" \
            "print leak${state}_vdd" \
            "print leak${state}_iovdd" \
            "print leak${state}_pad"
    }
    lappend lines "quit" ".endc" ".end" ""
    return [header $corner "$cell [dict get $corner name] leakage"][join $lines \n]
}

# Output stage currents with the pad held at the rail and at half of vddio.
proc char::drive_deck {job} {
    variable cell
    variable ports
    set corner [dict get $job corner]
    set vddio [dict get $corner vddio]
    set half [expr {$vddio / 2.0}]
    set lines [list "vc2p c2p 0 0" "vpad pad 0 $vddio" "xdut $ports $cell" ".control"]
    foreach {name c2p pad sign} [list \
            sink_full   0                     $vddio -1 \
            sink_half   0                     $half  -1 \
            source_full [dict get $corner vdd] 0      1 \
            source_half [dict get $corner vdd] $half  1] {
        lappend lines \
            "alter vc2p dc = $c2p" \
            "alter vpad dc = $pad" \
            "op" \
            "let i_$name = $sign * i(vpad)" \
            "print i_$name"
    }
    lappend lines "quit" ".endc" ".end" ""
    return [header $corner "$cell [dict get $corner name] output stage currents"][join $lines \n]
}

# The project's DC bench, with the corner's supplies in its parameter line.
proc char::bench_deck {job} {
    variable bench
    set corner [dict get $job corner]
    if {![file isfile $bench]} {
        fail "DC bench is missing: $bench"
    }
    set lines [split [read_file $bench] \n]
    set body {}
    set changed 0
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\s*\.end\s*$} $line]} {
            continue
        }
        if {[regexp -nocase {^\s*\.param\s} $line] && [regexp {\mvdd=} $line] && [regexp {\mvddio=} $line]} {
            regsub {\mvdd=\S+} $line "vdd=[dict get $corner vdd]" line
            regsub {\mvddio=\S+} $line "vddio=[dict get $corner vddio]" line
            set changed 1
        }
        lappend body $line
    }
    if {!$changed} {
        fail "$bench has no .param line with vdd and vddio"
    }
    return "[header $corner [lindex $lines 0] 0][join $body \n]\n.end\n"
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

proc char::edge_figures {done job} {
    variable lower
    variable middle
    variable upper
    set corner [dict get $job corner]
    set vdd [dict get $corner vdd]
    set vddio [dict get $corner vddio]
    set load [expr {[dict get $job load] * 1e-12}]
    set times [timeline [dict get $job slew] [dict get $job load]]
    dict with times {}
    set path [output $done $job txt]
    if {[catch {
        measure::read_log [output $done $job log]
        set waves [measure::read_waves $path]
        set time [measure::vector $waves time]
        set pad [measure::vector $waves v(pad)]
        if {[lindex $time end] < $stop * (1.0 - 1e-5)} {
            measure::fail "the run ends at [lindex $time end] s, short of $stop s"
        }
        set stop [lindex $time end]
        set guard 50e-12
        set rise_from [expr {$rise - $ramp / 2.0 - $guard}]
        set fall_from [expr {$fall - $ramp / 2.0 - $guard}]

        # The pad must have settled before each window closes
        foreach {at wanted} [list $fall_from $vddio $stop 0.0] {
            set level [measure::sample $time $pad $at]
            if {abs($level - $wanted) > 0.005 * $vddio} {
                measure::fail "pad is at $level V at [format %.4g [expr {$at * 1e9}]] ns, not settled at $wanted V"
            }
        }

        set in_middle [expr {$vdd * $middle / 100.0}]
        set out_middle [expr {$vddio * $middle / 100.0}]
        set out_lower [expr {$vddio * $lower / 100.0}]
        set out_upper [expr {$vddio * $upper / 100.0}]
        set figures [dict create \
            cell_rise [measure::delay $waves v(c2p) v(pad) rise $in_middle $out_middle $rise_from $fall_from] \
            cell_fall [measure::delay $waves v(c2p) v(pad) fall $in_middle $out_middle $fall_from $stop] \
            rise_transition [measure::transition $waves v(pad) rise $out_lower $out_upper $rise_from $fall_from] \
            fall_transition [measure::transition $waves v(pad) fall $out_lower $out_upper $fall_from $stop]]

        # Energy from the supplies beyond leakage; the load's CV2 is taken
        # out of the rising edge, where iovdd charges it.
        foreach edge {rise fall} from [list $rise_from $fall_from] to [list $fall_from $stop] {
            dict set figures ${edge}_energy_vdd [expr {$vdd * [measure::charge $waves i(vvdd) $from $to]}]
            set iovdd [expr {$vddio * [measure::charge $waves i(viovdd) $from $to]}]
            if {$edge eq "rise"} {
                set iovdd [expr {$iovdd - $load * $vddio * $vddio}]
            }
            dict set figures ${edge}_energy_iovdd $iovdd
            dict set figures ${edge}_capacitance [expr {abs([measure::charge $waves i(vc2p) $from $to]) / $vdd}]
        }
    } message]} {
        fail "[dict get $job name]: $message"
    }
    return $figures
}

proc char::log_figures {done job names} {
    set path [output $done $job log]
    if {[catch {
        set values [measure::read_log $path]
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
proc char::table {edges corner key} {
    variable slews
    variable loads
    set rows {}
    foreach slew $slews {
        set row {}
        foreach load $loads {
            lappend row [dict get $edges [list $corner $slew $load] $key]
        }
        lappend rows $row
    }
    return $rows
}

proc char::collect {corner done jobs} {
    variable slews
    variable loads
    variable lower
    variable middle
    variable upper
    variable cell
    variable options
    variable leak_gmin
    set name [dict get $corner name]
    set edges [dict create]
    set results [dict create \
        cell $cell corner $name process [dict get $corner process] \
        vdd [dict get $corner vdd] vddio [dict get $corner vddio] temp [dict get $corner temp] \
        slews $slews loads $loads lower $lower middle $middle upper $upper \
        options $options leak_gmin $leak_gmin]
    set capacitance {rise {} fall {}}
    foreach job $jobs {
        if {[dict get $job corner name] ne $name} {
            continue
        }
        switch -- [dict get $job kind] {
            edge {
                set figures [edge_figures $done $job]
                dict set edges [list $name [dict get $job slew] [dict get $job load]] $figures
                dict lappend capacitance rise [dict get $figures rise_capacitance]
                dict lappend capacitance fall [dict get $figures fall_capacitance]
            }
            leakage {
                set figures [log_figures $done $job {leak0_vdd leak0_iovdd leak0_pad leak1_vdd leak1_iovdd leak1_pad}]
                set vddio [dict get $corner vddio]
                if {[dict get $figures leak0_pad] > 0.1 * $vddio || [dict get $figures leak1_pad] < 0.9 * $vddio} {
                    fail "[dict get $job name]: the pad does not follow c2p at the operating points"
                }
                dict set results leakage [dict create \
                    0 [dict create vdd [dict get $figures leak0_vdd] iovdd [dict get $figures leak0_iovdd]] \
                    1 [dict create vdd [dict get $figures leak1_vdd] iovdd [dict get $figures leak1_iovdd]]]
            }
            drive {
                dict set results drive [log_figures $done $job {i_sink_full i_sink_half i_source_full i_source_half}]
            }
            bench {
                dict set results bench [log_figures $done $job {vol voh}]
            }
        }
    }
    foreach key {cell_rise cell_fall rise_transition fall_transition
                 rise_energy_vdd rise_energy_iovdd fall_energy_vdd fall_energy_iovdd} {
        dict set results $key [table $edges $name $key]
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

proc char::main {argv} {
    variable limits
    variable netlist
    variable out
    variable slews
    variable loads
    variable workers
    set workers [cores]
    set only {}
    foreach {option value} $argv {
        switch -- $option {
            -workers { set workers $value }
            -limits  { set limits [file normalize $value] }
            -netlist { set netlist [file normalize $value] }
            -out     { set out [file normalize $value] }
            -corners { set only $value }
            default  { fail "unknown option '$option' (-workers -limits -netlist -out -corners)" }
        }
    }
    if {![string is integer -strict $workers] || $workers < 1} {
        fail "-workers takes a whole number of at least 1, not '$workers'"
    }
    if {[auto_execok ngspice] eq ""} {
        fail "ngspice is not on PATH"
    }
    if {![file isfile $netlist] || [file size $netlist] == 0} {
        fail "extracted netlist is missing or empty: $netlist"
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

    # Jobs, slowest first so that the workers end together
    set jobs {}
    foreach load [lreverse $loads] {
        foreach corner $corners {
            foreach slew $slews {
                set index [lsearch $slews $slew]
                lappend jobs [dict create kind edge corner $corner slew $slew load $load \
                    name [dict get $corner name]_edge_s${index}_[string map {. p} $load]pf]
            }
        }
    }
    foreach corner $corners {
        foreach kind {leakage drive bench} {
            lappend jobs [dict create kind $kind corner $corner name [dict get $corner name]_$kind]
        }
    }

    file mkdir $out
    set start [clock milliseconds]
    set done [run_jobs $jobs [expr {min($workers, [llength $jobs])}]]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]

    foreach corner $corners {
        set results [collect $corner $done $jobs]
        dict set results netlist [file tail $netlist]
        set path [file join $out [dict get $corner name].results]
        write_file $path "$results\n"
        puts "characterise: [dict get $corner name] written to $path"
    }
    set summary [format "%d ngspice runs on %d workers in %.1f s" [llength $jobs] $workers $seconds]
    write_file [file join $out summary.txt] "$summary\n"
    puts "characterise: $summary"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    char::main $argv
}
