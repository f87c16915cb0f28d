out_8ma_dc  DC output levels of skidpad_out_8ma at 8 mA
* ==============================================================================
* out_8ma_dc.sp  VOL and VOH of skidpad_out_8ma at 8 mA
* ==============================================================================

.param vdd=1.2 vddio=3.3 iload=8m

* supplies
vvdd   vdd   0 {vdd}
vvss   vss   0 0
viovdd iovdd 0 {vddio}
viovss iovss 0 0

* driver held low, current sunk into the pad
vlow  c2p_low  0 0
ilow  0 pad_low {iload}
xlow  c2p_low iovdd iovss pad_low vdd vss skidpad_out_8ma

* driver held high, current sourced out of the pad
vhigh c2p_high 0 {vdd}
ihigh pad_high 0 {iload}
xhigh c2p_high iovdd iovss pad_high vdd vss skidpad_out_8ma

.control
op
let vol = v(pad_low)
let voh = v(pad_high)
print vol voh
.endc

.end
