# ==============================================================================
# char.test  Tests of the corners, descriptions, decks and hand check
# ==============================================================================

package require Tcl 8.6
package require tcltest 2
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set work  [file join $root build tests char]

source [file join $root char characterise.tcl]
source [file join $root char check_hand.tcl]
source [file join $root char write_liberty.tcl]

file delete -force $work
file mkdir $work

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc near {a b {tolerance 1e-15}} {
    expr {abs($a - $b) <= $tolerance}
}

proc fails {script pattern} {
    set code [catch {uplevel 1 $script} message]
    expr {$code == 1 && [string match $pattern $message]}
}

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc write_text {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

proc case_results {cell} {
    global cases
    string trim [read_text [file join $cases $cell.results]]
}

# A description file of one cell: the case cell with some keys changed.
proc description_file {name args} {
    global work cases
    cells::read [file join $cases char_cells.tcl]
    set body [dict merge [cells::get char_case] $args]
    write_text [file join $work $name.tcl] "describe char_case [list $body]\n"
}

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

test corners-1 {every corner of the limits file with its vddio, in order} -body {
    lmap corner [corners::read [file join $cases char_limits.toml]] {
        list [dict get $corner name] [dict get $corner process] [dict get $corner vdd] \
            [dict get $corner temp] [dict get $corner vddio] [dict get $corner lib]
    }
} -result {{tt tt 1.2 25 3.3 lib/skidpad_tt.lib} {ff ff 1.32 -40 3.6 lib/skidpad_ff.lib}}

test corners-2 {the project's locked corners are read} -body {
    lmap corner [corners::read [file join $root signoff skidpad.limits.toml]] {dict get $corner name}
} -result {tt ss ff}

test corners-3 {a corner without vddio fails} -body {
    fails {corners::read [file join $cases char_limits_novddio.toml]} {*no vddio*}
} -result 1

test corners-4 {an unparsed line in a corner fails} -body {
    fails {corners::read [file join $cases char_limits_unparsed.toml]} {*cannot read*}
} -result 1

test corners-5 {a missing limits file fails} -body {
    fails {corners::read [file join $cases char_nothing.toml]} {*missing*}
} -result 1

test corners-6 {a bench's supply line takes the corner's vdd and vddio} -body {
    corners::supply_line ".param vdd=1.2 vddio=3.3 iload=16m" {vdd 1.08 vddio 3.0}
} -result {1 {.param vdd=1.08 vddio=3.0 iload=16m}}

test corners-7 {a parameter line without vddio and any other line stay as they are} -body {
    list [corners::supply_line ".param vdd=1.2 edge=100p" {vdd 1.08 vddio 3.0}] \
        [corners::supply_line "vvdd vdd 0 {vdd}" {vdd 1.08 vddio 3.0}]
} -result {{0 {.param vdd=1.2 edge=100p}} {0 {vvdd vdd 0 {vdd}}}}

# ------------------------------------------------------------------------------
# Cell descriptions
# ------------------------------------------------------------------------------

test describe-1 {the project describes both output pads with their ratings and benches} -body {
    set described [cells::read [file join $root char cells.tcl]]
    lmap cell {skidpad_out_16ma skidpad_out_8ma} {
        list [dict get $described $cell iol] [dict get $described $cell ioh] [dict get $described $cell bench] \
             [dict get $described $cell direction] [dict get $described $cell ports]
    }
} -result {{16e-3 16e-3 benches/out_16ma_dc.sp output {c2p iovdd iovss pad vdd vss}} {8e-3 8e-3 benches/out_8ma_dc.sp output {c2p iovdd iovss pad vdd vss}}}

test describe-2 {the case descriptions are read} -body {
    lsort [dict keys [cells::read [file join $cases char_cells.tcl]]]
} -result {char_case char_half}

test describe-3 {a cell without a description fails} -body {
    cells::read [file join $cases char_cells.tcl]
    fails {cells::get skidpad_out_comp} {*no description of skidpad_out_comp*}
} -result 1

test describe-4 {each broken key of a description fails} -setup {
    cells::read [file join $cases char_cells.tcl]
} -body {
    set results {}
    foreach {name change pattern} {
        sense     {sense both}                          {*positive_unate or negative_unate*}
        function  {function !c2p}                       {*does not fit the sense*}
        direction {direction inout}                     {*direction is output*}
        input     {input a2p}                           {*a2p is not among the ports*}
        iol       {iol 0}                               {*iol must be a positive number*}
        width     {width wide}                          {*width must be a positive number*}
        net       {nets {pre up iovdd}}                 {*moves rise or fall*}
        supply    {nets {pre fall vddio}}               {*swings to vdd or iovdd*}
        triple    {nets {pre fall}}                     {*triples*}
        unknown   {colour blue}                         {*unknown key 'colour'*}
    } {
        set path [description_file broken_$name {*}$change]
        lappend results $name [fails {cells::read $path} $pattern]
    }
    set results
} -result {sense 1 function 1 direction 1 input 1 iol 1 width 1 net 1 supply 1 triple 1 unknown 1}

test describe-5 {a description without its bench fails, and a missing or empty file} -body {
    cells::read [file join $cases char_cells.tcl]
    set path [write_text [file join $work nobench.tcl] "describe char_case [list [dict remove [cells::get char_case] bench]]\n"]
    list [fails {cells::read $path} {*has no bench*}] \
         [fails {cells::read [file join $work nothing.tcl]} {*missing*}] \
         [fails {cells::read [write_text [file join $work none.tcl] "# nothing\n"]} {*describes no cell*}]
} -result {1 1 1}

test describe-6 {a description like another differs in the keys given only} -body {
    set described [cells::read [file join $root char cells.tcl]]
    set full [dict get $described skidpad_out_16ma]
    set half [dict get $described skidpad_out_8ma]
    list [lsort [lmap key [dict keys $full] {expr {[dict get $full $key] eq [dict get $half $key] ? [continue] : $key}}]] \
         [fails {cells::like skidpad_out_16ma iol} {*takes keys and values*}]
} -result {{bench ioh iol} 1}

test describe-7 {characterisation of a cell without a description fails before any run} -body {
    set code [catch {exec tclsh [file join $root char characterise.tcl] -cells skidpad_out_none \
        -out [file join $work noplace] 2>@1} message]
    list $code [string match {*no description of skidpad_out_none*} $message] [file exists [file join $work noplace]]
} -result {1 1 0}

test describe-9 {the compensated pad is described with its rating, bench and every swinging net} -body {
    set described [cells::read [file join $root char cells.tcl]]
    set comp [dict get $described skidpad_out_comp]
    list [dict get $comp iol] [dict get $comp ioh] [dict get $comp bench] [dict get $comp ports] \
        [lmap {net direction supply} [dict get $comp nets] {set net}] \
        [lsort -unique [lmap {net direction supply} [dict get $comp nets] {set supply}]]
} -result {4e-3 4e-3 benches/out_comp_dc.sp {c2p iovdd iovss pad vdd vss} {x1_inb x1_a x1_b lvl pre g1n g1p sense pad} {iovdd vdd}}

test describe-8 {characterisation of a described cell without its netlist fails} -body {
    set code [catch {exec tclsh [file join $root char characterise.tcl] -cells char_case \
        -descriptions [file join $cases char_cells.tcl] -netlists [file join $work nowhere] 2>@1} message]
    list $code [string match {*extracted netlist is missing*} $message]
} -result {1 1}

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

set corner_tt [dict create name tt process tt vdd 1.2 temp 25 vddio 3.3 lib {}]

proc job {kind args} {
    global corner_tt cases
    cells::read [file join $cases char_cells.tcl]
    dict merge [dict create kind $kind cell char_case description [cells::get char_case] \
        corner $corner_tt name char_case_tt_$kind] $args
}

test deck-1 {an edge deck drives the described input and loads the described pad} -body {
    set deck [char::edge_deck [job edge slew 0.05 load 5]]
    list [regexp {(?n)^vin c2p 0 pwl\(0 0 } $deck] [regexp {(?n)^cload pad 0 5p$} $deck] \
         [regexp {(?n)^xdut c2p iovdd iovss pad vdd vss char_case$} $deck] \
         [regexp {(?n)^wrdata char_case_tt_edge.txt v\(c2p\) v\(pad\) i\(vin\) } $deck]
} -result {1 1 1 1}

test deck-2 {the rating deck forces the described currents into and out of the pad} -body {
    set deck [char::rating_deck [job rating]]
    list [regexp {(?n)^ipad 0 pad 16e-3$} $deck] [regexp {(?n)^alter ipad dc = -16e-3$} $deck]
} -result {1 1}

test deck-3 {the bench deck takes the corner's supplies} -body {
    set bench [write_text [file join $work bench.sp] "title\n.param vdd=1.2 vddio=3.3 iload=16m\n.end\n"]
    set job [job bench]
    dict set job description bench $bench
    dict set job corner vdd 1.08
    dict set job corner vddio 3.0
    regexp {(?n)^\.param vdd=1.08 vddio=3.0 iload=16m$} [char::bench_deck $job]
} -result 1

test deck-4 {a bench without supplies in its parameter line fails, and a missing bench} -body {
    set job [job bench]
    dict set job description bench [write_text [file join $work bench_fixed.sp] "title\n.param iload=16m\n.end\n"]
    set first [fails {char::bench_deck $job} {*has no .param line with vdd and vddio*}]
    dict set job description bench [file join $work nothing.sp]
    list $first [fails {char::bench_deck $job} {*DC bench of char_case is missing*}]
} -result {1 1}

# Static power of 1 nW on vdd and 3 nW on iovdd with the input low, and of
# 2 nW and 6 nW with it high
set leakage {0 {vdd 1e-9 iovdd 3e-9} 1 {vdd 2e-9 iovdd 6e-9}}

test static-1 {a rising pad takes the static currents of the input high, and of it low when inverting} -body {
    set description [dict get [job edge] description]
    set positive [char::static_currents $description $corner_tt $leakage]
    dict set description sense negative_unate
    set negative [char::static_currents $description $corner_tt $leakage]
    list [near [dict get $positive rise vdd] [expr {2e-9 / 1.2}] 1e-24] \
         [near [dict get $positive rise iovdd] [expr {6e-9 / 3.3}] 1e-24] \
         [near [dict get $positive fall iovdd] [expr {3e-9 / 3.3}] 1e-24] \
         [near [dict get $negative rise iovdd] [expr {3e-9 / 3.3}] 1e-24] \
         [near [dict get $negative fall vdd] [expr {2e-9 / 1.2}] 1e-24]
} -result {1 1 1 1 1}

test static-2 {leakage without one state's supply fails} -body {
    set description [dict get [job edge] description]
    fails {char::static_currents $description $corner_tt {0 {vdd 1e-9 iovdd 3e-9} 1 {vdd 2e-9}}} \
        {*no static power of iovdd with the input high*}
} -result 1

# ------------------------------------------------------------------------------
# Energy estimate
# ------------------------------------------------------------------------------

set levels {vdd 1.2 iovdd 3.3}

proc estimate {devices capacitors edge} {
    global levels
    cells::read [file join $::cases char_cells.tcl]
    lindex [hand::edge_energy $devices $capacitors [cells::get char_case] $levels $edge] 0
}

# A device with no junction area, so that only its gate counts.
proc bare {drain gate source body model w l} {
    dict create name X0 drain $drain gate $gate source $source body $body model $model \
        w $w l $l ad 0 pd 0 as 0 ps 0
}

# The described nets must be in the netlist, so each case carries them.
set quiet [list [bare inb lvl vss vss sg13_hv_nmos 0 0] [bare pre pad iovss iovss sg13_hv_nmos 0 0]]

test energy-1 {a rising net's capacitance to ground costs its supply C V^2 on the rise only} -body {
    list [near [dict get [estimate $quiet {{pad iovss 100e-15}} rise] iovdd] [expr {100e-15 * 3.3 * 3.3}] 1e-20] \
         [dict get [estimate $quiet {{pad iovss 100e-15}} fall] iovdd]
} -result {1 0.0}

test energy-2 {a rising net's capacitance to its own supply costs C V^2 on the fall only} -body {
    list [near [dict get [estimate $quiet {{pad iovdd 100e-15}} rise] iovdd] 0.0 1e-25] \
         [near [dict get [estimate $quiet {{pad iovdd 100e-15}} fall] iovdd] [expr {100e-15 * 3.3 * 3.3}] 1e-20]
} -result {1 1}

test energy-3 {the input's coupling to vdd hands C vdd^2 back on the rise and takes it on the fall} -body {
    list [near [dict get [estimate $quiet {{c2p vdd 5e-15}} rise] vdd] [expr {-5e-15 * 1.44}] 1e-22] \
         [near [dict get [estimate $quiet {{c2p vdd 5e-15}} fall] vdd] [expr {5e-15 * 1.44}] 1e-22]
} -result {1 1}

test energy-4 {a falling net's coupling to vdd costs vdd its swing times vdd on the rise} -body {
    near [dict get [estimate $quiet {{pre vdd 1e-15}} rise] vdd] [expr {1e-15 * 3.3 * 1.2}] 1e-22
} -result 1

# The stage 2 NMOS turns off on the rise: half of its channel charge,
# Cox W L (3.3 V - 0.70 V), leaves through the pad, which iovdd then charges.
# On the fall iovdd charges the whole gate, channel and depletion share.
test energy-5 {a gate's channel charge passes half through its drain} -body {
    set cox [expr {3.9 * 8.854e-12 / 7.4256e-9}]
    set area [expr {100e-6 * 0.6e-6}]
    set devices [list [bare pad pre iovss iovss sg13_hv_nmos 100e-6 0.6e-6] [bare inb lvl vss vss sg13_hv_nmos 0 0]]
    set share [hand::depletion_share sg13_hv_nmos]
    list [near [dict get [estimate $devices {} rise] iovdd] [expr {0.5 * $cox * $area * 2.6 * 3.3}] 1e-20] \
         [near [dict get [estimate $devices {} fall] iovdd] [expr {$cox * $area * (2.6 + 0.7 * $share) * 3.3}] 1e-20]
} -result {1 1}

test energy-6 {the depletion share of each model lies where its doping and oxide put it} -body {
    lmap {model low high} {sg13_lv_nmos 0.04 0.08 sg13_lv_pmos 0.08 0.13 sg13_hv_nmos 0.20 0.25 sg13_hv_pmos 0.25 0.31} {
        set share [hand::depletion_share $model]
        expr {$share > $low && $share < $high}
    }
} -result {1 1 1 1}

test energy-7 {a described net that the netlist lacks fails} -body {
    fails {estimate [list [bare pre pad iovss iovss sg13_hv_nmos 0 0]] {} rise} {*net inb of the description is not in the netlist*}
} -result 1

test energy-8 {a device of an unknown model fails} -body {
    fails {estimate [list {*}$quiet [bare pad pre iovss iovss nokit_nmos 1e-6 1e-6]] {} rise} {*no junction capacitance for nokit_nmos*}
} -result 1

# ------------------------------------------------------------------------------
# Hand check rows
# ------------------------------------------------------------------------------

proc rows_of {library_path cell {results ""}} {
    global cases
    cells::read [file join $cases char_cells.tcl]
    if {$results eq ""} {
        set results [case_results $cell]
    }
    lassign [hand::read_netlist [file join $cases $cell.spice]] devices capacitors
    hand::cell [lib::read $library_path] $cell [cells::get $cell] $results $devices $capacitors
}

proc verdicts {rows} {
    lmap row $rows {lindex $row 4}
}

# Verdicts by row name of a library written from changed results.
proc changed_verdicts {name cell changes} {
    global work
    set results [case_results $cell]
    foreach {key value} $changes {
        dict set results {*}$key $value
    }
    set path [write_text [file join $work $name.results] $results]
    exec tclsh [file join $::root char write_liberty.tcl] -results $path -out [file join $work $name]
    set verdicts {}
    foreach row [rows_of [file join $work $name skidpad_case.lib] $cell $results] {
        dict set verdicts [lindex $row 0] [lindex $row 4]
    }
    return $verdicts
}

proc scaled {table factor} {
    lmap row $table {lmap value $row {expr {$value * $factor}}}
}

test hand-1 {the case library meets every hand estimate, cell by cell} -body {
    list [verdicts [rows_of [file join $cases char_case.lib] char_case]] \
         [verdicts [rows_of [file join $cases char_case.lib] char_half]]
} -result {{1 1 1 1 1 1 1 1 1 1 1} {1 1 1 1 1 1 1 1 1 1 1}}

test hand-2 {the slope estimate, from the mean of two currents} -body {
    near [hand::slope 3.3 0.072 0.066] [expr {1.65 / 0.069}] 1e-12
} -result 1

test hand-3 {a ratio just inside and just outside the bounds} -body {
    list [lindex [hand::within 1.0999 1.0 0.9 1.1] 1] [lindex [hand::within 1.1001 1.0 0.9 1.1] 1] \
         [lindex [hand::within 0.9001 1.0 0.9 1.1] 1] [lindex [hand::within 0.8999 1.0 0.9 1.1] 1]
} -result {1 0 1 0}

test hand-4 {a figure below zero meets an estimate below zero, and fails one above} -body {
    list [lindex [hand::within -0.0037 -0.0034 0.714 1.4] 1] [lindex [hand::within -0.0037 0.0034 0.714 1.4] 1] \
         [fails {hand::within 1.0 0 0.9 1.1} {*estimate is zero*}]
} -result {1 0 1}

# Every row fails at twice and at half its figure. The delay tables move
# the slope rows and the ln2 rows together.
test hand-5 {each row fails with its figure doubled and with it halved} -body {
    set results {}
    foreach factor {2.0 0.5} {
        foreach cell {char_case char_half} {
            set base [case_results $cell]
            foreach {key rows} {
                cell_fall         {{cell_fall 100 pF less 50 pF (ns)} {cell_fall 100 pF over ln2 R_eq C (ns)}}
                cell_rise         {{cell_rise 100 pF less 50 pF (ns)} {cell_rise 100 pF over ln2 R_eq C (ns)}}
                rise_energy_iovdd {{rise energy of iovdd (pJ)}}
                rise_energy_vdd   {{rise energy of vdd (pJ)}}
                fall_energy_iovdd {{fall energy of iovdd (pJ)}}
                fall_energy_vdd   {{fall energy of vdd (pJ)}}
            } {
                set verdicts [changed_verdicts ${cell}_${key}_$factor $cell [list $key [scaled [dict get $base $key] $factor]]]
                foreach row $rows {
                    lappend results [dict get $verdicts $row]
                }
            }
            set verdicts [changed_verdicts ${cell}_capacitance_$factor $cell [list \
                rise_capacitance [expr {[dict get $base rise_capacitance] * $factor}] \
                fall_capacitance [expr {[dict get $base fall_capacitance] * $factor}]]]
            lappend results [dict get $verdicts {c2p capacitance (pF)}]
        }
    }
    lsort -unique $results
} -result 0

# The rating deck runs at the description's currents; a description with
# IOL or IOH doubled puts its pad levels about twice as far from the rails.
test hand-6 {pad levels of a doubled rating fail against the bench, in both rows} -body {
    set base [case_results char_case]
    set verdicts [changed_verdicts rating_doubled char_case [list \
        {rating vol} [expr {2.0 * [dict get $base rating vol]}] \
        {rating voh} [expr {3.3 - 2.0 * (3.3 - [dict get $base rating voh])}]]]
    list [dict get $verdicts {VOL at IOL 16 mA (V)}] [dict get $verdicts {vddio less VOH at IOH 16 mA (V)}]
} -result {0 0}

test hand-7 {a bench level just inside 2 % passes, just outside fails} -body {
    lmap factor {1.0199 1.0201} {
        dict get [changed_verdicts bench_$factor char_case [list {bench vol} [expr {0.2 * $factor}]]] {VOL at IOL 16 mA (V)}
    }
} -result {1 0}

# The load's C vddio^2 taken off the falling edge instead of the rising one
test hand-8 {energy with the load taken off the wrong edge fails both iovdd rows} -body {
    set base [case_results char_case]
    set loads [dict get $base loads]
    set rise [lmap row [dict get $base rise_energy_iovdd] {lmap value $row load $loads {expr {$value + $load * 1e-12 * 3.3 * 3.3}}}]
    set fall [lmap row [dict get $base fall_energy_iovdd] {lmap value $row load $loads {expr {$value - $load * 1e-12 * 3.3 * 3.3}}}]
    set verdicts [changed_verdicts swapped char_case [list rise_energy_iovdd $rise fall_energy_iovdd $fall]]
    list [dict get $verdicts {rise energy of iovdd (pJ)}] [dict get $verdicts {fall energy of iovdd (pJ)}] \
         [dict get $verdicts {rise energy of vdd (pJ)}]
} -result {0 0 1}

test hand-9 {vdd energies of the two edges exchanged fail both vdd rows} -body {
    set base [case_results char_case]
    set verdicts [changed_verdicts vdd_swapped char_case [list \
        rise_energy_vdd [dict get $base fall_energy_vdd] fall_energy_vdd [dict get $base rise_energy_vdd]]]
    list [dict get $verdicts {rise energy of vdd (pJ)}] [dict get $verdicts {fall energy of vdd (pJ)}]
} -result {0 0}

test hand-10 {a library without cell_fall fails} -body {
    fails {rows_of [file join $cases char_case_nofall.lib] char_case} {*has no cell_fall*}
} -result 1

test hand-11 {results without stage 2 currents or rated levels fail} -body {
    set results [case_results char_case]
    set one [write_text [file join $work nodrive.results] [dict remove $results drive]]
    set other [write_text [file join $work norating.results] [dict remove $results rating]]
    list [fails {hand::read_results $one} {*has no drive*}] [fails {hand::read_results $other} {*has no rating*}]
} -result {1 1}

test hand-12 {a missing netlist fails, and a capacitor line that is cut off} -body {
    set path [write_text [file join $work cut.spice] "X0 a b c d sg13_hv_nmos w=1u l=1u ad=0 pd=0 as=0 ps=0\nC1 a b\n"]
    list [fails {hand::read_netlist [file join $work nothing.spice]} {*missing*}] \
         [fails {hand::read_netlist $path} {*cannot read the capacitor*}]
} -result {1 1}

# ------------------------------------------------------------------------------
# Hand check as a process
# ------------------------------------------------------------------------------

# Runs check_hand.tcl on a library in a folder of its own, with the case
# results under RESULTS/case/; returns {code output}.
proc check_process {library {descriptions ""}} {
    global root cases work
    if {$descriptions eq ""} {
        set descriptions [file join $cases char_cells.tcl]
    }
    set results [file join $work process_results]
    file mkdir [file join $results case]
    foreach cell {char_case char_half} {
        file copy -force [file join $cases $cell.results] [file join $results case]
    }
    set code [catch {exec tclsh [file join $root char check_hand.tcl] -lib $library -results $results \
        -netlists $cases -descriptions $descriptions 2>@1} output]
    list $code $output
}

test process-1 {the case library passes: exit 0 and a PASS line for every row of both cells} -body {
    lassign [check_process [file join $cases char_case.lib]] code output
    list $code [regexp -all -line {^PASS case char_case } $output] [regexp -all -line {^PASS case char_half } $output] \
         [regexp -all -line {^FAIL} $output]
} -result {0 11 11 0}

test process-2 {delays of one cell doubled: non-zero exit and the failing rows of that cell} -body {
    set half [case_results char_half]
    dict set half cell_fall [scaled [dict get $half cell_fall] 2.0]
    set path [write_text [file join $work doubled.results] $half]
    exec tclsh [file join $root char write_liberty.tcl] -results [file join $cases char_case.results] \
        -results $path -out [file join $work doubled]
    lassign [check_process [file join $work doubled skidpad_case.lib]] code output
    list $code \
        [regexp -line {^FAIL case char_half\s+cell_fall 100 pF less 50 pF} $output] \
        [regexp -line {^FAIL case char_half\s+cell_fall 100 pF over ln2 R_eq C} $output] \
        [regexp -all -line {^FAIL case char_case } $output] \
        [string match {*2 of 22 figures lie outside their hand estimates*} $output]
} -result {1 1 1 0 1}

test process-3 {energies doubled: non-zero exit and the energy rows} -body {
    set results [case_results char_case]
    foreach key {rise_energy_iovdd fall_energy_iovdd rise_energy_vdd fall_energy_vdd} {
        dict set results $key [scaled [dict get $results $key] 2.0]
    }
    set path [write_text [file join $work energy.results] $results]
    exec tclsh [file join $root char write_liberty.tcl] -results $path -out [file join $work energy]
    lassign [check_process [file join $work energy skidpad_case.lib]] code output
    list $code [regexp -all -line {^FAIL case char_case\s+(rise|fall) energy of} $output]
} -result {1 4}

test process-4 {a library cell without a description fails} -body {
    set other [write_text [file join $work other_cells.tcl] "describe char_half [list [cells::get char_half]]\n"]
    lassign [check_process [file join $cases char_case.lib] $other] code output
    list $code [string match {*no description of char_case*} $output]
} -result {1 1}

test process-5 {a library that is not named for its corner fails} -body {
    set text [string map {"library (skidpad_case)" "library (case)"} [read_text [file join $cases char_case.lib]]]
    set path [write_text [file join $work unnamed skidpad_case.lib] $text]
    lassign [check_process $path] code output
    list $code [string match {*is not named skidpad_CORNER*} $output]
} -result {1 1}

test process-6 {a missing Liberty folder fails} -body {
    lassign [check_process [file join $work nowhere]] code output
    list $code [string match {*missing*} $output]
} -result {1 1}

cleanupTests
