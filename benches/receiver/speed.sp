receiver_speed  @CELL@ at @CORNER@, @RATE@ MHz, edges of @SHARE@ % of the period
* ==============================================================================
* speed.sp  Pad square wave through the source network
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

* The kit's rppd resistor has its body on sub!, which is the substrate, so
* it is tied to ground instead of left floating.
vsub   sub!  0 0

* source network, receiver and core load
vsrc   src   0 pulse(0 @VDDIO@ @LEAD@ @RAMP@ @RAMP@ @WIDTH@ @PERIOD@)
rsrc   src   line @RSOURCE@
lsrc   line  pad  @LSOURCE@
xrx    @PORTS@ @CELL@
cp2c   p2c   0    @LOAD@

.control
set wr_singlescale
set wr_vecnames
tran @STEP@ @STOP@ 0 @LARGEST@
wrdata @NAME@.txt v(src) v(pad) v(p2c)
quit
.endc

.end
