** Case schematic netlist of the body check, in the form xschem writes
.subckt padcase c2p iovdd iovss pad vdd vss
*.PININFO c2p:I iovdd:B iovss:B pad:O vdd:B vss:B
x1 c2p lvl vdd vss iovdd levelcase
XMOUT_P pad lvl iovdd iovdd sg13_hv_pmos w=20u l=0.5u ng=2 m=1
XMOUT_N pad lvl iovss iovss sg13_hv_nmos w=10u l=0.6u ng=2 m=1
XM2 iovss pad g1n g1n sg13_hv_pmos w=4u l=0.5u ng=1 m=1
XM3 g1n pad lvl iovss sg13_hv_nmos w=2u l=0.6u ng=1 m=1
.ends

.subckt levelcase in out vdd vss iovdd
*.PININFO in:I out:O vdd:B vss:B iovdd:B
XMINV_P inb in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMINV_N inb in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMBUF_P out inb iovdd iovdd sg13_hv_pmos w=8u l=0.5u ng=1 m=1
XMBUF_N out inb vss vss sg13_hv_nmos w=4u l=0.6u ng=1 m=1
.ends
.end
