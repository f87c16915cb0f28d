stage2_currents  Stage 2 currents of skidpad_out_16ma with the pad held
* ==============================================================================
* stage2_currents.sp  Stage 2 currents at limit and full drain voltages
* ==============================================================================

.param vdd=1.2 vddio=3.3 vol=0.4 voh=2.4

* supplies
vvdd   vdd   0 {vdd}
vvss   vss   0 0
viovdd iovdd 0 {vddio}
viovss iovss 0 0

* c2p low turns the stage 2 NMOS on
vlow         c2p_low        0 0
vsink_limit  pad_sink_limit 0 {vol}
vsink_full   pad_sink_full  0 {vddio}
xsink_limit  c2p_low iovdd iovss pad_sink_limit vdd vss skidpad_out_16ma
xsink_full   c2p_low iovdd iovss pad_sink_full  vdd vss skidpad_out_16ma

* c2p high turns the stage 2 PMOS on
vhigh          c2p_high          0 {vdd}
vsource_limit  pad_source_limit  0 {voh}
vsource_full   pad_source_full   0 0
xsource_limit  c2p_high iovdd iovss pad_source_limit vdd vss skidpad_out_16ma
xsource_full   c2p_high iovdd iovss pad_source_full  vdd vss skidpad_out_16ma

.control
op
let sink_limit_pad     = v(pad_sink_limit)
let sink_full_pad      = v(pad_sink_full)
let source_limit_pad   = v(pad_source_limit)
let source_full_pad    = v(pad_source_full)
let sink_limit         = -i(vsink_limit)
let sink_full          = -i(vsink_full)
let source_limit       = i(vsource_limit)
let source_full        = i(vsource_full)
print sink_limit_pad sink_full_pad source_limit_pad source_full_pad
print sink_limit sink_full source_limit source_full
.endc

.end
