# ==============================================================================
# gates.tcl  Bench of the g1n and g1p gates of skidpad_out_comp
# ==============================================================================

package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] .. .. char characterise.tcl]

namespace eval gates {
    variable root    [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable limits  [file join $root signoff skidpad.limits.toml]
    variable bench   [file join $root benches gates gates.sp]
    variable netlist [file join $root build extracted skidpad_out_comp.spice]
    variable out     [file join $root build gates]
    variable cell    skidpad_out_comp
    variable corners {tt ss}
    variable workers 2

    # c2p edges of the characterisation's middle slew (ns, 20 to 80 %). The
    # first period only brings every node to the state that a square wave
    # leaves, so its edges are not measured.
    variable slew    0.2
    variable start   1e-9
    variable half    30e-9
    variable load    50e-12
    variable step    10e-12

    # Gate figures: the level 20 ns after the pad's 50 % crossing, the band
    # within which a gate counts as settled or as following pre, and the
    # span over which the droop at that time is taken
    variable after   20e-9
    variable band    0.1
    variable span    1e-9

    # Threshold criterion of M2 and M2P: drain current per square (A)
    variable criterion 100e-9

    # On each pad edge, the gate whose device the edge turns off, and the
    # direction in which that gate turns its device on
    variable gates {
        fall {name g1n vector v(xdut.g1n) on rise}
        rise {name g1p vector v(xdut.g1p) on fall}
    }
}

proc gates::fail {message} {
    return -code error -errorcode {GATES} "gates: $message"
}

# ------------------------------------------------------------------------------
# Waveform figures
# ------------------------------------------------------------------------------

proc gates::least {values} {
    if {[llength $values] == 0} {
        fail "no value to pick the least from"
    }
    set least [lindex $values 0]
    foreach value $values {
        if {$value < $least} {
            set least $value
        }
    }
    return $least
}

# The greatest value of a signal over a window (direction rise) or the least
# (fall), its values at both ends included.
proc gates::extreme {times values from to direction} {
    if {$from >= $to} {
        fail "window from $from to $to is empty"
    }
    set inside [list [measure::sample $times $values $from] [measure::sample $times $values $to]]
    foreach time $times value $values {
        if {$time > $from && $time < $to} {
            lappend inside $value
        }
    }
    switch -- $direction {
        rise    { return [measure::greatest $inside] }
        fall    { return [least $inside] }
        default { fail "direction is rise or fall, not '$direction'" }
    }
}

# Time from which a signal stays within band of a level up to $to: its last
# entry into the band after $from, or $from if it is inside all along.
proc gates::entry {times values level band from to} {
    if {![measure::finite $band] || $band <= 0.0} {
        fail "band must be a positive number of volts, not '$band'"
    }
    if {$from >= $to} {
        fail "window from $from to $to is empty"
    }
    set end [measure::sample $times $values $to]
    if {abs($end - $level) > $band} {
        fail [format "the signal is at %.4g V at %.4g ns, outside %.3g V of %.4g V" \
            $end [expr {$to * 1e9}] $band $level]
    }
    set entries [concat \
        [measure::crossings $times $values [expr {$level + $band}] fall $from $to] \
        [measure::crossings $times $values [expr {$level - $band}] rise $from $to]]
    if {[llength $entries] == 0} {
        return $from
    }
    measure::greatest $entries
}

proc gates::difference {first second} {
    if {[llength $first] != [llength $second]} {
        fail "[llength $first] and [llength $second] values cannot be subtracted"
    }
    lmap one $first two $second {expr {$one - $two}}
}

# Figures of one pad edge in the window from $from to $to. The gate that the
# edge turns off is judged at $after past the pad's 50 % crossing; the other
# gate by how far it moves toward on and how soon it follows pre.
proc gates::edge {waves setup direction from to} {
    set opposite [measure::other $direction]
    set times [measure::vector $waves time]
    set swing [dict get $setup swing]
    set settle [dict get $setup settle]
    set band [dict get $setup band]
    set span [dict get $setup span]
    set pad [measure::vector $waves [dict get $setup pad]]
    set pre [measure::vector $waves [dict get $setup pre]]
    set old [expr {$direction eq "rise" ? 0.0 : $swing}]
    set new [expr {$swing - $old}]

    # Pad edge and the time at which the gates are judged
    measure::settled $times $pad $from $old $swing $settle "the pad"
    set crossing [measure::last_crossing $times $pad [expr {$swing / 2.0}] $direction $from $to]
    set at [expr {$crossing + [dict get $setup after]}]
    if {$at > $to} {
        fail [format "%.4g ns after the pad's %s at %.4g ns lies past the window's end at %.4g ns" \
            [expr {[dict get $setup after] * 1e9}] $direction [expr {$crossing * 1e9}] [expr {$to * 1e9}]]
    }
    if {$at - $span <= $crossing} {
        fail "the droop span $span reaches back past the pad's crossing"
    }
    measure::settled $times $pad $at $new $swing $settle "the pad"

    # Gate that the edge turns off
    set own [dict get $setup gates $direction]
    set values [measure::vector $waves [dict get $own vector]]
    set on [dict get $own on]
    set level [measure::sample $times $values $at]
    set earlier [measure::sample $times $values [expr {$at - $span}]]
    set toward_off [expr {$on eq "rise" ? -1.0 : 1.0}]
    set gate_middle [measure::first_crossing $times $values [expr {$swing / 2.0}] $on $from $at]
    set pre_middle [measure::first_crossing $times $pre [expr {$swing / 2.0}] $on $from $at]
    set figures [dict create crossing $crossing at $at]
    dict set figures [dict get $own name] [dict create \
        level  $level \
        settle [expr {[entry $times $values $level $band $from $at] - $crossing}] \
        drive  [extreme $times $values $from $at $on] \
        lag    [expr {$gate_middle - $pre_middle}] \
        droop  [expr {$toward_off * ($level - $earlier) / $span}]]

    # Gate of the other device, which this edge turns on
    set other [dict get $setup gates $opposite]
    set values [measure::vector $waves [dict get $other vector]]
    dict set figures [dict get $other name] [dict create \
        start     [measure::sample $times $values $from] \
        excursion [extreme $times $values $from $at [dict get $other on]] \
        follow    [expr {[entry $times [difference $values $pre] 0.0 $band $from $at] - $crossing}]]
    return $figures
}

# Figures of every edge, keyed by direction. The edges are {direction
# start} pairs in time order, and each window closes where the next one
# opens, or at $stop.
proc gates::edges {waves setup edges stop} {
    set figures [measure::edges $waves $setup $edges $stop gates::edge]
    foreach direction {rise fall} {
        if {![dict exists $figures $direction]} {
            fail "no $direction edge in the run"
        }
    }
    return $figures
}

# ------------------------------------------------------------------------------
# Netlist devices
# ------------------------------------------------------------------------------

# A SPICE number with an optional scale suffix.
proc gates::number {text} {
    set scales {meg 1e6 g 1e9 t 1e12 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([a-z]*)$} $text -> mantissa suffix]} {
        fail "'$text' is no number"
    }
    set suffix [string tolower $suffix]
    if {$suffix eq ""} {
        return [expr {double($mantissa)}]
    }
    foreach {unit scale} $scales {
        if {[string match $unit* $suffix]} {
            return [expr {$mantissa * $scale}]
        }
    }
    fail "'$text' has the unknown scale '$suffix'"
}

# MOS devices of one subcircuit as lists of name, drain, gate, source, body,
# model and parameters, with continuation lines joined and nets in lower case.
proc gates::devices {path cell} {
    set lines {}
    foreach line [split [measure::read_text $path "netlist"] \n] {
        if {[regexp {^\s*\+(.*)$} $line -> rest]} {
            if {[llength $lines] == 0} {
                fail "$path begins with a continuation line"
            }
            lset lines end "[lindex $lines end] $rest"
        } else {
            lappend lines $line
        }
    }
    set inside 0
    set found 0
    set devices {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq $cell}]
            incr found $inside
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside || ![regexp {^[xm]} $first]} {
            continue
        }
        if {![regexp -nocase {^sg13_(hv|lv)_(nmos|pmos)$} [lindex $words 5]]} {
            continue
        }
        lappend devices [concat [lindex $words 0] [string tolower [lrange $words 1 4]] [lrange $words 5 end]]
    }
    if {$found != 1} {
        fail "$path holds $found subcircuits $cell, not 1"
    }
    if {[llength $devices] == 0} {
        fail "$path holds no MOS device in $cell"
    }
    return $devices
}

# Devices with the given gate whose drain and source are the two given
# nets, in either order.
proc gates::select {devices gate ends what} {
    set chosen {}
    foreach device $devices {
        lassign $device name drain control source
        if {$control eq $gate && [lsort [list $drain $source]] eq [lsort $ends]} {
            lappend chosen $device
        }
    }
    if {[llength $chosen] == 0} {
        fail "no device of $what (gate $gate, between [join $ends " and "])"
    }
    return $chosen
}

# Model, total width and length (m) of a group of devices.
proc gates::size {devices what} {
    set models [lsort -unique [lmap device $devices {lindex $device 5}]]
    if {[llength $models] != 1} {
        fail "$what mixes the models [join $models ", "]"
    }
    set width 0.0
    set lengths {}
    foreach device $devices {
        set parameters [dict create m 1]
        foreach word [lrange $device 6 end] {
            if {[regexp {^([A-Za-z_]\w*)=(\S+)$} $word -> key value]} {
                dict set parameters [string tolower $key] $value
            }
        }
        foreach key {w l} {
            if {![dict exists $parameters $key]} {
                fail "[lindex $device 0] of $what has no $key"
            }
        }
        set width [expr {$width + [number [dict get $parameters w]] * [number [dict get $parameters m]]}]
        lappend lengths [number [dict get $parameters l]]
    }
    if {[llength [lsort -unique -real $lengths]] != 1} {
        fail "$what has the lengths [join [lsort -unique -real $lengths] ", "]"
    }
    dict create model [lindex $models 0] width $width length [lindex $lengths 0]
}

# Lines that place copies of the devices with their nets renamed, and their
# body renamed apart where a body net is given.
proc gates::place {devices prefix nets {body ""}} {
    set lines {}
    foreach device $devices {
        set name [lindex $device 0]
        lset device 0 "[string index $name 0]${prefix}_[string range $name 1 end]"
        foreach index {1 2 3 4} {
            set net [lindex $device $index]
            if {$index == 4 && $body ne ""} {
                lset device 4 $body
                continue
            }
            if {![dict exists $nets $net]} {
                fail "$name is on the net $net, which the copy $prefix does not place"
            }
            lset device $index [dict get $nets $net]
        }
        lappend lines [join $device " "]
    }
    join $lines \n
}

# The device groups of the bench, with their sizes.
proc gates::parts {path cell} {
    set devices [devices $path $cell]
    set parts [dict create]
    foreach {part gate ends} {
        m1  g1n {pad iovss}
        m1p g1p {pad iovdd}
        m2  pad {g1n iovss}
        m2p pad {g1p iovdd}
        mninv pre {pad iovss}
        mpinv pre {pad iovdd}
    } {
        set chosen [select $devices $gate $ends $part]
        dict set parts $part [dict merge [dict create devices $chosen] [size $chosen $part]]
    }
    return $parts
}

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

# A bench line with every named parameter of its .param line set. Returns
# {1 line} for the .param line and {0 line} for any other.
proc gates::parameter_line {line values} {
    if {![regexp -nocase {^\s*\.param\s} $line]} {
        return [list 0 $line]
    }
    dict for {name value} $values {
        if {[regsub "\\m$name=\\S+" $line "$name=$value" line] != 1} {
            fail "the .param line has no $name: [string trim $line]"
        }
    }
    list 1 $line
}

# Input edges of the measured period and the run's end (s).
proc gates::timeline {} {
    variable start
    variable half
    set rise [expr {$start + 2.0 * $half}]
    dict create rise $rise fall [expr {$rise + $half}] stop [expr {$rise + 2.0 * $half}]
}

proc gates::ramp {} {
    variable slew
    dict get [char::timeline {} $slew 0] ramp
}

proc gates::transient_deck {job} {
    variable bench
    variable start
    variable half
    variable load
    variable step
    set corner [dict get $job corner]
    set lines [split [measure::read_text $bench "bench"] \n]
    set values [dict create vdd [dict get $corner vdd] vddio [dict get $corner vddio] \
        start $start ramp [ramp] half $half load $load]
    set body {}
    set found 0
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\s*\.end\s*$} $line]} {
            continue
        }
        lassign [parameter_line $line $values] changed line
        incr found $changed
        lappend body $line
    }
    if {$found != 1} {
        fail "$bench has $found .param lines, not 1"
    }
    set stop [dict get [timeline] stop]
    return [char::header $job [lindex $lines 0] 0][join [list \
        {*}$body \
        ".control" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        [format "tran %.4e %.6e 0 %.4e" [expr {$step / 2.0}] $stop $step] \
        "wrdata [dict get $job name].txt v(c2p) v(pad) v(xdut.pre) v(xdut.g1n) v(xdut.g1p)" \
        "quit" \
        ".endc" \
        ".end" \
        ""] \n]
}

# Current of M1 with its gate at the measured g1n level and at vddio, and
# of M1p with its gate at the measured g1p level and at 0, each with the
# pad at the opposite rail. M2 and M2P sit as they do once their edge has
# settled, each with the criterion current drawn through its source, so
# the source gives the threshold at the bias it really has. M2P sits once
# more with its body on its source, for the threshold without body effect.
proc gates::drive_deck {job} {
    variable criterion
    set parts [dict get $job parts]
    set vddio [dict get $job corner vddio]
    set current [dict create]
    foreach part {m2 m2p} {
        dict set current $part [expr {$criterion * [dict get $parts $part width] / [dict get $parts $part length]}]
    }
    set lines [list \
        "* M1, pad at vddio" \
        "vm1_pad m1_pad 0 $vddio" \
        "vm1_gate m1_gate 0 [dict get $job g1n]" \
        [place [dict get $parts m1 devices] res {pad m1_pad g1n m1_gate iovss iovss}] \
        "vm1_full_pad m1_full_pad 0 $vddio" \
        "vm1_full_gate m1_full_gate 0 $vddio" \
        [place [dict get $parts m1 devices] full {pad m1_full_pad g1n m1_full_gate iovss iovss}] \
        "vmninv_pad mninv_pad 0 $vddio" \
        "vmninv_gate mninv_gate 0 $vddio" \
        [place [dict get $parts mninv devices] full {pad mninv_pad pre mninv_gate iovss iovss}] \
        "" \
        "* M1p, pad at 0" \
        "vm1p_pad m1p_pad 0 0" \
        "vm1p_gate m1p_gate 0 [dict get $job g1p]" \
        [place [dict get $parts m1p devices] res {pad m1p_pad g1p m1p_gate iovdd iovdd}] \
        "vm1p_full_pad m1p_full_pad 0 0" \
        "vm1p_full_gate m1p_full_gate 0 0" \
        [place [dict get $parts m1p devices] full {pad m1p_full_pad g1p m1p_full_gate iovdd iovdd}] \
        "vmpinv_pad mpinv_pad 0 0" \
        "vmpinv_gate mpinv_gate 0 0" \
        [place [dict get $parts mpinv devices] full {pad mpinv_pad pre mpinv_gate iovdd iovdd}] \
        "" \
        "* M2 after a fall, pad and iovss at 0" \
        [format "im2 0 m2_source %.6e" [dict get $current m2]] \
        [place [dict get $parts m2 devices] thr {pad 0 iovss iovss g1n m2_source}] \
        "" \
        "* M2P after a rise, pad at vddio" \
        [format "im2p m2p_source 0 %.6e" [dict get $current m2p]] \
        [place [dict get $parts m2p devices] thr {pad iovdd iovdd iovdd g1p m2p_source iovss iovss}] \
        [format "im2p_zero m2p_zero_source 0 %.6e" [dict get $current m2p]] \
        [place [dict get $parts m2p devices] zero {pad iovdd iovdd iovdd g1p m2p_zero_source} m2p_zero_source] \
        "" \
        ".control" \
        "op" \
        "let m1_residual = -i(vm1_pad)" \
        "let m1_full = -i(vm1_full_pad)" \
        "let m1p_residual = i(vm1p_pad)" \
        "let m1p_full = i(vm1p_full_pad)" \
        "let mninv_full = -i(vmninv_pad)" \
        "let mpinv_full = i(vmpinv_pad)" \
        "let m2_threshold = v(m2_source)" \
        "let m2p_threshold = $vddio - v(m2p_source)" \
        "let m2p_threshold_zero = $vddio - v(m2p_zero_source)" \
        "print m1_residual m1_full m1p_residual m1p_full mninv_full mpinv_full" \
        "print m2_threshold m2p_threshold m2p_threshold_zero" \
        "quit" \
        ".endc" \
        ".end" \
        ""]
    return [char::header $job "residual drive and thresholds"][join $lines \n]
}

proc gates::deck {job} {
    [dict get $job kind]_deck $job
}

proc gates::run_jobs {folder jobs} {
    variable workers
    if {[catch {pool::run $folder $jobs [expr {min($workers, [llength $jobs])}] gates::deck} done]} {
        fail $done
    }
    return $done
}

# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------

proc gates::setup {corner} {
    variable after
    variable band
    variable span
    variable gates
    dict create pad v(pad) pre v(xdut.pre) swing [dict get $corner vddio] \
        settle $char::settle after $after band $band span $span gates $gates
}

proc gates::transient_figures {folder job} {
    set name [dict get $job name]
    set times [timeline]
    set edges [list [list rise [dict get $times rise]] [list fall [dict get $times fall]]]
    if {[catch {
        measure::read_log [file join $folder $name.log]
        set waves [measure::read_waves [file join $folder $name.txt]]
        set figures [edges $waves [setup [dict get $job corner]] $edges [dict get $times stop]]
    } message]} {
        fail "$name: $message"
    }
    return $figures
}

proc gates::drive_figures {folder job} {
    set name [dict get $job name]
    if {[catch {
        set values [measure::read_log [file join $folder $name.log]]
        set figures [dict create]
        foreach key {m1_residual m1_full m1p_residual m1p_full mninv_full mpinv_full
                     m2_threshold m2p_threshold m2p_threshold_zero} {
            dict set figures $key [measure::value $values $key]
        }
    } message]} {
        fail "$name: $message"
    }
    foreach key {m1_full m1p_full mninv_full mpinv_full} {
        if {[dict get $figures $key] <= 0.0} {
            fail "$name: $key is [dict get $figures $key] A, so the device does not conduct"
        }
    }
    dict set figures m1_share [expr {[dict get $figures m1_residual] / [dict get $figures m1_full]}]
    dict set figures m1p_share [expr {[dict get $figures m1p_residual] / [dict get $figures m1p_full]}]

    # Drive during the edge over the drive that holds the pad after it
    foreach {ratio main hold} {pull_down m1 mninv pull_up m1p mpinv} {
        dict set figures ${ratio}_ratio [expr {
            ([dict get $figures ${main}_full] + [dict get $figures ${hold}_full])
            / ([dict get $figures ${main}_residual] + [dict get $figures ${hold}_full])}]
    }
    return $figures
}

proc gates::report {results} {
    set lines [list "gates: [dict get [lindex $results 0] netlist]"]
    foreach result $results {
        set vddio [dict get $result vddio]
        set fall [dict get $result edges fall]
        set rise [dict get $result edges rise]
        set drive [dict get $result drive]
        lappend lines \
            [format "%s  pad fall: g1n peak %.3f V, lag %.3f ns, at 20 ns %.3f V, within %.2g V from %.2f ns, droop %.2f mV/ns" \
                [dict get $result corner] \
                [dict get $fall g1n drive] [expr {[dict get $fall g1n lag] * 1e9}] \
                [dict get $fall g1n level] [dict get $result band] [expr {[dict get $fall g1n settle] * 1e9}] \
                [expr {[dict get $fall g1n droop] * 1e-6}]] \
            [format "    pad fall: g1p from %.3f V down to %.3f V, within %.2g V of pre from %.2f ns" \
                [dict get $fall g1p start] [dict get $fall g1p excursion] [dict get $result band] \
                [expr {[dict get $fall g1p follow] * 1e9}]] \
            [format "    pad rise: g1p low %.3f V, lag %.3f ns, at 20 ns %.3f V (vddio less %.3f V), within %.2g V from %.2f ns, droop %.2f mV/ns" \
                [dict get $rise g1p drive] [expr {[dict get $rise g1p lag] * 1e9}] \
                [dict get $rise g1p level] [expr {$vddio - [dict get $rise g1p level]}] [dict get $result band] \
                [expr {[dict get $rise g1p settle] * 1e9}] [expr {[dict get $rise g1p droop] * 1e-6}]] \
            [format "    pad rise: g1n from %.3f V up to %.3f V, within %.2g V of pre from %.2f ns" \
                [dict get $rise g1n start] [dict get $rise g1n excursion] [dict get $result band] \
                [expr {[dict get $rise g1n follow] * 1e9}]] \
            [format "    M1 at g1n %.3f V: %.4g mA of %.4g mA, %.3g %%; M1p at g1p %.3f V: %.4g mA of %.4g mA, %.3g %%" \
                [dict get $fall g1n level] [expr {[dict get $drive m1_residual] * 1e3}] \
                [expr {[dict get $drive m1_full] * 1e3}] [expr {[dict get $drive m1_share] * 100.0}] \
                [dict get $rise g1p level] [expr {[dict get $drive m1p_residual] * 1e3}] \
                [expr {[dict get $drive m1p_full] * 1e3}] [expr {[dict get $drive m1p_share] * 100.0}]] \
            [format "    MNinv %.4g mA, MPinv %.4g mA; edge to hold drive %.2f to 1 (pull-down), %.2f to 1 (pull-up)" \
                [expr {[dict get $drive mninv_full] * 1e3}] [expr {[dict get $drive mpinv_full] * 1e3}] \
                [dict get $drive pull_down_ratio] [dict get $drive pull_up_ratio]] \
            [format "    thresholds: M2 %.3f V, M2P %.3f V (%.3f V with its body on its source)" \
                [dict get $drive m2_threshold] [dict get $drive m2p_threshold] [dict get $drive m2p_threshold_zero]]
    }
    join $lines \n
}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

proc gates::main {argv} {
    variable limits
    variable netlist
    variable out
    variable cell
    variable corners
    variable workers
    variable band
    variable after
    variable criterion
    foreach {option value} $argv {
        switch -- $option {
            -netlist { set netlist [file normalize $value] }
            -out     { set out [file normalize $value] }
            -corners { set corners $value }
            -workers { set workers $value }
            default  { fail "unknown option '$option' (-netlist -out -corners -workers)" }
        }
    }
    if {[llength $argv] % 2} {
        fail "options take a value each"
    }
    if {![string is integer -strict $workers] || $workers < 1 || $workers > 3} {
        fail "-workers takes 1 to 3, not '$workers'"
    }
    if {[file tail $netlist] ne "$cell.spice"} {
        fail "the netlist must be a file $cell.spice, not [file tail $netlist]"
    }
    if {![file isfile $netlist] || [file size $netlist] == 0} {
        fail "netlist is missing or empty: $netlist"
    }
    if {![info exists ::env(PDK_ROOT)]} {
        fail "PDK_ROOT is not set"
    }
    if {[auto_execok ngspice] eq ""} {
        fail "ngspice is not on PATH"
    }
    set char::netlists [file dirname $netlist]
    set parts [parts $netlist $cell]
    if {[catch {corners::read $limits} known]} {
        fail $known
    }
    set chosen [lmap corner $known {expr {[dict get $corner name] in $corners ? $corner : [continue]}}]
    if {[llength $chosen] != [llength $corners]} {
        fail "not every corner of '$corners' is in $limits"
    }

    # Square wave runs
    set jobs [lmap corner $chosen {
        dict create kind transient cell $cell corner $corner name gates_[dict get $corner name]
    }]
    set done [run_jobs [file join $out transient] $jobs]
    set edges [dict create]
    foreach job $jobs {
        dict set edges [dict get $job corner name] \
            [transient_figures [dict get $done [dict get $job name]] $job]
    }

    # Drive at the measured gate levels, and the thresholds
    set drives [lmap corner $chosen {
        set name [dict get $corner name]
        dict create kind drive cell $cell corner $corner name drive_$name parts $parts \
            g1n [dict get $edges $name fall g1n level] g1p [dict get $edges $name rise g1p level]
    }]
    set done [run_jobs [file join $out drive] $drives]

    set results {}
    foreach job $drives {
        set corner [dict get $job corner]
        set name [dict get $corner name]
        set result [dict create \
            cell $cell corner $name process [dict get $corner process] temp [dict get $corner temp] \
            vdd [dict get $corner vdd] vddio [dict get $corner vddio] \
            netlist [file join [file tail [file dirname $netlist]] [file tail $netlist]] \
            slew $gates::slew half $gates::half load $gates::load \
            after $after band $band criterion $criterion \
            sizes [dict map {part entry} $parts {dict remove $entry devices}] \
            edges [dict get $edges $name] \
            drive [drive_figures [dict get $done [dict get $job name]] $job]]
        char::write_file [file join $out $name.results] "$result\n"
        lappend results $result
    }
    set text [report $results]
    char::write_file [file join $out report.txt] "$text\n"
    puts $text
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {gates::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
