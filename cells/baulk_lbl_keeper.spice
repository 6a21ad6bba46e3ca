*-------------------------------------------------------------------------------
* baulk_lbl_keeper.spice  LBL precharge with contention-free delayed keeper
*-------------------------------------------------------------------------------
.subckt baulk_lbl_keeper LBL PCHB KEN VDDB VDD VSS

* precharge and keeper
XMP   LBL  PCHB  VDDB  VDD  sg13_lv_pmos  w=0.50u  l=0.13u  ad=0.170p  as=0.170p  pd=1.68u  ps=1.68u  $ restores 64 cells (40 fF) well inside 20 ns at ss
XMK   LBL  DK    VDDB  VDD  sg13_lv_pmos  w=0.15u  l=0.70u  ad=0.051p  as=0.051p  pd=0.98u  ps=0.98u  $ 5.3 uA at ss, 18% of the slow cell current

* keeper gate: DK = not (LBL and KEN)
XMR   DK   PCHB  VDD   VDD  sg13_lv_pmos  w=0.15u  l=0.13u  ad=0.051p  as=0.051p  pd=0.98u  ps=0.98u
XMU   DK   LBL   VDD   VDD  sg13_lv_pmos  w=0.15u  l=0.13u  ad=0.051p  as=0.051p  pd=0.98u  ps=0.98u
XMD   DK   LBL   X     VSS  sg13_lv_nmos  w=0.15u  l=0.13u  ad=0.051p  as=0.051p  pd=0.98u  ps=0.98u

* enable inverter, X = not KEN
XPX   X    KEN   VDD   VDD  sg13_lv_pmos  w=0.15u  l=0.13u  ad=0.051p  as=0.051p  pd=0.98u  ps=0.98u
XNX   X    KEN   VSS   VSS  sg13_lv_nmos  w=0.15u  l=0.13u  ad=0.051p  as=0.051p  pd=0.98u  ps=0.98u

.ends
