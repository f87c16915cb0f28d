out_16ma_levelup  Level-up delay of skidpad_out_16ma
* ==============================================================================
* out_16ma_levelup.sp  c2p to lvl delay of skidpad_out_16ma
* ==============================================================================

.param vdd=1.2 vddio=3.3 edge=100p

* supplies
vvdd   vdd   0 {vdd}
vvss   vss   0 0
viovdd iovdd 0 {vddio}
viovss iovss 0 0

* cell with its pad load
vc2p c2p 0 pulse(0 {vdd} 2n {edge} {edge} 20n 60n)
xdut c2p iovdd iovss pad vdd vss skidpad_out_16ma
cpad pad 0 15p

.tran 5p 40n

* both edges, 50 % of vdd to 50 % of vddio
.meas tran delay_rise trig v(c2p) val={vdd/2} rise=1 targ v(xdut.lvl) val={vddio/2} rise=1
.meas tran delay_fall trig v(c2p) val={vdd/2} fall=1 targ v(xdut.lvl) val={vddio/2} fall=1
.meas tran delay_ns param='max(delay_rise, delay_fall)*1e9'

.end
