* ==============================================================================
* plain_first_stage.spice  Receiver variant without hysteresis
* ==============================================================================
*
* skidpad_in with its Schmitt trigger replaced by one HV inverter on iovdd,
* returning to vss. Its switching point is 1.40 V at tt, the middle of the
* LVCMOS 3.3 V input levels. Stages 2 to 4 are those of xschem/skidpad_in.sch
* before commit 5a07b78, with MHV_P at 6 um.

.subckt skidpad_in_plain iovdd iovss p2c pad vdd vss
XMP_A  stage1 pad iovdd iovdd sg13_hv_pmos w=6u l=0.5u ng=1 m=1
XMN_A  stage1 pad vss   vss   sg13_hv_nmos w=5u l=0.6u ng=1 m=1
XMHV_P stage2 stage1 vdd vdd sg13_hv_pmos w=6u l=0.5u ng=2 m=1
XMHV_N stage2 stage1 vss vss sg13_hv_nmos w=1u l=0.6u ng=1 m=1
XMLV1_P stage3 stage2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMLV1_N stage3 stage2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMLV2_P p2c stage3 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 m=1
XMLV2_N p2c stage3 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1
.ends
