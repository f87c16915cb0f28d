# ==============================================================================
# skidpad_out_16ma.tcl  Layout of the 16 mA standard output pad
# ==============================================================================

# Device sizes
#   instance   type          w (um)   ng   l (um)
set sizes {
    MOUT_NA   {type sg13_hv_nmos  w  78.00  ng  6  l 0.60}
    MOUT_NB   {type sg13_hv_nmos  w  78.00  ng  6  l 0.60}
    MOUT_PA   {type sg13_hv_pmos  w 170.00  ng 10  l 0.50}
    MOUT_PB   {type sg13_hv_pmos  w 170.00  ng 10  l 0.50}
    MPRE_N    {type sg13_hv_nmos  w  21.20  ng  4  l 0.60}
    MPRE_P    {type sg13_hv_pmos  w  45.60  ng  6  l 0.50}
    MINV_N    {type sg13_lv_nmos  w   1.00  ng  1  l 0.13}
    MINV_P    {type sg13_lv_pmos  w   2.00  ng  1  l 0.13}
    MPULL_A   {type sg13_hv_nmos  w  10.00  ng  2  l 0.45}
    MPULL_B   {type sg13_hv_nmos  w  10.00  ng  2  l 0.45}
    MLATCH_A  {type sg13_hv_pmos  w   1.00  ng  1  l 0.50}
    MLATCH_B  {type sg13_hv_pmos  w   1.00  ng  1  l 0.50}
    MBUF_N    {type sg13_hv_nmos  w   4.00  ng  1  l 0.60}
    MBUF_P    {type sg13_hv_pmos  w   8.00  ng  1  l 0.50}
}

# Magic ends a failed script with exit status 0, so every error is caught
# here and turned into a failing exit
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
if {[catch {
    source $root/build/template/padframe.tcl
    foreach part {paint frame devices rings output_pad stage2 stage1 levelup} {
        source $here/lib/$part.tcl
    }
    skidpad::output_pad skidpad_out_16ma $sizes full $root/build/gds/skidpad_out_16ma.gds
} problem]} {
    puts stderr "skidpad_out_16ma: $problem"
    exit 1
}
quit -noprompt
