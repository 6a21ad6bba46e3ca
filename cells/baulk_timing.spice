*-------------------------------------------------------------------------------
* baulk_timing.spice  clock phases for precharge, read and write
*-------------------------------------------------------------------------------
.subckt baulk_timing CLK RE WE WLOFF PCHB RCLK WCLK VDD VSS

* PCHB = (CLK and RE) or WLOFF
XPA0  PA     CLK    VDD   VDD  sg13_lv_pmos  w=1.00u  l=0.13u  ad=0.340p  as=0.340p  pd=2.68u  ps=2.68u
XPA1  PA     RE     VDD   VDD  sg13_lv_pmos  w=1.00u  l=0.13u  ad=0.340p  as=0.340p  pd=2.68u  ps=2.68u
XPA2  P1     WLOFF  PA    VDD  sg13_lv_pmos  w=1.00u  l=0.13u  ad=0.340p  as=0.340p  pd=2.68u  ps=2.68u
XNA0  P1     CLK    NA    VSS  sg13_lv_nmos  w=2.00u  l=0.13u  ad=0.680p  as=0.340p  pd=4.68u  ps=2.34u  $ PCHB rises two gates after CLK
XNA1  NA     RE     VSS   VSS  sg13_lv_nmos  w=2.00u  l=0.13u  ad=0.340p  as=0.680p  pd=2.34u  ps=4.68u
XNA2  P1     WLOFF  VSS   VSS  sg13_lv_nmos  w=1.00u  l=0.13u  ad=0.340p  as=0.340p  pd=2.68u  ps=2.68u
XPC   PCHB   P1     VDD   VDD  sg13_lv_pmos  w=4.00u  l=0.13u  ad=1.360p  as=1.360p  pd=8.68u  ps=8.68u  $ single: a stacked pair of equal drive has four times the gate
XNC1  PCHB   P1     VSS   VSS  sg13_lv_nmos  w=2.00u  l=0.13u  ad=0.680p  as=0.680p  pd=4.68u  ps=4.68u

* RCLK = CLK and RE and PCHB, so no wordline opens onto a precharging LBL
XPR0  R0     CLK    VDD   VDD  sg13_lv_pmos  w=1.00u  l=0.13u  ad=0.340p  as=0.340p  pd=2.68u  ps=2.68u
XPR1  R0     RE     VDD   VDD  sg13_lv_pmos  w=1.00u  l=0.13u  ad=0.340p  as=0.340p  pd=2.68u  ps=2.68u
XPR2  R0     PCHB   VDD   VDD  sg13_lv_pmos  w=1.00u  l=0.13u  ad=0.340p  as=0.340p  pd=2.68u  ps=2.68u
XNR0  R0     PCHB   NR0   VSS  sg13_lv_nmos  w=1.50u  l=0.13u  ad=0.510p  as=0.255p  pd=3.68u  ps=1.84u
XNR1  NR0    RE     NR1   VSS  sg13_lv_nmos  w=1.50u  l=0.13u  ad=0.255p  as=0.255p  pd=1.84u  ps=1.84u
XNR2  NR1    CLK    VSS   VSS  sg13_lv_nmos  w=1.50u  l=0.13u  ad=0.255p  as=0.510p  pd=1.84u  ps=3.68u
XPR3  RCLK   R0     VDD   VDD  sg13_lv_pmos  w=3.00u  l=0.13u  ad=1.020p  as=1.020p  pd=6.68u  ps=6.68u  $ read decoder EN and the run to the replica
XNR3  RCLK   R0     VSS   VSS  sg13_lv_nmos  w=1.50u  l=0.13u  ad=0.510p  as=0.510p  pd=3.68u  ps=3.68u

* WCLK = CLK and WE
XPW0  W0     CLK    VDD   VDD  sg13_lv_pmos  w=0.80u  l=0.13u  ad=0.272p  as=0.272p  pd=2.28u  ps=2.28u
XPW1  W0     WE     VDD   VDD  sg13_lv_pmos  w=0.80u  l=0.13u  ad=0.272p  as=0.272p  pd=2.28u  ps=2.28u
XNW0  W0     CLK    NW    VSS  sg13_lv_nmos  w=0.80u  l=0.13u  ad=0.272p  as=0.136p  pd=2.28u  ps=1.14u
XNW1  NW     WE     VSS   VSS  sg13_lv_nmos  w=0.80u  l=0.13u  ad=0.136p  as=0.272p  pd=1.14u  ps=2.28u
XPW2  WH     W0     VDD   VDD  sg13_lv_pmos  w=3.00u  l=0.13u  ad=1.020p  as=0.510p  pd=6.68u  ps=3.34u  $ 16 write drivers and the write decoder, about 50 fF
XPW3  WCLK   W0     WH    VDD  sg13_lv_pmos  w=3.00u  l=0.13u  ad=0.510p  as=1.020p  pd=3.34u  ps=6.68u
XNW2  WCLK   W0     VSS   VSS  sg13_lv_nmos  w=1.50u  l=0.13u  ad=0.510p  as=0.510p  pd=3.68u  ps=3.68u

.ends
