.subckt skidpad_levelup in out vdd vss iovdd
XMINV_P inb in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMINV_N inb in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMLATCH_A a b iovdd iovdd sg13_hv_pmos w=1u l=0.5u ng=1 m=1
XMPULL_A a in vss vss sg13_hv_nmos w=10u l=0.45u ng=2 m=1
XMLATCH_B b a iovdd iovdd sg13_hv_pmos w=1u l=0.5u ng=1 m=1
XMPULL_B b inb vss vss sg13_hv_nmos w=10u l=0.45u ng=2 m=1
XMBUF_P out a iovdd iovdd sg13_hv_pmos w=8u l=0.5u ng=1 m=1
XMBUF_N out a vss vss sg13_hv_nmos w=4u l=0.6u ng=1 m=1
.ends
