baulk_column_tile held LBL between two discharging neighbours, with a write

*-------------------------------------------------------------------------------
* lbl_coupling.sp  held LBL dip in the drawn three-column tile
*-------------------------------------------------------------------------------
.include $ROOT/cells/baulk_column.spice
.include $ROOT/cells/baulk_column_tile.spice
.include $ROOT/cells/baulk_timing.spice
.include $ROOT/cells/baulk_replica.spice
.include $ROOT/cells/baulk_decoder.spice
.include $ROOT/cells/baulk_write_driver.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/stim/lbl_coupling.inc
.param vdd=1.2
.param undrawn=13
.include $ROOT/benches/column_periphery.inc

* circuit supply apart from the drivers
VDD    vdd   0  {vdd}
VDRV   vdrv  0  {vdd}

*-------------------------------------------------------------------------------
* Tile and write drivers
*-------------------------------------------------------------------------------
XTILE
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ wbl0 wblb0 wbl1 wblb1 wbl2 wblb2 pchb ken lat dout0 dout1 dout2 vdd 0  baulk_column_tile
XWRITE0  din0 wclk wbl0 wblb0 vdd 0  baulk_write_driver
XWRITE1  din1 wclk wbl1 wblb1 vdd 0  baulk_write_driver
XWRITE2  din2 wclk wbl2 wblb2 vdd 0  baulk_write_driver

* each DOUT drives a kit inverter and 10 fF
XLOAD0  load0  dout0  vdrv  0  sg13g2_inv_1
CLOAD0  dout0  0      10f
XLOAD1  load1  dout1  vdrv  0  sg13g2_inv_1
CLOAD1  dout1  0      10f
XLOAD2  load2  dout2  vdrv  0  sg13g2_inv_1
CLOAD2  dout2  0      10f

* released write bitlines start low, as after a long standby
.ic v(wbl0)=0 v(wblb0)=0 v(wbl1)=0 v(wblb1)=0 v(wbl2)=0 v(wblb2)=0

.tran 0.2n 330n
.control
set num_threads=1
save vdd clk pchb dout0 dout1 dout2 rwl0 rwl1 rwl8 rwl9 xtile.xcol1.lbl0 xtile.xcol1.lbl1
run

* columns for benches/couplingcheck.py
let held0 = v(xtile.xcol1.lbl0)
let held1 = v(xtile.xcol1.lbl1)
set wr_singlescale
set wr_vecnames
wrdata lbl_coupling.dat vdd clk pchb dout0 dout1 dout2 rwl0 rwl1 rwl8 rwl9 held0 held1
.endc
.end
