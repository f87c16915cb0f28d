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

# During an edge the pass gates hold g1n and g1p at pre, so the stage 2
# runs join them to it (follow). After the edge M2 and M2P leave them off
# the rails (g1n near one threshold above iovss, g1p about 1 V below
# iovdd), and the hand check takes those levels from the leakage runs.
#
# M2P charges g1p below threshold after a rise, which at ff and 100 pF still
# draws more than the tail share of the edge's energy when the standard
# window closes, so each window of this cell is 10 ns longer.
describe skidpad_out_comp [like skidpad_out_16ma \
    bench     benches/out_comp_dc.sp \
    iol       4e-3 \
    ioh       4e-3 \
    settle_ns 20.0 \
    follow    {g1n pre g1p pre} \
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

# ------------------------------------------------------------------------------
# Input receiver
# ------------------------------------------------------------------------------

# MP_FEED takes foot_p down only to a threshold above vss, and MN_FEED
# takes foot_n up only to a threshold below iovdd, so both are partial.
describe skidpad_in {
    ports     {iovdd iovss p2c pad vdd vss}
    width     80.0
    input     pad
    output    p2c
    pad       pad
    direction input
    function  pad
    sense     positive_unate
    nets {
        stage1 fall iovdd
        foot_p fall iovdd
        foot_n fall iovdd
        stage2 rise vdd
        stage3 fall vdd
        p2c    rise vdd
    }
    partial {foot_p foot_n}
}
