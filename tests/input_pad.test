# ==============================================================================
# input_pad.test  Tests of the receiver floorplan and its checks
# ==============================================================================

package require Tcl 8.6
package require tcltest 2
namespace import ::tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set library [file join $root layout lib]
set kit_tcl [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.tcl]

# The plan needs only the frame and the kit's rule values, not Magic, so the
# library is read into a plain tclsh with the ruleset taken from the kit.
namespace eval sg13g2 {
    variable ruleset [dict create]
}
set handle [open $kit_tcl]
foreach line [split [read $handle] \n] {
    if {[regexp {^\s*dict set ruleset\s+(\S+)\s+(\S+)} $line -> name value]} {
        dict set sg13g2::ruleset $name $value
    }
}
close $handle
if {![dict exists $sg13g2::ruleset contact_size]} {
    error "no ruleset read from $kit_tcl"
}
source [file join $root template padframe.tcl]
source [file join $library generate.tcl]
foreach part $generate::parts {
    source [file join $library $part.tcl]
}

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc fails {script pattern} {
    set code [catch {uplevel 1 $script} message]
    expr {$code == 1 && [string match $pattern $message]}
}

# Plans the receiver with some tables changed, as pairs of a variable name
# and its value, and puts the tables back afterwards
proc plan_with {changes} {
    set saved {}
    foreach {name value} $changes {
        dict set saved $name [set skidpad::$name]
        set skidpad::$name $value
    }
    set code [catch {skidpad::receiver_plan $skidpad::receiver_sizes} result options]
    dict for {name value} $saved {
        set skidpad::$name $value
    }
    return -options $options $result
}

proc columns_with {index value} {
    lreplace $skidpad::receiver_columns $index $index $value
}

proc devices_with {instance stripes} {
    set devices $skidpad::receiver_devices
    dict set devices $instance stripes $stripes
    return $devices
}

proc reversed_ties {} {
    lreverse $skidpad::receiver_ties
}

# ------------------------------------------------------------------------------
# Drawn plan
# ------------------------------------------------------------------------------

test input-1 {the drawn tables plan p2c on the core pin and the wells apart} -body {
    plan_with {}
    set places [skidpad::plan_value places]
    set tracks [skidpad::plan_value tracks]
    lassign [skidpad::core_pin_box] x0 - x1
    set p2c [skidpad::stripe_centre $skidpad::receiver_sizes MLV2_N [dict get $places MLV2_N] 1]
    lassign [dict get [skidpad::plan_value wells] iovdd] - - iovdd_x1
    lassign [dict get [skidpad::plan_value wells] vdd] vdd_x0
    list [expr {abs($p2c - ($x0 + $x1) / 2.0) < 0.003}] \
        [expr {[dict get $tracks foot_n] < [dict get $tracks foot_p]}] \
        [expr {$vdd_x0 - $iovdd_x1 >= 1.8}]
} -result {1 1 1}

# ------------------------------------------------------------------------------
# Columns and tracks
# ------------------------------------------------------------------------------

test input-2 {an NMOS net above the PMOS net of its column fails} -body {
    fails {plan_with {receiver_tracks {{pad stage2} {foot_p stage3} {stage1} {iovdd} {foot_n}}}} \
        {*runs foot_n up and foot_p down past each other}
} -result 1

# MLV2_P then stands with its first stripe on the core pin, which puts its
# stage3 stripe 0.51 um from the p2c stripe of MLV2_N.
test input-3 {a PMOS net beside the p2c run fails} -body {
    set devices [devices_with MLV2_P {p2c stage3 p2c}]
    fails {plan_with [list receiver_devices $devices]} \
        {*runs p2c up and stage3 down past each other}
} -result 1

test input-4 {the device under the core pin needs a p2c stripe} -body {
    set devices [devices_with MLV2_N {vss stage3}]
    fails {plan_with [list receiver_devices $devices]} \
        {*MLV2_N under the core pin has no p2c stripe}
} -result 1

# The stage2 run nearest the pad strap is the MHV_P stripe at x 26.03, so a
# strap centred at 25.44 leaves 0.59 um between the track ends' points and
# one at 25.46 leaves 0.57, against 0.58 for two track ends and a space.
test input-5 {nets on one track 0.59 um apart pass, 0.57 um fail} -body {
    set rules $skidpad::receiver_rules
    plan_with [list receiver_rules [dict replace $rules pad_strap {24.44 26.44}]]
    set near [dict replace $rules pad_strap {24.46 26.46}]
    list [fails {plan_with [list receiver_rules $near]} {pad and stage2 share a track 0.57 um apart}] \
        [fails {plan_with [list receiver_rules $near \
                    receiver_tracks {{stage2 pad} {foot_n stage3} {stage1} {iovdd} {foot_p}}]} \
             {pad and stage2 share a track 0.57 um apart}]
} -result {1 1}

test input-6 {nets whose runs overlap on one track fail} -body {
    fails {plan_with {receiver_tracks {{pad stage2} {foot_n stage1} {stage3} {iovdd} {foot_p}}}} \
        {foot_n and stage1 share a track -* um apart}
} -result 1

test input-7 {a track net that no device has fails} -body {
    fails {plan_with {receiver_tracks {{pad stage2} {foot_n stage3} {stage1} {iovdd} {foot_p} {spare}}}} \
        {track net spare reaches no device}
} -result 1

# ------------------------------------------------------------------------------
# Wells and ties
# ------------------------------------------------------------------------------

# The iovdd well ends at x 20.88 and the vdd well starts 1.3 um left of the
# column 3 place, so the wells are 1.81 um apart at 23.99 and 1.79 at 23.97.
test input-8 {wells of different nets 1.81 um apart pass, 1.79 um fail} -body {
    plan_with [list receiver_columns [columns_with 3 23.99]]
    list [fails {plan_with [list receiver_columns [columns_with 3 23.97]]} \
              {iovdd and vdd wells are 1.79 um apart}] \
        [fails {plan_with [list receiver_columns [columns_with 3 23.97] receiver_ties [reversed_ties]]} \
              {vdd and iovdd wells are 1.79 um apart}]
} -result {1 1}

# The thick-oxide vdd tie ends at x 27.66 and the thin-oxide one starts
# 0.6 um left of the column 4 place.
test input-9 {thick and thin oxide ties 2.01 um apart pass, 1.99 um fail} -body {
    plan_with [list receiver_columns [columns_with 4 30.27]]
    list [fails {plan_with [list receiver_columns [columns_with 4 30.25]]} \
              {n_hv tie of MHV_P is 1.99 um from the n_lv tie}] \
        [fails {plan_with [list receiver_columns [columns_with 4 30.25] receiver_ties [reversed_ties]]} \
              {n_lv tie of MLV1_P is 1.99 um from the n_hv tie}]
} -result {1 1}

# ------------------------------------------------------------------------------
# Broken tables
# ------------------------------------------------------------------------------

test input-10 {a stripe list that does not fit the fingers fails} -body {
    set devices [devices_with MHV_P {vdd stage2}]
    fails {plan_with [list receiver_devices $devices]} \
        {receiver device MHV_P has 2 fingers but 2 stripe nets}
} -result 1

test input-11 {a device missing from the size table fails} -body {
    set sizes [dict remove $skidpad::receiver_sizes MN_FEED]
    set code [catch {skidpad::receiver_plan $sizes} message]
    list $code $message
} -result {1 {size table has no device MN_FEED}}

cleanupTests
