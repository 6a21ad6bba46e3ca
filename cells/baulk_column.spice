*-------------------------------------------------------------------------------
* baulk_column.spice  one bit: 16 cells, two LBLs, merge and latch
*-------------------------------------------------------------------------------
.subckt baulk_column
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WBL WBLB PCHB KEN LAT DOUT VDD VSS

* words 0-7 on LBL0
XCELL0  WWL0  RWL0  WBL WBLB LBL0 VSS VDD VSS baulk_bitcell
XCELL1  WWL1  RWL1  WBL WBLB LBL0 VSS VDD VSS baulk_bitcell
XCELL2  WWL2  RWL2  WBL WBLB LBL0 VSS VDD VSS baulk_bitcell
XCELL3  WWL3  RWL3  WBL WBLB LBL0 VSS VDD VSS baulk_bitcell
XCELL4  WWL4  RWL4  WBL WBLB LBL0 VSS VDD VSS baulk_bitcell
XCELL5  WWL5  RWL5  WBL WBLB LBL0 VSS VDD VSS baulk_bitcell
XCELL6  WWL6  RWL6  WBL WBLB LBL0 VSS VDD VSS baulk_bitcell
XCELL7  WWL7  RWL7  WBL WBLB LBL0 VSS VDD VSS baulk_bitcell

* words 8-15 on LBL1
XCELL8  WWL8  RWL8  WBL WBLB LBL1 VSS VDD VSS baulk_bitcell
XCELL9  WWL9  RWL9  WBL WBLB LBL1 VSS VDD VSS baulk_bitcell
XCELL10 WWL10 RWL10 WBL WBLB LBL1 VSS VDD VSS baulk_bitcell
XCELL11 WWL11 RWL11 WBL WBLB LBL1 VSS VDD VSS baulk_bitcell
XCELL12 WWL12 RWL12 WBL WBLB LBL1 VSS VDD VSS baulk_bitcell
XCELL13 WWL13 RWL13 WBL WBLB LBL1 VSS VDD VSS baulk_bitcell
XCELL14 WWL14 RWL14 WBL WBLB LBL1 VSS VDD VSS baulk_bitcell
XCELL15 WWL15 RWL15 WBL WBLB LBL1 VSS VDD VSS baulk_bitcell

* periphery row between the two cell groups
XKEEP0  LBL0  PCHB  KEN  VDD  VDD  VSS  baulk_lbl_keeper
XKEEP1  LBL1  PCHB  KEN  VDD  VDD  VSS  baulk_lbl_keeper
XMERGE  LBL0  LBL1  GBL  VDD  VSS  baulk_merge
XLATCH  GBL   PCHB  LAT  DOUT VDD  VSS  baulk_gbl_latch

.ends
