baulk_column drawn critical bit, 0 and 1 in every cell at 25 MHz

*-------------------------------------------------------------------------------
* column_read.sp  drawn column write and read-back at 25 MHz
*-------------------------------------------------------------------------------
.include $ROOT/cells/baulk_column.spice
.include $ROOT/cells/baulk_timing.spice
.include $ROOT/cells/baulk_replica.spice
.include $ROOT/cells/baulk_decoder.spice
.include $ROOT/cells/baulk_write_driver.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/stim/column_read.inc
.param vdd=1.2
.param undrawn=15
.include $ROOT/benches/column_periphery.inc

* circuit supply apart from the drivers
VDD    vdd   0  {vdd}
VDRV   vdrv  0  {vdd}

*-------------------------------------------------------------------------------
* Bit 15 column and write driver
*-------------------------------------------------------------------------------
XCOL
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ wbl15 wblb15 pchb ken lat dout15 vdd 0  baulk_column
XWRITE  din15 wclk wbl15 wblb15 vdd 0  baulk_write_driver

* DOUT drives a kit inverter and 10 fF
XLOAD15  load15  dout15  vdrv  0  sg13g2_inv_1
CLOAD15  dout15  0       10f

* Released write bitlines start low, as after a long standby. The cells start
* from the operating point, and the first 16 cycles write every one.
.ic v(wbl15)=0 v(wblb15)=0

* trtol 10 and a 5 ns maximum step took 18% to 21% of the iterations off, with
* the same error counts and the LBL delay moved by at most 1.3% at the five
* corners (doc/design_notes.rst, section 5.2).
.option trtol=10
.tran 0.5n 1330n 0 5n
.control
set num_threads=1
save vdd clk pchb dout15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 xcol.lbl0 xcol.lbl1
run

* columns for benches/readcheck.py
let lbl0 = v(xcol.lbl0)
let lbl1 = v(xcol.lbl1)
set wr_singlescale
set wr_vecnames
wrdata column_read.dat vdd clk pchb dout15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 lbl0 lbl1
.endc
.end
