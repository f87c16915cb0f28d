# ==============================================================================
# generate.tcl  Loads the layout library and runs one cell generator
# ==============================================================================

namespace eval generate {
    variable library [file dirname [file normalize [info script]]]
    variable parts   {paint frame devices rings levelup stage1 stage2 output_pad compensated input_pad}
}

# Runs the script that draws the cell and writes its GDS into build/gds.
# Magic ends a failed script with exit status 0, so every error is caught
# here and turned into a failing exit.
proc generate {cell script} {
    set library $generate::library
    set root [file dirname [file dirname $library]]
    if {[catch {
        uplevel #0 [list source [file join $root build template padframe.tcl]]
        foreach part $generate::parts {
            uplevel #0 [list source [file join $library $part.tcl]]
        }
        uplevel #0 $script
        set gds [file join $root build gds $cell.gds]
        file mkdir [file dirname $gds]
        gds write $gds
    } problem]} {
        puts stderr "$cell: $problem"
        exit 1
    }
    quit -noprompt
}
