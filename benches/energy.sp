baulk_macro energy of a 0xFFFF read after 0x0000 and after 0xFFFF, by block

*-------------------------------------------------------------------------------
* energy.sp  read energy, both orders, by block
*-------------------------------------------------------------------------------
.include $ROOT/cells/baulk_column.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/stim/macro_start_ic.inc
.include $ROOT/benches/stim/energy.inc
.param vdd=1.2

* The macro with one supply for each block group, made from cells/baulk_macro.spice
* by benches/patterns.py with no other change.
.include $ROOT/benches/stim/macro_split.inc

*-------------------------------------------------------------------------------
* Supplies and macro
*-------------------------------------------------------------------------------
VTIMING         vdd_timing         0  {vdd}
VREPLICA        vdd_replica        0  {vdd}
VREAD_DECODER   vdd_read_decoder   0  {vdd}
VWRITE_DECODER  vdd_write_decoder  0  {vdd}
VCOLUMNS        vdd_columns        0  {vdd}
VWRITE_DRIVERS  vdd_write_drivers  0  {vdd}
VDRV            vdrv               0  {vdd}

XMACRO clk re we ra0 ra1 ra2 ra3 wa0 wa1 wa2 wa3
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ vdd_timing vdd_replica vdd_read_decoder vdd_write_decoder vdd_columns vdd_write_drivers 0  baulk_macro_split

* each DOUT drives a kit inverter and 10 fF
.include $ROOT/benches/dout_loads.inc

.tran 0.5n 250n
.control
set num_threads=1
save vdd_columns clk xmacro.pchb dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 xmacro.rwl0 xmacro.rwl1 xmacro.rwl2 xmacro.rwl3 xmacro.rwl4 xmacro.rwl5 xmacro.rwl6 xmacro.rwl7 xmacro.rwl8 xmacro.rwl9 xmacro.rwl10 xmacro.rwl11 xmacro.rwl12 xmacro.rwl13 xmacro.rwl14 xmacro.rwl15
save vtiming#branch vreplica#branch vread_decoder#branch vwrite_decoder#branch vcolumns#branch vwrite_drivers#branch
run

* columns for benches/readcheck.py
let vdd = v(vdd_columns)
let pchb = v(xmacro.pchb)
let rwl0 = v(xmacro.rwl0)
let rwl1 = v(xmacro.rwl1)
let rwl2 = v(xmacro.rwl2)
let rwl3 = v(xmacro.rwl3)
let rwl4 = v(xmacro.rwl4)
let rwl5 = v(xmacro.rwl5)
let rwl6 = v(xmacro.rwl6)
let rwl7 = v(xmacro.rwl7)
let rwl8 = v(xmacro.rwl8)
let rwl9 = v(xmacro.rwl9)
let rwl10 = v(xmacro.rwl10)
let rwl11 = v(xmacro.rwl11)
let rwl12 = v(xmacro.rwl12)
let rwl13 = v(xmacro.rwl13)
let rwl14 = v(xmacro.rwl14)
let rwl15 = v(xmacro.rwl15)
let i_timing = -vtiming#branch
let i_replica = -vreplica#branch
let i_read_decoder = -vread_decoder#branch
let i_write_decoder = -vwrite_decoder#branch
let i_columns = -vcolumns#branch
let i_write_drivers = -vwrite_drivers#branch
let ivdd = i_timing + i_replica + i_read_decoder + i_write_decoder + i_columns + i_write_drivers
set wr_singlescale
set wr_vecnames
wrdata energy.dat vdd clk pchb dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 ivdd i_timing i_replica i_read_decoder i_write_decoder i_columns i_write_drivers
.endc
.end
