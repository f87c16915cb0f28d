# ==============================================================================
# resistance_frame_norails.tcl  Pad frame without rails
# ==============================================================================

namespace eval padframe {
    variable pad_width 80.00

    # layer     x0       x1       y0       y1
    variable pad_pin {
        {Metal2   13.90    14.90     0.00     3.00}
    }
}
