# ==============================================================================
# padframe_expected.tcl  Pad frame values stated in the plan
# ==============================================================================
#
# Values from the table in section 2 (Pad-ring template) of the skid-pad
# architecture, in um. The template test compares the reader's output with them.

namespace eval padframe_expected {
    variable site        {name sg13g2_ioSite width 1.00 height 180.00}
    variable corner_site {name sg13g2_cornerSite width 180.00 height 180.00}
    variable height      180.00
    variable pad_width   80.00

    # net    layers                              intervals
    variable rails {
        iovss {Metal3 Metal4 Metal5 TopMetal1} {{7.0 32.5} {34.5 60.0} {126.0 134.0}}
        iovdd {Metal3 Metal4 Metal5 TopMetal1} {{66.0 91.5} {93.5 119.0}}
        vdd   {Metal3}                         {{160.0 178.0}}
        vdd   {Metal4}                         {{140.0 155.8}}
        vdd   {Metal5 TopMetal1}               {{140.0 158.0}}
        vss   {Metal3}                         {{140.0 158.0}}
        vss   {Metal4}                         {{162.2 178.0}}
        vss   {Metal5 TopMetal1}               {{160.0 178.0}}
        iovss {TopMetal2}                      {{8.5 31.0} {36.0 58.5} {127.5 132.5}}
        iovdd {TopMetal2}                      {{67.5 90.0} {95.0 117.5}}
    }

    # Edge bands as {layer y0 y1 x0}, x0 negative by the overhang
    variable edge_strips {
        {NWell     5.38   61.62  -0.62}
        {Activ     6.00   61.00   0.00}
        {Metal1    6.00   61.00   0.00}
        {pSD      64.82  140.35  -0.18}
        {Activ    65.00  140.17   0.00}
        {Metal1   65.00  140.17   0.00}
    }

    # Core-side ties, each y inside an NWell or pSD strip and its Activ tie
    variable core_ties {148.5 157.0 167.0}

    # layers                                          x0     x1     y0     y1
    variable pad_pin {
        {Metal2 Metal3 Metal4 Metal5 TopMetal1 TopMetal2} 5.0   75.0   0.0    3.0
    }

    variable core_pin {layer Metal2 tab_layer Metal3 tab_depth 0.29 top 180.0}
}
