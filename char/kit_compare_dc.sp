kit_compare dc  @CELL@ at @CORNER@, pad currents at VOL and VOH
* ==============================================================================
* kit_compare_dc.sp  Pad current of one pad at forced pad levels
* ==============================================================================

.lib @MODELS@/cornerMOSlv.lib mos_@PROCESS@
.lib @MODELS@/cornerMOShv.lib mos_@PROCESS@
.include @DIODES@
.include @NETLIST@
.temp @TEMP@
.option @OPTIONS@

* supplies
vvdd   vdd   0 @VDD@
vvss   vss   0 0
viovdd iovdd 0 @VDDIO@
viovss iovss 0 0

* input, cell and forced pad
vc2p c2p 0 0
vpad pad 0 @VOL@
xdut @PORTS@ @CELL@

.control
op
let iol = -i(vpad)
print iol
alter vc2p dc = @VDD@
alter vpad dc = @VOH@
op
let ioh = i(vpad)
print ioh
quit
.endc

.end
