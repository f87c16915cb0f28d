out_comp_dc  DC output levels of skidpad_out_comp at 4 mA
* ==============================================================================
* out_comp_dc.sp  VOL and VOH of skidpad_out_comp at 4 mA
* ==============================================================================

.param vdd=1.2 vddio=3.3 iload=4m

* supplies
vvdd   vdd   0 {vdd}
vvss   vss   0 0
viovdd iovdd 0 {vddio}
viovss iovss 0 0

* driver held low, current sunk into the pad
vlow  c2p_low  0 0
ilow  0 pad_low {iload}
xlow  c2p_low iovdd iovss pad_low vdd vss skidpad_out_comp

* driver held high, current sourced out of the pad
vhigh c2p_high 0 {vdd}
ihigh pad_high 0 {iload}
xhigh c2p_high iovdd iovss pad_high vdd vss skidpad_out_comp

* g1n and g1p are held by leakage alone in either state
.control
op
let vol = v(pad_low)
let voh = v(pad_high)
let g1n_low  = v(xlow.g1n)
let g1p_low  = v(xlow.g1p)
let g1n_high = v(xhigh.g1n)
let g1p_high = v(xhigh.g1p)
print vol voh
print g1n_low g1p_low g1n_high g1p_high
.endc

.end
