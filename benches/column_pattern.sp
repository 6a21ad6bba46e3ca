baulk_column critical bit with both decoders, checkerboard and inverse at 10 MHz

*-------------------------------------------------------------------------------
* column_pattern.sp  bit 15 column pattern at 10 MHz and low supply
*-------------------------------------------------------------------------------
.include $ROOT/cells/baulk_column.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/stim/column_pattern.inc
.param vdd=1.2

* circuit supply apart from the drivers
VDD    vdd   0  {vdd}
VDRV   vdrv  0  {vdd}

*-------------------------------------------------------------------------------
* Timing, replica and decoders
*-------------------------------------------------------------------------------
XTIMING   clk re we wloff pchb rclk wclk vdd 0  baulk_timing
XREPLICA  rclk pchb ken lat wloff vdd 0         baulk_replica
XRDEC  ra0 ra1 ra2 ra3 rclk
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 vdd 0  baulk_decoder
XWDEC  wa0 wa1 wa2 wa3 wclk
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 vdd 0  baulk_decoder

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

*-------------------------------------------------------------------------------
* Gate loads of columns 0 to 14 and their write drivers
*-------------------------------------------------------------------------------
* Each net gets one wide device of each type that loads it, with the summed gate
* width of the 15 columns and the cells' gate length. Source, drain and bulk sit
* on the rail, so the net sees gate capacitance alone.

* read wordlines, one access gate a column
XGRWL0   0    rwl0   0    0    sg13_lv_nmos  w=4.50u  l=0.13u  ad=1.530p  as=1.530p  pd=9.68u  ps=9.68u  $ 15 x 0.30 um
XGRWL1   0    rwl1   0    0    sg13_lv_nmos  w=4.50u  l=0.13u  ad=1.530p  as=1.530p  pd=9.68u  ps=9.68u  $ 15 x 0.30 um
XGRWL2   0    rwl2   0    0    sg13_lv_nmos  w=4.50u  l=0.13u  ad=1.530p  as=1.530p  pd=9.68u  ps=9.68u  $ 15 x 0.30 um
XGRWL3   0    rwl3   0    0    sg13_lv_nmos  w=4.50u  l=0.13u  ad=1.530p  as=1.530p  pd=9.68u  ps=9.68u  $ 15 x 0.30 um
XGRWL4   0    rwl4   0    0    sg13_lv_nmos  w=4.50u  l=0.13u  ad=1.530p  as=1.530p  pd=9.68u  ps=9.68u  $ 15 x 0.30 um
XGRWL5   0    rwl5   0    0    sg13_lv_nmos  w=4.50u  l=0.13u  ad=1.530p  as=1.530p  pd=9.68u  ps=9.68u  $ 15 x 0.30 um
XGRWL6   0    rwl6   0    0    sg13_lv_nmos  w=4.50u  l=0.13u  ad=1.530p  as=1.530p  pd=9.68u  ps=9.68u  $ 15 x 0.30 um
XGRWL7   0    rwl7   0    0    sg13_lv_nmos  w=4.50u  l=0.13u  ad=1.530p  as=1.530p  pd=9.68u  ps=9.68u  $ 15 x 0.30 um
XGRWL8   0    rwl8   0    0    sg13_lv_nmos  w=4.50u  l=0.13u  ad=1.530p  as=1.530p  pd=9.68u  ps=9.68u  $ 15 x 0.30 um
XGRWL9   0    rwl9   0    0    sg13_lv_nmos  w=4.50u  l=0.13u  ad=1.530p  as=1.530p  pd=9.68u  ps=9.68u  $ 15 x 0.30 um
XGRWL10  0    rwl10  0    0    sg13_lv_nmos  w=4.50u  l=0.13u  ad=1.530p  as=1.530p  pd=9.68u  ps=9.68u  $ 15 x 0.30 um
XGRWL11  0    rwl11  0    0    sg13_lv_nmos  w=4.50u  l=0.13u  ad=1.530p  as=1.530p  pd=9.68u  ps=9.68u  $ 15 x 0.30 um
XGRWL12  0    rwl12  0    0    sg13_lv_nmos  w=4.50u  l=0.13u  ad=1.530p  as=1.530p  pd=9.68u  ps=9.68u  $ 15 x 0.30 um
XGRWL13  0    rwl13  0    0    sg13_lv_nmos  w=4.50u  l=0.13u  ad=1.530p  as=1.530p  pd=9.68u  ps=9.68u  $ 15 x 0.30 um
XGRWL14  0    rwl14  0    0    sg13_lv_nmos  w=4.50u  l=0.13u  ad=1.530p  as=1.530p  pd=9.68u  ps=9.68u  $ 15 x 0.30 um
XGRWL15  0    rwl15  0    0    sg13_lv_nmos  w=4.50u  l=0.13u  ad=1.530p  as=1.530p  pd=9.68u  ps=9.68u  $ 15 x 0.30 um

* write wordlines, two pass gates a column
XGWWL0   0    wwl0   0    0    sg13_lv_nmos  w=9.00u  l=0.13u  ad=3.060p  as=3.060p  pd=18.68u  ps=18.68u  $ 15 x 2 x 0.30 um
XGWWL1   0    wwl1   0    0    sg13_lv_nmos  w=9.00u  l=0.13u  ad=3.060p  as=3.060p  pd=18.68u  ps=18.68u  $ 15 x 2 x 0.30 um
XGWWL2   0    wwl2   0    0    sg13_lv_nmos  w=9.00u  l=0.13u  ad=3.060p  as=3.060p  pd=18.68u  ps=18.68u  $ 15 x 2 x 0.30 um
XGWWL3   0    wwl3   0    0    sg13_lv_nmos  w=9.00u  l=0.13u  ad=3.060p  as=3.060p  pd=18.68u  ps=18.68u  $ 15 x 2 x 0.30 um
XGWWL4   0    wwl4   0    0    sg13_lv_nmos  w=9.00u  l=0.13u  ad=3.060p  as=3.060p  pd=18.68u  ps=18.68u  $ 15 x 2 x 0.30 um
XGWWL5   0    wwl5   0    0    sg13_lv_nmos  w=9.00u  l=0.13u  ad=3.060p  as=3.060p  pd=18.68u  ps=18.68u  $ 15 x 2 x 0.30 um
XGWWL6   0    wwl6   0    0    sg13_lv_nmos  w=9.00u  l=0.13u  ad=3.060p  as=3.060p  pd=18.68u  ps=18.68u  $ 15 x 2 x 0.30 um
XGWWL7   0    wwl7   0    0    sg13_lv_nmos  w=9.00u  l=0.13u  ad=3.060p  as=3.060p  pd=18.68u  ps=18.68u  $ 15 x 2 x 0.30 um
XGWWL8   0    wwl8   0    0    sg13_lv_nmos  w=9.00u  l=0.13u  ad=3.060p  as=3.060p  pd=18.68u  ps=18.68u  $ 15 x 2 x 0.30 um
XGWWL9   0    wwl9   0    0    sg13_lv_nmos  w=9.00u  l=0.13u  ad=3.060p  as=3.060p  pd=18.68u  ps=18.68u  $ 15 x 2 x 0.30 um
XGWWL10  0    wwl10  0    0    sg13_lv_nmos  w=9.00u  l=0.13u  ad=3.060p  as=3.060p  pd=18.68u  ps=18.68u  $ 15 x 2 x 0.30 um
XGWWL11  0    wwl11  0    0    sg13_lv_nmos  w=9.00u  l=0.13u  ad=3.060p  as=3.060p  pd=18.68u  ps=18.68u  $ 15 x 2 x 0.30 um
XGWWL12  0    wwl12  0    0    sg13_lv_nmos  w=9.00u  l=0.13u  ad=3.060p  as=3.060p  pd=18.68u  ps=18.68u  $ 15 x 2 x 0.30 um
XGWWL13  0    wwl13  0    0    sg13_lv_nmos  w=9.00u  l=0.13u  ad=3.060p  as=3.060p  pd=18.68u  ps=18.68u  $ 15 x 2 x 0.30 um
XGWWL14  0    wwl14  0    0    sg13_lv_nmos  w=9.00u  l=0.13u  ad=3.060p  as=3.060p  pd=18.68u  ps=18.68u  $ 15 x 2 x 0.30 um
XGWWL15  0    wwl15  0    0    sg13_lv_nmos  w=9.00u  l=0.13u  ad=3.060p  as=3.060p  pd=18.68u  ps=18.68u  $ 15 x 2 x 0.30 um

* phase lines
XGPCHB   vdd  pchb   vdd  vdd  sg13_lv_pmos  w=27.00u  l=0.13u  ad=9.180p  as=9.180p  pd=54.68u  ps=54.68u  $ 15 x (2 x (0.50 + 0.15) keepers + 0.50 latch) um
XGKENN   0    ken    0    0    sg13_lv_nmos  w=4.50u  l=0.13u  ad=1.530p  as=1.530p  pd=9.68u  ps=9.68u  $ 15 x 2 x 0.15 um
XGKENP   vdd  ken    vdd  vdd  sg13_lv_pmos  w=4.50u  l=0.13u  ad=1.530p  as=1.530p  pd=9.68u  ps=9.68u  $ 15 x 2 x 0.15 um
XGLATN   0    lat    0    0    sg13_lv_nmos  w=6.75u  l=0.13u  ad=2.295p  as=2.295p  pd=14.18u  ps=14.18u  $ 15 x (0.15 + 0.30) um
XGLATP   vdd  lat    vdd  vdd  sg13_lv_pmos  w=6.75u  l=0.13u  ad=2.295p  as=2.295p  pd=14.18u  ps=14.18u  $ 15 x (0.30 + 0.15) um
XGWCLKN  0    wclk   0    0    sg13_lv_nmos  w=32.25u  l=0.13u  ad=10.965p  as=10.965p  pd=65.18u  ps=65.18u  $ 15 x (0.15 + 2 x 1.00) um
XGWCLKP  vdd  wclk   vdd  vdd  sg13_lv_pmos  w=4.50u  l=0.18u  ad=1.530p  as=1.530p  pd=9.68u  ps=9.68u  $ 15 x 0.30 um

*-------------------------------------------------------------------------------
* Wire estimates of baulk_macro, 0.15 fF/um
*-------------------------------------------------------------------------------
CRWL0  rwl0   0  7.2f
CWWL0  wwl0   0  7.2f
CRWL1  rwl1   0  7.2f
CWWL1  wwl1   0  7.2f
CRWL2  rwl2   0  7.2f
CWWL2  wwl2   0  7.2f
CRWL3  rwl3   0  7.2f
CWWL3  wwl3   0  7.2f
CRWL4  rwl4   0  7.2f
CWWL4  wwl4   0  7.2f
CRWL5  rwl5   0  7.2f
CWWL5  wwl5   0  7.2f
CRWL6  rwl6   0  7.2f
CWWL6  wwl6   0  7.2f
CRWL7  rwl7   0  7.2f
CWWL7  wwl7   0  7.2f
CRWL8  rwl8   0  7.2f
CWWL8  wwl8   0  7.2f
CRWL9  rwl9   0  7.2f
CWWL9  wwl9   0  7.2f
CRWL10 rwl10  0  7.2f
CWWL10 wwl10  0  7.2f
CRWL11 rwl11  0  7.2f
CWWL11 wwl11  0  7.2f
CRWL12 rwl12  0  7.2f
CWWL12 wwl12  0  7.2f
CRWL13 rwl13  0  7.2f
CWWL13 wwl13  0  7.2f
CRWL14 rwl14  0  7.2f
CWWL14 wwl14  0  7.2f
CRWL15 rwl15  0  7.2f
CWWL15 wwl15  0  7.2f
CPCHB  pchb   0  9f
CKEN   ken    0  9f
CLAT   lat    0  9f
CRCLK  rclk   0  4f
CWCLK  wclk   0  9f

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

* Tighter relative tolerance: at ss, 0.95 V and -20 C the default stops with
* timestep too small while the write driver flips the bitlines.
.option reltol=1e-4
.tran 2n 3310n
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
