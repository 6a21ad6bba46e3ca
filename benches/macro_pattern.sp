baulk_macro checkerboard and inverse at 25 MHz

*-------------------------------------------------------------------------------
* macro_pattern.sp  whole-macro pattern at 25 MHz
*-------------------------------------------------------------------------------
.include $ROOT/benches/macro_dut.inc
.include $ROOT/benches/stim/macro_pattern.inc
.param vdd=1.2

* Maximum step 5 ns in place of the 0.5 ns print step. Against 0.5 ns it changed
* no error count at the five corners and took 15% to 19% less time (schematic
* column, default tolerance, doc/design_notes.rst, section 5).
* Default relative tolerance. With the defined start of macro_dut.inc it read
* without error at the five corners, as at reltol=3e-4, in about 0.7 of the
* time (extracted column, doc/design_notes.rst, sections 5.2 and 6.9).
* Gear integration, as every other macro bench. Trapezoidal integration, 23%
* fewer iterations at tt, stopped at ss in the AOI of the drawn timing block
* (doc/design_notes.rst, section 6.15). trtol 10 read as the default did.
.option method=gear trtol=10
.tran 0.5n 1930n 0 5n
.control
set num_threads=1
save vdd clk xmacro.pchb dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 xmacro.rwl0 xmacro.rwl1 xmacro.rwl2 xmacro.rwl3 xmacro.rwl4 xmacro.rwl5 xmacro.rwl6 xmacro.rwl7 xmacro.rwl8 xmacro.rwl9 xmacro.rwl10 xmacro.rwl11 xmacro.rwl12 xmacro.rwl13 xmacro.rwl14 xmacro.rwl15
run

* columns for benches/readcheck.py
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
set wr_singlescale
set wr_vecnames
wrdata macro_pattern.dat vdd clk pchb dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
.endc
.end
