* ==============================================================================
* receiver_ports.spice  Port order case of the receiver bench tests
* ==============================================================================

.subckt skidpad_in iovdd iovss p2c
+ pad vdd vss
XMN_A p2c pad vss vss sg13_hv_nmos w=5u l=0.6u ng=1 m=1
XMP_A p2c pad iovdd iovdd sg13_hv_pmos w=4u l=0.5u ng=1 m=1
.ends

.subckt skidpad_in_c2p iovdd iovss c2p pad vdd vss
XMN_A pad c2p vss vss sg13_hv_nmos w=5u l=0.6u ng=1 m=1
.ends
