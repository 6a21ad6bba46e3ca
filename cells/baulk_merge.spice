*-------------------------------------------------------------------------------
* baulk_merge.spice  LBL pair NAND into the GBL pull-down
*-------------------------------------------------------------------------------
.subckt baulk_merge LBL0 LBL1 GBL VDD VSS

* NAND2, PMOS-heavy so a falling LBL trips it early
XP0   G    LBL0  VDD   VDD  sg13_lv_pmos  w=0.60u  l=0.13u  ad=0.204p  as=0.204p  pd=1.88u  ps=1.88u
XP1   G    LBL1  VDD   VDD  sg13_lv_pmos  w=0.60u  l=0.13u  ad=0.204p  as=0.204p  pd=1.88u  ps=1.88u
XN0   G    LBL0  N0    VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.102p  as=0.051p  pd=1.28u  ps=0.64u
XN1   N0   LBL1  VSS   VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.051p  as=0.102p  pd=0.64u  ps=1.28u

* GBL pull-down, stacked so it leaks little with the GBL high in standby
XNG0  GBL  G     NG    VSS  sg13_lv_nmos  w=0.80u  l=0.13u  ad=0.272p  as=0.136p  pd=2.28u  ps=1.14u
XNG1  NG   G     VSS   VSS  sg13_lv_nmos  w=0.80u  l=0.13u  ad=0.136p  as=0.272p  pd=1.14u  ps=2.28u

.ends
