*-------------------------------------------------------------------------------
* baulk_macro.spice  16x16 register file, one read and one write port
*-------------------------------------------------------------------------------
.subckt baulk_macro CLK RE WE RA0 RA1 RA2 RA3 WA0 WA1 WA2 WA3
+ DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15
+ VDD VSS

*-------------------------------------------------------------------------------
* Timing, replica and decoders
*-------------------------------------------------------------------------------
XTIMING   CLK RE WE WLOFF PCHB RCLK WCLK VDD VSS  baulk_timing
XREPLICA  RCLK PCHB KEN LAT WLOFF VDD VSS         baulk_replica
XRDEC  RA0 RA1 RA2 RA3 RCLK
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 VDD VSS  baulk_decoder
XWDEC  WA0 WA1 WA2 WA3 WCLK
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 VDD VSS  baulk_decoder

*-------------------------------------------------------------------------------
* Bit columns and write drivers
*-------------------------------------------------------------------------------
XCOL0
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WBL0 WBLB0 PCHB KEN LAT DOUT0 VDD VSS  baulk_column
XWRITE0  DIN0 WCLK WBL0 WBLB0 VDD VSS  baulk_write_driver

XCOL1
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WBL1 WBLB1 PCHB KEN LAT DOUT1 VDD VSS  baulk_column
XWRITE1  DIN1 WCLK WBL1 WBLB1 VDD VSS  baulk_write_driver

XCOL2
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WBL2 WBLB2 PCHB KEN LAT DOUT2 VDD VSS  baulk_column
XWRITE2  DIN2 WCLK WBL2 WBLB2 VDD VSS  baulk_write_driver

XCOL3
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WBL3 WBLB3 PCHB KEN LAT DOUT3 VDD VSS  baulk_column
XWRITE3  DIN3 WCLK WBL3 WBLB3 VDD VSS  baulk_write_driver

XCOL4
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WBL4 WBLB4 PCHB KEN LAT DOUT4 VDD VSS  baulk_column
XWRITE4  DIN4 WCLK WBL4 WBLB4 VDD VSS  baulk_write_driver

XCOL5
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WBL5 WBLB5 PCHB KEN LAT DOUT5 VDD VSS  baulk_column
XWRITE5  DIN5 WCLK WBL5 WBLB5 VDD VSS  baulk_write_driver

XCOL6
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WBL6 WBLB6 PCHB KEN LAT DOUT6 VDD VSS  baulk_column
XWRITE6  DIN6 WCLK WBL6 WBLB6 VDD VSS  baulk_write_driver

XCOL7
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WBL7 WBLB7 PCHB KEN LAT DOUT7 VDD VSS  baulk_column
XWRITE7  DIN7 WCLK WBL7 WBLB7 VDD VSS  baulk_write_driver

XCOL8
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WBL8 WBLB8 PCHB KEN LAT DOUT8 VDD VSS  baulk_column
XWRITE8  DIN8 WCLK WBL8 WBLB8 VDD VSS  baulk_write_driver

XCOL9
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WBL9 WBLB9 PCHB KEN LAT DOUT9 VDD VSS  baulk_column
XWRITE9  DIN9 WCLK WBL9 WBLB9 VDD VSS  baulk_write_driver

XCOL10
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WBL10 WBLB10 PCHB KEN LAT DOUT10 VDD VSS  baulk_column
XWRITE10  DIN10 WCLK WBL10 WBLB10 VDD VSS  baulk_write_driver

XCOL11
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WBL11 WBLB11 PCHB KEN LAT DOUT11 VDD VSS  baulk_column
XWRITE11  DIN11 WCLK WBL11 WBLB11 VDD VSS  baulk_write_driver

XCOL12
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WBL12 WBLB12 PCHB KEN LAT DOUT12 VDD VSS  baulk_column
XWRITE12  DIN12 WCLK WBL12 WBLB12 VDD VSS  baulk_write_driver

XCOL13
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WBL13 WBLB13 PCHB KEN LAT DOUT13 VDD VSS  baulk_column
XWRITE13  DIN13 WCLK WBL13 WBLB13 VDD VSS  baulk_write_driver

XCOL14
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WBL14 WBLB14 PCHB KEN LAT DOUT14 VDD VSS  baulk_column
XWRITE14  DIN14 WCLK WBL14 WBLB14 VDD VSS  baulk_write_driver

XCOL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WBL15 WBLB15 PCHB KEN LAT DOUT15 VDD VSS  baulk_column
XWRITE15  DIN15 WCLK WBL15 WBLB15 VDD VSS  baulk_write_driver

.ends
