# ==============================================================================
# skidpad_out_comp.tcl  Layout of the compensated output pad
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] lib generate.tcl]

generate skidpad_out_comp {
    skidpad::compensated_pad skidpad_out_comp $skidpad::compensated_sizes
}
