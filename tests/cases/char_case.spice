* Case netlist of the hand estimates
.subckt skidpad_out_16ma c2p iovdd iovss pad vdd vss
X0 pad pre iovss iovss sg13_hv_nmos ad=10p pd=20u as=10p ps=20u w=100u l=0.5u
X1 inb c2p vss vss sg13_lv_nmos ad=0.3p pd=2u as=0.3p ps=2u w=1u l=0.13u
Cw0 pad iovss 100f
Cw1 c2p vss 10f
.ends skidpad_out_16ma
