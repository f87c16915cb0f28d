stage2_delay  Pad to p2c delays of skidpad_in
* ==============================================================================
* stage2_delay.sp  Pad to p2c delays of skidpad_in on both edges
* ==============================================================================

.param vdd=1.2 vddio=3.3 ramp=333p

* supplies
vvdd   vdd   0 {vdd}
vvss   vss   0 0
viovdd iovdd 0 {vddio}
viovss iovss 0 0

* The pad ramps from rail to rail in 333 ps, 0.2 ns between 20 % and 80 %.
vpad pad 0 pulse(0 {vddio} 5n {ramp} {ramp} 20n 60n)
xin  iovdd iovss p2c pad vdd vss skidpad_in
cp2c p2c 0 10f

.tran 2p 45n

* both edges, 50 % of vddio on the pad to 50 % of vdd on p2c
.meas tran delay_rise trig v(pad) val={vddio/2} rise=1 targ v(p2c) val={vdd/2} rise=1
.meas tran delay_fall trig v(pad) val={vddio/2} fall=1 targ v(p2c) val={vdd/2} fall=1

.end
