* Case netlist of the hand estimates, input receiver
.subckt char_in iovdd iovss p2c pad vdd vss
X0 foot_p pad iovdd iovdd sg13_hv_pmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=0.5u
X1 stage1 pad foot_p iovdd sg13_hv_pmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=0.5u
X2 stage1 pad foot_n vss sg13_hv_nmos ad=1.7p pd=10.68u as=1.7p ps=10.68u w=5u l=0.6u
X3 foot_n pad vss vss sg13_hv_nmos ad=1.7p pd=10.68u as=1.7p ps=10.68u w=5u l=0.6u
X4 vss stage1 foot_p iovdd sg13_hv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.5u
X5 iovdd stage1 foot_n vss sg13_hv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.6u
X6 stage2 stage1 vdd vdd sg13_hv_pmos ad=1.14p pd=6.76u as=2.04p ps=13.36u w=6u l=0.5u
X7 stage2 stage1 vss vss sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.6u
X8 stage3 stage2 vdd vdd sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.13u
X9 stage3 stage2 vss vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u
X10 p2c stage3 vdd vdd sg13_lv_pmos ad=1.14p pd=6.76u as=2.04p ps=13.36u w=6u l=0.13u
X11 p2c stage3 vss vss sg13_lv_nmos ad=1.02p pd=6.68u as=1.02p ps=6.68u w=3u l=0.13u
Cw0 pad iovss 1f
Cw1 stage1 vdd 0.2f
.ends char_in
