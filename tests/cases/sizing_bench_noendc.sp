sizing_bench_noendc  Bench case of the sizing driver without a control end
* ==============================================================================
* sizing_bench_noendc.sp  Bench case of the sizing driver without .endc
* ==============================================================================

.param vdd=1.2 vddio=3.3 vol=0.4

vvdd   vdd   0 {vdd}
viovdd iovdd 0 {vddio}
vpad   pad   0 {vol}
xdut c2p iovdd iovss pad vdd vss skidpad_out_16ma

.control
op
print i(vpad)

.end
