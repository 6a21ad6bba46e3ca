baulk_column critical bit with both decoders, checkerboard and inverse at 10 MHz

*-------------------------------------------------------------------------------
* column_pattern.sp  bit 15 column pattern at 10 MHz and low supply
*-------------------------------------------------------------------------------
.include $ROOT/cells/baulk_column.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/stim/column_pattern.inc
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

* Defined start. While WCLK is low the write driver releases both write
* bitlines, which then hang on leakage alone, and at ss, 0.95 V and -20 C the
* operating point failed Newton, gmin and source stepping in three of eight
* samples (doc/design_notes.rst, section 6.6).
* Every cell starts at 0 and both bitlines as after a long standby, low; the
* operating point holds these nodes, and the transient releases them at t = 0.
.ic v(xcol.xcell0.q)=0
.ic v(xcol.xcell1.q)=0
.ic v(xcol.xcell2.q)=0
.ic v(xcol.xcell3.q)=0
.ic v(xcol.xcell4.q)=0
.ic v(xcol.xcell5.q)=0
.ic v(xcol.xcell6.q)=0
.ic v(xcol.xcell7.q)=0
.ic v(xcol.xcell8.q)=0
.ic v(xcol.xcell9.q)=0
.ic v(xcol.xcell10.q)=0
.ic v(xcol.xcell11.q)=0
.ic v(xcol.xcell12.q)=0
.ic v(xcol.xcell13.q)=0
.ic v(xcol.xcell14.q)=0
.ic v(xcol.xcell15.q)=0
.ic v(wbl15)=0 v(wblb15)=0

* Against reltol 1e-4, reltol 3e-4 moved the LBL delay by at most 1.1% (schematic
* column), and trtol 10 with a 10 ns maximum step by at most 0.8% more (extracted
* column), with every error count kept, at the five corners and in the samples at
* sf (doc/design_notes.rst, section 5.2). At reltol 1e-3 one sample at sf stopped.
* At this tolerance trapezoidal integration moved the LBL delays of gear by at most
* 1.3%. At the default tolerance it moves them by up to 20%, and trtol 20 moved one
* sample by 5.1%.
.option method=trap reltol=3e-4 trtol=10
.tran 2n 3310n 0 10n
.control
set num_threads=1
save vdd clk pchb dout15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 xcol.lbl0 xcol.lbl1
run

* columns for benches/readcheck.py
let lbl0 = v(xcol.lbl0)
let lbl1 = v(xcol.lbl1)
set wr_singlescale
set wr_vecnames
wrdata column_pattern.dat vdd clk pchb dout15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 lbl0 lbl1
.endc
.end
