in_dc  Switching points of skidpad_in
* ==============================================================================
* in_dc.sp  Pad voltages at which p2c of skidpad_in rises and falls
* ==============================================================================

.param vdd=1.2 vddio=3.3

* supplies
vvdd   vdd   0 {vdd}
vvss   vss   0 0
viovdd iovdd 0 {vddio}
viovss iovss 0 0

* receiver, p2c judged against half of vdd
xin   iovdd iovss p2c pad vdd vss skidpad_in
ehalf half 0 vdd 0 0.5

* The pad ramps up to 3.0 V and back over 1 ms each, so slowly that the
* switching points are those of a DC sweep, and the first stage's
* hysteresis shows as two of them. A DC sweep that starts with the pad
* high needs a fresh operating point there, which the snapping first stage
* makes hard to find. Every row lies below 3.0 V.
vpad pad 0 pwl(0 0 0.1m 0 1.1m 3.0 1.2m 3.0 2.2m 0)

.control
tran 0.1u 2.2m 0 0.2u
meas tran vth_rise find v(pad) when v(p2c)=v(half) rise=1
meas tran vth_fall find v(pad) when v(p2c)=v(half) fall=1
.endc

.end
