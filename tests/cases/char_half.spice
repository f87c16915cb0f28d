* Case netlist of the hand estimates, half drive
.subckt char_half c2p iovdd iovss pad vdd vss
X0 inb c2p vss vss sg13_lv_nmos ad=0.3p pd=2.6u as=0.3p ps=2.6u w=1u l=0.13u
X1 inb c2p vdd vdd sg13_lv_pmos ad=0.6p pd=4.6u as=0.6p ps=4.6u w=2u l=0.13u
X2 lvl inb vss vss sg13_hv_nmos ad=1p pd=6u as=1p ps=6u w=4u l=0.6u
X3 lvl inb iovdd iovdd sg13_hv_pmos ad=2p pd=10u as=2p ps=10u w=8u l=0.5u
X4 pre lvl iovss iovss sg13_hv_nmos ad=2p pd=12u as=2p ps=12u w=10u l=0.6u
X5 pre lvl iovdd iovdd sg13_hv_pmos ad=4p pd=22u as=4p ps=22u w=20u l=0.5u
X6 pad pre iovss iovss sg13_hv_nmos ad=15p pd=60u as=15p ps=60u w=50u l=0.6u
X7 pad pre iovdd iovdd sg13_hv_pmos ad=30p pd=110u as=30p ps=110u w=100u l=0.5u
X8 pad iovss iovss iovss sg13_hv_nmos ad=15p pd=60u as=15p ps=60u w=50u l=0.6u
X9 pad iovdd iovdd iovdd sg13_hv_pmos ad=30p pd=110u as=30p ps=110u w=100u l=0.5u
Cw0 pad iovss 100f
Cw1 pad iovdd 100f
Cw2 pre pad 10f
Cw3 c2p vss 10f
Cw4 c2p vdd 5f
Cw5 inb vss 3f
.ends char_half
