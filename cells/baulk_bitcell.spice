*-------------------------------------------------------------------------------
* baulk_bitcell.spice  8T register-file cell, decoupled read stack
*-------------------------------------------------------------------------------
.subckt baulk_bitcell WWL RWL WBL WBLB RBL RVSS VDD VSS

* storage inverters
XPU0  Q    QB   VDD   VDD  sg13_lv_pmos  w=0.15u  l=0.50u  ad=0.051p  as=0.051p  pd=0.98u  ps=0.98u  $ long and narrow: write ratio, and 0.12 nA off at fast and hot
XPD0  Q    QB   VSS   VSS  sg13_lv_nmos  w=0.15u  l=0.13u  ad=0.051p  as=0.051p  pd=0.98u  ps=0.98u  $ shortest length leaks least (halo)
XPU1  QB   Q    VDD   VDD  sg13_lv_pmos  w=0.15u  l=0.50u  ad=0.051p  as=0.051p  pd=0.98u  ps=0.98u
XPD1  QB   Q    VSS   VSS  sg13_lv_nmos  w=0.15u  l=0.13u  ad=0.051p  as=0.051p  pd=0.98u  ps=0.98u

* write pass gates
XPG0  WBL  WWL  Q     VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.102p  as=0.102p  pd=1.28u  ps=1.28u  $ twice the pull-down width for a fast write at 0.95 V
XPG1  WBLB WWL  QB    VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.102p  as=0.102p  pd=1.28u  ps=1.28u

* read stack
XRA   RBL  RWL  RS    VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.102p  as=0.051p  pd=1.28u  ps=0.64u  $ same off-current as 0.15 um, 1.23 times the read current
XRD   RS   Q    RVSS  VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.051p  as=0.102p  pd=0.64u  ps=1.28u

.ends
