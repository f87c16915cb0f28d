receiver_switching  @CELL@ at @CORNER@
* ==============================================================================
* switching.sp  Pad levels at which p2c rises and falls
* ==============================================================================

.lib @MODELS@/cornerMOSlv.lib mos_@PROCESS@
.lib @MODELS@/cornerMOShv.lib mos_@PROCESS@
.lib @MODELS@/cornerRES.lib @RESISTORS@
.include @DIODES@
.global sub!
.include @NETLIST@
.temp @TEMP@
.option @OPTIONS@

* supplies
vvdd   vdd   0 @VDD@
vvss   vss   0 0
viovdd iovdd 0 @VDDIO@
viovss iovss 0 0
vsub   sub!  0 0

* receiver with a slow pad ramp up and down
vpad   pad   0 pwl(0 0 @RAMP@ @VDDIO@ @STOP@ 0)
xrx    @PORTS@ @CELL@
cp2c   p2c   0 @LOAD@

* A DC sweep does not converge where the Schmitt trigger snaps over, so the
* pad is ramped instead, slowly enough that the receiver's delay moves the
* levels by a few millivolts only.
.control
tran @STEP@ @STOP@ 0 @STEP@
meas tran vth_rise find v(pad) when v(p2c)=@HALF@ rise=1
meas tran vth_fall find v(pad) when v(p2c)=@HALF@ fall=1
quit
.endc

.end
