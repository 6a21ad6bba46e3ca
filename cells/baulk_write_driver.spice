*-------------------------------------------------------------------------------
* baulk_write_driver.spice  cross-coupled write-bitline driver
*-------------------------------------------------------------------------------
.subckt baulk_write_driver DIN WCLK WBL WBLB VDD VSS

* local inverters
XPI0  DINB   DIN    VDD   VDD  sg13_lv_pmos  w=0.30u  l=0.18u  ad=0.102p  as=0.102p  pd=1.28u  ps=1.28u  $ 0.18 um: a third of the standby off-current at 0.13 um
XNI0  DINB   DIN    VSS   VSS  sg13_lv_nmos  w=0.15u  l=0.13u  ad=0.051p  as=0.051p  pd=0.98u  ps=0.98u
XPI1  WCLKB  WCLK   VDD   VDD  sg13_lv_pmos  w=0.30u  l=0.18u  ad=0.102p  as=0.102p  pd=1.28u  ps=1.28u
XNI1  WCLKB  WCLK   VSS   VSS  sg13_lv_nmos  w=0.15u  l=0.13u  ad=0.051p  as=0.051p  pd=0.98u  ps=0.98u

* pull-down stacks, clocked foot
XNB0  WBL    DINB   NB0   VSS  sg13_lv_nmos  w=1.00u  l=0.13u  ad=0.340p  as=0.170p  pd=2.68u  ps=1.34u  $ beats the cross-coupled PMOS and 16 pass gates at sf, 0.95 V
XNC0  NB0    WCLK   VSS   VSS  sg13_lv_nmos  w=1.00u  l=0.13u  ad=0.170p  as=0.340p  pd=1.34u  ps=2.68u
XNB1  WBLB   DIN    NB1   VSS  sg13_lv_nmos  w=1.00u  l=0.13u  ad=0.340p  as=0.170p  pd=2.68u  ps=1.34u
XNC1  NB1    WCLK   VSS   VSS  sg13_lv_nmos  w=1.00u  l=0.13u  ad=0.170p  as=0.340p  pd=1.34u  ps=2.68u

* cross-coupled pull-up, headed by WCLK
XPH   HEAD   WCLKB  VDD   VDD  sg13_lv_pmos  w=1.00u  l=0.18u  ad=0.340p  as=0.340p  pd=2.68u  ps=2.68u  $ off in standby while both bitlines may drift low
XPX0  WBL    WBLB   HEAD  VDD  sg13_lv_pmos  w=0.50u  l=0.18u  ad=0.170p  as=0.170p  pd=1.68u  ps=1.68u
XPX1  WBLB   WBL    HEAD  VDD  sg13_lv_pmos  w=0.50u  l=0.18u  ad=0.170p  as=0.170p  pd=1.68u  ps=1.68u

.ends
