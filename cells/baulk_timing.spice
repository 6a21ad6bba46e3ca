*-------------------------------------------------------------------------------
* baulk_timing.spice  clock phases for precharge, read and write
*-------------------------------------------------------------------------------
.subckt baulk_timing CLK RE WE WLOFF PCHB RCLK WCLK VDD VSS

* read request, NR = not (CLK and RE)
XPA0  NR     CLK    VDD   VDD  sg13_lv_pmos  w=0.30u  l=0.13u  ad=0.102p  as=0.102p  pd=1.28u  ps=1.28u
XPA1  NR     RE     VDD   VDD  sg13_lv_pmos  w=0.30u  l=0.13u  ad=0.102p  as=0.102p  pd=1.28u  ps=1.28u
XNA0  NR     CLK    NA    VSS  sg13_lv_nmos  w=0.40u  l=0.13u  ad=0.136p  as=0.068p  pd=1.48u  ps=0.74u
XNA1  NA     RE     VSS   VSS  sg13_lv_nmos  w=0.40u  l=0.13u  ad=0.068p  as=0.136p  pd=0.74u  ps=1.48u

* wordline-off detector, trips low so PCHB waits for a fully closed wordline
XPW   WLOFFB WLOFF  VDD   VDD  sg13_lv_pmos  w=0.15u  l=0.30u  ad=0.051p  as=0.051p  pd=0.98u  ps=0.98u
XNW   WLOFFB WLOFF  VSS   VSS  sg13_lv_nmos  w=0.60u  l=0.13u  ad=0.204p  as=0.204p  pd=1.88u  ps=1.88u

* PCHB = (CLK and RE) or WLOFF
XPB0  P0     NR     VDD   VDD  sg13_lv_pmos  w=0.50u  l=0.13u  ad=0.170p  as=0.170p  pd=1.68u  ps=1.68u
XPB1  P0     WLOFFB VDD   VDD  sg13_lv_pmos  w=0.50u  l=0.13u  ad=0.170p  as=0.170p  pd=1.68u  ps=1.68u
XNB0  P0     NR     NB    VSS  sg13_lv_nmos  w=0.50u  l=0.13u  ad=0.170p  as=0.085p  pd=1.68u  ps=0.84u
XNB1  NB     WLOFFB VSS   VSS  sg13_lv_nmos  w=0.50u  l=0.13u  ad=0.085p  as=0.170p  pd=0.84u  ps=1.68u
XPC0  P1     P0     VDD   VDD  sg13_lv_pmos  w=2.00u  l=0.13u  ad=0.680p  as=0.680p  pd=4.68u  ps=4.68u
XNC0  P1     P0     VSS   VSS  sg13_lv_nmos  w=1.00u  l=0.13u  ad=0.340p  as=0.340p  pd=2.68u  ps=2.68u
XPC1  PH     P1     VDD   VDD  sg13_lv_pmos  w=5.00u  l=0.13u  ad=1.700p  as=0.850p  pd=10.68u ps=5.34u  $ about 50 fF of precharge gates and wire
XPC2  PCHB   P1     PH    VDD  sg13_lv_pmos  w=5.00u  l=0.13u  ad=0.850p  as=1.700p  pd=5.34u  ps=10.68u $ stacked: off in standby
XNC1  PCHB   P1     VSS   VSS  sg13_lv_nmos  w=2.00u  l=0.13u  ad=0.680p  as=0.680p  pd=4.68u  ps=4.68u

* RCLK = CLK and RE and PCHB, so no wordline opens onto a precharging LBL
XPR0  R0     CLK    VDD   VDD  sg13_lv_pmos  w=0.60u  l=0.13u  ad=0.204p  as=0.204p  pd=1.88u  ps=1.88u
XPR1  R0     RE     VDD   VDD  sg13_lv_pmos  w=0.60u  l=0.13u  ad=0.204p  as=0.204p  pd=1.88u  ps=1.88u
XPR2  R0     PCHB   VDD   VDD  sg13_lv_pmos  w=0.60u  l=0.13u  ad=0.204p  as=0.204p  pd=1.88u  ps=1.88u
XNR0  R0     PCHB   NR0   VSS  sg13_lv_nmos  w=1.00u  l=0.13u  ad=0.340p  as=0.170p  pd=2.68u  ps=1.34u
XNR1  NR0    RE     NR1   VSS  sg13_lv_nmos  w=1.00u  l=0.13u  ad=0.170p  as=0.170p  pd=1.34u  ps=1.34u
XNR2  NR1    CLK    VSS   VSS  sg13_lv_nmos  w=1.00u  l=0.13u  ad=0.170p  as=0.340p  pd=1.34u  ps=2.68u
XPR3  RH     R0     VDD   VDD  sg13_lv_pmos  w=3.00u  l=0.13u  ad=1.020p  as=0.510p  pd=6.68u  ps=3.34u  $ read decoder EN and replica inputs, about 30 fF
XPR4  RCLK   R0     RH    VDD  sg13_lv_pmos  w=3.00u  l=0.13u  ad=0.510p  as=1.020p  pd=3.34u  ps=6.68u
XNR3  RCLK   R0     VSS   VSS  sg13_lv_nmos  w=1.20u  l=0.13u  ad=0.408p  as=0.408p  pd=3.08u  ps=3.08u

* WCLK = CLK and WE
XPW0  W0     CLK    VDD   VDD  sg13_lv_pmos  w=0.80u  l=0.13u  ad=0.272p  as=0.272p  pd=2.28u  ps=2.28u
XPW1  W0     WE     VDD   VDD  sg13_lv_pmos  w=0.80u  l=0.13u  ad=0.272p  as=0.272p  pd=2.28u  ps=2.28u
XNW0  W0     CLK    NW    VSS  sg13_lv_nmos  w=0.80u  l=0.13u  ad=0.272p  as=0.136p  pd=2.28u  ps=1.14u
XNW1  NW     WE     VSS   VSS  sg13_lv_nmos  w=0.80u  l=0.13u  ad=0.136p  as=0.272p  pd=1.14u  ps=2.28u
XPW2  WH     W0     VDD   VDD  sg13_lv_pmos  w=3.00u  l=0.13u  ad=1.020p  as=0.510p  pd=6.68u  ps=3.34u  $ 16 write drivers and the write decoder, about 50 fF
XPW3  WCLK   W0     WH    VDD  sg13_lv_pmos  w=3.00u  l=0.13u  ad=0.510p  as=1.020p  pd=3.34u  ps=6.68u
XNW2  WCLK   W0     VSS   VSS  sg13_lv_nmos  w=1.50u  l=0.13u  ad=0.510p  as=0.510p  pd=3.68u  ps=3.68u

.ends
