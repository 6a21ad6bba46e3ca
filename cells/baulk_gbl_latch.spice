*-------------------------------------------------------------------------------
* baulk_gbl_latch.spice  GBL precharge, half keeper and output latch
*-------------------------------------------------------------------------------
.subckt baulk_gbl_latch GBL PCHB LAT DOUT VDD VSS

* GBL precharge and half keeper
XPP   GBL   PCHB  VDD   VDD  sg13_lv_pmos  w=0.50u  l=0.13u  ad=0.170p  as=0.170p  pd=1.68u  ps=1.68u
XPK   GBL   GN    VDD   VDD  sg13_lv_pmos  w=0.15u  l=0.50u  ad=0.051p  as=0.051p  pd=0.98u  ps=0.98u  $ weak, so the stacked pull-down wins at once
XPI   GN    GBL   VDD   VDD  sg13_lv_pmos  w=0.30u  l=0.13u  ad=0.102p  as=0.102p  pd=1.28u  ps=1.28u
XNI   GN    GBL   VSS   VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.102p  as=0.102p  pd=1.28u  ps=1.28u  $ skewed low: reacts early to a falling GBL

* latch clock
XPL   LATB  LAT   VDD   VDD  sg13_lv_pmos  w=0.30u  l=0.13u  ad=0.102p  as=0.102p  pd=1.28u  ps=1.28u
XNL   LATB  LAT   VSS   VSS  sg13_lv_nmos  w=0.15u  l=0.13u  ad=0.051p  as=0.051p  pd=0.98u  ps=0.98u

* transmission gate, open while LAT is high
XNT   S     LAT   GN    VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.102p  as=0.102p  pd=1.28u  ps=1.28u
XPT   S     LATB  GN    VDD  sg13_lv_pmos  w=0.30u  l=0.13u  ad=0.102p  as=0.102p  pd=1.28u  ps=1.28u

* storage loop, feedback clocked off while LAT is high
XPS   SB    S     VDD   VDD  sg13_lv_pmos  w=0.60u  l=0.13u  ad=0.204p  as=0.204p  pd=1.88u  ps=1.88u
XNS   SB    S     VSS   VSS  sg13_lv_nmos  w=0.60u  l=0.13u  ad=0.204p  as=0.204p  pd=1.88u  ps=1.88u  $ DOUT rise is the slow read
XPF0  PF    SB    VDD   VDD  sg13_lv_pmos  w=0.15u  l=0.13u  ad=0.051p  as=0.026p  pd=0.98u  ps=0.49u
XPF1  S     LAT   PF    VDD  sg13_lv_pmos  w=0.15u  l=0.13u  ad=0.026p  as=0.051p  pd=0.49u  ps=0.98u
XNF1  S     LATB  NF    VSS  sg13_lv_nmos  w=0.15u  l=0.13u  ad=0.026p  as=0.051p  pd=0.49u  ps=0.98u
XNF0  NF    SB    VSS   VSS  sg13_lv_nmos  w=0.15u  l=0.13u  ad=0.051p  as=0.026p  pd=0.98u  ps=0.49u

* DOUT driver, single devices: the stacked pair saved 4 nA of standby current
* and cost 0.08 pJ a read in gate charge
XPD   DOUT  SB    VDD   VDD  sg13_lv_pmos  w=0.75u  l=0.13u  ad=0.255p  as=0.255p  pd=2.18u  ps=2.18u  $ 10 fF and a kit input in about 100 ps
XND   DOUT  SB    VSS   VSS  sg13_lv_nmos  w=0.50u  l=0.13u  ad=0.170p  as=0.170p  pd=1.68u  ps=1.68u

.ends
