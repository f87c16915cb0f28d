comp_edges  Gate nodes of skidpad_out_comp over both pad edges at 20 MHz
* ==============================================================================
* comp_edges.sp  g1n and g1p of skidpad_out_comp, 50 pF, 20 MHz
* ==============================================================================

.param vdd=1.2 vddio=3.3 edge=100p cload=50p

* supplies
vvdd   vdd   0 {vdd}
vvss   vss   0 0
viovdd iovdd 0 {vddio}
viovss iovss 0 0

* cell with its load on the pad, no package
vc2p  c2p 0 pulse(0 {vdd} 5n {edge} {edge} 24.9n 50n)
xdut  c2p iovdd iovss pad vdd vss skidpad_out_comp
cload pad 0 {cload}

.save v(vdd) v(iovdd) v(c2p) v(pad) v(xdut.pre) v(xdut.g1n) v(xdut.g1p) v(xdut.sense)
.save i(viovdd) i(viovss) @n.xdut.xm2.nsg13_hv_pmos[ids] @n.xdut.xm2p.nsg13_hv_nmos[ids]
.tran 5p 105n

* The first period starts from the DC state. The second is measured, with
* the pad rising at 55 ns and falling at 80 ns; each window ends at the next
* c2p edge.
.control
run
let vin   = v(vdd)[0] / 2
let half  = v(iovdd)[0] / 2
let low   = v(iovdd)[0] / 10
let high  = 0.9 * v(iovdd)[0]
let im2   = @n.xdut.xm2.nsg13_hv_pmos[ids]
let im2p  = @n.xdut.xm2p.nsg13_hv_nmos[ids]
let isink = i(viovss)
let isrc  = -i(viovdd)
let drop  = v(iovdd) - v(xdut.g1p)

* rising pad edge
meas tran rise_delay trig v(c2p) val=$&vin rise=2 targ v(pad) val=$&half rise=2
meas tran rise_edge  trig v(pad) val=$&low rise=2 targ v(pad) val=$&high rise=2
meas tran g1p_lag    trig v(xdut.pre) val=$&half fall=2 targ v(xdut.g1p) val=$&half fall=2
meas tran rise_top   when v(pad)=$&high rise=2
let at_1  = rise_top + 1n
let at_3  = rise_top + 3n
let at_10 = rise_top + 10n
meas tran g1p_drop_1  find drop at=$&at_1
meas tran g1p_drop_3  find drop at=$&at_3
meas tran g1p_drop_10 find drop at=$&at_10
meas tran g1p_drop_end find drop at=79.9n
meas tran q_m2p   integ im2p from=55n to=80n
meas tran q_rise  integ isrc from=55n to=80n
meas tran i_m2p_peak max im2p from=55n to=80n
meas tran q_rise_iovss integ isink from=55n to=80n

* falling pad edge
meas tran fall_delay trig v(c2p) val=$&vin fall=2 targ v(pad) val=$&half fall=2
meas tran fall_edge  trig v(pad) val=$&high fall=2 targ v(pad) val=$&low fall=2
meas tran g1n_lag    trig v(xdut.pre) val=$&half rise=2 targ v(xdut.g1n) val=$&half rise=2
meas tran fall_bottom when v(pad)=$&low fall=2
let at_1  = fall_bottom + 1n
let at_3  = fall_bottom + 3n
let at_10 = fall_bottom + 10n
meas tran g1n_1   find v(xdut.g1n) at=$&at_1
meas tran g1n_3   find v(xdut.g1n) at=$&at_3
meas tran g1n_10  find v(xdut.g1n) at=$&at_10
meas tran g1n_end find v(xdut.g1n) at=104.9n
meas tran q_m2    integ im2 from=80n to=105n
meas tran q_fall  integ isink from=80n to=105n
meas tran i_m2_peak max im2 from=80n to=105n
meas tran q_fall_iovdd integ isrc from=80n to=105n

* M2 and M2P charge, and all that flows from the other rail, over the edge charge
let crowbar_rise_pct = 100 * q_m2p / q_rise
let crowbar_fall_pct = 100 * q_m2 / q_fall
let other_rise_pct   = 100 * q_rise_iovss / q_rise
let other_fall_pct   = 100 * q_fall_iovdd / q_fall
print crowbar_rise_pct crowbar_fall_pct other_rise_pct other_fall_pct
.endc

.end
