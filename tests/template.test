# ==============================================================================
# template.test  Tests of the kit pad frame reader
# ==============================================================================

package require Tcl 8.6
package require tcltest 2
namespace import ::tcltest::*

set root   [file dirname [file dirname [file normalize [info script]]]]
set reader [file join $root template read_kit_frame.tcl]
set cases  [file join $root tests cases]
set work   [file join $root build tests template]
set kit_gds [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_io gds sg13g2_io.gds]

source $reader
set tolerance $::kitframe::tolerance

file delete -force $work
file mkdir $work

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

# A run that takes longer than the limit is cut off, so a reader that no longer
# stops on a fault fails its test instead of holding up the suite.
set run_limit 120

# Runs a copy of the reader and returns {code stderr output_exists}. The output
# file is added unless the arguments name one.
proc run_with {program name args} {
    global work run_limit
    set out [file join $work $name.tcl]
    if {"-out" ni $args} {
        lappend args -out $out
    }
    set errors [file join $work $name.stderr]
    set command [list timeout $run_limit [info nameofexecutable] $program {*}$args]
    set code [catch {exec {*}$command 2> $errors}]
    set channel [open $errors r]
    set message [string trim [read $channel]]
    close $channel
    return [list $code $message [file exists $out]]
}

proc run_reader {name args} {
    run_with $::reader $name {*}$args
}

proc load_frame {path namespace} {
    set interp [interp create]
    $interp eval [list source $path]
    set frame [dict create]
    foreach name [$interp eval [list info vars ${namespace}::*]] {
        dict set frame [namespace tail $name] [$interp eval [list set $name]]
    }
    interp delete $interp
    return $frame
}

proc near {a b} {
    expr {abs($a - $b) <= $::tolerance}
}

proc near_list {first second} {
    if {[llength $first] != [llength $second]} {
        return 0
    }
    foreach a $first b $second {
        if {[string is double -strict $a] && [string is double -strict $b]} {
            if {![near $a $b]} {
                return 0
            }
        } elseif {$a ne $b} {
            return 0
        }
    }
    return 1
}

# Two lists of items that must match one to one
proc set_differences {what actual expected} {
    set messages {}
    set unmatched $actual
    foreach item $expected {
        set found -1
        for {set index 0} {$index < [llength $unmatched]} {incr index} {
            if {[near_list [lindex $unmatched $index] $item]} {
                set found $index
                break
            }
        }
        if {$found < 0} {
            lappend messages "$what {[list {*}$item]} is missing"
        } else {
            set unmatched [lreplace $unmatched $found $found]
        }
    }
    foreach item $unmatched {
        lappend messages "$what {[list {*}$item]} is not in the plan"
    }
    return $messages
}

# Differences between a frame and the plan's table
proc frame_differences {frame expected} {
    set messages {}

    foreach name {site corner_site} {
        set actual [dict get $frame $name]
        set wanted [dict get $expected $name]
        foreach key {name width height} {
            if {![near_list [list [dict get $actual $key]] [list [dict get $wanted $key]]]} {
                lappend messages "$name $key is [dict get $actual $key], the plan has [dict get $wanted $key]"
            }
        }
    }
    foreach name {height pad_width} {
        if {![near [dict get $frame $name] [dict get $expected $name]]} {
            lappend messages "$name is [dict get $frame $name], the plan has [dict get $expected $name]"
        }
    }

    set rails {}
    foreach {net layers intervals} [dict get $expected rails] {
        foreach layer $layers {
            foreach interval $intervals {
                lappend rails [list $net $layer {*}$interval]
            }
        }
    }
    lappend messages {*}[set_differences rail [dict get $frame rails] $rails]

    set strips [dict get $frame strips]
    foreach wanted [dict get $expected edge_strips] {
        set found 0
        foreach strip $strips {
            if {[near_list [lrange $strip 0 3] $wanted]} {
                set found 1
            }
        }
        if {!$found} {
            lappend messages "edge strip {$wanted} is missing"
        }
    }
    foreach y [dict get $expected core_ties] {
        foreach layers {{NWell pSD} {Activ} {Metal1}} {
            set found 0
            foreach strip $strips {
                lassign $strip layer y0 y1
                if {$layer in $layers && $y0 <= $y && $y <= $y1} {
                    set found 1
                }
            }
            if {!$found} {
                lappend messages "no [join $layers { or }] strip covers the core-side tie at y $y"
            }
        }
    }

    set pins {}
    foreach {layers x0 x1 y0 y1} [dict get $expected pad_pin] {
        foreach layer $layers {
            lappend pins [list $layer $x0 $x1 $y0 $y1]
        }
    }
    lappend messages {*}[set_differences "pad pin" [dict get $frame pad_pin] $pins]

    set core [dict get $frame core_pin]
    set wanted [dict get $expected core_pin]
    foreach key {layer tab_layer} {
        if {[dict get $core $key] ne [dict get $wanted $key]} {
            lappend messages "core pin $key is [dict get $core $key], the plan has [dict get $wanted $key]"
        }
    }
    if {![near [dict get $core tab_depth] [dict get $wanted tab_depth]]} {
        lappend messages "core pin tab depth is [dict get $core tab_depth], the plan has [dict get $wanted tab_depth]"
    }
    if {![near [dict get $frame height] [dict get $wanted top]]} {
        lappend messages "core pins end at y [dict get $frame height], the plan has [dict get $wanted top]"
    }
    return $messages
}

proc python_exe {} {
    if {![info exists ::env(PYTHON_EXE)] || $::env(PYTHON_EXE) eq ""} {
        error "PYTHON_EXE is not set, the GDS cases cannot be written"
    }
    return $::env(PYTHON_EXE)
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Runs a script with one environment variable set, or unset when the value is
# empty, and puts the variable back afterwards
proc with_env {name value script} {
    set saved [info exists ::env($name)]
    if {$saved} {
        set old $::env($name)
    }
    if {$value eq ""} {
        unset -nocomplain ::env($name)
    } else {
        set ::env($name) $value
    }
    catch {uplevel 1 $script} result options
    if {$saved} {
        set ::env($name) $old
    } else {
        unset -nocomplain ::env($name)
    }
    return -options $options $result
}

# Each failing run gives exit 1, one stderr line with the reader's error and
# no output file
proc verdict {run pattern} {
    lassign $run code message exists
    list $code [llength [split $message \n]] \
        [regexp -- "^read_kit_frame: error: .*$pattern" $message] $exists
}

proc failure {name pattern args} {
    verdict [run_reader $name {*}$args] $pattern
}

# ------------------------------------------------------------------------------
# Derived kit files
# ------------------------------------------------------------------------------

set kit_lef  [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_io lef sg13g2_io.lef]
set kit_tech [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_tech.lef]
set kit_lyp  [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech sg13g2.lyp]

# Blocks of a LEF that an edit can be held to
set scopes [dict create \
    file   {} \
    pad    {{MACRO sg13g2_IOPadOut16mA} {END sg13g2_IOPadOut16mA}} \
    filler {{MACRO sg13g2_Filler2000} {END sg13g2_Filler2000}} \
    Metal2 [list "LAYER Metal2\n" {END Metal2}] \
    Metal3 [list "LAYER Metal3\n" {END Metal3}]]

# Writes a copy of a kit LEF with each {scope old new} edit made at the first
# match of old inside its scope, where \n stands for a line break. Returns the
# line of the '# here' comment, which the reader skips as a LEF comment, so the
# table can name the line that a message must give.
proc derive {source target edits} {
    global scopes
    set text [read_text $source]
    foreach {scope old new} $edits {
        set old [string map {\\n \n} $old]
        set new [string map {\\n \n} $new]
        set first 0
        set last [string length $text]
        if {[dict get $scopes $scope] ne ""} {
            lassign [dict get $scopes $scope] opening closing
            set first [string first $opening $text]
            if {$first < 0} {
                error "[file tail $source] has no block $scope"
            }
            set last [string first $closing $text $first]
            if {$last < 0} {
                error "block $scope of [file tail $source] is not closed"
            }
            incr last [string length $closing]
        }
        set at [string first $old [string range $text $first $last-1]]
        if {$at < 0} {
            error "'$old' is not in $scope of [file tail $source]"
        }
        incr at $first
        set text [string replace $text $at [expr {$at + [string length $old] - 1}] $new]
    }
    write_text $target $text

    set marker [string first "# here" $text]
    if {$marker < 0} {
        return ""
    }
    return [expr {[regexp -all \n [string range $text 0 $marker]] + 1}]
}

proc lef_fault {name pattern edits} {
    global kit_lef work
    set lef [file join $work $name.lef]
    set line [derive $kit_lef $lef $edits]
    failure $name [string map [list @ $line] $pattern] -lef $lef
}

# Kit root with its own technology LEF and layer table
proc root_fault {name pattern tech layers} {
    global kit_lef kit_gds kit_tech kit_lyp work
    set root [file join $work $name]
    set lef_folder [file join $root ihp-sg13g2 libs.ref sg13g2_stdcell lef]
    set lyp_folder [file join $root ihp-sg13g2 libs.tech klayout tech]
    file mkdir $lef_folder $lyp_folder

    set line ""
    if {$tech ne "missing"} {
        set line [derive $kit_tech [file join $lef_folder sg13g2_tech.lef] $tech]
    }
    switch -- $layers {
        kit     { file copy -force $kit_lyp $lyp_folder }
        empty   {
            write_text [file join $lyp_folder sg13g2.lyp] \
                "<?xml version=\"1.0\" encoding=\"utf-8\"?>\n<layer-properties>\n</layer-properties>\n"
        }
        missing {}
    }
    failure $name [string map [list @ $line] $pattern] -pdk_root $root -lef $kit_lef -gds $kit_gds
}

# Stand-in for the KLayout step that prints the given text, with \n as line break
proc fake_klayout {name text} {
    set path [file join $::work $name.sh]
    write_text $path "#!/bin/sh\ncat <<'EOF'\n[string map {\\n \n} $text]EOF\n"
    file attributes $path -permissions 0755
    return $path
}

set expected [load_frame [file join $cases padframe_expected.tcl] padframe_expected]

# ------------------------------------------------------------------------------
# Kit frame
# ------------------------------------------------------------------------------

set kit_run [run_reader kit]

test template-1.1 {reader runs on the kit views} -body {
    lrange $::kit_run 0 0
} -result 0

test template-1.2 {kit frame agrees with the plan's table} -body {
    frame_differences [load_frame [file join $work kit.tcl] padframe] $expected
} -result {}

test template-1.3 {frame carries the banner and the generated-by line} -body {
    set text [read_text [file join $work kit.tcl]]
    list [regexp {^# =+\n# padframe\.tcl } $text] \
        [regexp {Generated by template/read_kit_frame\.tcl from sg13g2_io\.lef} $text]
} -result {1 1}

test template-1.4 {kit filler differences are reported, kit views agree} -body {
    set frame [load_frame [file join $work kit.tcl] padframe]
    list [lsearch -exact -index 0 [dict get $frame filler_differences] {strips Activ}] \
        [dict get $frame view_differences]
} -result {2 {}}

test template-1.5 {tracks and core pin come from the kit LEFs} -body {
    set frame [load_frame [file join $work kit.tcl] padframe]
    list [dict get $frame tracks Metal2 pitch] [dict get $frame tracks Metal2 offset] \
        [dict get $frame core_pin width] [dict get $frame core_pin y_bottom]
} -result {0.48 0.00 3.71 167.00}

# ------------------------------------------------------------------------------
# Tolerance
# ------------------------------------------------------------------------------

test template-2.1 {rail moved by 0.005 um is reported} -body {
    lassign [run_reader shift -lef [file join $cases padframe_rail_shift.lef]] code message
    set frame [load_frame [file join $work shift.tcl] padframe]
    list $code [frame_differences $frame $expected] \
        [regexp {GDS differs from LEF in sg13g2_IOPadOut16mA Metal4.drawing} $message] \
        [llength [dict get $frame view_differences]]
} -result {0 {{rail {iovss Metal4 126.0 134.0} is missing} {rail {iovss Metal4 126.005 134.00} is not in the plan}} 1 2}

test template-2.2 {rail moved by 0.002 um is within the tolerance} -body {
    set text [read_text [file join $cases padframe_rail_shift.lef]]
    set lef [file join $work within.lef]
    write_text $lef [string map {"RECT 0.000 126.005 80.000 134.000" "RECT 0.000 126.002 80.000 134.000"} $text]
    lassign [run_reader within -lef $lef] code
    set frame [load_frame [file join $work within.tcl] padframe]
    list $code [frame_differences $frame $expected] [dict get $frame view_differences]
} -result {0 {} {}}

# ------------------------------------------------------------------------------
# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

set command_faults {
    nokit    {unknown kit fails}
        {kit nokit is not supported, the reader knows only ihp-sg13g2$}
        {-kit nokit}
    pairs    {option without a value fails}
        {options come in pairs: -kit -out }
        {-kit}
    unknown  {unknown option fails}
        {unknown option -colour \(known: -kit, -pdk_root, -lef, -gds, -out\)$}
        {-colour red}
    no_out   {empty output name fails}
        {no output file given \(-out FILE\)$}
        {-out {}}
    nolef    {missing LEF fails}
        {I/O LEF .*missing\.lef is missing or not readable$}
        {-lef [file join $work missing.lef]}
    nogds    {missing GDS fails}
        {I/O GDS .*missing\.gds is missing or not readable$}
        {-gds [file join $work missing.gds]}
}

set number 0
foreach {name description pattern arguments} $command_faults {
    test template-3.[incr number] $description \
        -body [list failure $name $pattern {*}[subst $arguments]] -result {1 1 1 0}
}

test template-3.[incr number] {PDK_ROOT unset without -pdk_root fails} -body {
    with_env PDK_ROOT "" {
        failure no_root {PDK_ROOT is not set and no -pdk_root was given$}
    }
} -result {1 1 1 0}

test template-3.[incr number] {stale output is removed by a failing run} -body {
    write_text [file join $work stale.tcl] "namespace eval padframe {}\n"
    failure stale {kit nokit is not supported} -kit nokit
} -result {1 1 1 0}

test template-3.[incr number] {reader without its KLayout helper fails} -body {
    set bare [file join $work bare read_kit_frame.tcl]
    file mkdir [file dirname $bare]
    file copy -force $reader $bare
    verdict [run_with $bare bare] {KLayout helper .*/bare/frame_edges\.py is missing$}
} -result {1 1 1 0}

# ------------------------------------------------------------------------------
# Technology LEF and layer table
# ------------------------------------------------------------------------------

# Each case is a kit root holding an edited copy of the technology LEF, or none
# (missing), and the kit's layer table, none or one without layers. A keyword
# turned into a comment drops its statement.
set root_faults {
    no_tech       {missing technology LEF fails}
        {technology LEF .*/no_tech/ihp-sg13g2/libs\.ref/sg13g2_stdcell/lef/sg13g2_tech\.lef is missing or not readable$}
        missing kit
    no_layers     {missing KLayout layer table fails}
        {KLayout layer table .*/no_layers/ihp-sg13g2/libs\.tech/klayout/tech/sg13g2\.lyp is missing or not readable$}
        {} missing
    empty_layers  {layer table without layers fails}
        {no layer found in the layer table .*/empty_layers/.*/sg13g2\.lyp$}
        {} empty
    tech_unclosed {routing layer closed by another name fails}
        {LEF sg13g2_tech\.lef line @: LAYER Metal2 of sg13g2_tech\.lef is not closed by END Metal2$}
        {Metal2 {END Metal2} {END Metal3 # here}} kit
    no_direction  {routing layer without DIRECTION fails}
        {LAYER Metal2 of sg13g2_tech\.lef has no direction$}
        {Metal2 DIRECTION #DIRECTION} kit
    no_pitch      {routing layer without PITCH fails}
        {LAYER Metal2 of sg13g2_tech\.lef has no pitch$}
        {Metal2 PITCH #PITCH} kit
    no_offset     {routing layer without OFFSET fails}
        {LAYER Metal2 of sg13g2_tech\.lef has no offset$}
        {Metal2 OFFSET #OFFSET} kit
    no_metal3     {technology LEF without Metal3 fails}
        {routing layer Metal3 is not in the technology LEF .*/no_metal3/.*/sg13g2_tech\.lef$}
        {Metal3 {LAYER Metal3\n} {LAYER Metal9\n} file {END Metal3\n} {END Metal9\n}} kit
}

set number 0
foreach {name description pattern tech layers} $root_faults {
    test template-4.[incr number] $description \
        -body [list root_fault $name $pattern $tech $layers] -result {1 1 1 0}
}

# ------------------------------------------------------------------------------
# I/O LEF syntax
# ------------------------------------------------------------------------------

set case_faults {
    garbled   {RECT with three values fails}
        {padframe_garbled\.lef line 29: RECT takes 4 values, found 3 \(0\.000 7\.000 80\.000\)$}
    truncated {LEF cut off inside a MACRO fails}
        {padframe_truncated\.lef ends inside PORT of PIN iovss of MACRO sg13g2_IOPadOut16mA$}
    unparsed  {unparsed PORT statement fails}
        {line 29: unparsed statement 'RECTANGLE' in PORT of PIN iovss of MACRO sg13g2_IOPadOut16mA$}
    nosite    {LEF without sg13g2_ioSite fails}
        {the I/O LEF padframe_nosite\.lef has no SITE sg13g2_ioSite$}
    nomacro   {LEF without sg13g2_IOPadOut16mA fails}
        {the I/O LEF padframe_nomacro\.lef has no MACRO sg13g2_IOPadOut16mA$}
}

set number 0
foreach {name description pattern} $case_faults {
    test template-5.[incr number] $description -body [list failure $name $pattern \
        -lef [file join $cases padframe_$name.lef]] -result {1 1 1 0}
}

# Faults planted in a copy of the kit's I/O LEF. The '# here' comment marks
# the line that the message must name.
set syntax_faults {
    number        {RECT value that is not a number fails}
        {line @: RECT value '1l9\.000' is not a number$}
        {pad {RECT 0.000 93.500 80.000 119.000 ;} {RECT 0.000 93.500 80.000 1l9.000 ; # here}}
    origin_count  {ORIGIN with one value fails}
        {line @: ORIGIN takes 2 values, found 1 \(0\.000\)$}
        {pad {ORIGIN 0.000 0.000 ;} {ORIGIN 0.000 ; # here}}
    size_form     {SIZE without BY fails}
        {line @: SIZE must read 'SIZE width BY height', found '80\.000 180\.000'$}
        {pad {SIZE 80.000 BY 180.000 ;} {SIZE 80.000 180.000 ; # here}}
    end_outside   {END of no open block fails}
        {line @: END sg13g2_Corner outside any block$}
        {file {MACRO sg13g2_Corner} {END sg13g2_Corner # here\n\nMACRO sg13g2_Corner}}
    after_library {text after END LIBRARY fails}
        {line @: text after END LIBRARY$}
        {file {END sg13g2_IOPadVdd} {END sg13g2_IOPadVdd\n\nEND LIBRARY\nVERSION 5.7 ; # here}}
    top_level     {unparsed top-level statement fails}
        {line @: unparsed statement 'UNITS' at the top level$}
        {file {MACRO sg13g2_Corner} {UNITS # here\n  DATABASE MICRONS 1000 ;\nEND UNITS\n\nMACRO sg13g2_Corner}}
    site_closed   {SITE closed by another name fails}
        {line @: SITE sg13g2_ioSite closed by END sg13g2_cornerSite$}
        {file {END sg13g2_ioSite} {END sg13g2_cornerSite # here}}
    site_unparsed {unparsed SITE statement fails}
        {line @: unparsed statement 'ROWPATTERN' in SITE sg13g2_ioSite$}
        {file {SIZE 1.00 BY 180.00 ;} {SIZE 1.00 BY 180.00 ;\n    ROWPATTERN sg13g2_ioSite N ; # here}}
    site_no_size  {SITE without SIZE fails}
        {line @: SITE sg13g2_ioSite has no SIZE$}
        {file {    SIZE 1.00 BY 180.00 ;\nEND sg13g2_ioSite\n\nSITE sg13g2_cornerSite}
              {END sg13g2_ioSite\n\nSITE sg13g2_cornerSite # here}}
    macro_closed  {MACRO closed by another name fails}
        {line @: MACRO sg13g2_IOPadOut16mA closed by END sg13g2_IOPadOut30mA$}
        {pad {END sg13g2_IOPadOut16mA} {END sg13g2_IOPadOut30mA # here}}
    macro_unparsed {unparsed MACRO statement fails}
        {line @: unparsed statement 'SOURCE' in MACRO sg13g2_IOPadOut16mA$}
        {pad {SITE sg13g2_ioSite ;} {SITE sg13g2_ioSite ;\n    SOURCE USER ; # here}}
    macro_no_size {MACRO without SIZE fails}
        {line @: MACRO sg13g2_IOPadOut16mA has no SIZE$}
        {pad {    SIZE 80.000 BY 180.000 ;\n} {}
         file {MACRO sg13g2_IOPadOut30mA} {MACRO sg13g2_IOPadOut30mA # here}}
    pin_closed    {PIN closed by another name fails}
        {line @: PIN c2p of MACRO sg13g2_IOPadOut16mA closed by END p2c$}
        {pad {END c2p} {END p2c # here}}
    pin_unparsed  {unparsed PIN statement fails}
        {line @: unparsed statement 'CAPACITANCE' in PIN c2p of MACRO sg13g2_IOPadOut16mA$}
        {pad {PIN c2p} {PIN c2p\n    CAPACITANCE 1.0 ; # here}}
    layer_words   {LAYER with more than a name fails}
        {line @: LAYER in PORT of PIN c2p of MACRO sg13g2_IOPadOut16mA takes only a name, found 'Metal2 SPACING 0\.2'$}
        {pad {LAYER Metal2 ;} {LAYER Metal2 SPACING 0.2 ; # here}}
    rect_first    {RECT before any LAYER fails}
        {line @: RECT before any LAYER in PORT of PIN c2p of MACRO sg13g2_IOPadOut16mA$}
        {pad {PORT\n      LAYER Metal2 ;} {PORT\n        RECT 38.145 166.000 41.855 167.000 ; # here\n      LAYER Metal2 ;}}
}

set number [expr {[llength $case_faults] / 3}]
foreach {name description pattern edits} $syntax_faults {
    test template-5.[incr number] $description \
        -body [list lef_fault $name $pattern $edits] -result {1 1 1 0}
}

test template-5.[incr number] {END LIBRARY at the end of the LEF is read} -body {
    derive $kit_lef [file join $work end_library.lef] \
        {file {END sg13g2_IOPadVdd} {END sg13g2_IOPadVdd\n\nEND LIBRARY}}
    lassign [run_reader end_library -lef [file join $work end_library.lef]] code
    list $code [frame_differences [load_frame [file join $work end_library.tcl] padframe] $expected]
} -result {0 {}}

# ------------------------------------------------------------------------------
# I/O LEF frame
# ------------------------------------------------------------------------------

set frame_faults {
    origin         {ORIGIN one grid step off 0 0 fails}
        {line @: MACRO sg13g2_IOPadOut16mA has ORIGIN 0\.000 0\.005, the reader needs 0 0$}
        {pad {ORIGIN 0.000 0.000 ;} {ORIGIN 0.000 0.005 ;}
         file {MACRO sg13g2_IOPadOut30mA} {MACRO sg13g2_IOPadOut30mA # here}}
    no_corner_site {LEF without sg13g2_cornerSite fails}
        {the I/O LEF no_corner_site\.lef has no SITE sg13g2_cornerSite$}
        {file {SITE sg13g2_cornerSite\n} {SITE sg13g2_padSite\n} file {END sg13g2_cornerSite} {END sg13g2_padSite}}
    no_filler      {LEF without sg13g2_Filler2000 fails}
        {the I/O LEF no_filler\.lef has no MACRO sg13g2_Filler2000$}
        {filler {MACRO sg13g2_Filler2000} {MACRO sg13g2_Filler2001} file {END sg13g2_Filler2000} {END sg13g2_Filler2001}}
    site_of        {pad on the corner site fails}
        {MACRO sg13g2_IOPadOut16mA stands on SITE sg13g2_cornerSite, not sg13g2_ioSite$}
        {pad {SITE sg13g2_ioSite ;} {SITE sg13g2_cornerSite ;}}
    pad_height     {pad one grid step lower than its site fails}
        {MACRO sg13g2_IOPadOut16mA is 179\.995 um high, SITE sg13g2_ioSite is 180\.00 um$}
        {pad {SIZE 80.000 BY 180.000 ;} {SIZE 80.000 BY 179.995 ;}}
    filler_height  {filler one grid step higher than its site fails}
        {MACRO sg13g2_Filler2000 is 180\.005 um high, SITE sg13g2_ioSite is 180\.00 um$}
        {filler {SIZE 10.000 BY 180.000 ;} {SIZE 10.000 BY 180.005 ;}}
    pad_width      {pad one grid step wider than whole sites fails}
        {MACRO sg13g2_IOPadOut16mA is 80\.005 um wide, not a whole number of 1\.00 um sites$}
        {pad {SIZE 80.000 BY 180.000 ;} {SIZE 80.005 BY 180.000 ;}}
    no_pin         {pad without PIN vdd fails}
        {MACRO sg13g2_IOPadOut16mA has no PIN vdd$}
        {pad {PIN vdd} {PIN vddcore} pad {END vdd\n} {END vddcore\n}}
    rail_layer     {rail shape on Metal2 fails}
        {PIN iovdd of sg13g2_IOPadOut16mA has a shape on Metal2, outside the rail layers Metal3 Metal4 Metal5 TopMetal1 TopMetal2$}
        {pad {LAYER Metal3 ;\n        RECT 0.000 93.500} {LAYER Metal2 ;\n        RECT 0.000 93.500}}
    rail_left      {rail one grid step short of the left edge fails}
        {PIN iovdd of sg13g2_IOPadOut16mA on Metal3 runs x 0\.005 to 80\.000, not the whole width 0 to 80\.000$}
        {pad {RECT 0.000 93.500 80.000 119.000 ;} {RECT 0.005 93.500 80.000 119.000 ;}}
    rail_right     {rail one grid step short of the right edge fails}
        {PIN iovdd of sg13g2_IOPadOut16mA on Metal3 runs x 0\.000 to 79\.995, not the whole width 0 to 80\.000$}
        {pad {RECT 0.000 93.500 80.000 119.000 ;} {RECT 0.000 93.500 79.995 119.000 ;}}
    pad_layer      {pad pin shape on Metal1 fails}
        {PIN pad of sg13g2_IOPadOut16mA has a shape on Metal1, outside Metal2 Metal3 Metal4 Metal5 TopMetal1 TopMetal2$}
        {pad {LAYER Metal2 ;\n        RECT 5.000 0.000} {LAYER Metal1 ;\n        RECT 5.000 0.000}}
    c2p_layer      {c2p shape on Metal4 fails}
        {PIN c2p of sg13g2_IOPadOut16mA has a shape on Metal4, the reader expects Metal2 and Metal3$}
        {pad {LAYER Metal3 ;\n        RECT 38.145 179.710} {LAYER Metal4 ;\n        RECT 38.145 179.710}}
    c2p_no_tab     {c2p without its Metal3 tab fails}
        {PIN c2p of sg13g2_IOPadOut16mA needs one Metal2 and one Metal3 shape, found 1 and 0$}
        {pad {      LAYER Metal3 ;\n        RECT 38.145 179.710 41.855 180.000 ;\n} {}}
    c2p_two_straps {c2p with two Metal2 straps fails}
        {PIN c2p of sg13g2_IOPadOut16mA needs one Metal2 and one Metal3 shape, found 2 and 1$}
        {pad {RECT 38.145 167.000 41.855 180.000 ;} {RECT 38.145 167.000 41.855 180.000 ;\n        RECT 30.000 167.000 32.000 180.000 ;}}
    c2p_strap_top  {c2p strap one grid step below the top edge fails}
        {PIN c2p of sg13g2_IOPadOut16mA does not reach the top edge y 180\.000$}
        {pad {RECT 38.145 167.000 41.855 180.000 ;} {RECT 38.145 167.000 41.855 179.995 ;}}
    c2p_tab_top    {c2p tab one grid step below the top edge fails}
        {PIN c2p of sg13g2_IOPadOut16mA does not reach the top edge y 180\.000$}
        {pad {RECT 38.145 179.710 41.855 180.000 ;} {RECT 38.145 179.710 41.855 179.995 ;}}
    c2p_tab_left   {c2p tab one grid step left of its strap fails}
        {PIN c2p of sg13g2_IOPadOut16mA has its Metal3 tab outside the Metal2 strap$}
        {pad {RECT 38.145 179.710} {RECT 38.140 179.710}}
    c2p_tab_right  {c2p tab one grid step right of its strap fails}
        {PIN c2p of sg13g2_IOPadOut16mA has its Metal3 tab outside the Metal2 strap$}
        {pad {179.710 41.855 180.000} {179.710 41.860 180.000}}
}

set number 0
foreach {name description pattern edits} $frame_faults {
    test template-6.[incr number] $description \
        -body [list lef_fault $name $pattern $edits] -result {1 1 1 0}
}

# ------------------------------------------------------------------------------
# KLayout step
# ------------------------------------------------------------------------------

test template-7.1 {unreadable GDS fails in the KLayout step} -body {
    set gds [file join $work garbled.gds]
    write_text $gds "not a stream file\n"
    failure badgds {KLayout step on garbled\.gds failed: cannot read} -gds $gds
} -result {1 1 1 0}

test template-7.2 {KLayout step that prints nothing fails} -body {
    with_env PYTHON_EXE [auto_execok true] {
        failure silent {KLayout step on sg13g2_io\.gds printed nothing$}
    }
} -result {1 1 1 0}

set output_faults {
    header      {KLayout output with another header fails}
        {frame_edges 2\ndbu 0.001\nend\n}
        {KLayout output does not start with 'frame_edges 1': frame_edges 2$}
    cutoff      {KLayout output without its end line fails}
        {frame_edges 1\ndbu 0.001\n}
        {KLayout output is cut off, its last line is 'dbu 0\.001'$}
    record      {unknown record in the KLayout output fails}
        {frame_edges 1\ndbu 0.001\nshape x y\nend\n}
        {unparsed line 3 of the KLayout output: 'shape x y'$}
    not_number  {record with a value that is not a number fails}
        {frame_edges 1\ndbu 0.001\ncell sg13g2_IOPadOut16mA 0 0 80 180\nedge sg13g2_IOPadOut16mA left 1 0 6.0 x 0.0 1.0\nend\n}
        {unparsed line 4 of the KLayout output: 'edge sg13g2_IOPadOut16mA left 1 0 6\.0 x 0\.0 1\.0'$}
    side        {record of an edge that is not left or right fails}
        {frame_edges 1\ndbu 0.001\ncell sg13g2_IOPadOut16mA 0 0 80 180\nedge sg13g2_IOPadOut16mA top 1 0 6.0 61.0 0.0 1.0\nend\n}
        {unparsed line 4 of the KLayout output: 'edge sg13g2_IOPadOut16mA top 1 0 6\.0 61\.0 0\.0 1\.0'$}
    early_edge  {edge record ahead of its cell record fails}
        {frame_edges 1\ndbu 0.001\nedge sg13g2_IOPadOut16mA left 1 0 6.0 61.0 0.0 1.0\ncell sg13g2_IOPadOut16mA 0 0 80 180\nend\n}
        {unparsed line 3 of the KLayout output: 'edge sg13g2_IOPadOut16mA left 1 0 6\.0 61\.0 0\.0 1\.0'$}
    no_record   {KLayout output without the filler fails}
        {frame_edges 1\ndbu 0.001\ncell sg13g2_IOPadOut16mA 0 0 80 180\nend\n}
        {KLayout output has no record of cell sg13g2_Filler2000$}
}

set number 2
foreach {name description text pattern} $output_faults {
    test template-7.[incr number] $description -body {
        with_env PYTHON_EXE [fake_klayout $name $text] {
            failure $name $pattern
        }
    } -result {1 1 1 0}
}

# ------------------------------------------------------------------------------
# GDS edges
# ------------------------------------------------------------------------------

exec [python_exe] [file join $cases padframe_faults.py] $kit_gds $work \
    mirror right_only stray unknown_layer overhang no_boundary short_boundary no_strip notch

set edge_faults {
    mirror         {right edge that is not the mirror of the left fails}
        {right edge of sg13g2_IOPadOut16mA is not the mirror of its left edge on Activ\.drawing: left }
    right_only     {layer at the right edge only fails}
        {right edge of sg13g2_IOPadOut16mA is not the mirror of its left edge on ThickGateOx\.drawing: left none, right \{1\.00 2\.00 0\.00 0\.50\}$}
    stray          {layer at the edge without a rule fails}
        {sg13g2_IOPadOut16mA has Passiv\.drawing at its (left|right) edge and the reader has no rule for that layer$}
    unknown_layer  {GDS layer missing from the kit's layer table fails}
        {GDS layer 250/99 of sg13g2_IOPadOut16mA is not in the kit's layer table$}
    overhang       {NWell overhang that no strip can hold fails}
        {sg13g2_IOPadOut16mA has 1 shape\(s\) on NWell\.drawing up to 0\.500 um beyond its left edge that belong to no edge strip$}
    no_boundary    {cell without prBoundary fails}
        {sg13g2_IOPadOut16mA has no prBoundary at its left edge, so its GDS width cannot be checked$}
    short_boundary {prBoundary one grid step short of the top edge fails}
        {prBoundary of sg13g2_IOPadOut16mA does not run y 0 to 180\.000 at its LEF left edge$}
    no_strip       {cells with nothing but their boundary fail}
        {sg13g2_IOPadOut16mA has no front-end strip at its side edges$}
}

set number 0
foreach {name description pattern} $edge_faults {
    test template-8.[incr number] $description -body [list failure $name $pattern \
        -gds [file join $work $name.gds]] -result {1 1 1 0}
}

test template-8.[incr number] {strip depth is the least depth, in either order} -body {
    lassign [run_reader notch -gds [file join $work notch.gds]] code
    set frame [load_frame [file join $work notch.tcl] padframe]
    list $code [lrange [dict get $frame strips] 0 1]
} -result {0 {{NWell          0.50     1.50    -0.30     0.60} {NWell          2.00     3.00    -0.30     0.60}}}

# ------------------------------------------------------------------------------

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
