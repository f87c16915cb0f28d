# ==============================================================================
# skidpad_out_8ma.tcl  Layout of the 8 mA metal-option output pad
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] lib generate.tcl]

# The devices of the 16 mA pad, with the Metal2 option of stage 2 half B set
# to half drive
generate skidpad_out_8ma {
    skidpad::output_pad skidpad_out_8ma $skidpad::standard_sizes half
}
