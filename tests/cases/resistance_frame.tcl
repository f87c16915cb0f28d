# ==============================================================================
# resistance_frame.tcl  Small pad frame for the resistance mesh tests
# ==============================================================================

namespace eval padframe {
    variable pad_width 80.00

    # net    layer       y0       y1
    variable rails {
        {iovss  Metal3    30.00    35.00}
        {iovss  Metal4    30.00    35.00}
        {iovdd  Metal3    40.00    45.00}
        {iovdd  Metal4    40.00    43.00}
    }

    # layer     x0       x1       y0       y1
    variable pad_pin {
        {Metal2   13.90    14.90     0.00     3.00}
        {Metal2   63.90    64.90     0.00     3.00}
    }
}
