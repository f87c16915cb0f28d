residual  Drive of M1 and M1p against MNINV and MPINV with their gates held
* ==============================================================================
* residual.sp  M1 and M1p drive with g1n and g1p held
* ==============================================================================

.param vdd=1.2 vddio=3.3 near=0.2

* supplies
vvdd   vdd   0 {vdd}
vvss   vss   0 0
viovdd iovdd 0 {vddio}
viovss iovss 0 0

* c2p low: pad held just above iovss, g1n forced
vlow  c2p_low 0 0
vsink pad_sink 0 {near}
xsink c2p_low iovdd iovss pad_sink vdd vss skidpad_out_comp
vg1n  xsink.g1n 0 0

* c2p high: pad held just below iovdd, g1p forced
vhigh   c2p_high 0 {vdd}
vsource pad_source iovdd {-near}
xsource c2p_high iovdd iovss pad_source vdd vss skidpad_out_comp
vg1p    xsource.g1p iovdd 0

* Each share is the extra pad current with the gate at the level, over the
* current with M1 or M1p fully off, which MNINV or MPINV carries alone.
.control
op
alter vg1n dc = 0.6
alter vg1p dc = -0.6
op
alter vg1n dc = 0.8
alter vg1p dc = -0.8
op
alter vg1n dc = 1.0
alter vg1p dc = -1.0
op
alter vg1n dc = 1.2
alter vg1p dc = -1.2
op
alter vg1n dc = 1.4
alter vg1p dc = -1.4
op

* op1 holds both gates off, op2 to op6 the levels in turn
let sink_off   = -op1.vsink#branch
let source_off = op1.vsource#branch
let m1_share_0p6  = -op2.vsink#branch / sink_off - 1
let m1p_share_0p6 = op2.vsource#branch / source_off - 1
let m1_share_0p8  = -op3.vsink#branch / sink_off - 1
let m1p_share_0p8 = op3.vsource#branch / source_off - 1
let m1_share_1p0  = -op4.vsink#branch / sink_off - 1
let m1p_share_1p0 = op4.vsource#branch / source_off - 1
let m1_share_1p2  = -op5.vsink#branch / sink_off - 1
let m1p_share_1p2 = op5.vsource#branch / source_off - 1
let m1_share_1p4  = -op6.vsink#branch / sink_off - 1
let m1p_share_1p4 = op6.vsource#branch / source_off - 1
print sink_off source_off
print m1_share_0p6 m1_share_0p8 m1_share_1p0 m1_share_1p2 m1_share_1p4
print m1p_share_0p6 m1p_share_0p8 m1p_share_1p0 m1p_share_1p2 m1p_share_1p4
.endc

.end
