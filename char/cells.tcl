# ==============================================================================
# cells.tcl  Descriptions of the characterised cells
# ==============================================================================

# The nets of a cell are those that swing when its input rises, each with its
# direction and the supply that charges it.

# ------------------------------------------------------------------------------
# Standard two-stage output, full drive
# ------------------------------------------------------------------------------

describe skidpad_out_16ma {
    ports     {c2p iovdd iovss pad vdd vss}
    width     80.0
    input     c2p
    pad       pad
    direction output
    function  c2p
    sense     positive_unate
    bench     benches/out_16ma_dc.sp
    figures   {vol voh}
    iol       16e-3
    ioh       16e-3
    nets {
        x1_inb fall vdd
        x1_a   fall iovdd
        x1_b   rise iovdd
        lvl    rise iovdd
        pre    fall iovdd
        pad    rise iovdd
    }
}

# ------------------------------------------------------------------------------
# Metal-option half drive of the same layout
# ------------------------------------------------------------------------------

describe skidpad_out_8ma [like skidpad_out_16ma \
    bench benches/out_8ma_dc.sp \
    iol   8e-3 \
    ioh   8e-3]

# ------------------------------------------------------------------------------
# Compensated output
# ------------------------------------------------------------------------------

# M2 leaves g1n near one threshold above iovss and M2P leaves g1p about 1 V
# below iovdd, so neither swings the full rail in its steady states. Each is
# listed by the way it moves between them, which draws the same charge from
# iovdd over a cycle.
describe skidpad_out_comp [like skidpad_out_16ma \
    bench benches/out_comp_dc.sp \
    iol   4e-3 \
    ioh   4e-3 \
    nets {
        x1_inb fall vdd
        x1_a   fall iovdd
        x1_b   rise iovdd
        lvl    rise iovdd
        pre    fall iovdd
        g1n    fall iovdd
        g1p    fall iovdd
        sense  fall iovdd
        pad    rise iovdd
    }]
