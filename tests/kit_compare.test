# ==============================================================================
# kit_compare.test  Tests of the kit comparison driver
# ==============================================================================

package require Tcl 8.6
package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build tests kit_compare]

source [file join $root char kit_compare.tcl]

file delete -force $work
file mkdir $work

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc write_case {name text} {
    global work
    set path [file join $work $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

proc near {a b {tolerance 1e-15}} {
    expr {abs($a - $b) <= $tolerance}
}

proc fails {script pattern} {
    set code [catch {uplevel 1 $script} message]
    expr {$code == 1 && [string match $pattern $message]}
}

set clean_log [write_case clean.log "Circuit: kit_compare edge\nNo. of Data Rows : 13\n"]

source [file join $root tests cases char_waves.tcl]

proc waves_case {name columns} {
    global work
    wave_file [file join $work $name.txt] $columns
}

# 10 % to 90 % transitions, and the rising edge less 0.5 pF charged to 3.3 V
set expect_rise_energy [expr {3.3 * $wave_rise_charge + 1.2 * $wave_vdd_charge - 0.5e-12 * 3.3 * 3.3}]
set expect_fall_energy [expr {3.3 * $wave_fall_charge + 1.2 * $wave_vdd_charge}]

# The case waveforms' 1 uA on iovdd is its static current in both states
set static {rise {vdd 0 iovdd 1e-6} fall {vdd 0 iovdd 1e-6}}

proc edges {path order} {
    global clean_log static
    kit_compare::edge_figures $clean_log $path \
        [list [list [lindex $order 0] 0.95e-9] [list [lindex $order 1] 10.95e-9]] \
        20e-9 1.2 3.3 0.5e-12 $static
}

# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------

test edge-1 {rising then falling edge: delay, transition and energy} -body {
    set figures [edges [waves_case low_first $low_first] {rise fall}]
    list \
        [near [dict get $figures rise delay] 1.45e-9] \
        [near [dict get $figures fall delay] 1.45e-9] \
        [near [dict get $figures rise transition] 0.8e-9] \
        [near [dict get $figures fall transition] 0.8e-9] \
        [near [dict get $figures rise energy] $expect_rise_energy 1e-16] \
        [near [dict get $figures fall energy] $expect_fall_energy 1e-16]
} -result {1 1 1 1 1 1}

test edge-2 {falling then rising edge: the load comes off the rising edge only} -body {
    set figures [edges [waves_case high_first $high_first] {fall rise}]
    list \
        [near [dict get $figures rise delay] 1.45e-9] \
        [near [dict get $figures fall delay] 1.45e-9] \
        [near [dict get $figures rise energy] $expect_rise_energy 1e-16] \
        [near [dict get $figures fall energy] $expect_fall_energy 1e-16]
} -result {1 1 1 1}

test edge-3 {edges given in the wrong order for the waveform fail} -body {
    fails {edges [waves_case order $low_first] {fall rise}} "*v(pad) is at 0 V at 0.95 ns, not within 0.5 % of 3.3 V*"
} -result 1

test edge-4 {a pad just inside the settling band passes, just outside fails} -body {
    set inside [expr {3.3 * (1 - 0.005) + 1e-6}]
    set outside [expr {3.3 * (1 - 0.005) - 1e-6}]
    set results {}
    foreach level [list $inside $outside] name {inside outside} {
        set columns $low_first
        dict set columns v(pad) [list 0 0 0 0 $level $level $level $level $level $level 0 0 0]
        lappend results [catch {edges [waves_case $name $columns] {rise fall}} message]
    }
    set results
} -result {0 1}

test edge-5 {a pad just past the 90 % level gives a transition, just short of it fails} -setup {
    set saved $kit_compare::settle
    set kit_compare::settle 0.2
} -body {
    set past [expr {3.3 * 0.9 + 1e-6}]
    set short [expr {3.3 * 0.9 - 1e-6}]
    set results {}
    foreach level [list $past $short] name {past short} {
        set columns $low_first
        dict set columns v(pad) [list 0 0 0 0 $level $level $level $level $level 3.3 0 0 0]
        set code [catch {edges [waves_case $name $columns] {rise fall}} figures]
        lappend results $code
        if {$code == 0} {
            lappend results [near [dict get $figures rise transition] [expr {(2.97 - 0.33) / $past * 1e-9}] 1e-18]
        } else {
            lappend results [string match "*never rises through 2.97*" $figures]
        }
    }
    set results
} -cleanup {
    set kit_compare::settle $saved
} -result {0 1 1 1}

test edge-6 {a run that ends short of its stop time fails} -body {
    set columns $low_first
    dict set columns time [lreplace $grid end end 19]
    fails {edges [waves_case short_run $columns] {rise fall}} "*ends at 19 ns, short of 20 ns*"
} -result 1

test edge-7 {the lowest and highest pad level of a run, a dip below ground included} -body {
    set columns $low_first
    dict set columns v(pad) {0 0 0 0 3.3 3.3 3.3 3.3 3.3 3.3 0 -0.004 0}
    dict get [edges [waves_case dip $columns] {rise fall}] pad_range
} -result {-0.004 3.3}

# ------------------------------------------------------------------------------
# Missing and garbled output
# ------------------------------------------------------------------------------

test output-1 {a missing waveform file fails} -body {
    fails {edges [file join $work nowhere.txt] {rise fall}} "*waveform file is missing*"
} -result 1

test output-2 {a missing log fails} -body {
    set path [waves_case no_log $low_first]
    fails {kit_compare::edge_figures [file join $work nowhere.log] $path \
        {{rise 0.95e-9} {fall 10.95e-9}} 20e-9 1.2 3.3 0.5e-12 $static} "*ngspice log is missing*"
} -result 1

test output-3 {a garbled waveform line fails} -body {
    set path [waves_case garbled $low_first]
    set handle [open $path a]
    puts $handle "2.1e-08 1.2 3.3 0 0 -1e-6-"
    close $handle
    fails {edges $path {rise fall}} "*is no finite number*"
} -result 1

test output-4 {a log with ngspice's time step failure fails} -body {
    set log [write_case timestep.log "doAnalyses: TRAN:  Timestep too small; time = 6.745e-09, timestep = 1.25e-23: trouble with node \"d.xdut.xnclamp.xdgate.d1#internal\"\n"]
    set path [waves_case timestep $low_first]
    fails {kit_compare::edge_figures $log $path {{rise 0.95e-9} {fall 10.95e-9}} 20e-9 1.2 3.3 0.5e-12 $static} "*Timestep too small*"
} -result 1

# The 1 uA that the static current lacks holds over the last 1 ns of the
# rising window, so it counts over all 10 ns of it.
test edge-8 {a static current 1 uA short of the run's adds its charge over the window to the energy and the tail} -body {
    set figures [kit_compare::edge_figures $clean_log [waves_case static_low $low_first] \
        {{rise 0.95e-9} {fall 10.95e-9}} 20e-9 1.2 3.3 0.5e-12 {rise {vdd 0 iovdd 0} fall {vdd 0 iovdd 1e-6}}]
    list [near [dict get $figures rise energy] [expr {$expect_rise_energy + 3.3 * 1e-6 * 10e-9}] 1e-16] \
         [near [dict get $figures rise tail] [expr {3.3 * 1e-6 * 10e-9}] 1e-20] \
         [dict get $figures fall tail]
} -result {1 1 0.0}

test static-1 {static currents of both states are read from the log, c2p high after the rising edge} -body {
    set log [write_case static_good.log "static0_vdd = 1.5e-10\nstatic0_iovdd = 2.5e-11\nstatic1_vdd = 6.0e-11\nstatic1_iovdd = 3.0e-11\n"]
    kit_compare::static_figures $log
} -result {rise {vdd 6.0e-11 iovdd 3.0e-11} fall {vdd 1.5e-10 iovdd 2.5e-11}}

test static-2 {a static log without one of its currents fails, and a missing log} -body {
    set log [write_case static_short.log "static0_vdd = 1.5e-10\nstatic0_iovdd = 2.5e-11\nstatic1_vdd = 6.0e-11\n"]
    list [fails {kit_compare::static_figures $log} "*no figure static1_iovdd*"] \
         [fails {kit_compare::static_figures [file join $work nowhere_static.log]} "*ngspice log is missing*"]
} -result {1 1}

test static-3 {edges without the static currents of a state fail} -body {
    fails {kit_compare::edge_figures $clean_log [waves_case no_static $low_first] \
        {{rise 0.95e-9} {fall 10.95e-9}} 20e-9 1.2 3.3 0.5e-12 {rise {vdd 0 iovdd 1e-6}}} "*no static current of vdd after the fall edge*"
} -result 1

test dc-1 {pad currents are read from the log} -body {
    set figures [kit_compare::dc_figures [write_case dc_good.log "iol = 3.026176e-02\nioh = 2.077569e-02\n"]]
    list [dict get $figures iol] [dict get $figures ioh]
} -result {3.026176e-02 2.077569e-02}

test dc-2 {a log without ioh fails} -body {
    fails {kit_compare::dc_figures [write_case dc_short.log "iol = 3.026176e-02\n"]} "*no figure ioh*"
} -result 1

test dc-3 {a pad current of the wrong sign fails} -body {
    fails {kit_compare::dc_figures [write_case dc_sign.log "iol = -3.0e-02\nioh = 2.0e-02\n"]} "*iol is -3.0e-02 A*"
} -result 1

# ------------------------------------------------------------------------------
# Netlists and decks
# ------------------------------------------------------------------------------

set library [write_case library.spi [join {
    ".subckt other_pad vss vdd c2p pad"
    ".ends other_pad"
    ".subckt test_pad vss vdd iovss iovdd"
    "+ c2p pad"
    "Xn pad c2p iovss iovss sg13_hv_nmos l=0.6um w=4.4um"
    ".ends test_pad"
    ".subckt short_pad vss vdd iovss iovdd c2p"
    ".ends short_pad"
    ""} \n]]

test netlist-1 {ports of one cell in a file of many, across a continuation line} -body {
    kit_compare::subckt_ports $library test_pad
} -result {vss vdd iovss iovdd c2p pad}

test netlist-2 {a cell that the file lacks fails} -body {
    fails {kit_compare::subckt_ports $library nokit_pad} "*has no .subckt nokit_pad*"
} -result 1

test netlist-3 {a cell without a pad port fails} -body {
    fails {kit_compare::subckt_ports $library short_pad} "*short_pad has the ports*"
} -result 1

test netlist-4 {a missing netlist fails} -body {
    fails {kit_compare::subckt_ports [file join $work nowhere.spi] test_pad} "*missing or empty*"
} -result 1

test diodes-1 {both transit times of the antenna diode cards are set to 0} -body {
    set source [write_case diodes.lib [join {
        ".MODEL darea D (is=1e-19 rs=2e5 tt=7e-7)"
        ".MODEL dperim D (is=1e-21 tt=7e-7 m=0.02)"
        ".MODEL dparea D (is=1e-19 tt=1e-12)"
        ""} \n]]
    set target [kit_compare::diode_models $source [file join $work diodes_out.lib]]
    set handle [open $target]
    set text [read $handle]
    close $handle
    list [regexp -all {tt=0\M} $text] [regexp {dparea D \(is=1e-19 tt=1e-12\)} $text]
} -result {2 1}

test diodes-2 {a card set without both transit times fails} -body {
    set source [write_case diodes_one.lib ".MODEL darea D (is=1e-19 tt=7e-7)\n.MODEL dperim D (is=1e-21)\n"]
    fails {kit_compare::diode_models $source [file join $work diodes_one_out.lib]} "*found 1 transit times*"
} -result 1

test deck-1 {a deck with every value given has no placeholder left} -body {
    set values [dict create cell test_pad corner tt process tt temp 25 vdd 1.2 vddio 3.3 \
        vol 0.4 voh 2.9 models /models diodes /diodes.lib netlist /test.spi \
        ports {vss vdd iovss iovdd c2p pad} options "method=gear" name test_dc step 1e-11]
    set text [kit_compare::fill kit_compare_dc.sp $values]
    list [regexp {@[A-Z_]+@} $text] [regexp {(?n)^xdut vss vdd iovss iovdd c2p pad test_pad$} $text] \
        [regexp {(?n)^alter vpad dc = 2.9$} $text]
} -result {0 1 1}

test deck-3 {the static deck takes two operating points, c2p low and then high} -body {
    set values [dict create cell test_pad corner tt process tt temp 25 vdd 1.2 vddio 3.3 \
        vol 0.4 voh 2.9 models /models diodes /diodes.lib netlist /test.spi \
        ports {vss vdd iovss iovdd c2p pad} options "method=gear" name test_static step 1e-11]
    set text [kit_compare::fill kit_compare_static.sp $values]
    list [regexp {@[A-Z_]+@} $text] [regexp -all {(?n)^op$} $text] [regexp {(?n)^vc2p c2p 0 0$} $text] \
        [regexp {(?n)^alter vc2p dc = 1.2$} $text]
} -result {0 2 1 1}

test deck-2 {a deck with a value left out fails} -body {
    fails {kit_compare::fill kit_compare_edge.sp [dict create cell test_pad]} "*is not filled*"
} -result 1

cleanupTests
