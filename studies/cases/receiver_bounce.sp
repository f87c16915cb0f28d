receiver_bounce receiver stand-in with iovss bounce and the pad held high
* ==============================================================================
* receiver_bounce.sp  Receiver p2c under iovss bounce
* ==============================================================================

.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.temp 25
.param vdd_on=1.2 vddio=3.3
.csparam half_core={0.5*vdd_on} io_top={vddio}

* ------------------------------------------------------------------------------
* Receiver stand-in
* ------------------------------------------------------------------------------

* The first inverter returns to ret (iovss as planned, vss as fixed) and its
* NMOS body to sub, so that the substrate can be tied apart from the source.
.subckt receiver pad p2c iovdd ret sub vdd vss n1 n2
XN1   n1  pad ret   sub   sg13_hv_nmos w=1.0u l=0.6u
XP1   n1  pad iovdd iovdd sg13_hv_pmos w=1.0u l=0.5u

XN2   n2  n1  vss   vss   sg13_hv_nmos w=2.0u l=0.6u
XP2   n2  n1  vdd   vdd   sg13_hv_pmos w=4.0u l=0.5u

XN3   n3  n2  vss   vss   sg13_lv_nmos w=0.5u l=0.13u
XP3   n3  n2  vdd   vdd   sg13_lv_pmos w=1.0u l=0.13u
XN4   p2c n3  vss   vss   sg13_lv_nmos w=0.5u l=0.13u
XP4   p2c n3  vdd   vdd   sg13_lv_pmos w=1.0u l=0.13u
.ends

* ------------------------------------------------------------------------------
* Supplies and bounce
* ------------------------------------------------------------------------------

Vvdd   vdd   0 {vdd_on}
Vss    vss   0 0
Viovdd iovdd 0 {vddio}
Vpad   pad   0 {vddio}

* Triangle of 2 ns base and trapezoid with 1 ns flat top, both 1.4 V high
Vtri   iovss_tri  0 pwl(0 0 10n 0 11n 1.4 12n 0)
Vtrap  iovss_trap 0 pwl(0 0 10n 0 11n 1.4 12n 1.4 13n 0)

* Copies: a and b as planned, c fixed with its body on vss, d fixed with its
* body on the iovss-tied substrate
Xa pad p2c_a iovdd iovss_tri  iovss_tri  vdd vss n1_a n2_a receiver
Xb pad p2c_b iovdd iovss_trap iovss_trap vdd vss n1_b n2_b receiver
Xc pad p2c_c iovdd vss        vss        vdd vss n1_c n2_c receiver
Vbody_d iovss_tri body_d 0
Xd pad p2c_d iovdd vss        body_d     vdd vss n1_d n2_d receiver

Ca p2c_a 0 5f
Cb p2c_b 0 5f
Cc p2c_c 0 5f
Cd p2c_d 0 5f

* ------------------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------------------

.control
set num_threads=1

* Switching point with quiet supplies
dc Vpad 0 $&io_top 0.005
meas dc vth_rise_a     when v(p2c_a)=half_core rise=1
meas dc vth_rise_c     when v(p2c_c)=half_core rise=1

* Bounce with the pad held high
tran 10p 30n
meas tran n1_a_max       max v(n1_a)  from=9n to=20n
meas tran n2_a_min       min v(n2_a)  from=9n to=20n
meas tran p2c_a_min      min v(p2c_a) from=9n to=20n
meas tran p2c_a_low      trig v(p2c_a) val=half_core fall=1 targ v(p2c_a) val=half_core rise=1
meas tran n1_b_max       max v(n1_b)  from=9n to=20n
meas tran n2_b_min       min v(n2_b)  from=9n to=20n
meas tran p2c_b_min      min v(p2c_b) from=9n to=20n
meas tran p2c_b_low      trig v(p2c_b) val=half_core fall=1 targ v(p2c_b) val=half_core rise=1
meas tran n1_c_max       max v(n1_c)  from=9n to=20n
meas tran p2c_c_min      min v(p2c_c) from=9n to=20n
meas tran n1_d_max       max v(n1_d)  from=9n to=20n
meas tran p2c_d_min      min v(p2c_d) from=9n to=20n
meas tran ibody_d_max    max i(Vbody_d) from=9n to=20n

* Triangle height that flips p2c as planned
foreach mv 600 700 800 900 1000
  let height = $mv / 1000
  alter @Vtri[pwl] = [ 0 0 10n 0 11n $&height 12n 0 ]
  tran 20p 20n
  meas tran p2c_a_min_mv$mv  min v(p2c_a) from=9n to=20n
end
.endc

.end
