*-------------------------------------------------------------------------------
* dout_loads.inc  kit inverter and 10 fF on each DOUT
*-------------------------------------------------------------------------------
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
