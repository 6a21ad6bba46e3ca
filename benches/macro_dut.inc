*-------------------------------------------------------------------------------
* macro_dut.inc  whole macro, supplies and output loads
*-------------------------------------------------------------------------------
.include $ROOT/cells/baulk_column.spice
.include $ROOT/cells/baulk_macro.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* Defined start, as after a long standby: every cell at 0 and both write
* bitlines low. Without it the operating point of the macro pattern at ss
* needed source stepping and left cells near their metastable point
* (doc/design_notes.rst, section 6.9).
.include $ROOT/benches/stim/macro_start_ic.inc

* macro supply apart from the drivers, so its current is the macro's own
VDD    vdd   0  {vdd}
VDRV   vdrv  0  {vdd}

XMACRO clk re we ra0 ra1 ra2 ra3 wa0 wa1 wa2 wa3
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ vdd 0 baulk_macro

* each DOUT drives a kit inverter and 10 fF
XLOAD0  load0  dout0  vdrv  0  sg13g2_inv_1
CLOAD0  dout0  0     10f
XLOAD1  load1  dout1  vdrv  0  sg13g2_inv_1
CLOAD1  dout1  0     10f
XLOAD2  load2  dout2  vdrv  0  sg13g2_inv_1
CLOAD2  dout2  0     10f
XLOAD3  load3  dout3  vdrv  0  sg13g2_inv_1
CLOAD3  dout3  0     10f
XLOAD4  load4  dout4  vdrv  0  sg13g2_inv_1
CLOAD4  dout4  0     10f
XLOAD5  load5  dout5  vdrv  0  sg13g2_inv_1
CLOAD5  dout5  0     10f
XLOAD6  load6  dout6  vdrv  0  sg13g2_inv_1
CLOAD6  dout6  0     10f
XLOAD7  load7  dout7  vdrv  0  sg13g2_inv_1
CLOAD7  dout7  0     10f
XLOAD8  load8  dout8  vdrv  0  sg13g2_inv_1
CLOAD8  dout8  0     10f
XLOAD9  load9  dout9  vdrv  0  sg13g2_inv_1
CLOAD9  dout9  0     10f
XLOAD10 load10 dout10 vdrv  0  sg13g2_inv_1
CLOAD10 dout10 0     10f
XLOAD11 load11 dout11 vdrv  0  sg13g2_inv_1
CLOAD11 dout11 0     10f
XLOAD12 load12 dout12 vdrv  0  sg13g2_inv_1
CLOAD12 dout12 0     10f
XLOAD13 load13 dout13 vdrv  0  sg13g2_inv_1
CLOAD13 dout13 0     10f
XLOAD14 load14 dout14 vdrv  0  sg13g2_inv_1
CLOAD14 dout14 0     10f
XLOAD15 load15 dout15 vdrv  0  sg13g2_inv_1
CLOAD15 dout15 0     10f
