# ==============================================================================
# resistance_frame_garbled.tcl  Pad frame cut off inside its rails
# ==============================================================================

namespace eval padframe {
    variable pad_width 80.00
    variable rails {
        {iovss  Metal3    30.00    35.00}
