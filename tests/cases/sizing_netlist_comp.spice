.subckt skidpad_out_comp c2p iovdd iovss pad vdd vss
x1 c2p lvl vdd vss iovdd skidpad_levelup
XMPRE_P pre lvl iovdd iovdd sg13_hv_pmos w=57.6u l=0.5u ng=6 m=1
XMPRE_N pre lvl iovss iovss sg13_hv_nmos w=26.4u l=0.6u ng=4 m=1
XMPINV pad pre iovdd iovdd sg13_hv_pmos w=85u l=0.5u ng=5 m=1
XMNINV pad pre iovss iovss sg13_hv_nmos w=39u l=0.6u ng=3 m=1
XM1A pad g1n iovss iovss sg13_hv_nmos w=39u l=0.6u ng=3 m=1
XM1P_A pad g1p iovdd iovdd sg13_hv_pmos w=85u l=0.5u ng=5 m=1
XMSHORT pad pre iovss
.ends
