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
vpad pad 0 0
xin  iovdd iovss p2c pad vdd vss skidpad_in
ehalf half 0 vdd 0 0.5

* The pad is swept up and then down, so that the first stage's hysteresis
* shows as two switching points. Every row lies below 3.0 V.
.control
dc vpad 0 3.0 1m
meas dc vth_rise when v(p2c)=v(half) rise=1
dc vpad 3.0 0 -1m
meas dc vth_fall when v(p2c)=v(half) fall=1
.endc

.end
