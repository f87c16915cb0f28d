* gates_netlist.spice  Case netlist of the gate bench tests
.subckt skidpad_out_comp c2p iovdd iovss pad vdd vss
x1 c2p lvl vdd vss iovdd skidpad_levelup
X0 pad g1n iovss iovss sg13_hv_nmos w=13u l=0.6u
X1 iovss g1n pad iovss sg13_hv_nmos w=13u l=0.6u m=2
X2 pad g1p iovdd iovdd sg13_hv_pmos
+ w=17u l=0.5u
X3 pad pre iovss iovss sg13_hv_nmos w=13u l=0.6u
X4 iovdd pre pad iovdd sg13_hv_pmos w=17u l=0.5u
X5 iovss pad g1n g1n sg13_hv_pmos w=4u l=0.5u
X6 g1p pad iovdd iovss sg13_hv_nmos w=4u l=0.6u
X7 g1n pad pre iovss sg13_hv_nmos w=10u l=0.6u
C0 pad iovss 1.2f
.ends

.subckt skidpad_levelup in out vdd vss iovdd
X0 out in vss vss sg13_hv_nmos w=4u l=0.6u
.ends
