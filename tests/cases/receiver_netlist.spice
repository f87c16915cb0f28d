** receiver case: the first two stages of skidpad_in
.subckt skidpad_in iovdd iovss p2c pad vdd vss
XMP_A foot_p pad iovdd iovdd sg13_hv_pmos w=4u l=0.5u ng=1 m=1
XMP_B stage1 pad foot_p iovdd sg13_hv_pmos w=4u l=0.5u ng=1 m=1
XMN_B stage1 pad foot_n vss sg13_hv_nmos w=5u l=0.6u ng=1 m=1
XMN_A foot_n pad vss vss sg13_hv_nmos w=5u l=0.6u ng=1 m=1
XMP_FEED vss stage1 foot_p iovdd sg13_hv_pmos w=2u l=0.5u ng=1 m=1
XMN_FEED iovdd stage1 foot_n vss sg13_hv_nmos w=2u l=0.6u ng=1 m=1
XMHV_P stage2 stage1 vdd vdd sg13_hv_pmos w=6u l=0.5u ng=2 m=1
XMHV_N stage2 stage1 vss vss sg13_hv_nmos w=1u l=0.6u ng=1 m=1
XMSHORT stage2 stage1 vss
RFEED stage2 p2c 1k
.ends
