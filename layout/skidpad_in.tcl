# ==============================================================================
# skidpad_in.tcl  Layout of the input receiver pad
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] lib generate.tcl]

generate skidpad_in {
    skidpad::input_pad skidpad_in $skidpad::receiver_sizes
}
