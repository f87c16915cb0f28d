# ==============================================================================
# flow.tcl  Build steps of the skid-pad library
# ==============================================================================

namespace eval flow {
    variable root       [file normalize [file join [file dirname [info script]] ..]]
    variable build      [file join $root build]
    variable config     [file join $root signoff skidpad.toml]
    variable kit_tech   [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech]
    variable magicrc    [file join $kit_tech magic ihp-sg13g2.magicrc]
    variable xschemrc   [file join $kit_tech xschem xschemrc]
}

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc flow::fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc flow::need_tool {name} {
    if {[auto_execok $name] eq ""} {
        fail "$name is not on PATH"
    }
}

proc flow::need_file {path what} {
    if {![file isfile $path] || [file size $path] == 0} {
        fail "$what is missing or empty: $path"
    }
}

# Run a command with its output in a log; a non-zero exit ends the flow.
proc flow::run {log args} {
    file mkdir [file dirname $log]
    set code [catch {exec {*}$args >& $log} result options]
    if {$code != 0} {
        set tail [exec tail -n 20 $log]
        fail "[lindex $args 0] failed (log $log):\n$tail"
    }
}

# Cells of the library, as the sign-off configuration lists them.
proc flow::cells {} {
    variable config
    need_file $config "sign-off configuration"
    set handle [open $config]
    set text [read $handle]
    close $handle
    if {![regexp {(?n)^cells\s*=\s*\[([^\]]*)\]} $text -> list]} {
        fail "no cells list in $config"
    }
    set cells {}
    foreach item [split $list ,] {
        set name [string trim $item " \t\n\""]
        if {$name ne ""} {
            lappend cells $name
        }
    }
    if {[llength $cells] == 0} {
        fail "empty cells list in $config"
    }
    return $cells
}

# ------------------------------------------------------------------------------
# Steps
# ------------------------------------------------------------------------------

proc flow::template {} {
    variable root
    variable build
    set out [file join $build template padframe.tcl]
    run [file join $build logs template.log] \
        tclsh [file join $root template read_kit_frame.tcl] -out $out
    need_file $out "pad frame"
}

proc flow::netlist {cells} {
    variable root
    variable build
    variable xschemrc
    need_tool xschem
    set out [file join $build spice]
    file mkdir $out
    if {[info exists ::env(HOME)]} {
        file mkdir [file join $::env(HOME) .xschem]
    }
    foreach cell $cells {
        set schematic [file join $root xschem $cell.sch]
        need_file $schematic "schematic of $cell"
        set netlist [file join $out $cell.spice]
        file delete $netlist
        run [file join $build logs netlist_$cell.log] \
            xschem -n -s -q -x --rcfile $xschemrc \
            --tcl "set undo_type memory; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :[file join $root xschem]" \
            -o $out -N $cell.spice $schematic
        need_file $netlist "netlist of $cell"
        set handle [open $netlist]
        set text [read $handle]
        close $handle
        if {![regexp -nocase "(?n)^\\.subckt\\s+$cell\\s" $text]} {
            fail "netlist of $cell has no .subckt $cell"
        }
    }
}

proc flow::layout {cells} {
    variable root
    variable build
    variable magicrc
    need_tool magic
    need_file [file join $build template padframe.tcl] "pad frame"
    file mkdir [file join $build gds]
    foreach cell $cells {
        set generator [file join $root layout $cell.tcl]
        need_file $generator "layout generator of $cell"
        set gds [file join $build gds $cell.gds]
        file delete $gds
        run [file join $build logs layout_$cell.log] \
            magic -dnull -noconsole -rcfile $magicrc $generator
        need_file $gds "layout of $cell"
    }
}

proc flow::abstract {cells} {
    variable root
    variable build
    set out [file join $build lef skidpad.lef]
    run [file join $build logs lef.log] \
        tclsh [file join $root flow write_lef.tcl] -out $out {*}$cells
    need_file $out "library abstract"
}

proc flow::extract {cells} {
    variable config
    variable build
    need_tool signoff
    run [file join $build logs extract.log] signoff extract $config {*}$cells
    foreach cell $cells {
        need_file [file join $build extracted $cell.spice] "extracted netlist of $cell"
    }
}

proc flow::char {cells} {
    variable root
    variable build
    need_tool ngspice
    run [file join $build logs char_characterise.log] \
        tclsh [file join $root char characterise.tcl] -cells $cells
    foreach script {write_liberty write_verilog check_hand} {
        run [file join $build logs char_$script.log] \
            tclsh [file join $root char $script.tcl]
    }
    foreach corner {tt ss ff} {
        need_file [file join $build lib skidpad_$corner.lib] "Liberty of corner $corner"
    }
    need_file [file join $build verilog skidpad.v] "Verilog models"
}

# Committed views are copies of the built ones, made only on request.
proc flow::views {} {
    variable root
    variable build
    foreach {built committed} {
        template/padframe.tcl template/padframe.tcl
        lef/skidpad.lef       lef/skidpad.lef
        lib/skidpad_tt.lib    lib/skidpad_tt.lib
        lib/skidpad_ss.lib    lib/skidpad_ss.lib
        lib/skidpad_ff.lib    lib/skidpad_ff.lib
        verilog/skidpad.v     verilog/skidpad.v
    } {
        set source [file join $build $built]
        need_file $source "built view"
        file copy -force $source [file join $root $committed]
        puts "flow: $committed renewed from build/$built"
    }
}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

proc flow::main {argv} {
    variable root
    cd $root
    set step [lindex $argv 0]
    set cells [lrange $argv 1 end]
    if {[llength $cells] == 0 && $step ni {template views}} {
        set cells [cells]
    }
    switch -- $step {
        template { template }
        netlist  { netlist $cells }
        layout   { layout $cells }
        lef      { abstract $cells }
        extract  { extract $cells }
        char     { char $cells }
        views    { views }
        cells    { puts [join $cells] }
        default  { fail "unknown step '$step' (template netlist layout lef extract char views cells)" }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    flow::main $argv
}
