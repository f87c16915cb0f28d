# ==============================================================================
# kit_compare.tcl  tt benches of skidpad_out_16ma beside the kit pad
# ==============================================================================

package require Tcl 8.6

set here [file dirname [file normalize [info script]]]
source [file join $here measure.tcl]
source [file join $here corners.tcl]
source [file join $here pool.tcl]

namespace eval kit_compare {
    variable root      [file dirname [file dirname [file normalize [info script]]]]
    variable out       [file join $root build kit_compare]
    variable config    [file join $root signoff kit_compare.toml]
    variable limits    [file join $root signoff skidpad.limits.toml]
    variable corner    tt
    variable ports     {c2p iovdd iovss pad vdd vss}
    variable kit_cell  sg13g2_IOPadOut16mA

    # Own netlists beside the kit's
    variable cases {
        ours        skidpad_out_16ma build/extracted/skidpad_out_16ma.spice
        schematic   skidpad_out_16ma build/spice/skidpad_out_16ma.spice
    }

    # Thresholds in percent of the swing, as in the kit's Liberty
    variable lower     10
    variable middle    50
    variable upper     90

    # Benches
    variable loads     {15 50}
    variable ramp      125e-12
    variable window    100e-9
    variable lead      5e-9
    variable step      10e-12
    variable settle    0.005
    variable pad_drop  0.4
    variable options   "method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7 chgtol=1e-17"
}

proc kit_compare::fail {message} {
    return -code error -errorcode {KIT_COMPARE} "kit_compare: $message"
}

proc kit_compare::read_file {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc kit_compare::write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

# Ports of one .subckt, in order, from a file that may hold many.
proc kit_compare::subckt_ports {path cell} {
    variable ports
    if {![file isfile $path] || [file size $path] == 0} {
        fail "netlist of $cell is missing or empty: $path"
    }
    set text [regsub -all {\n\+} [read_file $path] " "]
    set found {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt" && [lindex $words 1] eq $cell} {
            if {[llength $found] > 0} {
                fail "$path defines $cell twice"
            }
            set found [lmap word [lrange $words 2 end] {
                expr {[string match *=* $word] ? [break] : [string tolower $word]}
            }]
            if {[llength $found] == 0} {
                fail "$path: .subckt $cell has no ports"
            }
        }
    }
    if {[llength $found] == 0} {
        fail "$path has no .subckt $cell"
    }
    if {[lsort $found] ne [lsort $ports]} {
        fail "$path: $cell has the ports '$found', not '$ports'"
    }
    return $found
}

# The kit cell as `signoff extract` writes it, or else the kit's own SPICE
# netlist with the tool's words as the reason.
proc kit_compare::kit_netlist {} {
    variable root
    variable config
    variable kit_cell
    set extracted [file join $root build extracted $kit_cell.spice]
    file delete $extracted
    set code [catch {exec signoff extract $config $kit_cell 2>@1} said]
    set said [string trim [regsub {\n?child process exited abnormally$} $said ""]]
    if {$code == 0 && [file isfile $extracted]} {
        return [dict create netlist $extracted source extracted said $said]
    }
    if {$said eq ""} {
        set said "signoff extract ended with no message and no netlist"
    }
    set stand_in [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_io spice sg13g2_io.spi]
    return [dict create netlist $stand_in source "kit SPICE" said $said]
}

# The kit's diode cards with the 0.7 us transit time of darea and dperim set
# to 0. With it, ngspice 45 stops every transient of the kit's output pad
# with "Timestep too small" at the gate antenna diode soon after a rising edge.
# The transit time only adds charge under forward bias, which these benches
# hold to a few millivolts.
proc kit_compare::diode_models {source target} {
    if {![file isfile $source]} {
        fail "the kit's diode models are missing: $source"
    }
    set changed 0
    set lines {}
    foreach line [split [read_file $source] \n] {
        if {[regexp -nocase {^\s*\.model\s+(darea|dperim)\s} $line]} {
            incr changed [regsub -nocase {\mtt\s*=\s*[-+0-9.eE]+} $line "tt=0" line]
        }
        lappend lines $line
    }
    if {$changed != 2} {
        fail "$source: found $changed transit times on the darea and dperim cards, not 2"
    }
    write_file $target [join $lines \n]
    return $target
}

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

proc kit_compare::fill {template values} {
    variable root
    set path [file join $root char $template]
    if {![file isfile $path]} {
        fail "deck template is missing: $path"
    }
    set map {}
    dict for {key value} $values {
        lappend map @[string toupper $key]@ $value
    }
    set text [string map $map [read_file $path]]
    if {[regexp {@[A-Z_]+@} $text left]} {
        fail "$template: $left is not filled"
    }
    return $text
}

# A rising c2p ramp after the lead time, then a falling one a window later.
# Each edge is {direction start}, where start lies just before its ramp.
proc kit_compare::timeline {} {
    variable ramp
    variable window
    variable lead
    set guard 50e-12
    set rise $lead
    set fall [expr {$lead + $window}]
    dict create \
        pwl [list 0 0 $rise 0 [expr {$rise + $ramp}] VDD $fall VDD [expr {$fall + $ramp}] 0] \
        edges [list [list rise [expr {$rise - $guard}]] [list fall [expr {$fall - $guard}]]] \
        stop [expr {$fall + $window}]
}

proc kit_compare::deck_values {job} {
    variable options
    variable step
    variable pad_drop
    set corner [dict get $job corner]
    set vdd [dict get $corner vdd]
    set vddio [dict get $corner vddio]
    dict create \
        cell    [dict get $job cell] \
        corner  [dict get $corner name] \
        process [dict get $corner process] \
        temp    [dict get $corner temp] \
        vdd     $vdd \
        vddio   $vddio \
        vol     $pad_drop \
        voh     [expr {$vddio - $pad_drop}] \
        models  [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models] \
        diodes  [dict get $job diodes] \
        netlist [dict get $job netlist] \
        ports   [dict get $job ports] \
        options $options \
        name    [dict get $job name] \
        step    $step
}

proc kit_compare::deck {job} {
    set values [deck_values $job]
    switch -- [dict get $job kind] {
        dc     { return [fill kit_compare_dc.sp $values] }
        static { return [fill kit_compare_static.sp $values] }
    }
    set times [timeline]
    set pwl [string map [list VDD [dict get $values vdd]] [dict get $times pwl]]
    dict set values pwl [join [lmap value $pwl {format %.6g $value}] " "]
    dict set values stop [format %.6g [dict get $times stop]]
    dict set values load [dict get $job load]
    return [fill kit_compare_edge.sp $values]
}

# ------------------------------------------------------------------------------
# Workers
# ------------------------------------------------------------------------------

proc kit_compare::run_jobs {jobs count} {
    variable out
    if {[catch {pool::run $out $jobs $count kit_compare::deck} done]} {
        fail $done
    }
    return $done
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

# Delay, transition and energy of every edge of one run, by the edge
# measurement of the characterisation, and the lowest and highest pad level.
# static holds the supply currents of static_figures.
proc kit_compare::edge_figures {log_path wave_path edges stop vdd vddio load static} {
    variable lower
    variable middle
    variable upper
    variable settle
    measure::read_log $log_path
    set waves [measure::read_waves $wave_path]
    set setup [dict create \
        input v(c2p) output v(pad) input_swing $vdd output_swing $vddio sense positive_unate \
        lower $lower middle $middle upper $upper settle $settle \
        supplies [dict create vdd [list i(vvdd) $vdd] iovdd [list i(viovdd) $vddio]] \
        load $load load_supply iovdd input_source "" static $static \
        tail_share $measure::tail_share tail_span $measure::tail_span]
    set figures [dict create]
    dict for {direction edge} [measure::edges $waves $setup $edges $stop] {
        dict set figures $direction [dict create \
            delay [dict get $edge delay] transition [dict get $edge transition] \
            energy_vdd [dict get $edge energy vdd] energy_iovdd [dict get $edge energy iovdd] \
            energy [dict get $edge total] tail [dict get $edge tail]]
    }
    set pad [measure::vector $waves v(pad)]
    dict set figures pad_range [list [tcl::mathfunc::min {*}$pad] [tcl::mathfunc::max {*}$pad]]
    return $figures
}

# Static current of each supply after each pad edge, from the operating
# points of the static deck: c2p high after the rising edge, low after the
# falling one.
proc kit_compare::static_figures {log_path} {
    set values [measure::read_log $log_path]
    set static [dict create]
    foreach direction {rise fall} state {1 0} {
        foreach supply {vdd iovdd} {
            dict set static $direction $supply [measure::value $values static${state}_$supply]
        }
    }
    return $static
}

# Pad currents of the DC deck, both positive for a working driver.
proc kit_compare::dc_figures {log_path} {
    set values [measure::read_log $log_path]
    set figures [dict create]
    foreach name {iol ioh} {
        set value [measure::value $values $name]
        if {$value <= 0} {
            fail "$log_path: $name is $value A, so the driver does not drive the pad"
        }
        dict set figures $name $value
    }
    return $figures
}

# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

proc kit_compare::ngspice_version {} {
    catch {exec ngspice -v 2>@1} text
    if {![regexp {ngspice-(\S+)} $text -> version]} {
        fail "cannot read the ngspice version from: $text"
    }
    return $version
}

# nproc follows OMP_NUM_THREADS, which the workers set to 1
proc kit_compare::cores {} {
    if {[catch {exec env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc} count]
            || ![string is integer -strict $count] || $count < 1} {
        return 1
    }
    return $count
}

# Rows of {label key unit scale}: delays and transitions in ns, energies in
# pJ, currents in mA.
proc kit_compare::rows {loads} {
    set rows {}
    foreach load $loads {
        foreach direction {rise fall} {
            set edge [expr {$direction eq "rise" ? "rising" : "falling"}]
            lappend rows \
                [list "delay, $edge, $load pF" [list edge $load $direction delay] ns 1e9] \
                [list "transition, $edge, $load pF" [list edge $load $direction transition] ns 1e9]
        }
    }
    foreach load $loads {
        foreach direction {rise fall} {
            set edge [expr {$direction eq "rise" ? "rising" : "falling"}]
            lappend rows [list "energy, $edge, $load pF" [list edge $load $direction energy] pJ 1e12]
        }
    }
    lappend rows \
        [list "pad current at VOL 0.4 V" {dc iol} mA 1e3] \
        [list "pad current at VOH vddio - 0.4 V" {dc ioh} mA 1e3]
    return $rows
}

proc kit_compare::table {results names loads} {
    set lines {}
    set header [format "%-36s %-4s" figure unit]
    foreach name $names {
        append header [format " %12s" $name]
    }
    append header [format " %9s" "ours/kit"]
    lappend lines $header
    foreach row [rows $loads] {
        lassign $row label key unit scale
        set line [format "%-36s %-4s" $label $unit]
        foreach name $names {
            append line [format " %12.4g" [expr {[dict get $results $name {*}$key] * $scale}]]
        }
        set ratio [expr {[dict get $results ours {*}$key] / [dict get $results kit {*}$key]}]
        append line [format " %9.3f" $ratio]
        lappend lines $line
    }
    return [join $lines \n]
}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

proc kit_compare::main {argv} {
    variable root
    variable out
    variable limits
    variable corner
    variable cases
    variable kit_cell
    variable loads
    set cores [cores]
    set workers $cores
    foreach {option value} $argv {
        switch -- $option {
            -workers { set workers $value }
            default  { fail "unknown option '$option' (-workers)" }
        }
    }
    if {![string is integer -strict $workers] || $workers < 1} {
        fail "-workers takes a whole number of at least 1, not '$workers'"
    }
    if {![info exists ::env(PDK_ROOT)]} {
        fail "PDK_ROOT is not set"
    }
    foreach tool {ngspice signoff} {
        if {[auto_execok $tool] eq ""} {
            fail "$tool is not on PATH"
        }
    }
    cd $root
    set start [clock milliseconds]
    set tt ""
    foreach entry [corners::read $limits] {
        if {[dict get $entry name] eq $corner} {
            set tt $entry
        }
    }
    if {$tt eq ""} {
        fail "$limits has no corner $corner"
    }

    # Netlists
    file mkdir $out
    set kit [kit_netlist]
    if {[dict get $kit source] ne "extracted"} {
        puts "kit_compare: signoff extract of $kit_cell printed:"
        puts "  [join [split [dict get $kit said] \n] "\n  "]"
        puts "kit_compare: the kit's SPICE netlist stands in: [dict get $kit netlist]"
    }
    set diodes [diode_models \
        [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models diodes.lib] \
        [file join $out diodes_tt0.lib]]
    set netlists [dict create kit [list $kit_cell [dict get $kit netlist]]]
    foreach {name cell path} $cases {
        set path [file join $root $path]
        if {![file isfile $path]} {
            fail "$path is missing; run make extract"
        }
        dict set netlists $name [list $cell $path]
    }
    set names {ours kit schematic}

    # Jobs, heaviest loads first
    set jobs {}
    foreach load [lsort -real -decreasing $loads] {
        foreach name $names {
            lassign [dict get $netlists $name] cell path
            lappend jobs [dict create kind edge case $name cell $cell netlist $path \
                ports [subckt_ports $path $cell] corner $tt diodes $diodes load $load \
                name ${name}_edge_${load}pf]
        }
    }
    foreach name $names {
        lassign [dict get $netlists $name] cell path
        foreach kind {dc static} {
            lappend jobs [dict create kind $kind case $name cell $cell netlist $path \
                ports [subckt_ports $path $cell] corner $tt diodes $diodes name ${name}_$kind]
        }
    }
    set count [expr {min($workers, [llength $jobs])}]
    set done [run_jobs $jobs $count]

    # Figures, the static currents ahead of the edges that take them
    set results [dict create]
    set times [timeline]
    foreach kind {static dc edge} {
        foreach job $jobs {
            if {[dict get $job kind] ne $kind} {
                continue
            }
            set name [dict get $job name]
            set case [dict get $job case]
            set base [file join [dict get $done $name] $name]
            if {[catch {
                switch -- $kind {
                    static {
                        dict set results $case static [static_figures $base.log]
                    }
                    dc {
                        dict set results $case dc [dc_figures $base.log]
                    }
                    edge {
                        set load [dict get $job load]
                        dict set results $case edge $load [edge_figures $base.log $base.txt \
                            [dict get $times edges] [dict get $times stop] \
                            [dict get $tt vdd] [dict get $tt vddio] [expr {$load * 1e-12}] [dict get $results $case static]]
                    }
                }
            } message]} {
                fail "$name: $message"
            }
        }
    }
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]

    set run [dict create \
        command "tclsh char/kit_compare.tcl[expr {[llength $argv] ? " $argv" : ""}]" \
        date [clock format [clock seconds] -format "%Y-%m-%d %H:%M UTC" -timezone :UTC] \
        cores $cores workers $count runs [llength $jobs] seconds [format %.1f $seconds] \
        ngspice [ngspice_version] corner $tt \
        kit_netlist [dict get $kit netlist] kit_source [dict get $kit source] kit_said [dict get $kit said]]
    dict for {name entry} $netlists {
        dict set run netlist_$name [lindex $entry 1]
    }
    write_file [file join $out kit_compare.results] "[dict create run $run figures $results]\n"
    set text [table $results $names $loads]
    append text \n
    foreach name $names {
        set ranges [lmap load $loads {dict get $results $name edge $load pad_range}]
        append text [format "\npad of %-10s from %.4g V to %.4g V over every edge run" $name \
            [tcl::mathfunc::min {*}[lmap range $ranges {lindex $range 0}]] \
            [tcl::mathfunc::max {*}[lmap range $ranges {lindex $range 1}]]]
    }
    append text "\n\n[format "%d ngspice runs on %d workers (%d cores) in %.1f s, ngspice %s" \
        [llength $jobs] $count $cores $seconds [dict get $run ngspice]]"
    append text "\nkit cell from: [dict get $kit source] ([dict get $kit netlist])"
    write_file [file join $out summary.txt] "$text\n"
    puts $text
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {kit_compare::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
