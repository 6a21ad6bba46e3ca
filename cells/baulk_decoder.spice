*-------------------------------------------------------------------------------
* baulk_decoder.spice  4-to-16 static NAND-NOR wordline decoder
*-------------------------------------------------------------------------------
.subckt baulk_decoder A0 A1 A2 A3 EN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS

* address complements
XPA0    AB0    A0     VDD    VDD  sg13_lv_pmos  w=0.30u  l=0.25u  ad=0.102p  as=0.102p  pd=1.28u  ps=1.28u  $ long: half of these leak in standby
XNA0    AB0    A0     VSS    VSS  sg13_lv_nmos  w=0.15u  l=0.13u  ad=0.051p  as=0.051p  pd=0.98u  ps=0.98u
XPA1    AB1    A1     VDD    VDD  sg13_lv_pmos  w=0.30u  l=0.25u  ad=0.102p  as=0.102p  pd=1.28u  ps=1.28u
XNA1    AB1    A1     VSS    VSS  sg13_lv_nmos  w=0.15u  l=0.13u  ad=0.051p  as=0.051p  pd=0.98u  ps=0.98u
XPA2    AB2    A2     VDD    VDD  sg13_lv_pmos  w=0.30u  l=0.25u  ad=0.102p  as=0.102p  pd=1.28u  ps=1.28u
XNA2    AB2    A2     VSS    VSS  sg13_lv_nmos  w=0.15u  l=0.13u  ad=0.051p  as=0.051p  pd=0.98u  ps=0.98u
XPA3    AB3    A3     VDD    VDD  sg13_lv_pmos  w=0.30u  l=0.25u  ad=0.102p  as=0.102p  pd=1.28u  ps=1.28u
XNA3    AB3    A3     VSS    VSS  sg13_lv_nmos  w=0.15u  l=0.13u  ad=0.051p  as=0.051p  pd=0.98u  ps=0.98u

* driver header, off while EN is low
XPN     ENB    EN     VDD    VDD  sg13_lv_pmos  w=1.00u  l=0.13u  ad=0.340p  as=0.340p  pd=2.68u  ps=2.68u
XNN     ENB    EN     VSS    VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.102p  as=0.102p  pd=1.28u  ps=1.28u
XPH     VDDW   ENB    VDD    VDD  sg13_lv_pmos  w=6.00u  l=0.18u  ad=2.040p  as=2.040p  pd=12.68u  ps=12.68u  $ tops the off pull-up of all 16 drivers, and carries one wordline at a time

* predecoders, EN on the output side of the stack
XNEL0   PL0    EN     neL0   VSS  sg13_lv_nmos  w=1.30u  l=0.13u  ad=0.442p  as=0.221p  pd=3.28u  ps=1.64u  $ three high
XNBL0   neL0   AB1    nbL0   VSS  sg13_lv_nmos  w=1.30u  l=0.13u  ad=0.221p  as=0.221p  pd=1.64u  ps=1.64u
XNCL0   nbL0   AB0    VSS    VSS  sg13_lv_nmos  w=1.30u  l=0.13u  ad=0.221p  as=0.442p  pd=1.64u  ps=3.28u
XPEL0   PL0    EN     VDD    VDD  sg13_lv_pmos  w=1.00u  l=0.13u  ad=0.340p  as=0.340p  pd=2.68u  ps=2.68u  $ on in standby, so sized for the falling wordline only
XPBL0   PL0    AB1    VDD    VDD  sg13_lv_pmos  w=1.00u  l=0.13u  ad=0.340p  as=0.340p  pd=2.68u  ps=2.68u
XPCL0   PL0    AB0    VDD    VDD  sg13_lv_pmos  w=1.00u  l=0.13u  ad=0.340p  as=0.340p  pd=2.68u  ps=2.68u
XNEL1   PL1    EN     neL1   VSS  sg13_lv_nmos  w=1.30u  l=0.13u  ad=0.442p  as=0.221p  pd=3.28u  ps=1.64u
XNBL1   neL1   AB1    nbL1   VSS  sg13_lv_nmos  w=1.30u  l=0.13u  ad=0.221p  as=0.221p  pd=1.64u  ps=1.64u
XNCL1   nbL1   A0     VSS    VSS  sg13_lv_nmos  w=1.30u  l=0.13u  ad=0.221p  as=0.442p  pd=1.64u  ps=3.28u
XPEL1   PL1    EN     VDD    VDD  sg13_lv_pmos  w=1.00u  l=0.13u  ad=0.340p  as=0.340p  pd=2.68u  ps=2.68u
XPBL1   PL1    AB1    VDD    VDD  sg13_lv_pmos  w=1.00u  l=0.13u  ad=0.340p  as=0.340p  pd=2.68u  ps=2.68u
XPCL1   PL1    A0     VDD    VDD  sg13_lv_pmos  w=1.00u  l=0.13u  ad=0.340p  as=0.340p  pd=2.68u  ps=2.68u
XNEL2   PL2    EN     neL2   VSS  sg13_lv_nmos  w=1.30u  l=0.13u  ad=0.442p  as=0.221p  pd=3.28u  ps=1.64u
XNBL2   neL2   A1     nbL2   VSS  sg13_lv_nmos  w=1.30u  l=0.13u  ad=0.221p  as=0.221p  pd=1.64u  ps=1.64u
XNCL2   nbL2   AB0    VSS    VSS  sg13_lv_nmos  w=1.30u  l=0.13u  ad=0.221p  as=0.442p  pd=1.64u  ps=3.28u
XPEL2   PL2    EN     VDD    VDD  sg13_lv_pmos  w=1.00u  l=0.13u  ad=0.340p  as=0.340p  pd=2.68u  ps=2.68u
XPBL2   PL2    A1     VDD    VDD  sg13_lv_pmos  w=1.00u  l=0.13u  ad=0.340p  as=0.340p  pd=2.68u  ps=2.68u
XPCL2   PL2    AB0    VDD    VDD  sg13_lv_pmos  w=1.00u  l=0.13u  ad=0.340p  as=0.340p  pd=2.68u  ps=2.68u
XNEL3   PL3    EN     neL3   VSS  sg13_lv_nmos  w=1.30u  l=0.13u  ad=0.442p  as=0.221p  pd=3.28u  ps=1.64u
XNBL3   neL3   A1     nbL3   VSS  sg13_lv_nmos  w=1.30u  l=0.13u  ad=0.221p  as=0.221p  pd=1.64u  ps=1.64u
XNCL3   nbL3   A0     VSS    VSS  sg13_lv_nmos  w=1.30u  l=0.13u  ad=0.221p  as=0.442p  pd=1.64u  ps=3.28u
XPEL3   PL3    EN     VDD    VDD  sg13_lv_pmos  w=1.00u  l=0.13u  ad=0.340p  as=0.340p  pd=2.68u  ps=2.68u
XPBL3   PL3    A1     VDD    VDD  sg13_lv_pmos  w=1.00u  l=0.13u  ad=0.340p  as=0.340p  pd=2.68u  ps=2.68u
XPCL3   PL3    A0     VDD    VDD  sg13_lv_pmos  w=1.00u  l=0.13u  ad=0.340p  as=0.340p  pd=2.68u  ps=2.68u
XNEH0   PH0    EN     neH0   VSS  sg13_lv_nmos  w=1.30u  l=0.13u  ad=0.442p  as=0.221p  pd=3.28u  ps=1.64u
XNBH0   neH0   AB3    nbH0   VSS  sg13_lv_nmos  w=1.30u  l=0.13u  ad=0.221p  as=0.221p  pd=1.64u  ps=1.64u
XNCH0   nbH0   AB2    VSS    VSS  sg13_lv_nmos  w=1.30u  l=0.13u  ad=0.221p  as=0.442p  pd=1.64u  ps=3.28u
XPEH0   PH0    EN     VDD    VDD  sg13_lv_pmos  w=1.00u  l=0.13u  ad=0.340p  as=0.340p  pd=2.68u  ps=2.68u
XPBH0   PH0    AB3    VDD    VDD  sg13_lv_pmos  w=1.00u  l=0.13u  ad=0.340p  as=0.340p  pd=2.68u  ps=2.68u
XPCH0   PH0    AB2    VDD    VDD  sg13_lv_pmos  w=1.00u  l=0.13u  ad=0.340p  as=0.340p  pd=2.68u  ps=2.68u
XNEH1   PH1    EN     neH1   VSS  sg13_lv_nmos  w=1.30u  l=0.13u  ad=0.442p  as=0.221p  pd=3.28u  ps=1.64u
XNBH1   neH1   AB3    nbH1   VSS  sg13_lv_nmos  w=1.30u  l=0.13u  ad=0.221p  as=0.221p  pd=1.64u  ps=1.64u
XNCH1   nbH1   A2     VSS    VSS  sg13_lv_nmos  w=1.30u  l=0.13u  ad=0.221p  as=0.442p  pd=1.64u  ps=3.28u
XPEH1   PH1    EN     VDD    VDD  sg13_lv_pmos  w=1.00u  l=0.13u  ad=0.340p  as=0.340p  pd=2.68u  ps=2.68u
XPBH1   PH1    AB3    VDD    VDD  sg13_lv_pmos  w=1.00u  l=0.13u  ad=0.340p  as=0.340p  pd=2.68u  ps=2.68u
XPCH1   PH1    A2     VDD    VDD  sg13_lv_pmos  w=1.00u  l=0.13u  ad=0.340p  as=0.340p  pd=2.68u  ps=2.68u
XNEH2   PH2    EN     neH2   VSS  sg13_lv_nmos  w=1.30u  l=0.13u  ad=0.442p  as=0.221p  pd=3.28u  ps=1.64u
XNBH2   neH2   A3     nbH2   VSS  sg13_lv_nmos  w=1.30u  l=0.13u  ad=0.221p  as=0.221p  pd=1.64u  ps=1.64u
XNCH2   nbH2   AB2    VSS    VSS  sg13_lv_nmos  w=1.30u  l=0.13u  ad=0.221p  as=0.442p  pd=1.64u  ps=3.28u
XPEH2   PH2    EN     VDD    VDD  sg13_lv_pmos  w=1.00u  l=0.13u  ad=0.340p  as=0.340p  pd=2.68u  ps=2.68u
XPBH2   PH2    A3     VDD    VDD  sg13_lv_pmos  w=1.00u  l=0.13u  ad=0.340p  as=0.340p  pd=2.68u  ps=2.68u
XPCH2   PH2    AB2    VDD    VDD  sg13_lv_pmos  w=1.00u  l=0.13u  ad=0.340p  as=0.340p  pd=2.68u  ps=2.68u
XNEH3   PH3    EN     neH3   VSS  sg13_lv_nmos  w=1.30u  l=0.13u  ad=0.442p  as=0.221p  pd=3.28u  ps=1.64u
XNBH3   neH3   A3     nbH3   VSS  sg13_lv_nmos  w=1.30u  l=0.13u  ad=0.221p  as=0.221p  pd=1.64u  ps=1.64u
XNCH3   nbH3   A2     VSS    VSS  sg13_lv_nmos  w=1.30u  l=0.13u  ad=0.221p  as=0.442p  pd=1.64u  ps=3.28u
XPEH3   PH3    EN     VDD    VDD  sg13_lv_pmos  w=1.00u  l=0.13u  ad=0.340p  as=0.340p  pd=2.68u  ps=2.68u
XPBH3   PH3    A3     VDD    VDD  sg13_lv_pmos  w=1.00u  l=0.13u  ad=0.340p  as=0.340p  pd=2.68u  ps=2.68u
XPCH3   PH3    A2     VDD    VDD  sg13_lv_pmos  w=1.00u  l=0.13u  ad=0.340p  as=0.340p  pd=2.68u  ps=2.68u

* wordline 0
XPS0    ps0    PH0    VDD    VDD  sg13_lv_pmos  w=2.00u  l=0.18u  ad=0.340p  as=0.680p  pd=2.34u  ps=4.68u  $ stacked and long: off in standby, 0.18 um leaks a third of 0.13 um
XPT0    S0     PL0    ps0    VDD  sg13_lv_pmos  w=2.00u  l=0.18u  ad=0.680p  as=0.340p  pd=4.68u  ps=2.34u
XNS0    S0     PL0    VSS    VSS  sg13_lv_nmos  w=0.40u  l=0.13u  ad=0.136p  as=0.136p  pd=1.48u  ps=1.48u
XNT0    S0     PH0    VSS    VSS  sg13_lv_nmos  w=0.40u  l=0.13u  ad=0.136p  as=0.136p  pd=1.48u  ps=1.48u
XND0    D0     S0     nd0    VSS  sg13_lv_nmos  w=1.00u  l=0.13u  ad=0.340p  as=0.170p  pd=2.68u  ps=1.34u  $ stacked: off in standby
XNE0    nd0    S0     VSS    VSS  sg13_lv_nmos  w=1.00u  l=0.13u  ad=0.170p  as=0.340p  pd=1.34u  ps=2.68u
XPD0    D0     S0     VDD    VDD  sg13_lv_pmos  w=1.00u  l=0.13u  ad=0.340p  as=0.340p  pd=2.68u  ps=2.68u
XPW0    WL0    D0     VDDW   VDD  sg13_lv_pmos  w=4.00u  l=0.13u  ad=1.360p  as=1.360p  pd=8.68u  ps=8.68u  $ 32 pass gates and 48 um of wire, under the header
XNW0    WL0    D0     VSS    VSS  sg13_lv_nmos  w=1.40u  l=0.13u  ad=0.476p  as=0.476p  pd=3.48u  ps=3.48u

* wordline 1
XPS1    ps1    PH0    VDD    VDD  sg13_lv_pmos  w=2.00u  l=0.18u  ad=0.340p  as=0.680p  pd=2.34u  ps=4.68u
XPT1    S1     PL1    ps1    VDD  sg13_lv_pmos  w=2.00u  l=0.18u  ad=0.680p  as=0.340p  pd=4.68u  ps=2.34u
XNS1    S1     PL1    VSS    VSS  sg13_lv_nmos  w=0.40u  l=0.13u  ad=0.136p  as=0.136p  pd=1.48u  ps=1.48u
XNT1    S1     PH0    VSS    VSS  sg13_lv_nmos  w=0.40u  l=0.13u  ad=0.136p  as=0.136p  pd=1.48u  ps=1.48u
XND1    D1     S1     nd1    VSS  sg13_lv_nmos  w=1.00u  l=0.13u  ad=0.340p  as=0.170p  pd=2.68u  ps=1.34u
XNE1    nd1    S1     VSS    VSS  sg13_lv_nmos  w=1.00u  l=0.13u  ad=0.170p  as=0.340p  pd=1.34u  ps=2.68u
XPD1    D1     S1     VDD    VDD  sg13_lv_pmos  w=1.00u  l=0.13u  ad=0.340p  as=0.340p  pd=2.68u  ps=2.68u
XPW1    WL1    D1     VDDW   VDD  sg13_lv_pmos  w=4.00u  l=0.13u  ad=1.360p  as=1.360p  pd=8.68u  ps=8.68u
XNW1    WL1    D1     VSS    VSS  sg13_lv_nmos  w=1.40u  l=0.13u  ad=0.476p  as=0.476p  pd=3.48u  ps=3.48u

* wordline 2
XPS2    ps2    PH0    VDD    VDD  sg13_lv_pmos  w=2.00u  l=0.18u  ad=0.340p  as=0.680p  pd=2.34u  ps=4.68u
XPT2    S2     PL2    ps2    VDD  sg13_lv_pmos  w=2.00u  l=0.18u  ad=0.680p  as=0.340p  pd=4.68u  ps=2.34u
XNS2    S2     PL2    VSS    VSS  sg13_lv_nmos  w=0.40u  l=0.13u  ad=0.136p  as=0.136p  pd=1.48u  ps=1.48u
XNT2    S2     PH0    VSS    VSS  sg13_lv_nmos  w=0.40u  l=0.13u  ad=0.136p  as=0.136p  pd=1.48u  ps=1.48u
XND2    D2     S2     nd2    VSS  sg13_lv_nmos  w=1.00u  l=0.13u  ad=0.340p  as=0.170p  pd=2.68u  ps=1.34u
XNE2    nd2    S2     VSS    VSS  sg13_lv_nmos  w=1.00u  l=0.13u  ad=0.170p  as=0.340p  pd=1.34u  ps=2.68u
XPD2    D2     S2     VDD    VDD  sg13_lv_pmos  w=1.00u  l=0.13u  ad=0.340p  as=0.340p  pd=2.68u  ps=2.68u
XPW2    WL2    D2     VDDW   VDD  sg13_lv_pmos  w=4.00u  l=0.13u  ad=1.360p  as=1.360p  pd=8.68u  ps=8.68u
XNW2    WL2    D2     VSS    VSS  sg13_lv_nmos  w=1.40u  l=0.13u  ad=0.476p  as=0.476p  pd=3.48u  ps=3.48u

* wordline 3
XPS3    ps3    PH0    VDD    VDD  sg13_lv_pmos  w=2.00u  l=0.18u  ad=0.340p  as=0.680p  pd=2.34u  ps=4.68u
XPT3    S3     PL3    ps3    VDD  sg13_lv_pmos  w=2.00u  l=0.18u  ad=0.680p  as=0.340p  pd=4.68u  ps=2.34u
XNS3    S3     PL3    VSS    VSS  sg13_lv_nmos  w=0.40u  l=0.13u  ad=0.136p  as=0.136p  pd=1.48u  ps=1.48u
XNT3    S3     PH0    VSS    VSS  sg13_lv_nmos  w=0.40u  l=0.13u  ad=0.136p  as=0.136p  pd=1.48u  ps=1.48u
XND3    D3     S3     nd3    VSS  sg13_lv_nmos  w=1.00u  l=0.13u  ad=0.340p  as=0.170p  pd=2.68u  ps=1.34u
XNE3    nd3    S3     VSS    VSS  sg13_lv_nmos  w=1.00u  l=0.13u  ad=0.170p  as=0.340p  pd=1.34u  ps=2.68u
XPD3    D3     S3     VDD    VDD  sg13_lv_pmos  w=1.00u  l=0.13u  ad=0.340p  as=0.340p  pd=2.68u  ps=2.68u
XPW3    WL3    D3     VDDW   VDD  sg13_lv_pmos  w=4.00u  l=0.13u  ad=1.360p  as=1.360p  pd=8.68u  ps=8.68u
XNW3    WL3    D3     VSS    VSS  sg13_lv_nmos  w=1.40u  l=0.13u  ad=0.476p  as=0.476p  pd=3.48u  ps=3.48u

* wordline 4
XPS4    ps4    PH1    VDD    VDD  sg13_lv_pmos  w=2.00u  l=0.18u  ad=0.340p  as=0.680p  pd=2.34u  ps=4.68u
XPT4    S4     PL0    ps4    VDD  sg13_lv_pmos  w=2.00u  l=0.18u  ad=0.680p  as=0.340p  pd=4.68u  ps=2.34u
XNS4    S4     PL0    VSS    VSS  sg13_lv_nmos  w=0.40u  l=0.13u  ad=0.136p  as=0.136p  pd=1.48u  ps=1.48u
XNT4    S4     PH1    VSS    VSS  sg13_lv_nmos  w=0.40u  l=0.13u  ad=0.136p  as=0.136p  pd=1.48u  ps=1.48u
XND4    D4     S4     nd4    VSS  sg13_lv_nmos  w=1.00u  l=0.13u  ad=0.340p  as=0.170p  pd=2.68u  ps=1.34u
XNE4    nd4    S4     VSS    VSS  sg13_lv_nmos  w=1.00u  l=0.13u  ad=0.170p  as=0.340p  pd=1.34u  ps=2.68u
XPD4    D4     S4     VDD    VDD  sg13_lv_pmos  w=1.00u  l=0.13u  ad=0.340p  as=0.340p  pd=2.68u  ps=2.68u
XPW4    WL4    D4     VDDW   VDD  sg13_lv_pmos  w=4.00u  l=0.13u  ad=1.360p  as=1.360p  pd=8.68u  ps=8.68u
XNW4    WL4    D4     VSS    VSS  sg13_lv_nmos  w=1.40u  l=0.13u  ad=0.476p  as=0.476p  pd=3.48u  ps=3.48u

* wordline 5
XPS5    ps5    PH1    VDD    VDD  sg13_lv_pmos  w=2.00u  l=0.18u  ad=0.340p  as=0.680p  pd=2.34u  ps=4.68u
XPT5    S5     PL1    ps5    VDD  sg13_lv_pmos  w=2.00u  l=0.18u  ad=0.680p  as=0.340p  pd=4.68u  ps=2.34u
XNS5    S5     PL1    VSS    VSS  sg13_lv_nmos  w=0.40u  l=0.13u  ad=0.136p  as=0.136p  pd=1.48u  ps=1.48u
XNT5    S5     PH1    VSS    VSS  sg13_lv_nmos  w=0.40u  l=0.13u  ad=0.136p  as=0.136p  pd=1.48u  ps=1.48u
XND5    D5     S5     nd5    VSS  sg13_lv_nmos  w=1.00u  l=0.13u  ad=0.340p  as=0.170p  pd=2.68u  ps=1.34u
XNE5    nd5    S5     VSS    VSS  sg13_lv_nmos  w=1.00u  l=0.13u  ad=0.170p  as=0.340p  pd=1.34u  ps=2.68u
XPD5    D5     S5     VDD    VDD  sg13_lv_pmos  w=1.00u  l=0.13u  ad=0.340p  as=0.340p  pd=2.68u  ps=2.68u
XPW5    WL5    D5     VDDW   VDD  sg13_lv_pmos  w=4.00u  l=0.13u  ad=1.360p  as=1.360p  pd=8.68u  ps=8.68u
XNW5    WL5    D5     VSS    VSS  sg13_lv_nmos  w=1.40u  l=0.13u  ad=0.476p  as=0.476p  pd=3.48u  ps=3.48u

* wordline 6
XPS6    ps6    PH1    VDD    VDD  sg13_lv_pmos  w=2.00u  l=0.18u  ad=0.340p  as=0.680p  pd=2.34u  ps=4.68u
XPT6    S6     PL2    ps6    VDD  sg13_lv_pmos  w=2.00u  l=0.18u  ad=0.680p  as=0.340p  pd=4.68u  ps=2.34u
XNS6    S6     PL2    VSS    VSS  sg13_lv_nmos  w=0.40u  l=0.13u  ad=0.136p  as=0.136p  pd=1.48u  ps=1.48u
XNT6    S6     PH1    VSS    VSS  sg13_lv_nmos  w=0.40u  l=0.13u  ad=0.136p  as=0.136p  pd=1.48u  ps=1.48u
XND6    D6     S6     nd6    VSS  sg13_lv_nmos  w=1.00u  l=0.13u  ad=0.340p  as=0.170p  pd=2.68u  ps=1.34u
XNE6    nd6    S6     VSS    VSS  sg13_lv_nmos  w=1.00u  l=0.13u  ad=0.170p  as=0.340p  pd=1.34u  ps=2.68u
XPD6    D6     S6     VDD    VDD  sg13_lv_pmos  w=1.00u  l=0.13u  ad=0.340p  as=0.340p  pd=2.68u  ps=2.68u
XPW6    WL6    D6     VDDW   VDD  sg13_lv_pmos  w=4.00u  l=0.13u  ad=1.360p  as=1.360p  pd=8.68u  ps=8.68u
XNW6    WL6    D6     VSS    VSS  sg13_lv_nmos  w=1.40u  l=0.13u  ad=0.476p  as=0.476p  pd=3.48u  ps=3.48u

* wordline 7
XPS7    ps7    PH1    VDD    VDD  sg13_lv_pmos  w=2.00u  l=0.18u  ad=0.340p  as=0.680p  pd=2.34u  ps=4.68u
XPT7    S7     PL3    ps7    VDD  sg13_lv_pmos  w=2.00u  l=0.18u  ad=0.680p  as=0.340p  pd=4.68u  ps=2.34u
XNS7    S7     PL3    VSS    VSS  sg13_lv_nmos  w=0.40u  l=0.13u  ad=0.136p  as=0.136p  pd=1.48u  ps=1.48u
XNT7    S7     PH1    VSS    VSS  sg13_lv_nmos  w=0.40u  l=0.13u  ad=0.136p  as=0.136p  pd=1.48u  ps=1.48u
XND7    D7     S7     nd7    VSS  sg13_lv_nmos  w=1.00u  l=0.13u  ad=0.340p  as=0.170p  pd=2.68u  ps=1.34u
XNE7    nd7    S7     VSS    VSS  sg13_lv_nmos  w=1.00u  l=0.13u  ad=0.170p  as=0.340p  pd=1.34u  ps=2.68u
XPD7    D7     S7     VDD    VDD  sg13_lv_pmos  w=1.00u  l=0.13u  ad=0.340p  as=0.340p  pd=2.68u  ps=2.68u
XPW7    WL7    D7     VDDW   VDD  sg13_lv_pmos  w=4.00u  l=0.13u  ad=1.360p  as=1.360p  pd=8.68u  ps=8.68u
XNW7    WL7    D7     VSS    VSS  sg13_lv_nmos  w=1.40u  l=0.13u  ad=0.476p  as=0.476p  pd=3.48u  ps=3.48u

* wordline 8
XPS8    ps8    PH2    VDD    VDD  sg13_lv_pmos  w=2.00u  l=0.18u  ad=0.340p  as=0.680p  pd=2.34u  ps=4.68u
XPT8    S8     PL0    ps8    VDD  sg13_lv_pmos  w=2.00u  l=0.18u  ad=0.680p  as=0.340p  pd=4.68u  ps=2.34u
XNS8    S8     PL0    VSS    VSS  sg13_lv_nmos  w=0.40u  l=0.13u  ad=0.136p  as=0.136p  pd=1.48u  ps=1.48u
XNT8    S8     PH2    VSS    VSS  sg13_lv_nmos  w=0.40u  l=0.13u  ad=0.136p  as=0.136p  pd=1.48u  ps=1.48u
XND8    D8     S8     nd8    VSS  sg13_lv_nmos  w=1.00u  l=0.13u  ad=0.340p  as=0.170p  pd=2.68u  ps=1.34u
XNE8    nd8    S8     VSS    VSS  sg13_lv_nmos  w=1.00u  l=0.13u  ad=0.170p  as=0.340p  pd=1.34u  ps=2.68u
XPD8    D8     S8     VDD    VDD  sg13_lv_pmos  w=1.00u  l=0.13u  ad=0.340p  as=0.340p  pd=2.68u  ps=2.68u
XPW8    WL8    D8     VDDW   VDD  sg13_lv_pmos  w=4.00u  l=0.13u  ad=1.360p  as=1.360p  pd=8.68u  ps=8.68u
XNW8    WL8    D8     VSS    VSS  sg13_lv_nmos  w=1.40u  l=0.13u  ad=0.476p  as=0.476p  pd=3.48u  ps=3.48u

* wordline 9
XPS9    ps9    PH2    VDD    VDD  sg13_lv_pmos  w=2.00u  l=0.18u  ad=0.340p  as=0.680p  pd=2.34u  ps=4.68u
XPT9    S9     PL1    ps9    VDD  sg13_lv_pmos  w=2.00u  l=0.18u  ad=0.680p  as=0.340p  pd=4.68u  ps=2.34u
XNS9    S9     PL1    VSS    VSS  sg13_lv_nmos  w=0.40u  l=0.13u  ad=0.136p  as=0.136p  pd=1.48u  ps=1.48u
XNT9    S9     PH2    VSS    VSS  sg13_lv_nmos  w=0.40u  l=0.13u  ad=0.136p  as=0.136p  pd=1.48u  ps=1.48u
XND9    D9     S9     nd9    VSS  sg13_lv_nmos  w=1.00u  l=0.13u  ad=0.340p  as=0.170p  pd=2.68u  ps=1.34u
XNE9    nd9    S9     VSS    VSS  sg13_lv_nmos  w=1.00u  l=0.13u  ad=0.170p  as=0.340p  pd=1.34u  ps=2.68u
XPD9    D9     S9     VDD    VDD  sg13_lv_pmos  w=1.00u  l=0.13u  ad=0.340p  as=0.340p  pd=2.68u  ps=2.68u
XPW9    WL9    D9     VDDW   VDD  sg13_lv_pmos  w=4.00u  l=0.13u  ad=1.360p  as=1.360p  pd=8.68u  ps=8.68u
XNW9    WL9    D9     VSS    VSS  sg13_lv_nmos  w=1.40u  l=0.13u  ad=0.476p  as=0.476p  pd=3.48u  ps=3.48u

* wordline 10
XPS10   ps10   PH2    VDD    VDD  sg13_lv_pmos  w=2.00u  l=0.18u  ad=0.340p  as=0.680p  pd=2.34u  ps=4.68u
XPT10   S10    PL2    ps10   VDD  sg13_lv_pmos  w=2.00u  l=0.18u  ad=0.680p  as=0.340p  pd=4.68u  ps=2.34u
XNS10   S10    PL2    VSS    VSS  sg13_lv_nmos  w=0.40u  l=0.13u  ad=0.136p  as=0.136p  pd=1.48u  ps=1.48u
XNT10   S10    PH2    VSS    VSS  sg13_lv_nmos  w=0.40u  l=0.13u  ad=0.136p  as=0.136p  pd=1.48u  ps=1.48u
XND10   D10    S10    nd10   VSS  sg13_lv_nmos  w=1.00u  l=0.13u  ad=0.340p  as=0.170p  pd=2.68u  ps=1.34u
XNE10   nd10   S10    VSS    VSS  sg13_lv_nmos  w=1.00u  l=0.13u  ad=0.170p  as=0.340p  pd=1.34u  ps=2.68u
XPD10   D10    S10    VDD    VDD  sg13_lv_pmos  w=1.00u  l=0.13u  ad=0.340p  as=0.340p  pd=2.68u  ps=2.68u
XPW10   WL10   D10    VDDW   VDD  sg13_lv_pmos  w=4.00u  l=0.13u  ad=1.360p  as=1.360p  pd=8.68u  ps=8.68u
XNW10   WL10   D10    VSS    VSS  sg13_lv_nmos  w=1.40u  l=0.13u  ad=0.476p  as=0.476p  pd=3.48u  ps=3.48u

* wordline 11
XPS11   ps11   PH2    VDD    VDD  sg13_lv_pmos  w=2.00u  l=0.18u  ad=0.340p  as=0.680p  pd=2.34u  ps=4.68u
XPT11   S11    PL3    ps11   VDD  sg13_lv_pmos  w=2.00u  l=0.18u  ad=0.680p  as=0.340p  pd=4.68u  ps=2.34u
XNS11   S11    PL3    VSS    VSS  sg13_lv_nmos  w=0.40u  l=0.13u  ad=0.136p  as=0.136p  pd=1.48u  ps=1.48u
XNT11   S11    PH2    VSS    VSS  sg13_lv_nmos  w=0.40u  l=0.13u  ad=0.136p  as=0.136p  pd=1.48u  ps=1.48u
XND11   D11    S11    nd11   VSS  sg13_lv_nmos  w=1.00u  l=0.13u  ad=0.340p  as=0.170p  pd=2.68u  ps=1.34u
XNE11   nd11   S11    VSS    VSS  sg13_lv_nmos  w=1.00u  l=0.13u  ad=0.170p  as=0.340p  pd=1.34u  ps=2.68u
XPD11   D11    S11    VDD    VDD  sg13_lv_pmos  w=1.00u  l=0.13u  ad=0.340p  as=0.340p  pd=2.68u  ps=2.68u
XPW11   WL11   D11    VDDW   VDD  sg13_lv_pmos  w=4.00u  l=0.13u  ad=1.360p  as=1.360p  pd=8.68u  ps=8.68u
XNW11   WL11   D11    VSS    VSS  sg13_lv_nmos  w=1.40u  l=0.13u  ad=0.476p  as=0.476p  pd=3.48u  ps=3.48u

* wordline 12
XPS12   ps12   PH3    VDD    VDD  sg13_lv_pmos  w=2.00u  l=0.18u  ad=0.340p  as=0.680p  pd=2.34u  ps=4.68u
XPT12   S12    PL0    ps12   VDD  sg13_lv_pmos  w=2.00u  l=0.18u  ad=0.680p  as=0.340p  pd=4.68u  ps=2.34u
XNS12   S12    PL0    VSS    VSS  sg13_lv_nmos  w=0.40u  l=0.13u  ad=0.136p  as=0.136p  pd=1.48u  ps=1.48u
XNT12   S12    PH3    VSS    VSS  sg13_lv_nmos  w=0.40u  l=0.13u  ad=0.136p  as=0.136p  pd=1.48u  ps=1.48u
XND12   D12    S12    nd12   VSS  sg13_lv_nmos  w=1.00u  l=0.13u  ad=0.340p  as=0.170p  pd=2.68u  ps=1.34u
XNE12   nd12   S12    VSS    VSS  sg13_lv_nmos  w=1.00u  l=0.13u  ad=0.170p  as=0.340p  pd=1.34u  ps=2.68u
XPD12   D12    S12    VDD    VDD  sg13_lv_pmos  w=1.00u  l=0.13u  ad=0.340p  as=0.340p  pd=2.68u  ps=2.68u
XPW12   WL12   D12    VDDW   VDD  sg13_lv_pmos  w=4.00u  l=0.13u  ad=1.360p  as=1.360p  pd=8.68u  ps=8.68u
XNW12   WL12   D12    VSS    VSS  sg13_lv_nmos  w=1.40u  l=0.13u  ad=0.476p  as=0.476p  pd=3.48u  ps=3.48u

* wordline 13
XPS13   ps13   PH3    VDD    VDD  sg13_lv_pmos  w=2.00u  l=0.18u  ad=0.340p  as=0.680p  pd=2.34u  ps=4.68u
XPT13   S13    PL1    ps13   VDD  sg13_lv_pmos  w=2.00u  l=0.18u  ad=0.680p  as=0.340p  pd=4.68u  ps=2.34u
XNS13   S13    PL1    VSS    VSS  sg13_lv_nmos  w=0.40u  l=0.13u  ad=0.136p  as=0.136p  pd=1.48u  ps=1.48u
XNT13   S13    PH3    VSS    VSS  sg13_lv_nmos  w=0.40u  l=0.13u  ad=0.136p  as=0.136p  pd=1.48u  ps=1.48u
XND13   D13    S13    nd13   VSS  sg13_lv_nmos  w=1.00u  l=0.13u  ad=0.340p  as=0.170p  pd=2.68u  ps=1.34u
XNE13   nd13   S13    VSS    VSS  sg13_lv_nmos  w=1.00u  l=0.13u  ad=0.170p  as=0.340p  pd=1.34u  ps=2.68u
XPD13   D13    S13    VDD    VDD  sg13_lv_pmos  w=1.00u  l=0.13u  ad=0.340p  as=0.340p  pd=2.68u  ps=2.68u
XPW13   WL13   D13    VDDW   VDD  sg13_lv_pmos  w=4.00u  l=0.13u  ad=1.360p  as=1.360p  pd=8.68u  ps=8.68u
XNW13   WL13   D13    VSS    VSS  sg13_lv_nmos  w=1.40u  l=0.13u  ad=0.476p  as=0.476p  pd=3.48u  ps=3.48u

* wordline 14
XPS14   ps14   PH3    VDD    VDD  sg13_lv_pmos  w=2.00u  l=0.18u  ad=0.340p  as=0.680p  pd=2.34u  ps=4.68u
XPT14   S14    PL2    ps14   VDD  sg13_lv_pmos  w=2.00u  l=0.18u  ad=0.680p  as=0.340p  pd=4.68u  ps=2.34u
XNS14   S14    PL2    VSS    VSS  sg13_lv_nmos  w=0.40u  l=0.13u  ad=0.136p  as=0.136p  pd=1.48u  ps=1.48u
XNT14   S14    PH3    VSS    VSS  sg13_lv_nmos  w=0.40u  l=0.13u  ad=0.136p  as=0.136p  pd=1.48u  ps=1.48u
XND14   D14    S14    nd14   VSS  sg13_lv_nmos  w=1.00u  l=0.13u  ad=0.340p  as=0.170p  pd=2.68u  ps=1.34u
XNE14   nd14   S14    VSS    VSS  sg13_lv_nmos  w=1.00u  l=0.13u  ad=0.170p  as=0.340p  pd=1.34u  ps=2.68u
XPD14   D14    S14    VDD    VDD  sg13_lv_pmos  w=1.00u  l=0.13u  ad=0.340p  as=0.340p  pd=2.68u  ps=2.68u
XPW14   WL14   D14    VDDW   VDD  sg13_lv_pmos  w=4.00u  l=0.13u  ad=1.360p  as=1.360p  pd=8.68u  ps=8.68u
XNW14   WL14   D14    VSS    VSS  sg13_lv_nmos  w=1.40u  l=0.13u  ad=0.476p  as=0.476p  pd=3.48u  ps=3.48u

* wordline 15
XPS15   ps15   PH3    VDD    VDD  sg13_lv_pmos  w=2.00u  l=0.18u  ad=0.340p  as=0.680p  pd=2.34u  ps=4.68u
XPT15   S15    PL3    ps15   VDD  sg13_lv_pmos  w=2.00u  l=0.18u  ad=0.680p  as=0.340p  pd=4.68u  ps=2.34u
XNS15   S15    PL3    VSS    VSS  sg13_lv_nmos  w=0.40u  l=0.13u  ad=0.136p  as=0.136p  pd=1.48u  ps=1.48u
XNT15   S15    PH3    VSS    VSS  sg13_lv_nmos  w=0.40u  l=0.13u  ad=0.136p  as=0.136p  pd=1.48u  ps=1.48u
XND15   D15    S15    nd15   VSS  sg13_lv_nmos  w=1.00u  l=0.13u  ad=0.340p  as=0.170p  pd=2.68u  ps=1.34u
XNE15   nd15   S15    VSS    VSS  sg13_lv_nmos  w=1.00u  l=0.13u  ad=0.170p  as=0.340p  pd=1.34u  ps=2.68u
XPD15   D15    S15    VDD    VDD  sg13_lv_pmos  w=1.00u  l=0.13u  ad=0.340p  as=0.340p  pd=2.68u  ps=2.68u
XPW15   WL15   D15    VDDW   VDD  sg13_lv_pmos  w=4.00u  l=0.13u  ad=1.360p  as=1.360p  pd=8.68u  ps=8.68u
XNW15   WL15   D15    VSS    VSS  sg13_lv_nmos  w=1.40u  l=0.13u  ad=0.476p  as=0.476p  pd=3.48u  ps=3.48u

.ends
