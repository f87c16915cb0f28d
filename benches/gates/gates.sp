gates  Gate nodes g1n and g1p of skidpad_out_comp through c2p edges
* ==============================================================================
* gates.sp  Square wave on c2p of skidpad_out_comp, 50 pF on the pad
* ==============================================================================

* gates.tcl sets every parameter and adds the models, netlist and run
.param vdd=1.2 vddio=3.3 start=1n ramp=0.3333n half=30n load=50p

* supplies
vvdd   vdd   0 {vdd}
vvss   vss   0 0
viovdd iovdd 0 {vddio}
viovss iovss 0 0

* c2p rises at start and every two half periods, with ramps of 0 to 100 %
vin  c2p 0 pulse(0 {vdd} {start} {ramp} {ramp} {half-ramp} {2*half})
xdut c2p iovdd iovss pad vdd vss skidpad_out_comp

* load at the pad, no package
cload pad 0 {load}

.end
