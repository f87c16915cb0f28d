# ==============================================================================
# skidpad_out_16ma.tcl  Layout of the 16 mA standard output pad
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] lib generate.tcl]

generate skidpad_out_16ma {
    skidpad::output_pad skidpad_out_16ma $skidpad::standard_sizes full
}
