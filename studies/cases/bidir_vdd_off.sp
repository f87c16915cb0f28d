bidir_vdd_off level-up stand-in with vdd switched off while enabled
* ==============================================================================
* bidir_vdd_off.sp  Level-up latch held by leakage after vdd drops
* ==============================================================================

.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.temp 25
.param vdd_on=1.2 vddio=3.3
.csparam half_core={0.5*vdd_on} half_io={0.5*vddio}

* ------------------------------------------------------------------------------
* Level-up stand-in
* ------------------------------------------------------------------------------

* Node x is low when enabled, y is low when disabled, out = NOT x
.subckt levelup in vdd iovdd vss out x y
+ wpull=2u ngpull=1 wlatch=0.5u wbufn=1u wbufp=2u
XNi   inb in  vss   vss   sg13_lv_nmos w=0.5u     l=0.13u
XPi   inb in  vdd   vdd   sg13_lv_pmos w=1.0u     l=0.13u

XN1   x   in  vss   vss   sg13_hv_nmos w={wpull}  l=0.45u ng={ngpull}
XN2   y   inb vss   vss   sg13_hv_nmos w={wpull}  l=0.45u ng={ngpull}
XP1   x   y   iovdd iovdd sg13_hv_pmos w={wlatch} l=0.5u
XP2   y   x   iovdd iovdd sg13_hv_pmos w={wlatch} l=0.5u

XNb   out x   vss   vss   sg13_hv_nmos w={wbufn}  l=0.6u
XPb   out x   iovdd iovdd sg13_hv_pmos w={wbufp}  l=0.5u
.ends

* Same stage with an always-on weak PMOS that pulls x to iovdd
.subckt levelup_held in vdd iovdd vss out x y
+ wpull=2u ngpull=1 wlatch=0.5u wbufn=1u wbufp=2u
Xstage in vdd iovdd vss out x y levelup
+ wpull={wpull} ngpull={ngpull} wlatch={wlatch} wbufn={wbufn} wbufp={wbufp}
XPw   x   vss iovdd iovdd sg13_hv_pmos w=0.3u l=5u
.ends

* ------------------------------------------------------------------------------
* Supplies and stimulus
* ------------------------------------------------------------------------------

* The core input follows vdd, because core logic on vdd cannot stay high
* once vdd has gone.
Vvdd   vdd   0 pwl(0 {vdd_on} 100n {vdd_on} 1.1u 0)
Vlogic logic 0 pwl(0 0 5n 0 5.1n 1 25n 1 25.1n 0 45n 0 45.1n 1)
Bin    in    0 v = v(vdd) * v(logic)
Vss    vss   0 0

* ------------------------------------------------------------------------------
* Copies
* ------------------------------------------------------------------------------

* a, b: small sizes, plain and held. e, f: the sizes of the level-up drawn
* for skidpad_out_16ma, plain and held.
Vio_a io_a 0 {vddio}
Vio_b io_b 0 {vddio}
Vio_e io_e 0 {vddio}
Vio_f io_f 0 {vddio}
Xa in vdd io_a vss out_a x_a y_a levelup
Xb in vdd io_b vss out_b x_b y_b levelup_held
Xe in vdd io_e vss out_e x_e y_e levelup
+ wpull=10u ngpull=2 wlatch=1u wbufn=4u wbufp=8u
Xf in vdd io_f vss out_f x_f y_f levelup_held
+ wpull=10u ngpull=2 wlatch=1u wbufn=4u wbufp=8u
Ca out_a 0 10f
Cb out_b 0 10f
Ce out_e 0 10f
Cf out_f 0 10f

* c, d, g, h: the same four with vdd already at 0 V and a nodeset in the
* enabled state, for the operating point that leakage settles to
Vvdd_off vdd_off 0 0
Vio_c io_c 0 {vddio}
Vio_d io_d 0 {vddio}
Vio_g io_g 0 {vddio}
Vio_h io_h 0 {vddio}
Xc vdd_off vdd_off io_c vss out_c x_c y_c levelup
Xd vdd_off vdd_off io_d vss out_d x_d y_d levelup_held
Xg vdd_off vdd_off io_g vss out_g x_g y_g levelup
+ wpull=10u ngpull=2 wlatch=1u wbufn=4u wbufp=8u
Xh vdd_off vdd_off io_h vss out_h x_h y_h levelup_held
+ wpull=10u ngpull=2 wlatch=1u wbufn=4u wbufp=8u
.nodeset v(x_c)=0 v(y_c)={vddio} v(x_d)=0 v(y_d)={vddio}
.nodeset v(x_g)=0 v(y_g)={vddio} v(x_h)=0 v(y_h)={vddio}

* ------------------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------------------

.control
set num_threads=1

* Leakage equilibrium from the enabled state
op
print v(x_c) v(y_c) v(out_c) v(x_d) v(y_d) v(out_d)
print v(x_g) v(y_g) v(out_g) v(x_h) v(y_h) v(out_h)

* Switching with vdd up
tran 20p 60n
meas tran delay_rise_a   trig v(in) val=half_core rise=1 targ v(out_a) val=half_io rise=1
meas tran delay_fall_a   trig v(in) val=half_core fall=1 targ v(out_a) val=half_io fall=1
meas tran delay_rise_b   trig v(in) val=half_core rise=1 targ v(out_b) val=half_io rise=1
meas tran delay_fall_b   trig v(in) val=half_core fall=1 targ v(out_b) val=half_io fall=1
meas tran delay_rise_e   trig v(in) val=half_core rise=1 targ v(out_e) val=half_io rise=1
meas tran delay_fall_e   trig v(in) val=half_core fall=1 targ v(out_e) val=half_io fall=1
meas tran delay_rise_f   trig v(in) val=half_core rise=1 targ v(out_f) val=half_io rise=1
meas tran delay_fall_f   trig v(in) val=half_core fall=1 targ v(out_f) val=half_io fall=1
meas tran iio_on_a       avg i(Vio_a) from=20n to=24n
meas tran iio_on_b       avg i(Vio_b) from=20n to=24n
meas tran iio_on_e       avg i(Vio_e) from=20n to=24n
meas tran iio_on_f       avg i(Vio_f) from=20n to=24n
meas tran iio_off_b      avg i(Vio_b) from=40n to=44n

* Enabled, then vdd ramps to 0 V
tran 1n 1.5u 0 5n
meas tran release_b      when v(out_b)=half_io fall=last
meas tran vdd_release_b  find v(vdd) when v(out_b)=half_io fall=last
meas tran release_f      when v(out_f)=half_io fall=last
meas tran vdd_release_f  find v(vdd) when v(out_f)=half_io fall=last

* Held off for 100 us
tran 1n 200u 0 0.1u
meas tran x_a_hold       find v(x_a)   at=101.1u
meas tran y_a_hold       find v(y_a)   at=101.1u
meas tran out_a_hold     find v(out_a) at=101.1u
meas tran x_e_hold       find v(x_e)   at=101.1u
meas tran out_e_hold     find v(out_e) at=101.1u
meas tran x_b_hold       find v(x_b)   at=101.1u
meas tran out_b_hold     find v(out_b) at=101.1u
meas tran x_f_hold       find v(x_f)   at=101.1u
meas tran out_f_hold     find v(out_f) at=101.1u

* The drawn-size copy alone out to 100 s, for its drift toward the operating
* point. The other copies are unpowered because, at ss and -40 C, running
* them together made the time step collapse (minutes instead of a second).
alter Vio_a dc=0
alter Vio_b dc=0
alter Vio_f dc=0
tran 1n 100 0 0.5
meas tran x_e_1s         find v(x_e)   at=1
meas tran x_e_10s        find v(x_e)   at=10
meas tran x_e_100s       find v(x_e)   at=100
meas tran out_e_100s     find v(out_e) at=100
.endc

.end
