*-------------------------------------------------------------------------------
* macro_dut.inc  whole macro, supplies and output loads
*-------------------------------------------------------------------------------
.include $ROOT/cells/baulk_column.spice
.include $ROOT/cells/baulk_macro.spice
.include $ROOT/benches/stim/macro_wired.inc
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
+ vdd 0 baulk_macro_wired

* each DOUT drives a kit inverter and 10 fF
.include $ROOT/benches/dout_loads.inc

