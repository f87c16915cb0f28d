# ==============================================================================
# hand.tcl  Hand calculation of the Schmitt trigger switching points
# ==============================================================================

package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] devices.tcl]

namespace eval receiver_hand {
    variable root    [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable bench   [file join $root benches in_dc.sp]
    variable cell    skidpad_in
    variable process tt
    variable temp    25
    variable vddio   3.3
    variable step    0.005
    variable workers 2

    # Each edge must lie within this share of the simulated point. A point off
    # by a factor of 2, or taken from the other edge (0.54 V apart at tt), fails.
    variable bound 0.15

    # Pad voltages of the states deck, which sweeps the pad as the bench does
    variable pad_top  3.0
    variable pad_step 0.001
    variable before   0.005

    # Curve decks: devices with their drain, gate, source and bulk, the
    # sources, the swept source and the vector that the deck writes. In
    # mp_b_drive MP_B takes its source from a copy of foot_p (ecopy), so its
    # own current does not pull foot_p down.
    variable curves {
        mn_a {
            devices {XMN_A {drain gate 0 0}} sweep vgate
            sources {{vgate gate 0 0} {vdrain drain gate 0}}
            vector current expression {-i(vdrain)}
        }
        mn_feed {
            devices {XMN_FEED {iovdd iovdd source 0}} sweep vfoot
            sources {{viovdd iovdd 0 VDDIO} {vfoot foot 0 0} {vsense source foot 0}}
            vector current expression {i(vsense)}
        }
        mn_b {
            devices {XMN_B {iovdd foot foot 0}} sweep vfoot
            sources {{viovdd iovdd 0 VDDIO} {vfoot foot 0 0}}
            vector threshold expression {@INSTANCE[vth]}
        }
        mp_a {
            devices {XMP_A {drain gate iovdd iovdd}} sweep vgate
            sources {{viovdd iovdd 0 VDDIO} {vgate gate 0 0} {vdrain gate drain 0}}
            vector current expression {-i(vdrain)}
        }
        mp_feed {
            devices {XMP_FEED {0 0 source iovdd}} sweep vfoot
            sources {{viovdd iovdd 0 VDDIO} {vfoot foot 0 0} {vsense foot source 0}}
            vector current expression {i(vsense)}
        }
        mp_b {
            devices {XMP_B {0 foot foot iovdd}} sweep vfoot
            sources {{viovdd iovdd 0 VDDIO} {vfoot foot 0 0}}
            vector threshold expression {@INSTANCE[vth]}
        }
        mn_stack {
            devices {XMN_B {drain gate foot 0} XMN_A {foot gate 0 0}} sweep vgate
            sources {{vgate gate 0 0} {vdrain drain gate 0}}
            vector current expression {-i(vdrain)}
        }
        mp_stack {
            devices {XMP_A {foot gate iovdd iovdd} XMP_FEED {0 0 foot iovdd}} sweep vgate
            sources {{viovdd iovdd 0 VDDIO} {vgate gate 0 0}}
            vector foot expression {v(foot)}
        }
        mp_b_drive {
            devices {XMP_A {foot gate iovdd iovdd} XMP_FEED {0 0 foot iovdd} XMP_B {drain gate copy iovdd}}
            sweep vgate
            sources {{viovdd iovdd 0 VDDIO} {vgate gate 0 0} {ecopy copy 0 foot 0 1} {vsense drain 0 0}}
            vector current expression {i(vsense)}
        }
    }

    # Nodes and devices of the states deck, by the names of the report
    variable nodes   {stage1 foot_n foot_p}
    variable members {
        mn_a XMN_A sg13_hv_nmos  mn_b XMN_B sg13_hv_nmos  mn_feed XMN_FEED sg13_hv_nmos
        mp_a XMP_A sg13_hv_pmos  mp_b XMP_B sg13_hv_pmos  mp_feed XMP_FEED sg13_hv_pmos
    }
}

proc receiver_hand::fail {message} {
    return -code error -errorcode {RECEIVER_HAND} "hand: $message"
}

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

proc receiver_hand::corner {} {
    variable process
    variable temp
    variable vddio
    devices::point $process $temp $vddio
}

proc receiver_hand::curve_deck {name netlist corner} {
    variable curves
    variable step
    variable cell
    if {![dict exists $curves $name]} {
        fail "no curve $name (known: [dict keys $curves])"
    }
    set curve [dict get $curves $name]
    set vddio [dict get $corner vddio]
    set body [lmap source [dict get $curve sources] {string map [list VDDIO $vddio] $source}]
    set lines {}
    dict for {device nodes} [dict get $curve devices] {
        lappend lines [devices::line $netlist $device $nodes]
    }
    lappend body {*}$lines

    # A threshold is that of the first device of the deck
    set vector [dict get $curve vector]
    set expression [string map [list INSTANCE [devices::instance [lindex $lines 0]]] [dict get $curve expression]]
    set control [list \
        "set wr_singlescale" \
        "set wr_vecnames"]
    if {[string match @* $expression]} {
        lappend control "save $expression"
    }
    lappend control \
        "dc [dict get $curve sweep] 0 $vddio $step" \
        "let $vector = $expression" \
        "wrdata $name.txt $vector"
    set what [expr {[llength $lines] == 1 ? "alone" : "together"}]
    devices::deck "$name  [join [dict keys [dict get $curve devices]] {, }] of $cell $what" $corner $body $control
}

# The schematic with the pad swept up and down as the bench sweeps it, with
# the nodes and device currents printed at the given pad voltages of each
# sweep: a dict of sweep (up or down) to a dict of label to pad voltage.
proc receiver_hand::states_deck {netlist corner pads} {
    variable cell
    variable nodes
    variable members
    variable pad_top
    variable pad_step
    set saves [lmap node $nodes {format "v(xin.%s)" $node}]
    foreach {name device model} $members {
        lappend saves [format "@n.xin.%s.n%s\[ids\]" [string tolower $device] $model]
    }
    set body [list \
        [string trimright $netlist] \
        "vvdd   vdd   0 [dict get $corner vdd]" \
        "vvss   vss   0 0" \
        "viovdd iovdd 0 [dict get $corner vddio]" \
        "viovss iovss 0 0" \
        "vpad   pad   0 0" \
        "xin    iovdd iovss p2c pad vdd vss $cell"]
    set control [list "save v(pad) v(p2c) [join $saves]"]
    foreach sweep {up down} {
        if {$sweep eq "up"} {
            lappend control "dc vpad 0 $pad_top $pad_step"
        } else {
            lappend control "dc vpad $pad_top 0 -$pad_step"
        }
        dict for {label pad} [dict get $pads $sweep] {
            foreach node $nodes vector [lrange $saves 0 [llength $nodes]-1] {
                lappend control [format "meas dc %s_%s_%s find %s at=%.6f" $sweep $label $node $vector $pad]
            }
            foreach {name device model} $members vector [lrange $saves [llength $nodes] end] {
                lappend control [format "meas dc %s_%s_%s find %s at=%.6f" $sweep $label $name $vector $pad]
            }
        }
    }
    devices::deck "states  Nodes and currents of the first stage of $cell" $corner $body $control
}

# ------------------------------------------------------------------------------
# Curves
# ------------------------------------------------------------------------------

# Every curve of a folder, each checked for its sign: a current that never
# flows, or a threshold or foot voltage that is not positive, means a wrong
# deck or model.
proc receiver_hand::read_curves {folders} {
    variable curves
    set found [dict create]
    foreach name [dict keys $curves] {
        if {![dict exists $folders $name]} {
            fail "no run folder for the curve $name"
        }
        set vector [dict get $curves $name vector]
        set curve [devices::read_curve [file join [dict get $folders $name] $name.txt] $vector]
        set values [lindex $curve 1]
        if {$vector in {threshold foot}} {
            if {[tcl::mathfunc::min {*}$values] <= 0.0} {
                fail "$name: a $vector of [tcl::mathfunc::min {*}$values] V is not positive"
            }
        } elseif {[tcl::mathfunc::max {*}$values] <= 0.0} {
            fail "$name: the current never flows into the drain, so the deck or its sign is wrong"
        }
        dict set found $name $curve
    }
    return $found
}

# ------------------------------------------------------------------------------
# Switching points
# ------------------------------------------------------------------------------

# Root of a command between two points where its value changes sign.
proc receiver_hand::root {command low high} {
    set at_low [{*}$command $low]
    set at_high [{*}$command $high]
    if {($at_low < 0) == ($at_high < 0)} {
        fail "no change of sign between $low and $high ($at_low, $at_high)"
    }
    for {set count 0} {$count < 60} {incr count} {
        set middle [expr {($low + $high) / 2.0}]
        set value [{*}$command $middle]
        if {($value < 0) == ($at_low < 0)} {
            set low $middle
            set at_low $value
        } else {
            set high $middle
        }
    }
    expr {($low + $high) / 2.0}
}

# The one root of a command along a rising grid. A command without a root,
# or with more than one, fails, because the balance then decides nothing.
proc receiver_hand::only_root {command grid what} {
    set found {}
    set previous {}
    foreach x $grid {
        set value [{*}$command $x]
        if {$previous ne "" && ($value < 0) != ([lindex $previous 1] < 0)} {
            lappend found [list [lindex $previous 0] $x]
        }
        set previous [list $x $value]
    }
    if {[llength $found] != 1} {
        fail "$what: the balance changes sign [llength $found] times between [lindex $grid 0] and [lindex $grid end] V"
    }
    root $command {*}[lindex $found 0]
}

# foot_n one threshold of MN_B, at its own source voltage, below the pad.
proc receiver_hand::foot_n {curves pad} {
    set threshold [dict get $curves mn_b]
    set sweep [lindex $threshold 0]
    root [list apply {{threshold pad x} {expr {$x + [devices::at $threshold $x] - $pad}}} $threshold $pad] \
        [lindex $sweep 0] [lindex $sweep end]
}

# foot_p one threshold of MP_B, at its own source voltage, above the pad.
proc receiver_hand::foot_p {curves pad} {
    set threshold [dict get $curves mp_b]
    set sweep [lindex $threshold 0]
    root [list apply {{threshold pad x} {expr {$x - [devices::at $threshold $x] - $pad}}} $threshold $pad] \
        [lindex $sweep 0] [lindex $sweep end]
}

proc receiver_hand::rise_balance {curves pad} {
    expr {[devices::at [dict get $curves mn_a] $pad] - [devices::at [dict get $curves mn_feed] [foot_n $curves $pad]]}
}

# Pad voltage at which MP_B begins to conduct on the falling sweep: MP_A
# carries what MP_FEED draws from foot_p, with foot_p one threshold of MP_B
# above the pad. VT- lies well below it, because the NMOS stack still holds
# stage1 at vss when MP_B begins to conduct.
proc receiver_hand::onset_balance {curves pad} {
    expr {[devices::at [dict get $curves mp_a] $pad] - [devices::at [dict get $curves mp_feed] [foot_p $curves $pad]]}
}

# VT- is taken where the current MP_B delivers into stage1 equals the most
# the NMOS stack can sink. MP_B has its gate on the pad, its drain at vss
# and its source at foot_p as MP_A and MP_FEED set it with stage1 at vss,
# without the load of MP_B itself. The stack of MN_A and MN_B, gates on the
# pad, is taken at its saturation current with its drain tied to the gates,
# because with stage1 at vss it sinks nothing. The feedback of MP_FEED and
# MN_FEED on a rising stage1 is neglected until the stack is overcome.
# The stack's current is scaled to show how far a wrong current moves VT-.
proc receiver_hand::fall_balance {curves scale pad} {
    expr {[devices::at [dict get $curves mp_b_drive] $pad] - $scale * [devices::at [dict get $curves mn_stack] $pad]}
}

proc receiver_hand::fall_point {curves {scale 1.0}} {
    foreach name {mn_stack mp_stack mp_b_drive} {
        if {![dict exists $curves $name]} {
            fail "no curve $name"
        }
    }
    lassign [dict get $curves mp_b_drive] sweep_drive
    lassign [dict get $curves mp_stack] sweep_foot
    set low [expr {max([lindex $sweep_drive 0], [lindex $sweep_foot 0])}]
    set high [expr {min([lindex $sweep_drive end], [lindex $sweep_foot end])}]
    set grid {}
    foreach pad [lindex [dict get $curves mn_stack] 0] {
        if {$pad >= $low && $pad <= $high} {
            lappend grid $pad
        }
    }
    only_root [list receiver_hand::fall_balance $curves $scale] $grid "VT-"
}

# The two currents of the VT- model at one pad voltage, and foot_p.
proc receiver_hand::fall_model {curves pad} {
    dict create \
        drive [devices::at [dict get $curves mp_b_drive] $pad] \
        stack [devices::at [dict get $curves mn_stack] $pad] \
        foot_p [devices::at [dict get $curves mp_stack] $pad]
}

# Both switching points of the hand calculation, with the foot voltage and
# the current at each, and the onset of MP_B. VT+ is where MN_A carries what
# MN_FEED feeds into foot_n.
proc receiver_hand::points {curves} {
    foreach name {mn_a mn_feed mn_b mp_a mp_feed mp_b mn_stack mp_stack mp_b_drive} {
        if {![dict exists $curves $name]} {
            fail "no curve $name"
        }
    }
    lassign [dict get $curves mn_b] sweep_n values_n
    lassign [dict get $curves mp_b] sweep_p values_p
    set lowest [expr {[lindex $sweep_n 0] + [lindex $values_n 0]}]
    set highest [expr {[lindex $sweep_p end] - [lindex $values_p end]}]
    set grid_rise {}
    set grid_onset {}
    foreach pad [lindex [dict get $curves mn_a] 0] {
        if {$pad > $lowest && $pad <= [lindex $sweep_n end]} {
            lappend grid_rise $pad
        }
    }
    foreach pad [lindex [dict get $curves mp_a] 0] {
        if {$pad < $highest && $pad >= [lindex $sweep_p 0]} {
            lappend grid_onset $pad
        }
    }
    set rise [only_root [list receiver_hand::rise_balance $curves] $grid_rise "VT+"]
    set onset [only_root [list receiver_hand::onset_balance $curves] $grid_onset "onset of MP_B"]
    set fall [fall_point $curves]
    dict create \
        rise $rise \
        foot_n [foot_n $curves $rise] \
        current_rise [devices::at [dict get $curves mn_a] $rise] \
        fall $fall \
        foot_p [devices::at [dict get $curves mp_stack] $fall] \
        current_fall [devices::at [dict get $curves mn_stack] $fall] \
        onset $onset \
        foot_onset [foot_p $curves $onset] \
        current_onset [devices::at [dict get $curves mp_a] $onset]
}

# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

# Error of each hand point against the simulated one, the worse edge, and
# whether both lie within the bound with VT+ above VT- in both.
proc receiver_hand::compare {hand simulated bound} {
    foreach {what figures} [list hand $hand simulated $simulated] {
        foreach edge {rise fall} {
            if {![dict exists $figures $edge]} {
                fail "the $what figures have no $edge point"
            }
            set value [dict get $figures $edge]
            if {![measure::finite $value] || $value <= 0.0} {
                fail "the $what $edge point '$value' is no positive number"
            }
        }
    }
    if {![measure::finite $bound] || $bound <= 0.0} {
        fail "the bound '$bound' is no positive number"
    }
    set result [dict create]
    foreach edge {rise fall} {
        dict set result ${edge}_error [expr {[dict get $hand $edge] / [dict get $simulated $edge] - 1.0}]
    }
    set worst rise
    if {abs([dict get $result fall_error]) > abs([dict get $result rise_error])} {
        set worst fall
    }
    set ordered [expr {[dict get $hand rise] > [dict get $hand fall] && [dict get $simulated rise] > [dict get $simulated fall]}]
    dict set result worst $worst
    dict set result worst_error [dict get $result ${worst}_error]
    dict set result ordered $ordered
    dict set result ok [expr {$ordered && abs([dict get $result worst_error]) <= $bound}]
    return $result
}

proc receiver_hand::simulated {log} {
    set figures [sizing::log_figures $log {vth_rise vth_fall}]
    dict create rise [dict get $figures vth_rise] fall [dict get $figures vth_fall]
}

# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

proc receiver_hand::report {corner hand simulated result checks states pads} {
    variable cell
    variable bound
    variable nodes
    variable members
    set lines [list \
        [format "Switching points of %s at %s, %g C, vddio %g V, vdd %g V" $cell \
            [dict get $corner process] [dict get $corner temp] [dict get $corner vddio] [dict get $corner vdd]] \
        "" \
        [format "%-5s  %10s  %9s  %13s  %15s  %9s" edge "hand (V)" "foot (V)" "current (uA)" "simulated (V)" "error (%)"]]
    foreach edge {rise fall} foot {foot_n foot_p} {
        lappend lines [format "%-5s  %10.3f  %9.3f  %13.1f  %15.4f  %+9.1f" $edge \
            [dict get $hand $edge] [dict get $hand $foot] [expr {[dict get $hand current_$edge] * 1e6}] \
            [dict get $simulated $edge] [expr {[dict get $result ${edge}_error] * 100.0}]]
    }
    lappend lines "" \
        [format "Hysteresis: %.3f V from the hand calculation, %.4f V simulated." \
            [expr {[dict get $hand rise] - [dict get $hand fall]}] \
            [expr {[dict get $simulated rise] - [dict get $simulated fall]}]] \
        [format "Worse edge: %s at %+.1f %% against a bound of %g %%. VT+ above VT- in both: %s." \
            [dict get $result worst] [expr {[dict get $result worst_error] * 100.0}] [expr {$bound * 100.0}] \
            [expr {[dict get $result ordered] ? "yes" : "no"}]] \
        [format "MP_B begins to conduct at a pad of %.3f V (foot_p %.3f V, MP_A %.1f uA), %+.1f %% from the simulated VT-." \
            [dict get $hand onset] [dict get $hand foot_onset] [expr {[dict get $hand current_onset] * 1e6}] \
            [expr {([dict get $hand onset] / [dict get $simulated fall] - 1.0) * 100.0}]] \
        [format "At a pad of %.4f V the VT- model gives MP_B %.1f uA, the NMOS stack %.1f uA and foot_p %.3f V." \
            [dict get $checks pad] [expr {[dict get $checks drive] * 1e6}] [expr {[dict get $checks stack] * 1e6}] \
            [dict get $checks foot_p]] \
        [format "With the NMOS stack's current doubled VT- moves to %.3f V (%+.1f %%), and halved to %.3f V (%+.1f %%)." \
            [dict get $checks doubled] [expr {([dict get $checks doubled] / [dict get $simulated fall] - 1.0) * 100.0}] \
            [dict get $checks halved] [expr {([dict get $checks halved] / [dict get $simulated fall] - 1.0) * 100.0}]] \
        "" \
        "Nodes (V) and device currents (uA) of the schematic on each sweep" \
        ""
    set header [format "%-5s  %-12s  %7s" sweep point "pad"]
    foreach node $nodes {
        append header [format "  %7s" $node]
    }
    foreach {name device model} $members {
        append header [format "  %8s" $name]
    }
    lappend lines $header
    foreach sweep {up down} {
        dict for {label pad} [dict get $pads $sweep] {
            set line [format "%-5s  %-12s  %7.3f" $sweep $label $pad]
            foreach node $nodes {
                append line [format "  %7.3f" [dict get $states ${sweep}_${label}_$node]]
            }
            foreach {name device model} $members {
                append line [format "  %8.2f" [expr {abs([dict get $states ${sweep}_${label}_$name]) * 1e6}]]
            }
            lappend lines $line
        }
    }
    lappend lines "" [expr {[dict get $result ok] ? "PASS" : "FAIL"}]
    join $lines \n
}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

proc receiver_hand::main {argv} {
    variable root
    variable bench
    variable cell
    variable curves
    variable workers
    variable bound
    variable members
    variable nodes
    variable before
    set usage "usage: hand.tcl ?-workers N?"
    lassign [sizing::take_workers $argv $workers $usage] workers argv
    if {[llength $argv] > 0} {
        fail $usage
    }
    if {[auto_execok ngspice] eq ""} {
        fail "ngspice is not on PATH"
    }
    set netlist [sizing::read_file [file join $root build spice $cell.spice] "schematic netlist"]
    set corner [corner]
    set out [file join $root build receiver hand]
    file mkdir $out

    set sizing::written_for $cell
    set jobs {}
    foreach name [dict keys $curves] {
        lappend jobs [dict create name $name text [curve_deck $name $netlist $corner]]
    }
    lappend jobs [dict create name in_dc text [sizing::deck_text $bench $corner $netlist $cell]]
    set done [pool::run [file join $out curves] $jobs [expr {min($workers, [llength $jobs])}] devices::written]

    set found [read_curves $done]
    set hand [points $found]
    set simulated [simulated [file join [dict get $done in_dc] in_dc.log]]
    set result [compare $hand $simulated $bound]

    set pads [dict create \
        up   [dict create hand [dict get $hand rise] simulated [expr {[dict get $simulated rise] - $before}]] \
        down [dict create onset [dict get $hand onset] hand [dict get $hand fall] \
                 simulated [expr {[dict get $simulated fall] + $before}]]]
    set checks [fall_model $found [dict get $pads down simulated]]
    dict set checks pad [dict get $pads down simulated]
    dict set checks doubled [fall_point $found 2.0]
    dict set checks halved [fall_point $found 0.5]

    set job [dict create name states text [states_deck $netlist $corner $pads]]
    set folder [dict get [pool::run [file join $out states] [list $job] 1 devices::written] states]
    set names {}
    foreach sweep {up down} {
        foreach label [dict keys [dict get $pads $sweep]] {
            foreach node $nodes {
                lappend names ${sweep}_${label}_$node
            }
            foreach {name device model} $members {
                lappend names ${sweep}_${label}_$name
            }
        }
    }
    set states [sizing::log_figures [file join $folder states.log] $names]

    set text [report $corner $hand $simulated $result $checks $states $pads]
    sizing::publish $out $text
    if {![dict get $result ok]} {
        fail "the hand points miss the simulation (report in [file join $out report.txt])"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {receiver_hand::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
