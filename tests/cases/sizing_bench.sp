sizing_bench  Bench case of the sizing driver
* ==============================================================================
* sizing_bench.sp  Bench case of the sizing driver
* ==============================================================================

.param vdd=1.2 vddio=3.3 vol=0.4

vvdd   vdd   0 {vdd}
viovdd iovdd 0 {vddio}
vpad   pad   0 {vol}
xdut c2p iovdd iovss pad vdd vss skidpad_out_16ma
xother c2p iovdd iovss pad vdd vss skidpad_out_16ma_spare

.control
op
print i(vpad)
.endc

.end
