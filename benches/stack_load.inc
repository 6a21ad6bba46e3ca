*-------------------------------------------------------------------------------
* stack_load.inc  unselected cells as transistor loads on an LBL
*-------------------------------------------------------------------------------
* unselected cell as the LBL sees it: access off over a data device that is on
.subckt stack_load LBL VDD VSS
XRA  LBL  VSS  RS   VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.102p  as=0.051p  pd=1.28u  ps=0.64u
XRD  RS   VDD  VSS  VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.051p  as=0.102p  pd=0.64u  ps=1.28u
.ends

.subckt load7 LBL VDD VSS
X0 LBL VDD VSS stack_load
X1 LBL VDD VSS stack_load
X2 LBL VDD VSS stack_load
X3 LBL VDD VSS stack_load
X4 LBL VDD VSS stack_load
X5 LBL VDD VSS stack_load
X6 LBL VDD VSS stack_load
.ends

.subckt load8 LBL VDD VSS
X0 LBL VDD VSS load7
X7 LBL VDD VSS stack_load
.ends

.subckt load63 LBL VDD VSS
X0 LBL VDD VSS load7
X1 LBL VDD VSS load8
X2 LBL VDD VSS load8
X3 LBL VDD VSS load8
X4 LBL VDD VSS load8
X5 LBL VDD VSS load8
X6 LBL VDD VSS load8
X7 LBL VDD VSS load8
.ends
