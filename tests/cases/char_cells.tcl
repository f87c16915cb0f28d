# ==============================================================================
# char_cells.tcl  Case descriptions of the characterisation tests
# ==============================================================================

describe char_case {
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
        inb fall vdd
        lvl rise iovdd
        pre fall iovdd
        pad rise iovdd
    }
}

describe char_half [like char_case \
    iol 8e-3 \
    ioh 8e-3]

describe char_in {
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
