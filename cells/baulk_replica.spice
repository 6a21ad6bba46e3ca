*-------------------------------------------------------------------------------
* baulk_replica.spice  replica wordline and bitlines for LAT, KEN and WLOFF
*-------------------------------------------------------------------------------
.subckt baulk_replica RCLK PCHB KEN LAT WLOFF VDD VSS

*-------------------------------------------------------------------------------
* Replica wordline
*-------------------------------------------------------------------------------
* the decoder's gate sequence (NAND3, NOR2, two inverters), inputs tied on
XPD0  RA3    RCLK   VDD   VDD  sg13_lv_pmos  w=0.30u  l=0.13u  ad=0.102p  as=0.102p  pd=1.28u  ps=1.28u
XPD1  RA3    VDD    VDD   VDD  sg13_lv_pmos  w=0.30u  l=0.13u  ad=0.102p  as=0.102p  pd=1.28u  ps=1.28u
XPD2  RA3    VDD    VDD   VDD  sg13_lv_pmos  w=0.30u  l=0.13u  ad=0.102p  as=0.102p  pd=1.28u  ps=1.28u
XND0  RA3    RCLK   ND0   VSS  sg13_lv_nmos  w=0.60u  l=0.13u  ad=0.204p  as=0.102p  pd=1.88u  ps=0.94u
XND1  ND0    VDD    ND1   VSS  sg13_lv_nmos  w=0.60u  l=0.13u  ad=0.102p  as=0.102p  pd=0.94u  ps=0.94u
XND2  ND1    VDD    VSS   VSS  sg13_lv_nmos  w=0.60u  l=0.13u  ad=0.102p  as=0.204p  pd=0.94u  ps=1.88u
XPO0  PO     RA3    VDD   VDD  sg13_lv_pmos  w=0.60u  l=0.13u  ad=0.204p  as=0.102p  pd=1.88u  ps=0.94u
XPO1  RN2    VSS    PO    VDD  sg13_lv_pmos  w=0.60u  l=0.13u  ad=0.102p  as=0.204p  pd=0.94u  ps=1.88u
XNO0  RN2    RA3    VSS   VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.102p  as=0.102p  pd=1.28u  ps=1.28u
XNO1  RN2    VSS    VSS   VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.102p  as=0.102p  pd=1.28u  ps=1.28u
XPI0  RI1    RN2    VDD   VDD  sg13_lv_pmos  w=0.60u  l=0.13u  ad=0.204p  as=0.204p  pd=1.88u  ps=1.88u
XNI0  RI1    RN2    VSS   VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.102p  as=0.102p  pd=1.28u  ps=1.28u
XPI1  RH     RI1    VDD   VDD  sg13_lv_pmos  w=2.00u  l=0.13u  ad=0.680p  as=0.340p  pd=4.68u  ps=2.34u
XPI2  RWLR  RI1    RH    VDD  sg13_lv_pmos  w=2.00u  l=0.13u  ad=0.340p  as=0.680p  pd=2.34u  ps=4.68u
XNI1  RWLR  RI1    VSS   VSS  sg13_lv_nmos  w=0.80u  l=0.13u  ad=0.272p  as=0.272p  pd=2.28u  ps=2.28u

* far-end detector, trips low so PCHB waits for a fully closed wordline
XPW   WDET   RWLR   VDD   VDD  sg13_lv_pmos  w=0.15u  l=0.30u  ad=0.051p  as=0.051p  pd=0.98u  ps=0.98u
XNW   WDET   RWLR   VSS   VSS  sg13_lv_nmos  w=0.60u  l=0.13u  ad=0.204p  as=0.204p  pd=1.88u  ps=1.88u
XPWO  WLOFF  WDET   VDD   VDD  sg13_lv_pmos  w=1.00u  l=0.13u  ad=0.340p  as=0.340p  pd=2.68u  ps=2.68u  $ return run of about 100 um to the timing block
XNWO  WLOFF  WDET   VSS   VSS  sg13_lv_nmos  w=0.50u  l=0.13u  ad=0.170p  as=0.170p  pd=1.68u  ps=1.68u

* 16-column load: access gates and wire
XG0   VSS    RWLR  VSS   VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.102p  as=0.102p  pd=1.28u  ps=1.28u
XG1   VSS    RWLR  VSS   VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.102p  as=0.102p  pd=1.28u  ps=1.28u
XG2   VSS    RWLR  VSS   VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.102p  as=0.102p  pd=1.28u  ps=1.28u
XG3   VSS    RWLR  VSS   VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.102p  as=0.102p  pd=1.28u  ps=1.28u
XG4   VSS    RWLR  VSS   VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.102p  as=0.102p  pd=1.28u  ps=1.28u
XG5   VSS    RWLR  VSS   VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.102p  as=0.102p  pd=1.28u  ps=1.28u
XG6   VSS    RWLR  VSS   VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.102p  as=0.102p  pd=1.28u  ps=1.28u
XG7   VSS    RWLR  VSS   VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.102p  as=0.102p  pd=1.28u  ps=1.28u
XG8   VSS    RWLR  VSS   VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.102p  as=0.102p  pd=1.28u  ps=1.28u
XG9   VSS    RWLR  VSS   VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.102p  as=0.102p  pd=1.28u  ps=1.28u
XG10  VSS    RWLR  VSS   VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.102p  as=0.102p  pd=1.28u  ps=1.28u
XG11  VSS    RWLR  VSS   VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.102p  as=0.102p  pd=1.28u  ps=1.28u
XG12  VSS    RWLR  VSS   VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.102p  as=0.102p  pd=1.28u  ps=1.28u
XG13  VSS    RWLR  VSS   VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.102p  as=0.102p  pd=1.28u  ps=1.28u
XG14  VSS    RWLR  VSS   VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.102p  as=0.102p  pd=1.28u  ps=1.28u
XG15  VSS    RWLR  VSS   VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.102p  as=0.102p  pd=1.28u  ps=1.28u


*-------------------------------------------------------------------------------
* Replica 8-cell column, raises LAT
*-------------------------------------------------------------------------------
* cell always 1, LBL loaded by 12 cells for a 1.5 times margin over a real column
XP8   LBL8   PCHB   VDD   VDD  sg13_lv_pmos  w=0.50u  l=0.13u  ad=0.170p  as=0.170p  pd=1.68u  ps=1.68u
XA8   LBL8   RWLR  S8    VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.102p  as=0.051p  pd=1.28u  ps=0.64u
XD8   S8     VDD    VSS   VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.051p  as=0.102p  pd=0.64u  ps=1.28u
XA8L1  LBL8  VSS    S8L1  VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.102p  as=0.051p  pd=1.28u  ps=0.64u
XD8L1  S8L1  VSS    VSS   VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.051p  as=0.102p  pd=0.64u  ps=1.28u
XA8L2  LBL8  VSS    S8L2  VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.102p  as=0.051p  pd=1.28u  ps=0.64u
XD8L2  S8L2  VSS    VSS   VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.051p  as=0.102p  pd=0.64u  ps=1.28u
XA8L3  LBL8  VSS    S8L3  VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.102p  as=0.051p  pd=1.28u  ps=0.64u
XD8L3  S8L3  VSS    VSS   VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.051p  as=0.102p  pd=0.64u  ps=1.28u
XA8L4  LBL8  VSS    S8L4  VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.102p  as=0.051p  pd=1.28u  ps=0.64u
XD8L4  S8L4  VSS    VSS   VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.051p  as=0.102p  pd=0.64u  ps=1.28u
XA8L5  LBL8  VSS    S8L5  VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.102p  as=0.051p  pd=1.28u  ps=0.64u
XD8L5  S8L5  VSS    VSS   VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.051p  as=0.102p  pd=0.64u  ps=1.28u
XA8L6  LBL8  VSS    S8L6  VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.102p  as=0.051p  pd=1.28u  ps=0.64u
XD8L6  S8L6  VSS    VSS   VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.051p  as=0.102p  pd=0.64u  ps=1.28u
XA8L7  LBL8  VSS    S8L7  VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.102p  as=0.051p  pd=1.28u  ps=0.64u
XD8L7  S8L7  VSS    VSS   VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.051p  as=0.102p  pd=0.64u  ps=1.28u
XA8L8  LBL8  VSS    S8L8  VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.102p  as=0.051p  pd=1.28u  ps=0.64u
XD8L8  S8L8  VSS    VSS   VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.051p  as=0.102p  pd=0.64u  ps=1.28u
XA8L9  LBL8  VSS    S8L9  VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.102p  as=0.051p  pd=1.28u  ps=0.64u
XD8L9  S8L9  VSS    VSS   VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.051p  as=0.102p  pd=0.64u  ps=1.28u
XA8L10 LBL8  VSS    S8L10 VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.102p  as=0.051p  pd=1.28u  ps=0.64u
XD8L10 S8L10 VSS    VSS   VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.051p  as=0.102p  pd=0.64u  ps=1.28u
XA8L11 LBL8  VSS    S8L11 VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.102p  as=0.051p  pd=1.28u  ps=0.64u
XD8L11 S8L11 VSS    VSS   VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.051p  as=0.102p  pd=0.64u  ps=1.28u

* merge and replica GBL, as in a column
XPM0  G8     LBL8   VDD   VDD  sg13_lv_pmos  w=0.60u  l=0.13u  ad=0.204p  as=0.204p  pd=1.88u  ps=1.88u
XPM1  G8     VDD    VDD   VDD  sg13_lv_pmos  w=0.60u  l=0.13u  ad=0.204p  as=0.204p  pd=1.88u  ps=1.88u
XNM0  G8     LBL8   NM0   VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.102p  as=0.051p  pd=1.28u  ps=0.64u
XNM1  NM0    VDD    VSS   VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.051p  as=0.102p  pd=0.64u  ps=1.28u
XNG0  GBL8   G8     NG    VSS  sg13_lv_nmos  w=0.80u  l=0.13u  ad=0.272p  as=0.136p  pd=2.28u  ps=1.14u
XNG1  NG     G8     VSS   VSS  sg13_lv_nmos  w=0.80u  l=0.13u  ad=0.136p  as=0.272p  pd=1.14u  ps=2.28u
XPG   GBL8   PCHB   VDD   VDD  sg13_lv_pmos  w=0.50u  l=0.13u  ad=0.170p  as=0.170p  pd=1.68u  ps=1.68u
XPK   GBL8   GN8    VDD   VDD  sg13_lv_pmos  w=0.15u  l=0.50u  ad=0.051p  as=0.051p  pd=0.98u  ps=0.98u
XPN   GN8    GBL8   VDD   VDD  sg13_lv_pmos  w=0.30u  l=0.13u  ad=0.102p  as=0.102p  pd=1.28u  ps=1.28u
XNN   GN8    GBL8   VSS   VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.102p  as=0.102p  pd=1.28u  ps=1.28u

* LAT = RCLK and GN8
XPL0  L0     GN8    VDD   VDD  sg13_lv_pmos  w=1.00u  l=0.13u  ad=0.340p  as=0.340p  pd=2.68u  ps=2.68u
XPL1  L0     RCLK   VDD   VDD  sg13_lv_pmos  w=1.00u  l=0.13u  ad=0.340p  as=0.340p  pd=2.68u  ps=2.68u
XNL0  L0     GN8    NL    VSS  sg13_lv_nmos  w=1.40u  l=0.13u  ad=0.476p  as=0.238p  pd=3.48u  ps=1.74u
XNL1  NL     RCLK   VSS   VSS  sg13_lv_nmos  w=1.40u  l=0.13u  ad=0.238p  as=0.476p  pd=1.74u  ps=3.48u
XPL2  LAT    L0     VDD   VDD  sg13_lv_pmos  w=3.00u  l=0.13u  ad=1.020p  as=1.020p  pd=6.68u  ps=6.68u  $ 16 latches and 66 fF of extracted wire
XNL2  LAT    L0     VSS   VSS  sg13_lv_nmos  w=1.50u  l=0.13u  ad=0.510p  as=0.510p  pd=3.68u  ps=3.68u

*-------------------------------------------------------------------------------
* Replica 64-cell bitline, raises KEN
*-------------------------------------------------------------------------------
* three-high stack, so the enable waits about twice a nominal 64-cell fall
XP64  LBL64  PCHB   VDD   VDD  sg13_lv_pmos  w=0.50u  l=0.13u  ad=0.170p  as=0.170p  pd=1.68u  ps=1.68u
XA64  LBL64  RWLR  S64A  VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.102p  as=0.051p  pd=1.28u  ps=0.64u
XB64  S64A   RWLR  S64B  VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.051p  as=0.051p  pd=0.64u  ps=0.64u
XD64  S64B   VDD    VSS   VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.051p  as=0.102p  pd=0.64u  ps=1.28u
XA64L1  LBL64 VSS   S64L1  VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.102p  as=0.051p  pd=1.28u  ps=0.64u
XD64L1  S64L1  VSS   VSS   VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.051p  as=0.102p  pd=0.64u  ps=1.28u
XA64L2  LBL64 VSS   S64L2  VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.102p  as=0.051p  pd=1.28u  ps=0.64u
XD64L2  S64L2  VSS   VSS   VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.051p  as=0.102p  pd=0.64u  ps=1.28u
XA64L3  LBL64 VSS   S64L3  VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.102p  as=0.051p  pd=1.28u  ps=0.64u
XD64L3  S64L3  VSS   VSS   VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.051p  as=0.102p  pd=0.64u  ps=1.28u
XA64L4  LBL64 VSS   S64L4  VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.102p  as=0.051p  pd=1.28u  ps=0.64u
XD64L4  S64L4  VSS   VSS   VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.051p  as=0.102p  pd=0.64u  ps=1.28u
XA64L5  LBL64 VSS   S64L5  VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.102p  as=0.051p  pd=1.28u  ps=0.64u
XD64L5  S64L5  VSS   VSS   VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.051p  as=0.102p  pd=0.64u  ps=1.28u
XA64L6  LBL64 VSS   S64L6  VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.102p  as=0.051p  pd=1.28u  ps=0.64u
XD64L6  S64L6  VSS   VSS   VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.051p  as=0.102p  pd=0.64u  ps=1.28u
XA64L7  LBL64 VSS   S64L7  VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.102p  as=0.051p  pd=1.28u  ps=0.64u
XD64L7  S64L7  VSS   VSS   VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.051p  as=0.102p  pd=0.64u  ps=1.28u
XA64L8  LBL64 VSS   S64L8  VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.102p  as=0.051p  pd=1.28u  ps=0.64u
XD64L8  S64L8  VSS   VSS   VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.051p  as=0.102p  pd=0.64u  ps=1.28u
XA64L9  LBL64 VSS   S64L9  VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.102p  as=0.051p  pd=1.28u  ps=0.64u
XD64L9  S64L9  VSS   VSS   VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.051p  as=0.102p  pd=0.64u  ps=1.28u
XA64L10 LBL64 VSS   S64L10 VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.102p  as=0.051p  pd=1.28u  ps=0.64u
XD64L10 S64L10 VSS   VSS   VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.051p  as=0.102p  pd=0.64u  ps=1.28u
XA64L11 LBL64 VSS   S64L11 VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.102p  as=0.051p  pd=1.28u  ps=0.64u
XD64L11 S64L11 VSS   VSS   VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.051p  as=0.102p  pd=0.64u  ps=1.28u
XA64L12 LBL64 VSS   S64L12 VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.102p  as=0.051p  pd=1.28u  ps=0.64u
XD64L12 S64L12 VSS   VSS   VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.051p  as=0.102p  pd=0.64u  ps=1.28u
XA64L13 LBL64 VSS   S64L13 VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.102p  as=0.051p  pd=1.28u  ps=0.64u
XD64L13 S64L13 VSS   VSS   VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.051p  as=0.102p  pd=0.64u  ps=1.28u
XA64L14 LBL64 VSS   S64L14 VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.102p  as=0.051p  pd=1.28u  ps=0.64u
XD64L14 S64L14 VSS   VSS   VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.051p  as=0.102p  pd=0.64u  ps=1.28u
XA64L15 LBL64 VSS   S64L15 VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.102p  as=0.051p  pd=1.28u  ps=0.64u
XD64L15 S64L15 VSS   VSS   VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.051p  as=0.102p  pd=0.64u  ps=1.28u
XA64L16 LBL64 VSS   S64L16 VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.102p  as=0.051p  pd=1.28u  ps=0.64u
XD64L16 S64L16 VSS   VSS   VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.051p  as=0.102p  pd=0.64u  ps=1.28u
XA64L17 LBL64 VSS   S64L17 VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.102p  as=0.051p  pd=1.28u  ps=0.64u
XD64L17 S64L17 VSS   VSS   VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.051p  as=0.102p  pd=0.64u  ps=1.28u
XA64L18 LBL64 VSS   S64L18 VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.102p  as=0.051p  pd=1.28u  ps=0.64u
XD64L18 S64L18 VSS   VSS   VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.051p  as=0.102p  pd=0.64u  ps=1.28u
XA64L19 LBL64 VSS   S64L19 VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.102p  as=0.051p  pd=1.28u  ps=0.64u
XD64L19 S64L19 VSS   VSS   VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.051p  as=0.102p  pd=0.64u  ps=1.28u
XA64L20 LBL64 VSS   S64L20 VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.102p  as=0.051p  pd=1.28u  ps=0.64u
XD64L20 S64L20 VSS   VSS   VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.051p  as=0.102p  pd=0.64u  ps=1.28u
XA64L21 LBL64 VSS   S64L21 VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.102p  as=0.051p  pd=1.28u  ps=0.64u
XD64L21 S64L21 VSS   VSS   VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.051p  as=0.102p  pd=0.64u  ps=1.28u
XA64L22 LBL64 VSS   S64L22 VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.102p  as=0.051p  pd=1.28u  ps=0.64u
XD64L22 S64L22 VSS   VSS   VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.051p  as=0.102p  pd=0.64u  ps=1.28u
XA64L23 LBL64 VSS   S64L23 VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.102p  as=0.051p  pd=1.28u  ps=0.64u
XD64L23 S64L23 VSS   VSS   VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.051p  as=0.102p  pd=0.64u  ps=1.28u
XA64L24 LBL64 VSS   S64L24 VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.102p  as=0.051p  pd=1.28u  ps=0.64u
XD64L24 S64L24 VSS   VSS   VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.051p  as=0.102p  pd=0.64u  ps=1.28u
XA64L25 LBL64 VSS   S64L25 VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.102p  as=0.051p  pd=1.28u  ps=0.64u
XD64L25 S64L25 VSS   VSS   VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.051p  as=0.102p  pd=0.64u  ps=1.28u
XA64L26 LBL64 VSS   S64L26 VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.102p  as=0.051p  pd=1.28u  ps=0.64u
XD64L26 S64L26 VSS   VSS   VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.051p  as=0.102p  pd=0.64u  ps=1.28u
XA64L27 LBL64 VSS   S64L27 VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.102p  as=0.051p  pd=1.28u  ps=0.64u
XD64L27 S64L27 VSS   VSS   VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.051p  as=0.102p  pd=0.64u  ps=1.28u
XA64L28 LBL64 VSS   S64L28 VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.102p  as=0.051p  pd=1.28u  ps=0.64u
XD64L28 S64L28 VSS   VSS   VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.051p  as=0.102p  pd=0.64u  ps=1.28u
XA64L29 LBL64 VSS   S64L29 VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.102p  as=0.051p  pd=1.28u  ps=0.64u
XD64L29 S64L29 VSS   VSS   VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.051p  as=0.102p  pd=0.64u  ps=1.28u
XA64L30 LBL64 VSS   S64L30 VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.102p  as=0.051p  pd=1.28u  ps=0.64u
XD64L30 S64L30 VSS   VSS   VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.051p  as=0.102p  pd=0.64u  ps=1.28u
XA64L31 LBL64 VSS   S64L31 VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.102p  as=0.051p  pd=1.28u  ps=0.64u
XD64L31 S64L31 VSS   VSS   VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.051p  as=0.102p  pd=0.64u  ps=1.28u
XA64L32 LBL64 VSS   S64L32 VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.102p  as=0.051p  pd=1.28u  ps=0.64u
XD64L32 S64L32 VSS   VSS   VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.051p  as=0.102p  pd=0.64u  ps=1.28u
XA64L33 LBL64 VSS   S64L33 VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.102p  as=0.051p  pd=1.28u  ps=0.64u
XD64L33 S64L33 VSS   VSS   VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.051p  as=0.102p  pd=0.64u  ps=1.28u
XA64L34 LBL64 VSS   S64L34 VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.102p  as=0.051p  pd=1.28u  ps=0.64u
XD64L34 S64L34 VSS   VSS   VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.051p  as=0.102p  pd=0.64u  ps=1.28u
XA64L35 LBL64 VSS   S64L35 VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.102p  as=0.051p  pd=1.28u  ps=0.64u
XD64L35 S64L35 VSS   VSS   VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.051p  as=0.102p  pd=0.64u  ps=1.28u
XA64L36 LBL64 VSS   S64L36 VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.102p  as=0.051p  pd=1.28u  ps=0.64u
XD64L36 S64L36 VSS   VSS   VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.051p  as=0.102p  pd=0.64u  ps=1.28u
XA64L37 LBL64 VSS   S64L37 VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.102p  as=0.051p  pd=1.28u  ps=0.64u
XD64L37 S64L37 VSS   VSS   VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.051p  as=0.102p  pd=0.64u  ps=1.28u
XA64L38 LBL64 VSS   S64L38 VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.102p  as=0.051p  pd=1.28u  ps=0.64u
XD64L38 S64L38 VSS   VSS   VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.051p  as=0.102p  pd=0.64u  ps=1.28u
XA64L39 LBL64 VSS   S64L39 VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.102p  as=0.051p  pd=1.28u  ps=0.64u
XD64L39 S64L39 VSS   VSS   VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.051p  as=0.102p  pd=0.64u  ps=1.28u
XA64L40 LBL64 VSS   S64L40 VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.102p  as=0.051p  pd=1.28u  ps=0.64u
XD64L40 S64L40 VSS   VSS   VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.051p  as=0.102p  pd=0.64u  ps=1.28u
XA64L41 LBL64 VSS   S64L41 VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.102p  as=0.051p  pd=1.28u  ps=0.64u
XD64L41 S64L41 VSS   VSS   VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.051p  as=0.102p  pd=0.64u  ps=1.28u
XA64L42 LBL64 VSS   S64L42 VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.102p  as=0.051p  pd=1.28u  ps=0.64u
XD64L42 S64L42 VSS   VSS   VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.051p  as=0.102p  pd=0.64u  ps=1.28u
XA64L43 LBL64 VSS   S64L43 VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.102p  as=0.051p  pd=1.28u  ps=0.64u
XD64L43 S64L43 VSS   VSS   VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.051p  as=0.102p  pd=0.64u  ps=1.28u
XA64L44 LBL64 VSS   S64L44 VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.102p  as=0.051p  pd=1.28u  ps=0.64u
XD64L44 S64L44 VSS   VSS   VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.051p  as=0.102p  pd=0.64u  ps=1.28u
XA64L45 LBL64 VSS   S64L45 VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.102p  as=0.051p  pd=1.28u  ps=0.64u
XD64L45 S64L45 VSS   VSS   VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.051p  as=0.102p  pd=0.64u  ps=1.28u
XA64L46 LBL64 VSS   S64L46 VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.102p  as=0.051p  pd=1.28u  ps=0.64u
XD64L46 S64L46 VSS   VSS   VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.051p  as=0.102p  pd=0.64u  ps=1.28u
XA64L47 LBL64 VSS   S64L47 VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.102p  as=0.051p  pd=1.28u  ps=0.64u
XD64L47 S64L47 VSS   VSS   VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.051p  as=0.102p  pd=0.64u  ps=1.28u
XA64L48 LBL64 VSS   S64L48 VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.102p  as=0.051p  pd=1.28u  ps=0.64u
XD64L48 S64L48 VSS   VSS   VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.051p  as=0.102p  pd=0.64u  ps=1.28u
XA64L49 LBL64 VSS   S64L49 VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.102p  as=0.051p  pd=1.28u  ps=0.64u
XD64L49 S64L49 VSS   VSS   VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.051p  as=0.102p  pd=0.64u  ps=1.28u
XA64L50 LBL64 VSS   S64L50 VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.102p  as=0.051p  pd=1.28u  ps=0.64u
XD64L50 S64L50 VSS   VSS   VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.051p  as=0.102p  pd=0.64u  ps=1.28u
XA64L51 LBL64 VSS   S64L51 VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.102p  as=0.051p  pd=1.28u  ps=0.64u
XD64L51 S64L51 VSS   VSS   VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.051p  as=0.102p  pd=0.64u  ps=1.28u
XA64L52 LBL64 VSS   S64L52 VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.102p  as=0.051p  pd=1.28u  ps=0.64u
XD64L52 S64L52 VSS   VSS   VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.051p  as=0.102p  pd=0.64u  ps=1.28u
XA64L53 LBL64 VSS   S64L53 VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.102p  as=0.051p  pd=1.28u  ps=0.64u
XD64L53 S64L53 VSS   VSS   VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.051p  as=0.102p  pd=0.64u  ps=1.28u
XA64L54 LBL64 VSS   S64L54 VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.102p  as=0.051p  pd=1.28u  ps=0.64u
XD64L54 S64L54 VSS   VSS   VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.051p  as=0.102p  pd=0.64u  ps=1.28u
XA64L55 LBL64 VSS   S64L55 VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.102p  as=0.051p  pd=1.28u  ps=0.64u
XD64L55 S64L55 VSS   VSS   VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.051p  as=0.102p  pd=0.64u  ps=1.28u
XA64L56 LBL64 VSS   S64L56 VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.102p  as=0.051p  pd=1.28u  ps=0.64u
XD64L56 S64L56 VSS   VSS   VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.051p  as=0.102p  pd=0.64u  ps=1.28u
XA64L57 LBL64 VSS   S64L57 VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.102p  as=0.051p  pd=1.28u  ps=0.64u
XD64L57 S64L57 VSS   VSS   VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.051p  as=0.102p  pd=0.64u  ps=1.28u
XA64L58 LBL64 VSS   S64L58 VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.102p  as=0.051p  pd=1.28u  ps=0.64u
XD64L58 S64L58 VSS   VSS   VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.051p  as=0.102p  pd=0.64u  ps=1.28u
XA64L59 LBL64 VSS   S64L59 VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.102p  as=0.051p  pd=1.28u  ps=0.64u
XD64L59 S64L59 VSS   VSS   VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.051p  as=0.102p  pd=0.64u  ps=1.28u
XA64L60 LBL64 VSS   S64L60 VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.102p  as=0.051p  pd=1.28u  ps=0.64u
XD64L60 S64L60 VSS   VSS   VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.051p  as=0.102p  pd=0.64u  ps=1.28u
XA64L61 LBL64 VSS   S64L61 VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.102p  as=0.051p  pd=1.28u  ps=0.64u
XD64L61 S64L61 VSS   VSS   VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.051p  as=0.102p  pd=0.64u  ps=1.28u
XA64L62 LBL64 VSS   S64L62 VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.102p  as=0.051p  pd=1.28u  ps=0.64u
XD64L62 S64L62 VSS   VSS   VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.051p  as=0.102p  pd=0.64u  ps=1.28u
XA64L63 LBL64 VSS   S64L63 VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.102p  as=0.051p  pd=1.28u  ps=0.64u
XD64L63 S64L63 VSS   VSS   VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.051p  as=0.102p  pd=0.64u  ps=1.28u

* detector trips low, then KEN = RCLK and DET
XPT   DET    LBL64  VDD   VDD  sg13_lv_pmos  w=0.15u  l=0.30u  ad=0.051p  as=0.051p  pd=0.98u  ps=0.98u
XNT   DET    LBL64  VSS   VSS  sg13_lv_nmos  w=0.60u  l=0.13u  ad=0.204p  as=0.204p  pd=1.88u  ps=1.88u
XPK0  K0     DET    VDD   VDD  sg13_lv_pmos  w=0.30u  l=0.13u  ad=0.102p  as=0.102p  pd=1.28u  ps=1.28u
XPK1  K0     RCLK   VDD   VDD  sg13_lv_pmos  w=0.30u  l=0.13u  ad=0.102p  as=0.102p  pd=1.28u  ps=1.28u
XNK0  K0     DET    NK    VSS  sg13_lv_nmos  w=0.40u  l=0.13u  ad=0.136p  as=0.068p  pd=1.48u  ps=0.74u
XNK1  NK     RCLK   VSS   VSS  sg13_lv_nmos  w=0.40u  l=0.13u  ad=0.068p  as=0.136p  pd=0.74u  ps=1.48u
XPK2  KH     K0     VDD   VDD  sg13_lv_pmos  w=1.50u  l=0.13u  ad=0.510p  as=0.255p  pd=3.68u  ps=1.84u  $ 32 enable inverters and wire, about 20 fF
XPK3  KEN    K0     KH    VDD  sg13_lv_pmos  w=1.50u  l=0.13u  ad=0.255p  as=0.510p  pd=1.84u  ps=3.68u
XNK2  KEN    K0     VSS   VSS  sg13_lv_nmos  w=0.60u  l=0.13u  ad=0.204p  as=0.204p  pd=1.88u  ps=1.88u

.ends
