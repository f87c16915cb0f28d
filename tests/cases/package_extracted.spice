* Case extracted netlist of the body check: flat, one device per finger
.subckt padcase c2p iovdd iovss pad vdd vss
X0 pad x1_out iovdd iovdd sg13_hv_pmos ad=1p pd=4u as=1p ps=4u w=10u l=0.5u
X1 iovdd x1_out pad iovdd sg13_hv_pmos ad=1p pd=4u as=1p ps=4u w=10u l=0.5u
X2 pad x1_out iovss iovss sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=5u l=0.6u
X3 iovss x1_out pad iovss sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=5u l=0.6u
X4 net_7_m1 pad iovss net_7_m1 sg13_hv_pmos ad=1p pd=4u as=1p ps=4u
+ w=4u l=0.5u
X5 net_7_m1 pad x1_out iovss sg13_hv_nmos w=2u l=0.6u
X6 x1_inb c2p vdd vdd sg13_lv_pmos w=2u l=0.13u
X7 x1_inb c2p vss vss sg13_lv_nmos w=1u l=0.13u
X8 x1_out x1_inb iovdd iovdd sg13_hv_pmos w=8u l=0.5u
X9 vss x1_inb x1_out vss sg13_hv_nmos w=4u l=0.6u
Cw0 pad iovss 1.2e-15
Cw1 iovdd net_7_m1 2.5e-16
.ends
