kit_compare edge  @CELL@ at @CORNER@ into @LOAD@ pF
* ==============================================================================
* kit_compare_edge.sp  c2p edges of one pad into one load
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

* input ramps, cell and load
vc2p  c2p 0 pwl(@PWL@)
xdut  @PORTS@ @CELL@
cload pad 0 @LOAD@p

.control
set wr_singlescale
set wr_vecnames
tran @STEP@ @STOP@ 0 @STEP@
wrdata @NAME@.txt v(c2p) v(pad) i(vvdd) i(viovdd)
quit
.endc

.end
