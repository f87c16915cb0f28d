# ==============================================================================
# receiver_hand.test  Tests of the receiver's hand switching points
# ==============================================================================

package require Tcl 8.6
package require tcltest 2
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]

source [file join $root studies receiver hand.tcl]

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc case {name} {
    global cases
    file join $cases $name
}

proc near {a b {tolerance 1e-9}} {
    expr {abs($a - $b) <= $tolerance}
}

proc fails {script pattern} {
    set code [catch {uplevel 1 $script} message]
    expr {$code == 1 && [string match $pattern $message]}
}

# A curve sampled every 5 mV from 0 to 3.3 V.
proc sampled {body} {
    set sweep {}
    set values {}
    for {set index 0} {$index <= 660} {incr index} {
        set x [expr {$index * 0.005}]
        lappend sweep $x
        lappend values [apply [list x $body] $x]
    }
    list $sweep $values
}

# Square-law devices: MN_A four times as strong as MN_FEED, with a constant
# threshold of 0.7 V for MN_B and MN_FEED, which puts VT+ at 1.5 V. MP_A and
# MP_FEED equally strong with 0.65 V thresholds put the onset of MP_B at
# 1.325 V. The NMOS stack, four times as strong as MP_B, puts VT- at 1.0 V.
proc square_curves {{feed_scale 1.0} {stack_scale 1.0}} {
    dict create \
        mn_a       [sampled {expr {$x > 0.6 ? 4e-4 * ($x - 0.6) ** 2 : 0.0}}] \
        mn_feed    [sampled [format {expr {$x < 2.6 ? %g * 1e-4 * (2.6 - $x) ** 2 : 0.0}} $feed_scale]] \
        mn_b       [sampled {expr {0.7}}] \
        mp_a       [sampled {expr {$x < 2.65 ? 1e-4 * (2.65 - $x) ** 2 : 0.0}}] \
        mp_feed    [sampled {expr {$x > 0.65 ? 1e-4 * ($x - 0.65) ** 2 : 0.0}}] \
        mp_b       [sampled {expr {0.65}}] \
        mn_stack   [sampled [format {expr {$x > 0.6 ? %g * 4e-4 * ($x - 0.6) ** 2 : 0.0}} $stack_scale]] \
        mp_stack   [sampled {expr {2.8 - 0.2 * $x}}] \
        mp_b_drive [sampled {expr {$x < 1.8 ? 1e-4 * (1.8 - $x) ** 2 : 0.0}}]
}

# Curve files of every deck in one folder, all positive except those of the
# broken curve.
proc curve_files {folder broken} {
    file delete -force $folder
    file mkdir $folder
    set folders [dict create]
    foreach name {mn_a mn_feed mn_b mp_a mp_feed mp_b mn_stack mp_stack mp_b_drive} {
        set vector [dict get $receiver_hand::curves $name vector]
        set sign [expr {$name eq $broken ? -1 : 1}]
        set channel [open [file join $folder $name.txt] w]
        puts $channel " v-sweep  $vector"
        puts $channel " 0.0  [expr {$sign * 0.5}]"
        puts $channel " 1.0  [expr {$sign * 0.6}]"
        close $channel
        dict set folders $name $folder
    }
    return $folders
}

set simulated {rise 1.7035 fall 1.1575}

# ------------------------------------------------------------------------------
# Curves
# ------------------------------------------------------------------------------

test curve-1 {a curve is read as its sweep and values} -body {
    devices::read_curve [case receiver_curve.txt] current
} -result {{0.00000000e+00 5.00000000e-01 1.00000000e+00 1.50000000e+00} {0.00000000e+00 1.00000000e-05 4.00000000e-05 9.00000000e-05}}

test curve-2 {a missing curve fails} -body {
    fails {devices::read_curve [case receiver_nothing.txt] current} {*curve is missing*}
} -result 1

test curve-3 {a garbled number fails} -body {
    fails {devices::read_curve [case receiver_curve_garbled.txt] current} {*line 3*no pair of numbers*}
} -result 1

test curve-4 {a line cut short fails} -body {
    fails {devices::read_curve [case receiver_curve_short.txt] current} {*line 3*no pair of numbers*}
} -result 1

test curve-5 {a sweep that goes back fails} -body {
    fails {devices::read_curve [case receiver_curve_back.txt] current} {*line 4*goes from 1.0*}
} -result 1

test curve-6 {a curve of another vector fails} -body {
    fails {devices::read_curve [case receiver_curve.txt] threshold} {*not a sweep and threshold*}
} -result 1

test curve-7 {a curve of one point fails} -body {
    fails {devices::read_curve [case receiver_curve_one.txt] current} {*fewer than two points*}
} -result 1

test curve-8 {values between and at the points of the sweep} -body {
    set curve [devices::read_curve [case receiver_curve.txt] current]
    list [near [devices::at $curve 0.75] 2.5e-5 1e-15] [near [devices::at $curve 1.5] 9e-5 1e-15] \
        [near [devices::at $curve 0.0] 0.0 1e-15]
} -result {1 1 1}

test curve-9 {a point just past either end of the sweep fails} -body {
    set curve [devices::read_curve [case receiver_curve.txt] current]
    list [fails {devices::at $curve 1.5001} {*outside the sweep*}] [fails {devices::at $curve -0.0001} {*outside the sweep*}]
} -result {1 1}

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

test deck-1 {MN_A alone, gate and drain together, swept over vddio} -body {
    set text [receiver_hand::curve_deck mn_a [sizing::read_file [case receiver_netlist.spice] case] \
        {name tt process tt vdd 1.2 temp 25 vddio 3.3}]
    list [regexp -all -line {^XMN_A drain gate 0 0 sg13_hv_nmos w=5u l=0.6u ng=1 m=1$} $text] \
        [regexp -all -line {^vdrain drain gate 0$} $text] \
        [regexp -all -line {^dc vgate 0 3.3 0.005$} $text] \
        [regexp -all -line {^wrdata mn_a.txt current$} $text] \
        [regexp -all {XMN_B|XMP_A} $text] [regexp -all -line {^\.temp 25$} $text]
} -result {1 1 1 1 0 1}

test deck-2 {the threshold of MP_B is read from its model instance} -body {
    set text [receiver_hand::curve_deck mp_b [sizing::read_file [case receiver_netlist.spice] case] \
        {name ss process ss vdd 1.08 temp -40 vddio 3.6}]
    list [regexp -all -line {^XMP_B 0 foot foot iovdd sg13_hv_pmos w=4u } $text] \
        [regexp -all -line {^viovdd iovdd 0 3.6$} $text] \
        [regexp -all -line {^let threshold = @n.xmp_b.nsg13_hv_pmos\[vth\]$} $text] \
        [regexp -all -line {^save @n.xmp_b.nsg13_hv_pmos\[vth\]$} $text]
} -result {1 1 1 1}

test deck-3 {an unknown curve fails} -body {
    fails {receiver_hand::curve_deck mn_c "" {}} {*no curve mn_c*}
} -result 1

test deck-4 {a device that is not in the netlist fails} -body {
    fails {receiver_hand::curve_deck mn_a ".subckt x\n.ends" {name tt process tt vdd 1.2 temp 25 vddio 3.3}} {*0 lines of XMN_A*}
} -result 1

test deck-5 {a device line that is no kit MOS device fails} -body {
    fails {devices::line [sizing::read_file [case receiver_netlist.spice] case] XMSHORT {d g s b}} {*no kit MOS device*}
} -result 1

test deck-6 {the states deck prints every node and current at each pad voltage} -body {
    set text [receiver_hand::states_deck [sizing::read_file [case receiver_netlist.spice] case] \
        {name tt process tt vdd 1.2 temp 25 vddio 3.3} {up {hand 1.615} down {onset 1.594 hand 1.146 simulated 1.1625}}]
    list [regexp -all -line {^meas dc up_hand_\S+ find \S+ at=1.615000$} $text] \
        [regexp -all -line {^meas dc down_onset_\S+ find \S+ at=1.594000$} $text] \
        [regexp -all -line {^meas dc down_simulated_mp_b find @n.xin.xmp_b.nsg13_hv_pmos\[ids\] at=1.162500$} $text] \
        [regexp -all -line {^dc vpad 3.0 0 -0.001$} $text] \
        [regexp -all -line {^xin    iovdd iovss p2c pad vdd vss skidpad_in$} $text]
} -result {9 9 1 1 1}

test deck-7 {the NMOS stack has MN_B over MN_A, gates and drain together} -body {
    set text [receiver_hand::curve_deck mn_stack [sizing::read_file [case receiver_netlist.spice] case] \
        {name tt process tt vdd 1.2 temp 25 vddio 3.3}]
    list [regexp -all -line {^XMN_B drain gate foot 0 sg13_hv_nmos w=5u l=0.6u ng=1 m=1$} $text] \
        [regexp -all -line {^XMN_A foot gate 0 0 sg13_hv_nmos w=5u l=0.6u ng=1 m=1$} $text] \
        [regexp -all -line {^vdrain drain gate 0$} $text] \
        [regexp -all -line {^let current = -i\(vdrain\)$} $text] \
        [regexp -all {XMP_|XMN_FEED} $text]
} -result {1 1 1 1 0}

test deck-8 {MP_B takes a copy of foot_p as MP_A and MP_FEED set it, with its drain at 0 V} -body {
    set text [receiver_hand::curve_deck mp_b_drive [sizing::read_file [case receiver_netlist.spice] case] \
        {name tt process tt vdd 1.2 temp 25 vddio 3.3}]
    list [regexp -all -line {^XMP_A foot gate iovdd iovdd sg13_hv_pmos w=4u } $text] \
        [regexp -all -line {^XMP_FEED 0 0 foot iovdd sg13_hv_pmos w=2u } $text] \
        [regexp -all -line {^XMP_B drain gate copy iovdd sg13_hv_pmos w=4u } $text] \
        [regexp -all -line {^ecopy copy 0 foot 0 1$} $text] \
        [regexp -all -line {^vsense drain 0 0$} $text] \
        [regexp -all -line {^wrdata mp_b_drive.txt current$} $text]
} -result {1 1 1 1 1 1}

test deck-9 {foot_p is written from the stack of MP_A and MP_FEED alone} -body {
    set text [receiver_hand::curve_deck mp_stack [sizing::read_file [case receiver_netlist.spice] case] \
        {name tt process tt vdd 1.2 temp 25 vddio 3.3}]
    list [regexp -all -line {^let foot = v\(foot\)$} $text] [regexp -all {XMP_B|XMN_} $text] \
        [regexp -all -line {^XMP_FEED 0 0 foot iovdd } $text]
} -result {1 0 1}

# ------------------------------------------------------------------------------
# Switching points
# ------------------------------------------------------------------------------

test points-1 {square-law devices give VT+, VT- and the onset of the closed form} -body {
    set hand [receiver_hand::points [square_curves]]
    list [near [dict get $hand rise] 1.5 1e-3] [near [dict get $hand foot_n] 0.8 1e-3] \
        [near [dict get $hand fall] 1.0 1e-3] [near [dict get $hand foot_p] 2.6 1e-3] \
        [near [dict get $hand current_fall] 64e-6 1e-7] \
        [near [dict get $hand onset] 1.325 1e-3] [near [dict get $hand foot_onset] 1.975 1e-3]
} -result {1 1 1 1 1 1 1}

test points-2 {a feedback device four times as strong moves VT+ to 1.95 V} -body {
    near [dict get [receiver_hand::points [square_curves 4.0]] rise] 1.95 1e-3
} -result 1

test points-3 {a feedback device that always wins gives no VT+} -body {
    set curves [square_curves]
    dict set curves mn_feed [sampled {expr {1.0}}]
    fails {receiver_hand::points $curves} {*VT+*changes sign 0 times*}
} -result 1

test points-4 {a missing curve fails} -body {
    set curves [square_curves]
    dict unset curves mp_feed
    fails {receiver_hand::points $curves} {*no curve mp_feed*}
} -result 1

test points-5 {a current curve that never flows fails when read} -body {
    set folders [curve_files [file join $root build tests receiver_hand] mp_feed]
    fails {receiver_hand::read_curves $folders} {*mp_feed: the current never flows*}
} -result 1

test points-6 {an NMOS stack four times as strong moves VT- to 0.84 V, a quarter as strong to 1.2 V} -body {
    list [near [dict get [receiver_hand::points [square_curves 1.0 4.0]] fall] 0.84 1e-3] \
        [near [receiver_hand::fall_point [square_curves] 4.0] 0.84 1e-3] \
        [near [dict get [receiver_hand::points [square_curves 1.0 0.25]] fall] 1.2 1e-3] \
        [near [receiver_hand::fall_point [square_curves] 0.25] 1.2 1e-3]
} -result {1 1 1 1}

test points-7 {an NMOS stack that always wins gives no VT-} -body {
    set curves [square_curves]
    dict set curves mn_stack [sampled {expr {1.0}}]
    fails {receiver_hand::points $curves} {*VT-*changes sign 0 times*}
} -result 1

test points-8 {a drive that overcomes the stack again higher up fails} -body {
    set curves [square_curves]
    dict set curves mp_b_drive [sampled {expr {$x < 1.8 ? 1e-4 * (1.8 - $x) ** 2 : ($x > 2.4 && $x < 2.6 ? 1e-2 : 0.0)}}]
    fails {receiver_hand::points $curves} {*VT-*changes sign 3 times*}
} -result 1

test points-9 {a missing curve of the VT- model fails} -body {
    set curves [square_curves]
    dict unset curves mn_stack
    list [fails {receiver_hand::points $curves} {*no curve mn_stack*}] \
        [fails {receiver_hand::fall_point $curves} {*no curve mn_stack*}]
} -result {1 1}

test points-10 {a foot voltage or stack current that is not positive fails when read} -body {
    set folder [file join $root build tests receiver_hand]
    list [fails {receiver_hand::read_curves [curve_files $folder mp_stack]} {*mp_stack: a foot of -0.6 V is not positive*}] \
        [fails {receiver_hand::read_curves [curve_files $folder mn_stack]} {*mn_stack: the current never flows*}] \
        [dict size [receiver_hand::read_curves [curve_files $folder none]]] \
        [fails {receiver_hand::read_curves [dict remove [curve_files $folder none] mp_b_drive]} \
            {*no run folder for the curve mp_b_drive*}]
} -result {1 1 9 1}

test points-11 {the model's currents and foot_p at one pad voltage} -body {
    set model [receiver_hand::fall_model [square_curves] 1.2]
    list [near [dict get $model drive] 36e-6 1e-9] [near [dict get $model stack] 144e-6 1e-9] \
        [near [dict get $model foot_p] 2.56 1e-9]
} -result {1 1 1}

# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

test compare-1 {points within the bound pass} -body {
    set result [receiver_hand::compare {rise 1.615 fall 1.146} $simulated 0.15]
    list [dict get $result ok] [dict get $result worst] [dict get $result ordered]
} -result {1 rise 1}

test compare-2 {a rise just inside and just past 15 %} -body {
    list \
        [dict get [receiver_hand::compare [list rise [expr {1.7035 * 1.1499}] fall 1.1575] $simulated 0.15] ok] \
        [dict get [receiver_hand::compare [list rise [expr {1.7035 * 1.1501}] fall 1.1575] $simulated 0.15] ok]
} -result {1 0}

test compare-3 {a fall just inside and just past 15 % below} -body {
    list \
        [dict get [receiver_hand::compare [list rise 1.7035 fall [expr {1.1575 * 0.8501}]] $simulated 0.15] ok] \
        [dict get [receiver_hand::compare [list rise 1.7035 fall [expr {1.1575 * 0.8499}]] $simulated 0.15] ok]
} -result {1 0}

test compare-4 {a fall just inside and just past 15 % above} -body {
    list \
        [dict get [receiver_hand::compare [list rise 1.7035 fall [expr {1.1575 * 1.1499}]] $simulated 0.15] ok] \
        [dict get [receiver_hand::compare [list rise 1.7035 fall [expr {1.1575 * 1.1501}]] $simulated 0.15] ok]
} -result {1 0}

test compare-5 {the onset of MP_B taken as VT- fails on the fall} -body {
    set result [receiver_hand::compare {rise 1.615 fall 1.594} $simulated 0.15]
    list [dict get $result ok] [dict get $result worst] [dict get $result ordered]
} -result {0 fall 1}

test compare-6 {the worse edge is picked whichever it is} -body {
    set fall_worse [receiver_hand::compare {rise 1.72 fall 1.30} $simulated 0.15]
    set rise_worse [receiver_hand::compare {rise 1.50 fall 1.16} $simulated 0.15]
    list [dict get $fall_worse worst] [near [dict get $fall_worse worst_error] [expr {1.30 / 1.1575 - 1}]] \
        [dict get $rise_worse worst] [near [dict get $rise_worse worst_error] [expr {1.50 / 1.7035 - 1}]]
} -result {fall 1 rise 1}

test compare-7 {points off by a factor of 2 fail} -body {
    dict get [receiver_hand::compare {rise 0.85175 fall 0.57875} $simulated 0.15] ok
} -result 0

test compare-8 {swapped edges fail, though each lies within 15 % of the other's} -body {
    set result [receiver_hand::compare {rise 1.32 fall 1.48} {rise 1.48 fall 1.32} 0.15]
    list [dict get $result ok] [dict get $result ordered]
} -result {0 0}

test compare-9 {a missing fall point fails} -body {
    fails {receiver_hand::compare {rise 1.6} $simulated 0.15} {*hand figures have no fall point*}
} -result 1

test compare-10 {a garbled simulated point fails} -body {
    fails {receiver_hand::compare {rise 1.6 fall 1.2} {rise 1.7 fall 1.1x} 0.15} {*simulated fall point '1.1x'*}
} -result 1

# ------------------------------------------------------------------------------
# Simulated points
# ------------------------------------------------------------------------------

test simulated-1 {both points are read from the bench's log} -body {
    receiver_hand::simulated [case receiver_in_dc.out]
} -result {rise 1.703500e+00 fall 1.157500e+00}

test simulated-2 {a failed measure fails} -body {
    fails {receiver_hand::simulated [case receiver_in_dc_failed.out]} {*measure vth_fall failed*}
} -result 1

test simulated-3 {a missing log fails} -body {
    fails {receiver_hand::simulated [case receiver_nothing.out]} {*missing*}
} -result 1

cleanupTests
