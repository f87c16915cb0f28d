# ==============================================================================
# gates.test  Tests of the gate bench and its hand estimate
# ==============================================================================

package require Tcl 8.6
package require tcltest 2
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set work  [file join $root build tests gates]

if {![info exists ::env(PDK_ROOT)]} {
    set ::env(PDK_ROOT) /opt/pdk
}
source [file join $root benches gates gates.tcl]
source [file join $root benches gates hand.tcl]
source [file join $cases gates_waves.tcl]

file delete -force $work
file mkdir $work

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc near {a b {tolerance 1e-12}} {
    expr {abs($a - $b) <= $tolerance}
}

proc fails {script pattern} {
    set code [catch {uplevel 1 $script} message]
    expr {$code == 1 && [string match $pattern $message]}
}

proc write_text {name text} {
    global work
    set path [file join $work $name]
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# The case waves on one grid through every breakpoint, in seconds.
proc case_waves {{stop 121}} {
    global gates_points
    set grid [list $stop]
    dict for {name points} $gates_points {
        foreach {time value} $points {
            lappend grid $time
        }
    }
    set grid [lsort -real -unique $grid]
    set waves [dict create time [lmap time $grid {expr {$time * 1e-9}}]]
    dict for {name points} $gates_points {
        set times [lmap {time value} $points {set time}]
        set values [lmap {time value} $points {set value}]
        dict set waves $name [lmap time $grid {measure::sample $times $values $time}]
    }
    return $waves
}

# The case waves as wrdata writes them.
proc case_text {waves} {
    set names [dict keys $waves]
    set lines [list [join $names " "]]
    set count [llength [dict get $waves time]]
    for {set index 0} {$index < $count} {incr index} {
        lappend lines [join [lmap name $names {lindex [dict get $waves $name] $index}] " "]
    }
    return "[join $lines \n]\n"
}

proc case_setup {args} {
    dict merge [gates::setup {vddio 3.3}] $args
}

proc rise_edge {{waves ""}} {
    if {$waves eq ""} {
        set waves [case_waves]
    }
    gates::edge $waves [case_setup] rise 61e-9 91e-9
}

proc fall_edge {{waves ""}} {
    if {$waves eq ""} {
        set waves [case_waves]
    }
    gates::edge $waves [case_setup] fall 91e-9 121e-9
}

# One signal of the case waves with some breakpoints replaced.
proc changed_waves {name points} {
    global gates_points
    set saved $gates_points
    dict set gates_points $name $points
    set waves [case_waves]
    set gates_points $saved
    return $waves
}

# A results dict of one corner for the hand estimate.
proc case_results {args} {
    dict merge [dict create corner tt netlist extracted/skidpad_out_comp.spice vddio 3.3 \
        edges {fall {g1n {level 0.75}} rise {g1p {level 2.2}}} \
        drive {m2_threshold 0.6 m2p_threshold 1.0}] $args
}

proc hand_rows {g1n m2 g1p m2p} {
    set result [case_results \
        edges [dict create fall [dict create g1n [dict create level $g1n]] rise [dict create g1p [dict create level $g1p]]] \
        drive [dict create m2_threshold $m2 m2p_threshold $m2p]]
    lmap row [estimate::compare $result] {lindex $row 4}
}

# ------------------------------------------------------------------------------
# Greatest, least and extremes
# ------------------------------------------------------------------------------

test least-1 {the least value, first or last} -body {
    list [gates::least {0.3 0.7 0.5}] [gates::least {0.7 0.5 0.3}]
} -result {0.3 0.3}

test least-2 {no value has no least} -body {
    fails {gates::least {}} {*no value*}
} -result 1

test extreme-1 {the greatest value in a window, early or late} -body {
    list [gates::extreme {0 1 2 3 4} {0 0.9 0.5 0.6 0} 0.5 3.5 rise] \
         [gates::extreme {0 1 2 3 4} {0 0.6 0.5 0.9 0} 0.5 3.5 rise]
} -result {0.9 0.9}

test extreme-2 {the least value in a window, early or late} -body {
    list [gates::extreme {0 1 2 3 4} {1 0.1 0.5 0.4 1} 0.5 3.5 fall] \
         [gates::extreme {0 1 2 3 4} {1 0.4 0.5 0.1 1} 0.5 3.5 fall]
} -result {0.1 0.1}

test extreme-3 {values outside the window do not count, its ends do} -body {
    list [gates::extreme {0 1 2 3 4} {5 1 1 1 5} 1 3 rise] \
         [gates::extreme {0 1 2 3 4} {5 1 1 1 5} 0.5 3 rise]
} -result {1.0 3.0}

test extreme-4 {an empty window and an unknown direction fail} -body {
    list [fails {gates::extreme {0 1 2} {0 1 0} 1 1 rise} {*empty*}] \
         [fails {gates::extreme {0 1 2} {0 1 0} 0 2 up} {*rise or fall*}]
} -result {1 1}

# ------------------------------------------------------------------------------
# Band entry
# ------------------------------------------------------------------------------

test entry-1 {a fall into the band is timed where it passes the band's top} -body {
    near [gates::entry {0 1 2 3} {1.0 1.0 0.3 0.3} 0.3 0.1 0 3] [expr {1.0 + 0.6 / 0.7}]
} -result 1

test entry-2 {a signal 0.1001 V from the level at the end fails, 0.0999 V passes} -body {
    list [fails {gates::entry {0 1 2 3} {1.0 1.0 0.4001 0.4001} 0.3 0.1 0 3} {*outside 0.1 V*}] \
         [near [gates::entry {0 1 2 3} {1.0 1.0 0.3999 0.3999} 0.3 0.1 0 3] [expr {1.0 + 0.6 / 0.6001}]] \
         [fails {gates::entry {0 1 2 3} {0.0 0.0 0.1999 0.1999} 0.3 0.1 0 3} {*outside 0.1 V*}] \
         [near [gates::entry {0 1 2 3} {0.0 0.0 0.2001 0.2001} 0.3 0.1 0 3] [expr {1.0 + 0.2 / 0.2001}]]
} -result {1 1 1 1}

test entry-3 {the last entry counts, from above or from below} -body {
    list [near [gates::entry {0 1 2 3 4} {0.0 0.3 0.5 0.3 0.3} 0.3 0.1 0 4] 2.5] \
         [near [gates::entry {0 1 2 3 4} {0.6 0.3 0.1 0.3 0.3} 0.3 0.1 0 4] 2.5]
} -result {1 1}

test entry-4 {a signal inside the band all along enters at the window's start} -body {
    gates::entry {0 1 2 3} {0.3 0.35 0.25 0.3} 0.3 0.1 0.5 3
} -result 0.5

test entry-5 {a band that is no positive number and an empty window fail} -body {
    list [fails {gates::entry {0 1} {0 0} 0 0 0 1} {*positive number*}] \
         [fails {gates::entry {0 1} {0 0} 0 -0.1 0 1} {*positive number*}] \
         [fails {gates::entry {0 1} {0 0} 0 wide 0 1} {*positive number*}] \
         [fails {gates::entry {0 1} {0 0} 0 0.1 1 1} {*empty*}]
} -result {1 1 1 1}

test difference-1 {vectors of unequal length cannot be subtracted} -body {
    list [gates::difference {1 2 3} {0.5 0.5 1}] [fails {gates::difference {1 2} {1}} {*cannot be subtracted*}]
} -result {{0.5 1.5 2} 1}

# ------------------------------------------------------------------------------
# Edge figures
# ------------------------------------------------------------------------------

test edge-1 {pad rise: the g1p figures of the case} -body {
    set figures [rise_edge]
    set g1p [dict get $figures g1p]
    list [near [dict get $figures crossing] 63e-9 1e-18] [near [dict get $figures at] 83e-9 1e-18] \
         [near [dict get $g1p level] 2.22] [near [dict get $g1p settle] 15.4e-9 1e-18] \
         [near [dict get $g1p drive] 0.05] [near [dict get $g1p lag] [expr {0.7 * 1.65 / 3.25 * 1e-9 - 0.25e-9}] 1e-18] \
         [near [dict get $g1p droop] 2e7 1e-3]
} -result {1 1 1 1 1 1 1}

test edge-2 {pad rise: the g1n figures of the case} -body {
    set g1n [dict get [rise_edge] g1n]
    list [near [dict get $g1n start] 0.7] [near [dict get $g1n excursion] 0.9] \
         [near [dict get $g1n follow] [expr {(0.5 + 0.8 / 0.9) * 1e-9 - 1e-9}] 1e-18]
} -result {1 1 1}

test edge-3 {pad fall: the g1n figures of the case} -body {
    set figures [fall_edge]
    set g1n [dict get $figures g1n]
    list [near [dict get $figures crossing] 93e-9 1e-18] [near [dict get $g1n level] 0.78] \
         [near [dict get $g1n settle] 14.6e-9 1e-18] [near [dict get $g1n drive] 3.2] \
         [near [dict get $g1n lag] [expr {0.7 * 1.65 / 3.2 * 1e-9 - 0.25e-9}] 1e-18] \
         [near [dict get $g1n droop] 2e7 1e-3]
} -result {1 1 1 1 1 1}

test edge-4 {pad fall: the g1p figures of the case} -body {
    set g1p [dict get [fall_edge] g1p]
    list [near [dict get $g1p start] 2.22] [near [dict get $g1p excursion] 2.0] \
         [near [dict get $g1p follow] 0.96e-9 1e-18]
} -result {1 1 1}

test edge-5 {the gates are judged 20 ns after the crossing: a window 1 ps shorter fails} -body {
    set waves [case_waves]
    list [fails {gates::edge $waves [case_setup] rise 61e-9 82.999e-9} {*past the window's end*}] \
         [dict exists [gates::edge $waves [case_setup] rise 61e-9 83.001e-9] g1p]
} -result {1 1}

test edge-6 {g1n 0.1001 V above pre 20 ns after the pad's rise fails, 0.0999 V passes} -body {
    list [fails {rise_edge [changed_waves v(xdut.g1n) {0 0.7 61 0.7 62.5 0.9 63.5 0.1001}]} {*outside 0.1 V*}] \
         [dict exists [rise_edge [changed_waves v(xdut.g1n) {0 0.7 61 0.7 62.5 0.9 63.5 0.0999}]] g1n]
} -result {1 1}

test edge-7 {a pad 0.5 % of its swing off its rail when the window opens fails} -body {
    list [fails {rise_edge [changed_waves v(pad) {0 0.0166 62 0.0166 64 3.3 92 3.3 94 0}]} {*the pad is at*}] \
         [dict exists [rise_edge [changed_waves v(pad) {0 0.0164 62 0.0164 64 3.3 92 3.3 94 0}]] g1p]
} -result {1 1}

test edge-8 {a pad that does not switch and a gate that does not follow pre fail} -body {
    list [fails {rise_edge [changed_waves v(pad) {0 0}]} {*never rises*}] \
         [fails {rise_edge [changed_waves v(xdut.g1p) {0 3.3}]} {*never falls*}]
} -result {1 1}

test edge-9 {a pad 0.5 % of its swing short of the new rail 20 ns after its crossing fails} -body {
    list [fails {rise_edge [changed_waves v(pad) {0 0 62 0 64 3.2834 92 3.2834 94 0}]} {*the pad is at 3.283 V*}] \
         [dict exists [rise_edge [changed_waves v(pad) {0 0 62 0 64 3.2836 92 3.2836 94 0}]] g1p]
} -result {1 1}

test edge-10 {a gate that stops just short of 50 % of vddio has no lag and fails, one just past it passes} -body {
    list [fails {rise_edge [changed_waves v(xdut.g1p) {0 3.3 61.5 3.3 62.2 1.6501 73 2.0 82 2.2 83 2.22}]} {*never falls through 1.65*}] \
         [near [dict get [rise_edge [changed_waves v(xdut.g1p) {0 3.3 61.5 3.3 62.2 1.6499 73 2.0 82 2.2 83 2.22}]] g1p drive] 1.6499]
} -result {1 1}

test edges-1 {both edges of the run by direction} -body {
    set figures [gates::edges [case_waves] [case_setup] {{rise 61e-9} {fall 91e-9}} 121e-9]
    list [lsort [dict keys $figures]] [dict get $figures fall g1n level] [dict get $figures rise g1p level]
} -result {{fall rise} 0.78 2.22}

test edges-2 {a run that ends short, and twice one edge, fail} -body {
    list [fails {gates::edges [case_waves 120] [case_setup] {{rise 61e-9} {fall 91e-9}} 121e-9} {*ends at 120 ns*}] \
         [fails {gates::edges [case_waves] [case_setup] {{rise 61e-9} {rise 91e-9}} 121e-9} {*two rise edges*}]
} -result {1 1}

# ------------------------------------------------------------------------------
# Waveform files
# ------------------------------------------------------------------------------

proc case_job {} {
    dict create kind transient name gates_case corner {name tt process tt vdd 1.2 vddio 3.3 temp 25}
}

proc case_run {folder text {log "ngspice-45 done\n"}} {
    write_text [file join $folder gates_case.txt] $text
    write_text [file join $folder gates_case.log] $log
    file join $::work $folder
}

test waves-1 {the case run as wrdata writes it gives both edges} -body {
    set figures [gates::transient_figures [case_run good [case_text [case_waves]]] [case_job]]
    list [dict get $figures fall g1n level] [dict get $figures rise g1p level]
} -result {0.78 2.22}

test waves-2 {a missing waveform file fails} -body {
    set folder [case_run missing [case_text [case_waves]]]
    file delete [file join $folder gates_case.txt]
    fails {gates::transient_figures $folder [case_job]} {*waveform file is missing*}
} -result 1

test waves-3 {a waveform cut in its last line, and one cut short of the run, fail} -body {
    set text [case_text [case_waves]]
    set cut [string range $text 0 end-12]
    set lines [split [string trim $text] \n]
    set short "[join [lrange $lines 0 end-1] \n]\n"
    list [fails {gates::transient_figures [case_run cut $cut] [case_job]} {*fields where 6 are named*}] \
         [fails {gates::transient_figures [case_run short $short] [case_job]} {*short of 121 ns*}]
} -result {1 1}

test waves-4 {a garbled value, a missing vector and an ngspice error fail} -body {
    set text [case_text [case_waves]]
    set garbled [regsub {\n(\S+) (\S+)} $text "\n\\1 x\\2"]
    set renamed [string map {v(xdut.g1n) v(xdut.g2n)} $text]
    list [fails {gates::transient_figures [case_run garbled $garbled] [case_job]} {*no finite number*}] \
         [fails {gates::transient_figures [case_run renamed $renamed] [case_job]} {*no vector v(xdut.g1n)*}] \
         [fails {gates::transient_figures [case_run error $text "Error: no such vector xdut.g1n\n"] [case_job]} {*no such vector*}]
} -result {1 1 1}

# ------------------------------------------------------------------------------
# Netlist devices
# ------------------------------------------------------------------------------

test number-1 {SPICE numbers with and without a scale} -body {
    list [gates::number 39u] [gates::number 0.6U] [gates::number 1e-6] [gates::number 2meg] [gates::number 5]
} -result {3.9e-5 6e-7 1e-6 2000000.0 5.0}

test number-2 {a garbled number or an unknown scale fails} -body {
    list [fails {gates::number 3x} {*unknown scale*}] [fails {gates::number u3} {*no number*}]
} -result {1 1}

test devices-1 {every group of the case netlist, drain and source either way, with its width} -body {
    set parts [gates::parts [file join $::cases gates_netlist.spice] skidpad_out_comp]
    lmap part {m1 m1p m2 m2p mninv mpinv} {
        list $part [llength [dict get $parts $part devices]] [dict get $parts $part model] \
            [format %.3g [expr {[dict get $parts $part width] * 1e6}]] [dict get $parts $part length]
    }
} -result {{m1 2 sg13_hv_nmos 39 6e-7} {m1p 1 sg13_hv_pmos 17 5e-7} {m2 1 sg13_hv_pmos 4 5e-7} {m2p 1 sg13_hv_nmos 4 6e-7} {mninv 1 sg13_hv_nmos 13 6e-7} {mpinv 1 sg13_hv_pmos 17 5e-7}}

test devices-2 {a missing netlist, a missing or doubled cell and a cell without devices fail} -body {
    set doubled [write_text doubled.spice ".subckt skidpad_out_comp a\nX0 a b c d sg13_hv_nmos w=1u l=1u\n.ends\n.subckt skidpad_out_comp a\n.ends\n"]
    set empty [write_text empty.spice ".subckt skidpad_out_comp a\nC0 a 0 1f\n.ends\n"]
    list [fails {gates::devices [file join $::work nothing.spice] skidpad_out_comp} {*netlist is missing*}] \
         [fails {gates::devices [file join $::cases gates_netlist.spice] skidpad_out_16ma} {*holds 0 subcircuits*}] \
         [fails {gates::devices $doubled skidpad_out_comp} {*holds 2 subcircuits*}] \
         [fails {gates::devices $empty skidpad_out_comp} {*no MOS device*}]
} -result {1 1 1 1}

test devices-3 {a group that is not in the netlist fails} -body {
    set text [string map {{X5 iovss pad g1n g1n} {X5 iovss pad g1x g1n}} \
        [measure::read_text [file join $::cases gates_netlist.spice] case]]
    fails {gates::parts [write_text no_m2.spice $text] skidpad_out_comp} {*no device of m2*}
} -result 1

test size-1 {mixed models, mixed lengths and a missing width fail} -body {
    list [fails {gates::size {{X0 a b c d sg13_hv_nmos w=1u l=1u} {X1 a b c d sg13_lv_nmos w=1u l=1u}} m1} {*mixes the models*}] \
         [fails {gates::size {{X0 a b c d sg13_hv_nmos w=1u l=1u} {X1 a b c d sg13_hv_nmos w=1u l=2u}} m1} {*has the lengths*}] \
         [fails {gates::size {{X0 a b c d sg13_hv_nmos l=1u}} m1} {*has no w*}]
} -result {1 1 1}

test place-1 {a copy renames nets and the device, and its body where one is given} -body {
    list [gates::place {{X5 iovss pad g1n g1n sg13_hv_pmos w=4u}} thr {pad 0 iovss iovss g1n node}] \
         [gates::place {{X6 g1p pad iovdd iovss sg13_hv_nmos w=4u}} zero {pad iovdd iovdd iovdd g1p node} node]
} -result {{Xthr_5 iovss 0 node node sg13_hv_pmos w=4u} {Xzero_6 node iovdd iovdd node sg13_hv_nmos w=4u}}

test place-2 {a net that the copy does not place fails} -body {
    fails {gates::place {{X5 iovss pad g1n iovdd sg13_hv_pmos w=4u}} thr {pad 0 iovss iovss g1n node}} {*net iovdd*}
} -result 1

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

test deck-1 {the square wave deck takes the corner's supplies, the timing and a run} -body {
    set text [gates::transient_deck [dict create kind transient cell skidpad_out_comp name gates_ss \
        corner {name ss process ss vdd 1.08 vddio 3.0 temp 125}]]
    list [regexp {\.param vdd=1.08 vddio=3.0 start=1e-9 ramp=3.333\d*e-10 half=30e-9 load=50e-12} $text] \
         [regexp {mos_ss} $text] [regexp {\.temp 125} $text] [regexp {wrdata gates_ss\.txt} $text] \
         [regexp {tran \S+ 1\.210000e-07} $text] [regexp -all {(?m)^\.end$} $text]
} -result {1 1 1 1 1 1}

test deck-2 {a bench whose .param line lacks a parameter, or has none, fails} -body {
    set saved $gates::bench
    set gates::bench [write_text noload.sp "title\n.param vdd=1 vddio=3 start=1n ramp=1n half=30n\n.end\n"]
    set first [fails {gates::transient_deck [dict create cell skidpad_out_comp name x corner {name tt process tt vdd 1.2 vddio 3.3 temp 25}]} {*no load*}]
    set gates::bench [write_text noparam.sp "title\nvin a 0 1\n.end\n"]
    set second [fails {gates::transient_deck [dict create cell skidpad_out_comp name x corner {name tt process tt vdd 1.2 vddio 3.3 temp 25}]} {*0 .param lines*}]
    set gates::bench $saved
    list $first $second
} -result {1 1}

test deck-3 {the drive deck places every group and prints every figure} -body {
    set parts [gates::parts [file join $::cases gates_netlist.spice] skidpad_out_comp]
    set text [gates::drive_deck [dict create kind drive cell skidpad_out_comp name drive_tt parts $parts \
        g1n 0.77 g1p 2.2 corner {name tt process tt vdd 1.2 vddio 3.3 temp 25}]]
    list [regexp {vm1_gate m1_gate 0 0\.77} $text] [regexp {vm1p_gate m1p_gate 0 2\.2} $text] \
         [regexp {im2 0 m2_source 8\.0+e-07} $text] [regexp {Xthr_5 iovss 0 m2_source m2_source} $text] \
         [regexp {Xzero_6 m2p_zero_source iovdd iovdd m2p_zero_source} $text] [llength [regexp -all -inline {(?m)^X} $text]]
} -result {1 1 1 1 1 11}

test drive-1 {shares and edge to hold ratios of a drive log} -body {
    set folder [file join $::work drive]
    write_text drive/drive_tt.log "m1_residual = 1.000000e-03\nm1_full = 8.000000e-02\nm1p_residual = 4.000000e-03\nm1p_full = 6.000000e-02\nmninv_full = 2.000000e-02\nmpinv_full = 1.500000e-02\nm2_threshold = 6.0e-01\nm2p_threshold = 1.0e+00\nm2p_threshold_zero = 6.0e-01\n"
    set figures [gates::drive_figures $folder {name drive_tt}]
    list [near [dict get $figures m1_share] 0.0125] [near [dict get $figures m1p_share] [expr {4.0 / 60.0}]] \
         [near [dict get $figures pull_down_ratio] [expr {100.0 / 21.0}]] [near [dict get $figures pull_up_ratio] [expr {75.0 / 19.0}]]
} -result {1 1 1 1}

test drive-2 {a device that does not conduct, a missing figure and a failed run fail} -body {
    set full "m1_residual = 1e-3\nm1_full = 8e-2\nm1p_residual = 4e-3\nm1p_full = 6e-2\nmninv_full = 2e-2\nmpinv_full = 1.5e-2\nm2_threshold = 0.6\nm2p_threshold = 1.0\nm2p_threshold_zero = 0.6\n"
    write_text off/drive_tt.log [string map {{m1_full = 8e-2} {m1_full = 0}} $full]
    write_text short/drive_tt.log [string map {{m2_threshold = 0.6} {}} $full]
    write_text failed/drive_tt.log "$full\nError: singular matrix\n"
    list [fails {gates::drive_figures [file join $::work off] {name drive_tt}} {*does not conduct*}] \
         [fails {gates::drive_figures [file join $::work short] {name drive_tt}} {*no figure m2_threshold*}] \
         [fails {gates::drive_figures [file join $::work failed] {name drive_tt}} {*singular matrix*}]
} -result {1 1 1}

test main-1 {a netlist of another name, a missing netlist and an unknown option fail} -body {
    list [fails {gates::main [list -netlist [file join $::cases gates_netlist.spice]]} {*must be a file skidpad_out_comp.spice*}] \
         [fails {gates::main [list -netlist [file join $::work none skidpad_out_comp.spice]]} {*missing or empty*}] \
         [fails {gates::main {-load 100p}} {*unknown option*}] \
         [fails {gates::main {-workers 4}} {*1 to 3*}]
} -result {1 1 1 1}

# ------------------------------------------------------------------------------
# Hand estimate
# ------------------------------------------------------------------------------

test hand-1 {g1n and g1p of the case lie within their bounds} -body {
    lmap row [estimate::compare [case_results]] {
        lassign $row gate figure threshold ratio ok
        list $gate [format %.4f $figure] $threshold [format %.4f $ratio] $ok
    }
} -result {{g1n 0.7500 0.6 1.2500 1} {g1p 1.1000 1.0 1.1000 1}}

test hand-2 {g1n just inside and just past each bound} -body {
    list [hand_rows 0.4801 0.6 2.2 1.0] [hand_rows 0.4799 0.6 2.2 1.0] \
         [hand_rows 0.8999 0.6 2.2 1.0] [hand_rows 0.9001 0.6 2.2 1.0]
} -result {{1 1} {0 1} {1 1} {0 1}}

test hand-3 {g1p just inside and just past each bound} -body {
    list [hand_rows 0.75 0.6 2.4999 1.0] [hand_rows 0.75 0.6 2.5001 1.0] \
         [hand_rows 0.75 0.6 1.8001 1.0] [hand_rows 0.75 0.6 1.7999 1.0]
} -result {{1 1} {1 0} {1 1} {1 0}}

test hand-4 {twice and half the estimate fail} -body {
    list [hand_rows 1.2 0.6 1.3 1.0] [hand_rows 0.3 0.6 2.8 1.0]
} -result {{0 0} {0 0}}

test hand-5 {a missing figure, a figure that is no number and a zero threshold fail} -body {
    list [fails {estimate::compare [dict remove [case_results] drive]} {*no M2 threshold*}] \
         [fails {estimate::compare [case_results vddio nan]} {*no finite number*}] \
         [fails {estimate::compare [case_results drive {m2_threshold 0 m2p_threshold 1.0}]} {*not above zero*}]
} -result {1 1 1}

test hand-6 {a missing or garbled results file fails} -body {
    write_text hand/garbled/tt.results "cell skidpad_out_comp corner\n"
    list [fails {estimate::read [file join $::work hand none tt.results]} {*missing*}] \
         [fails {estimate::read [file join $::work hand garbled tt.results]} {*no dict*}]
} -result {1 1}

test hand-7 {the script fails when a corner's figure lies outside its bounds} -body {
    write_text hand/good/tt.results "[case_results]\n"
    write_text hand/doubled/tt.results "[case_results edges {fall {g1n {level 1.2}} rise {g1p {level 2.2}}}]\n"
    set good [catch {exec [info nameofexecutable] [file join $::root benches gates hand.tcl] \
        -results [file join $::work hand good] -corners tt} output]
    set doubled [catch {exec [info nameofexecutable] [file join $::root benches gates hand.tcl] \
        -results [file join $::work hand doubled] -corners tt} message]
    list $good $doubled [string match {*1 figures lie outside*} $message]
} -result {0 1 1}

cleanupTests
