kit_compare static  @CELL@ at @CORNER@, supply currents with c2p low and high
* ==============================================================================
* kit_compare_static.sp  Static supply currents of one pad in both states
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

* input and cell, with the pad left to the cell
vc2p c2p 0 0
xdut @PORTS@ @CELL@

.control
op
let static0_vdd = -i(vvdd)
let static0_iovdd = -i(viovdd)
print static0_vdd
print static0_iovdd
alter vc2p dc = @VDD@
op
let static1_vdd = -i(vvdd)
let static1_iovdd = -i(viovdd)
print static1_vdd
print static1_iovdd
quit
.endc

.end
