# ==============================================================================
# read_kit_frame.tcl  Pad frame reader for the kit's I/O library
# ==============================================================================

package require Tcl 8.6

namespace eval kitframe {
    variable kit         ihp-sg13g2
    variable pad_cell    sg13g2_IOPadOut16mA
    variable filler_cell sg13g2_Filler2000
    variable site_name   sg13g2_ioSite
    variable corner_name sg13g2_cornerSite
    variable strip_depth 1.0

    # Half the kit's 0.005 um grid, so one grid step is always a difference
    variable tolerance   0.0025

    variable rail_nets   {iovss iovdd vdd vss}
    variable rail_layers {Metal3 Metal4 Metal5 TopMetal1 TopMetal2}
    variable pin_layers  {Metal2 Metal3 Metal4 Metal5 TopMetal1 TopMetal2}
    variable strip_layers {NWell pSD nSD Activ ThickGateOx GatPoly Metal1 Metal2}
    variable track_layers {Metal2 Metal3}

    # Markers that reach the side edges but are no mask layer of a strip
    variable markers {
        Substrate.drawing   {marker for the LVS of the kit's own substrate ties}
        prBoundary.boundary {cell boundary, which the abstract writer takes from SIZE}
    }

    variable here   [file dirname [file normalize [info script]]]
    variable output ""
}

# ------------------------------------------------------------------------------
# Messages
# ------------------------------------------------------------------------------

# A frame left from an earlier run is removed, so make never takes it for
# the output of a run that failed
proc kitframe::fail {message} {
    variable output
    if {$output ne "" && [file exists $output]} {
        file delete -- $output
    }
    puts stderr "read_kit_frame: error: $message"
    exit 1
}

proc kitframe::note {message} {
    puts stderr "read_kit_frame: note: $message"
}

proc kitframe::um {value} {
    if {abs($value) < 0.0005} {
        set value 0.0
    }
    set text [format %.3f $value]
    if {[string index $text end] eq "0"} {
        set text [string range $text 0 end-1]
    }
    return $text
}

proc kitframe::same {first second} {
    variable tolerance
    if {[llength $first] != [llength $second]} {
        return 0
    }
    foreach a $first b $second {
        if {[llength $a] > 1 || [llength $b] > 1} {
            if {![same $a $b]} {
                return 0
            }
        } elseif {[string is double -strict $a] && [string is double -strict $b]} {
            if {abs($a - $b) > $tolerance} {
                return 0
            }
        } elseif {$a ne $b} {
            return 0
        }
    }
    return 1
}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

proc kitframe::options {arguments} {
    global env
    variable output

    set values [dict create -kit ihp-sg13g2 -pdk_root "" -lef "" -gds "" -out ""]
    if {[llength $arguments] % 2} {
        fail "options come in pairs: $arguments"
    }
    foreach {name value} $arguments {
        if {![dict exists $values $name]} {
            fail "unknown option $name (known: [join [dict keys $values] {, }])"
        }
        dict set values $name $value
    }
    if {[dict get $values -out] eq ""} {
        fail "no output file given (-out FILE)"
    }
    set output [file normalize [dict get $values -out]]

    variable kit
    if {[dict get $values -kit] ne $kit} {
        fail "kit [dict get $values -kit] is not supported, the reader knows only $kit"
    }

    set root [dict get $values -pdk_root]
    if {$root eq "" && [info exists env(PDK_ROOT)]} {
        set root $env(PDK_ROOT)
    }
    if {$root eq ""} {
        fail "PDK_ROOT is not set and no -pdk_root was given"
    }
    set kit_root [file join $root $kit]
    set defaults [dict create \
        -lef    [file join $kit_root libs.ref sg13g2_io lef sg13g2_io.lef] \
        -gds    [file join $kit_root libs.ref sg13g2_io gds sg13g2_io.gds] \
        -tech   [file join $kit_root libs.ref sg13g2_stdcell lef sg13g2_tech.lef] \
        -layers [file join $kit_root libs.tech klayout tech sg13g2.lyp]]
    foreach name {-lef -gds} {
        if {[dict get $values $name] eq ""} {
            dict set values $name [dict get $defaults $name]
        }
    }
    dict set values -tech   [dict get $defaults -tech]
    dict set values -layers [dict get $defaults -layers]

    foreach {name what} {-lef "I/O LEF" -gds "I/O GDS" -tech "technology LEF" -layers "KLayout layer table"} {
        set path [dict get $values $name]
        if {![file isfile $path] || ![file readable $path]} {
            fail "$what $path is missing or not readable"
        }
    }
    return $values
}

# ------------------------------------------------------------------------------
# LEF tokens
# ------------------------------------------------------------------------------

# Each token is kept with its line number for messages
proc kitframe::tokens {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set result {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set hash [string first # $line]
        if {$hash >= 0} {
            set line [string range $line 0 $hash-1]
        }
        set line [string map {";" " ; "} $line]
        foreach token [regexp -all -inline {\S+} $line] {
            lappend result $token $number
        }
    }
    return $result
}

namespace eval kitframe::lef {
    variable tokens {}
    variable index  0
    variable path   ""
}

proc kitframe::lef::open_tokens {file} {
    variable tokens
    variable index
    variable path
    set tokens [kitframe::tokens $file]
    set index 0
    set path $file
}

proc kitframe::lef::at_end {} {
    variable tokens
    variable index
    return [expr {$index >= [llength $tokens]}]
}

proc kitframe::lef::line {} {
    variable tokens
    variable index
    if {$index >= [llength $tokens]} {
        return end
    }
    return [lindex $tokens $index+1]
}

proc kitframe::lef::peek {} {
    variable tokens
    variable index
    return [lindex $tokens $index]
}

proc kitframe::lef::next {context} {
    variable tokens
    variable index
    variable path
    if {$index >= [llength $tokens]} {
        kitframe::fail "LEF [file tail $path] ends inside $context"
    }
    set token [lindex $tokens $index]
    incr index 2
    return $token
}

# Tokens up to the closing semicolon
proc kitframe::lef::statement {context} {
    set words {}
    while {[set token [next $context]] ne ";"} {
        lappend words $token
    }
    return $words
}

proc kitframe::lef::garbled {line message} {
    variable path
    kitframe::fail "LEF [file tail $path] line $line: $message"
}

proc kitframe::lef::numbers {line what words count} {
    if {[llength $words] != $count} {
        garbled $line "$what takes $count values, found [llength $words] ([join $words])"
    }
    foreach word $words {
        if {![string is double -strict $word]} {
            garbled $line "$what value '$word' is not a number"
        }
    }
    return $words
}

proc kitframe::lef::size {line words} {
    if {[llength $words] != 3 || [lindex $words 1] ne "BY"} {
        garbled $line "SIZE must read 'SIZE width BY height', found '[join $words]'"
    }
    numbers $line SIZE [list [lindex $words 0] [lindex $words 2]] 2
}

# ------------------------------------------------------------------------------
# I/O LEF
# ------------------------------------------------------------------------------

proc kitframe::lef::read_library {file} {
    open_tokens $file
    set library [dict create sites {} macros {}]

    while {![at_end]} {
        set line [line]
        set keyword [next library]
        switch -- $keyword {
            VERSION - BUSBITCHARS - DIVIDERCHAR - NAMESCASESENSITIVE -
            MANUFACTURINGGRID - USEMINSPACING - CLEARANCEMEASURE {
                statement $keyword
            }
            SITE {
                set name [next SITE]
                dict set library sites $name [site $name]
            }
            MACRO {
                set name [next MACRO]
                dict set library macros $name [macro $name]
            }
            END {
                set name [next END]
                if {$name ne "LIBRARY"} {
                    garbled $line "END $name outside any block"
                }
                if {![at_end]} {
                    garbled [line] "text after END LIBRARY"
                }
            }
            default {
                garbled $line "unparsed statement '$keyword' at the top level"
            }
        }
    }
    return $library
}

proc kitframe::lef::site {name} {
    set site [dict create]
    while 1 {
        set line [line]
        set keyword [next "SITE $name"]
        switch -- $keyword {
            CLASS     { dict set site class [statement "SITE $name"] }
            SYMMETRY  { statement "SITE $name" }
            SIZE      { dict set site size [size $line [statement "SITE $name"]] }
            END {
                set closing [next "SITE $name"]
                if {$closing ne $name} {
                    garbled $line "SITE $name closed by END $closing"
                }
                break
            }
            default { garbled $line "unparsed statement '$keyword' in SITE $name" }
        }
    }
    if {![dict exists $site size]} {
        garbled [line] "SITE $name has no SIZE"
    }
    return $site
}

proc kitframe::lef::macro {name} {
    set macro [dict create pins {} site ""]
    set context "MACRO $name"
    while 1 {
        set line [line]
        set keyword [next $context]
        switch -- $keyword {
            CLASS    { dict set macro class [statement $context] }
            ORIGIN   { dict set macro origin [numbers $line ORIGIN [statement $context] 2] }
            SIZE     { dict set macro size [size $line [statement $context]] }
            SITE     { dict set macro site [lindex [statement $context] 0] }
            FOREIGN - SYMMETRY - EEQ - PROPERTY { statement $context }
            PIN {
                set pin [next $context]
                dict set macro pins $pin [pin $name $pin]
            }
            OBS { geometry "OBS of $context" }
            END {
                set closing [next $context]
                if {$closing ne $name} {
                    garbled $line "$context closed by END $closing"
                }
                break
            }
            default { garbled $line "unparsed statement '$keyword' in $context" }
        }
    }
    if {![dict exists $macro size]} {
        garbled [line] "$context has no SIZE"
    }
    if {[dict exists $macro origin] && ![kitframe::same [dict get $macro origin] {0 0}]} {
        garbled [line] "$context has ORIGIN [dict get $macro origin], the reader needs 0 0"
    }
    return $macro
}

proc kitframe::lef::pin {macro name} {
    set pin [dict create rects {}]
    set context "PIN $name of MACRO $macro"
    while 1 {
        set line [line]
        set keyword [next $context]
        switch -- $keyword {
            DIRECTION { dict set pin direction [lindex [statement $context] 0] }
            USE       { dict set pin use [lindex [statement $context] 0] }
            SHAPE - TAPERRULE - NETEXPR - MUSTJOIN - SUPPLYSENSITIVITY - GROUNDSENSITIVITY -
            ANTENNAPARTIALMETALAREA - ANTENNAPARTIALMETALSIDEAREA - ANTENNAGATEAREA -
            ANTENNADIFFAREA - ANTENNAMODEL - ANTENNAPARTIALCUTAREA - PROPERTY {
                statement $context
            }
            PORT {
                dict lappend pin rects {*}[geometry "PORT of $context"]
            }
            END {
                set closing [next $context]
                if {$closing ne $name} {
                    garbled $line "$context closed by END $closing"
                }
                break
            }
            default { garbled $line "unparsed statement '$keyword' in $context" }
        }
    }
    return $pin
}

# LAYER and RECT statements up to a bare END, as {layer x0 y0 x1 y1}
proc kitframe::lef::geometry {context} {
    set rects {}
    set layer ""
    while 1 {
        set line [line]
        set keyword [next $context]
        switch -- $keyword {
            LAYER {
                set words [statement $context]
                if {[llength $words] != 1} {
                    garbled $line "LAYER in $context takes only a name, found '[join $words]'"
                }
                set layer [lindex $words 0]
            }
            RECT {
                if {$layer eq ""} {
                    garbled $line "RECT before any LAYER in $context"
                }
                set words [statement $context]
                if {[lindex $words 0] eq "MASK"} {
                    set words [lrange $words 2 end]
                }
                lappend rects [list $layer {*}[numbers $line RECT $words 4]]
            }
            CLASS { statement $context }
            END {
                break
            }
            default { garbled $line "unparsed statement '$keyword' in $context" }
        }
    }
    return $rects
}

# ------------------------------------------------------------------------------
# Technology LEF tracks
# ------------------------------------------------------------------------------

# Only the routing LAYER blocks are read, and only their track keywords
proc kitframe::lef::tracks {file layers} {
    open_tokens $file
    set result [dict create]

    while {![at_end]} {
        if {[next technology] ne "LAYER"} {
            continue
        }
        set name [next LAYER]
        if {[peek] eq ";"} {
            continue
        }
        if {$name ni $layers} {
            continue
        }
        set track [dict create]
        set context "LAYER $name of [file tail $file]"
        while 1 {
            set line [line]
            set keyword [next $context]
            if {$keyword eq "END"} {
                if {[next $context] ne $name} {
                    garbled $line "$context is not closed by END $name"
                }
                break
            }
            set words [statement $context]
            switch -- $keyword {
                DIRECTION { dict set track direction [string tolower [lindex $words 0]] }
                PITCH     { dict set track pitch [lindex [numbers $line PITCH [lrange $words 0 0] 1] 0] }
                OFFSET    { dict set track offset [lindex [numbers $line OFFSET [lrange $words 0 0] 1] 0] }
            }
        }
        foreach key {direction pitch offset} {
            if {![dict exists $track $key]} {
                kitframe::fail "$context has no $key"
            }
        }
        dict set result $name $track
    }

    foreach name $layers {
        if {![dict exists $result $name]} {
            kitframe::fail "routing layer $name is not in the technology LEF $file"
        }
    }
    return $result
}

# ------------------------------------------------------------------------------
# Frame items from the LEF
# ------------------------------------------------------------------------------

proc kitframe::macro_of {library name lef} {
    if {![dict exists $library macros $name]} {
        fail "the I/O LEF [file tail $lef] has no MACRO $name"
    }
    return [dict get $library macros $name]
}

proc kitframe::pin_of {macro cell name} {
    if {![dict exists $macro pins $name]} {
        fail "MACRO $cell has no PIN $name"
    }
    return [dict get $macro pins $name rects]
}

# Rails as {net layer y0 y1}, each running the whole cell width
proc kitframe::rails_of {macro cell} {
    variable rail_nets
    variable rail_layers
    lassign [dict get $macro size] width
    set rails {}
    foreach net $rail_nets {
        set rects [pin_of $macro $cell $net]
        foreach rect $rects {
            lassign $rect layer x0 y0 x1 y1
            if {$layer ni $rail_layers} {
                fail "PIN $net of $cell has a shape on $layer, outside the rail layers $rail_layers"
            }
            if {![same [list $x0 $x1] [list 0 $width]]} {
                fail "PIN $net of $cell on $layer runs x $x0 to $x1, not the whole width 0 to $width"
            }
            lappend rails [list $net $layer $y0 $y1]
        }
    }
    return [order_rails $rails]
}

proc kitframe::order_rails {rails} {
    variable rail_nets
    variable rail_layers
    set keyed {}
    foreach rail $rails {
        lassign $rail net layer y0
        lappend keyed [list [lsearch $rail_nets $net] [lsearch $rail_layers $layer] $y0 $rail]
    }
    # lsort is stable, so the last key goes first
    set keyed [lsort -real -index 2 $keyed]
    set keyed [lsort -integer -index 1 $keyed]
    set keyed [lsort -integer -index 0 $keyed]
    set ordered {}
    foreach item $keyed {
        lappend ordered [lindex $item 3]
    }
    return $ordered
}

proc kitframe::pad_pin_of {macro cell} {
    variable pin_layers
    set result {}
    foreach rect [pin_of $macro $cell pad] {
        lassign $rect layer x0 y0 x1 y1
        if {$layer ni $pin_layers} {
            fail "PIN pad of $cell has a shape on $layer, outside $pin_layers"
        }
        lappend result [list [lsearch $pin_layers $layer] $layer $x0 $x1 $y0 $y1]
    }
    set ordered {}
    foreach item [lsort -integer -index 0 $result] {
        lappend ordered [lrange $item 1 end]
    }
    return $ordered
}

proc kitframe::core_pin_of {macro cell} {
    lassign [dict get $macro size] width height
    set strap {}
    set tab {}
    foreach rect [pin_of $macro $cell c2p] {
        lassign $rect layer x0 y0 x1 y1
        switch -- $layer {
            Metal2  { lappend strap [list $x0 $y0 $x1 $y1] }
            Metal3  { lappend tab [list $x0 $y0 $x1 $y1] }
            default { fail "PIN c2p of $cell has a shape on $layer, the reader expects Metal2 and Metal3" }
        }
    }
    if {[llength $strap] != 1 || [llength $tab] != 1} {
        fail "PIN c2p of $cell needs one Metal2 and one Metal3 shape, found [llength $strap] and [llength $tab]"
    }
    lassign [lindex $strap 0] sx0 sy0 sx1 sy1
    lassign [lindex $tab 0] tx0 ty0 tx1 ty1
    if {![same $sy1 $height] || ![same $ty1 $height]} {
        fail "PIN c2p of $cell does not reach the top edge y $height"
    }
    if {$tx0 < $sx0 - 0.0025 || $tx1 > $sx1 + 0.0025} {
        fail "PIN c2p of $cell has its Metal3 tab outside the Metal2 strap"
    }
    return [list layer Metal2 width [um [expr {$sx1 - $sx0}]] tab_layer Metal3 \
        tab_depth [um [expr {$height - $ty0}]] y_bottom [um $sy0]]
}

# ------------------------------------------------------------------------------
# KLayout step
# ------------------------------------------------------------------------------

proc kitframe::layer_names {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set names [dict create]
    foreach {all name layer datatype} [regexp -all -inline \
            {<name>([^<]*)</name>\s*<source>(\d+)/(\d+)[^<]*</source>} $text] {
        if {![dict exists $names $layer/$datatype]} {
            dict set names $layer/$datatype $name
        }
    }
    if {[dict size $names] == 0} {
        fail "no layer found in the layer table $path"
    }
    return $names
}

proc kitframe::run_klayout {gds cells} {
    global env
    variable here
    variable strip_depth

    set script [file join $here frame_edges.py]
    if {![file isfile $script]} {
        fail "KLayout helper $script is missing"
    }
    set specs {}
    foreach {name width} $cells {
        lappend specs $name:$width
    }
    if {[info exists env(PYTHON_EXE)] && $env(PYTHON_EXE) ne ""} {
        set command [list $env(PYTHON_EXE) $script $gds $strip_depth {*}$specs]
    } else {
        set command [list klayout -b -r $script -rd gds=$gds -rd depth=$strip_depth \
            -rd cells=[join $specs]]
    }

    if {[catch {exec -- {*}$command} text]} {
        set reason ""
        foreach line [split $text \n] {
            if {[string match "frame_edges.py:*" $line]} {
                set reason [string trim [string range $line 15 end]]
            }
        }
        if {$reason eq ""} {
            set reason [lindex [split [string trim $text] \n] end]
        }
        fail "KLayout step on [file tail $gds] failed: $reason"
    }
    if {[string trim $text] eq ""} {
        fail "KLayout step on [file tail $gds] printed nothing"
    }
    return $text
}

# Strict parse of the helper's records
proc kitframe::parse_edges {text cells names} {
    set lines [split [string trimright $text \n] \n]
    if {[lindex $lines 0] ne "frame_edges 1"} {
        fail "KLayout output does not start with 'frame_edges 1': [lindex $lines 0]"
    }
    if {[lindex $lines end] ne "end"} {
        fail "KLayout output is cut off, its last line is '[lindex $lines end]'"
    }

    set data [dict create]
    set number 1
    foreach line [lrange $lines 1 end-1] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        set kind [lindex $fields 0]
        set counts {dbu 2 cell 6 edge 9 inside 7 outside 7}
        if {![dict exists $counts $kind] || [llength $fields] != [dict get $counts $kind]} {
            fail "unparsed line $number of the KLayout output: '$line'"
        }
        switch -- $kind {
            dbu {
                continue
            }
            cell {
                set numbers [lrange $fields 2 end]
                set cell [lindex $fields 1]
                dict set data $cell bbox $numbers
                continue
            }
        }
        lassign $fields kind cell side layer datatype
        set numbers [lrange $fields 5 end]
        foreach value $numbers {
            if {![string is double -strict $value]} {
                fail "unparsed line $number of the KLayout output: '$line'"
            }
        }
        if {$side ni {left right} || ![dict exists $data $cell]} {
            fail "unparsed line $number of the KLayout output: '$line'"
        }
        if {![dict exists $names $layer/$datatype]} {
            fail "GDS layer $layer/$datatype of $cell is not in the kit's layer table"
        }
        set name [dict get $names $layer/$datatype]
        set records {}
        if {[dict exists $data $cell $kind,$side,$name]} {
            set records [dict get $data $cell $kind,$side,$name]
        }
        dict set data $cell $kind,$side,$name [lappend records $numbers]
    }

    foreach {cell width} $cells {
        if {![dict exists $data $cell bbox]} {
            fail "KLayout output has no record of cell $cell"
        }
    }
    return $data
}

# ------------------------------------------------------------------------------
# Frame items from the GDS
# ------------------------------------------------------------------------------

proc kitframe::layer_of {name} {
    return [lindex [split $name .] 0]
}

proc kitframe::purpose_of {name} {
    return [lindex [split $name .] 1]
}

# Every layer at the edge is either a strip, a rail, or a known marker
proc kitframe::check_edges {data cell height} {
    variable strip_layers
    variable rail_layers
    variable markers

    set records [dict remove [dict get $data $cell] bbox]
    foreach key [dict keys $records] {
        lassign [split $key ,] kind side name
        if {$kind eq "outside"} {
            lassign [lindex [dict get $records $key] 0] count extent
            fail "$cell has $count shape(s) on $name up to $extent um beyond its $side edge that belong to no edge strip"
        }
        if {$kind ne "edge"} {
            continue
        }
        set layer [layer_of $name]
        set purpose [purpose_of $name]
        if {$purpose eq "drawing" && $layer in $strip_layers} {
            continue
        }
        if {$purpose in {drawing pin} && $layer in $rail_layers} {
            continue
        }
        if {[dict exists $markers $name]} {
            continue
        }
        fail "$cell has $name at its $side edge and the reader has no rule for that layer"
    }

    # Mirror
    foreach key [dict keys $records edge,left,*] {
        set name [lindex [split $key ,] 2]
        set left [dict get $records $key]
        set right {}
        if {[dict exists $records edge,right,$name]} {
            set right [dict get $records edge,right,$name]
        }
        if {![same $left $right]} {
            fail "right edge of $cell is not the mirror of its left edge on $name: left [format_strips $left], right [format_strips $right]"
        }
    }
    foreach key [dict keys $records edge,right,*] {
        set name [lindex [split $key ,] 2]
        if {![dict exists $records edge,left,$name]} {
            fail "right edge of $cell is not the mirror of its left edge on $name: left none, right [format_strips [dict get $records $key]]"
        }
    }

    # Boundary
    foreach side {left right} {
        if {![dict exists $records edge,$side,prBoundary.boundary]} {
            fail "$cell has no prBoundary at its $side edge, so its GDS width cannot be checked"
        }
        set boundary [dict get $records edge,$side,prBoundary.boundary]
        if {[llength $boundary] != 1 || ![same [lrange [lindex $boundary 0] 0 2] [list 0 $height 0]]} {
            fail "prBoundary of $cell does not run y 0 to $height at its LEF $side edge"
        }
    }
}

proc kitframe::format_strips {strips} {
    set words {}
    foreach strip $strips {
        set numbers {}
        foreach value $strip {
            lappend numbers [um $value]
        }
        lappend words "{$numbers}"
    }
    return [join $words " "]
}

proc kitframe::edge_strips {data cell} {
    variable strip_layers
    set strips {}
    foreach layer $strip_layers {
        set key edge,left,$layer.drawing
        if {![dict exists $data $cell $key]} {
            continue
        }
        foreach strip [lsort -real -index 0 [dict get $data $cell $key]] {
            lassign $strip y0 y1 x0 x1
            lappend strips [list $layer $y0 $y1 $x0 $x1]
        }
    }
    return $strips
}

# Rail layers in the GDS against the LEF rails
proc kitframe::view_differences {data cell rails} {
    variable rail_layers
    set differences {}
    foreach layer $rail_layers {
        set lef {}
        foreach rail $rails {
            lassign $rail net rail_layer y0 y1
            if {$rail_layer eq $layer} {
                lappend lef [list $y0 $y1]
            }
        }
        set lef [lsort -real -index 0 $lef]
        foreach purpose {drawing pin} {
            set gds {}
            if {[dict exists $data $cell edge,left,$layer.$purpose]} {
                foreach strip [dict get $data $cell edge,left,$layer.$purpose] {
                    lappend gds [lrange $strip 0 1]
                }
            }
            set gds [lsort -real -index 0 $gds]
            if {![same $lef $gds]} {
                lappend differences [list "$cell $layer.$purpose" [format_strips $lef] [format_strips $gds]]
            }
        }
    }
    return $differences
}

proc kitframe::filler_differences {frame_rails filler_rails frame_strips filler_strips frame_height filler_height} {
    variable pad_cell
    variable filler_cell
    variable rail_nets
    variable rail_layers
    variable strip_layers

    set differences {}
    if {![same $frame_height $filler_height]} {
        lappend differences [list height $frame_height $filler_height]
    }
    foreach net $rail_nets {
        foreach layer $rail_layers {
            set pair {}
            foreach rails [list $frame_rails $filler_rails] {
                set intervals {}
                foreach rail $rails {
                    if {[lrange $rail 0 1] eq [list $net $layer]} {
                        lappend intervals [lrange $rail 2 3]
                    }
                }
                lappend pair $intervals
            }
            if {![same {*}$pair]} {
                lappend differences [list "rails $net $layer" \
                    [format_strips [lindex $pair 0]] [format_strips [lindex $pair 1]]]
            }
        }
    }
    foreach layer $strip_layers {
        set pair {}
        foreach strips [list $frame_strips $filler_strips] {
            set intervals {}
            foreach strip $strips {
                if {[lindex $strip 0] eq $layer} {
                    lappend intervals [lrange $strip 1 end]
                }
            }
            lappend pair $intervals
        }
        if {![same {*}$pair]} {
            lappend differences [list "strips $layer" \
                [format_strips [lindex $pair 0]] [format_strips [lindex $pair 1]]]
        }
    }
    return $differences
}

# Layers that come near the edge without reaching it
proc kitframe::near_layers {data cell} {
    variable strip_layers
    set result {}
    foreach layer [list {*}$strip_layers Cont] {
        set key inside,left,$layer.drawing
        if {![dict exists $data $cell $key] || [dict exists $data $cell edge,left,$layer.drawing]} {
            continue
        }
        lassign [lindex [dict get $data $cell $key] 0] count clearance
        lappend result $layer $clearance
    }
    return $result
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

proc kitframe::write_frame {path frame} {
    variable kit
    variable markers
    variable pad_cell
    variable filler_cell

    set rule "# [string repeat = 78]"
    set lines [list $rule "# padframe.tcl  Pad frame of the kit's I/O cells" $rule "#"]
    lappend lines \
        "# Generated by template/read_kit_frame.tcl from [dict get $frame lef_name] and\
[dict get $frame gds_name]" \
        "# of the kit $kit. Do not edit, rerun the reader instead." \
        "#" \
        "# Values are in um. Rails and pins come from the LEF of $pad_cell." \
        "# Strips come from its GDS. Each is a rectangle that crosses the left side" \
        "# edge, with x measured from that edge (negative x0 is the overhang) and at" \
        "# most strip_depth deep. The right edge is its mirror image."
    foreach {layer clearance} [dict get $frame near] {
        lappend lines "# $layer comes within [um $clearance] um of the edge without reaching it," \
            "# so it has no strip."
    }
    foreach {name number} [dict get $frame markers_found] {
        lappend lines "# [layer_of $name] ($number) reaches the edge and is left out, as it is a" \
            "# [dict get $markers $name]."
    }
    lappend lines "#" "# filler_differences lists where $filler_cell differs from the frame," \
        "# view_differences where the GDS rail layers differ from the LEF."
    lappend lines "" "namespace eval padframe {"

    set site [dict get $frame site]
    set corner [dict get $frame corner_site]
    lappend lines \
        [format "    variable %-18s %s" kit $kit] \
        [format "    variable %-18s {%s}" site [list name [lindex $site 0] width [um [lindex $site 1]] height [um [lindex $site 2]]]] \
        [format "    variable %-18s {%s}" corner_site [list name [lindex $corner 0] width [um [lindex $corner 1]] height [um [lindex $corner 2]]]] \
        [format "    variable %-18s %s" height [um [dict get $frame height]]] \
        [format "    variable %-18s %s" pad_width [um [dict get $frame pad_width]]] \
        [format "    variable %-18s %s" strip_depth [um [dict get $frame strip_depth]]] \
        ""

    lappend lines "    # net    layer          y0       y1" "    variable rails {"
    foreach rail [dict get $frame rails] {
        lassign $rail net layer y0 y1
        lappend lines [format "        {%-6s %-10s %8s %8s}" $net $layer [um $y0] [um $y1]]
    }
    lappend lines "    }" ""

    lappend lines "    # layer        y0       y1       x0       x1" "    variable strips {"
    foreach strip [dict get $frame strips] {
        lassign $strip layer y0 y1 x0 x1
        lappend lines [format "        {%-10s %8s %8s %8s %8s}" $layer [um $y0] [um $y1] [um $x0] [um $x1]]
    }
    lappend lines "    }" ""

    lappend lines "    # layer        x0       x1       y0       y1" "    variable pad_pin {"
    foreach pin [dict get $frame pad_pin] {
        lassign $pin layer x0 x1 y0 y1
        lappend lines [format "        {%-10s %8s %8s %8s %8s}" $layer [um $x0] [um $x1] [um $y0] [um $y1]]
    }
    lappend lines "    }" ""

    lappend lines [format "    variable %-18s {%s}" core_pin [dict get $frame core_pin]]
    lappend lines "    variable tracks {"
    dict for {layer track} [dict get $frame tracks] {
        lappend lines [format "        %-7s {pitch %s offset %s direction %s}" $layer \
            [um [dict get $track pitch]] [um [dict get $track offset]] [dict get $track direction]]
    }
    lappend lines "    }" ""

    foreach name {filler_differences view_differences} {
        set items [dict get $frame $name]
        if {[llength $items] == 0} {
            lappend lines "    variable $name {}"
            continue
        }
        lappend lines "    variable $name {"
        foreach item $items {
            lassign $item what first second
            lappend lines "        \{[list $what]" "            [list $first]" "            [list $second]\}"
        }
        lappend lines "    }"
    }
    lappend lines "}"

    file mkdir [file dirname $path]
    set temporary $path.partial
    set channel [open $temporary w]
    puts $channel [join $lines \n]
    close $channel
    file rename -force -- $temporary $path
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

proc kitframe::main {arguments} {
    variable site_name
    variable corner_name
    variable pad_cell
    variable filler_cell
    variable track_layers
    variable strip_depth
    variable markers

    set options [options $arguments]

    # LEF
    set library [lef::read_library [dict get $options -lef]]
    foreach name [list $site_name $corner_name] {
        if {![dict exists $library sites $name]} {
            fail "the I/O LEF [file tail [dict get $options -lef]] has no SITE $name"
        }
    }
    lassign [dict get $library sites $site_name size] site_width site_height
    lassign [dict get $library sites $corner_name size] corner_width corner_height

    set pad [macro_of $library $pad_cell [dict get $options -lef]]
    set filler [macro_of $library $filler_cell [dict get $options -lef]]
    lassign [dict get $pad size] pad_width height
    lassign [dict get $filler size] filler_width filler_height
    foreach {cell macro} [list $pad_cell $pad $filler_cell $filler] {
        lassign [dict get $macro size] width cell_height
        if {[dict get $macro site] ne $site_name} {
            fail "MACRO $cell stands on SITE [dict get $macro site], not $site_name"
        }
        if {![same $cell_height $site_height]} {
            fail "MACRO $cell is $cell_height um high, SITE $site_name is $site_height um"
        }
        set sites [expr {$width / $site_width}]
        if {abs($sites - round($sites)) > 1e-6} {
            fail "MACRO $cell is $width um wide, not a whole number of $site_width um sites"
        }
    }

    set rails [rails_of $pad $pad_cell]
    set filler_rails [rails_of $filler $filler_cell]
    set pad_pin [pad_pin_of $pad $pad_cell]
    set core_pin [core_pin_of $pad $pad_cell]
    set tracks [lef::tracks [dict get $options -tech] $track_layers]

    # GDS
    set names [layer_names [dict get $options -layers]]
    set cells [list $pad_cell $pad_width $filler_cell $filler_width]
    set text [run_klayout [dict get $options -gds] $cells]
    set data [parse_edges $text $cells $names]
    check_edges $data $pad_cell $height
    check_edges $data $filler_cell $filler_height

    set strips [edge_strips $data $pad_cell]
    set filler_strips [edge_strips $data $filler_cell]
    if {[llength $strips] == 0} {
        fail "$pad_cell has no front-end strip at its side edges"
    }

    set view [concat [view_differences $data $pad_cell $rails] \
        [view_differences $data $filler_cell $filler_rails]]
    set filler [filler_differences $rails $filler_rails $strips $filler_strips $height $filler_height]
    foreach item $filler {
        lassign $item what first second
        note "$filler_cell differs from $pad_cell in $what: $second against $first"
    }
    foreach item $view {
        lassign $item what first second
        note "GDS differs from LEF in $what: GDS $second against LEF $first"
    }

    set found {}
    foreach name [dict keys $markers] {
        if {[dict exists $data $pad_cell edge,left,$name]} {
            set number [lindex [dict keys [dict filter $names value $name]] 0]
            lappend found $name $number
        }
    }

    write_frame [dict get $options -out] [dict create \
        lef_name [file tail [dict get $options -lef]] \
        gds_name [file tail [dict get $options -gds]] \
        site [list $site_name $site_width $site_height] \
        corner_site [list $corner_name $corner_width $corner_height] \
        height $height pad_width $pad_width strip_depth $strip_depth \
        rails $rails strips $strips pad_pin $pad_pin core_pin $core_pin tracks $tracks \
        near [near_layers $data $pad_cell] markers_found $found \
        filler_differences $filler view_differences $view]
}

# Tests source the reader for its tolerance without running it
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    kitframe::main $argv
}
