baulk column read at 8, 16, 32 and 64 cells per LBL, one keeper sizing

*-------------------------------------------------------------------------------
* lengths.sp  keeper charge, hold droop and enable timing
*-------------------------------------------------------------------------------
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vdd=1.2

.include $ROOT/benches/stack_load.inc

* selected cell weakened to its 3-sigma read current (0.83 of nominal at ss) by a narrower stack
.subckt weak_cell WWL RWL WBL WBLB RBL RVSS VDD VSS
XPU0  Q    QB   VDD   VDD  sg13_lv_pmos  w=0.15u  l=0.50u  ad=0.051p  as=0.051p  pd=0.98u  ps=0.98u
XPD0  Q    QB   VSS   VSS  sg13_lv_nmos  w=0.15u  l=0.13u  ad=0.051p  as=0.051p  pd=0.98u  ps=0.98u
XPU1  QB   Q    VDD   VDD  sg13_lv_pmos  w=0.15u  l=0.50u  ad=0.051p  as=0.051p  pd=0.98u  ps=0.98u
XPD1  QB   Q    VSS   VSS  sg13_lv_nmos  w=0.15u  l=0.13u  ad=0.051p  as=0.051p  pd=0.98u  ps=0.98u
XPG0  WBL  WWL  Q     VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.102p  as=0.102p  pd=1.28u  ps=1.28u
XPG1  WBLB WWL  QB    VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.102p  as=0.102p  pd=1.28u  ps=1.28u
XRA   RBL  RWL  RS    VSS  sg13_lv_nmos  w=0.235u l=0.13u  ad=0.080p  as=0.040p  pd=1.15u  ps=0.58u
XRD   RS   Q    RVSS  VSS  sg13_lv_nmos  w=0.235u l=0.13u  ad=0.040p  as=0.080p  pd=0.58u  ps=1.15u
.ends

*-------------------------------------------------------------------------------
* Supplies and stimulus
*-------------------------------------------------------------------------------
VDD   vdd   0  {vdd}
VDRV  vdrv  0  {vdd}

* one read of word 0 from 10 ns to 30 ns, then its precharge
VCLK  clk_src  0  pwl(0 0 10n 0 10.1n {vdd} 30n {vdd} 30.1n 0 50n 0)
RCLK  clk_src  clk_in  1k
XCLK  clk  clk_in  vdrv  0  sg13g2_buf_1
VRE   re_src   0  {vdd}
RRE   re_src   re_in   1k
XRE   re   re_in   vdrv  0  sg13g2_buf_1
VLOW  low_src  0  0
RLOW  low_src  low_in  1k
XLOW  low  low_in  vdrv  0  sg13g2_buf_1

*-------------------------------------------------------------------------------
* Timing, replica and read decoder as in the macro
*-------------------------------------------------------------------------------
XTIMING   clk re low wloff pchb rclk wclk vdd 0  baulk_timing
XREPLICA  rclk pchb ken lat wloff vdd 0        baulk_replica
XRDEC  low low low low rclk
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 vdd 0  baulk_decoder

* the rest of a 16-column macro as gate loads, and the wordline wire of 16 extracted columns
XLRWL0  0  rwl0  0  0  sg13_lv_nmos  w=2.10u  l=0.13u  ad=0.714p  as=0.714p  pd=4.88u  ps=4.88u  $ 7 more access gates
CRWL0   rwl0  0  28.8f
XLRWL1  0  rwl1  0  0  sg13_lv_nmos  w=4.80u  l=0.13u  ad=1.632p  as=1.632p  pd=10.28u  ps=10.28u
CRWL1   rwl1  0  28.8f
XLRWL2  0  rwl2  0  0  sg13_lv_nmos  w=4.80u  l=0.13u  ad=1.632p  as=1.632p  pd=10.28u  ps=10.28u
CRWL2   rwl2  0  28.8f
XLRWL3  0  rwl3  0  0  sg13_lv_nmos  w=4.80u  l=0.13u  ad=1.632p  as=1.632p  pd=10.28u  ps=10.28u
CRWL3   rwl3  0  28.8f
XLRWL4  0  rwl4  0  0  sg13_lv_nmos  w=4.80u  l=0.13u  ad=1.632p  as=1.632p  pd=10.28u  ps=10.28u
CRWL4   rwl4  0  28.8f
XLRWL5  0  rwl5  0  0  sg13_lv_nmos  w=4.80u  l=0.13u  ad=1.632p  as=1.632p  pd=10.28u  ps=10.28u
CRWL5   rwl5  0  28.8f
XLRWL6  0  rwl6  0  0  sg13_lv_nmos  w=4.80u  l=0.13u  ad=1.632p  as=1.632p  pd=10.28u  ps=10.28u
CRWL6   rwl6  0  28.8f
XLRWL7  0  rwl7  0  0  sg13_lv_nmos  w=4.80u  l=0.13u  ad=1.632p  as=1.632p  pd=10.28u  ps=10.28u
CRWL7   rwl7  0  28.8f
XLRWL8  0  rwl8  0  0  sg13_lv_nmos  w=4.80u  l=0.13u  ad=1.632p  as=1.632p  pd=10.28u  ps=10.28u
CRWL8   rwl8  0  28.8f
XLRWL9  0  rwl9  0  0  sg13_lv_nmos  w=4.80u  l=0.13u  ad=1.632p  as=1.632p  pd=10.28u  ps=10.28u
CRWL9   rwl9  0  28.8f
XLRWL10 0  rwl10 0  0  sg13_lv_nmos  w=4.80u  l=0.13u  ad=1.632p  as=1.632p  pd=10.28u  ps=10.28u
CRWL10  rwl10 0  28.8f
XLRWL11 0  rwl11 0  0  sg13_lv_nmos  w=4.80u  l=0.13u  ad=1.632p  as=1.632p  pd=10.28u  ps=10.28u
CRWL11  rwl11 0  28.8f
XLRWL12 0  rwl12 0  0  sg13_lv_nmos  w=4.80u  l=0.13u  ad=1.632p  as=1.632p  pd=10.28u  ps=10.28u
CRWL12  rwl12 0  28.8f
XLRWL13 0  rwl13 0  0  sg13_lv_nmos  w=4.80u  l=0.13u  ad=1.632p  as=1.632p  pd=10.28u  ps=10.28u
CRWL13  rwl13 0  28.8f
XLRWL14 0  rwl14 0  0  sg13_lv_nmos  w=4.80u  l=0.13u  ad=1.632p  as=1.632p  pd=10.28u  ps=10.28u
CRWL14  rwl14 0  28.8f
XLRWL15 0  rwl15 0  0  sg13_lv_nmos  w=4.80u  l=0.13u  ad=1.632p  as=1.632p  pd=10.28u  ps=10.28u
CRWL15  rwl15 0  28.8f
XLPCHB  vdd  pchb  vdd  vdd  sg13_lv_pmos  w=18.5u  l=0.13u  ad=6.29p  as=6.29p  pd=37.7u  ps=37.7u  $ 23 more keepers and 7 more latches
XLKENP  vdd  ken   vdd  vdd  sg13_lv_pmos  w=3.45u  l=0.13u  ad=1.173p  as=1.173p  pd=7.58u  ps=7.58u
XLKENN  0    ken   0    0    sg13_lv_nmos  w=3.45u  l=0.13u  ad=1.173p  as=1.173p  pd=7.58u  ps=7.58u
XLLATP  vdd  lat   vdd  vdd  sg13_lv_pmos  w=3.15u  l=0.13u  ad=1.071p  as=1.071p  pd=6.98u  ps=6.98u
XLLATN  0    lat   0    0    sg13_lv_nmos  w=3.15u  l=0.13u  ad=1.071p  as=1.071p  pd=6.98u  ps=6.98u
CPCHB   pchb  0  9f
CKEN    ken   0  9f
CLAT    lat   0  9f

* joining tracks of the drawn macro on the phase lines
.include $ROOT/benches/stim/phase_wire.inc

*-------------------------------------------------------------------------------
* Local bitlines: d discharges, w discharges through a weak cell, h holds high
*-------------------------------------------------------------------------------
* d8: 8 cells, selected cell stores 1
VB_d8  vddb_d8  0  {vdd}
XKEEP_d8  lbl_d8  pchb  ken  vddb_d8  vdd  0  baulk_lbl_keeper
XSEL_d8  0  rwl0  0  0  lbl_d8  0  vdd  0  baulk_bitcell
XU7_d8  lbl_d8  vdd  0  load7
CLBL_d8  lbl_d8  0  6.9f  $ 8 cells of 2.48 um and the keeper end, 0.24 fF/um as extracted
XMERGE_d8  lbl_d8  vdd  gbl_d8  vdd  0  baulk_merge
XLATCH_d8  gbl_d8  pchb  lat  dout_d8  vdd  0  baulk_gbl_latch
CGBL_d8  gbl_d8  0  5.8f
XLOAD_d8  load_d8  dout_d8  vdrv  0  sg13g2_inv_1
CLOAD_d8  dout_d8  0  10f

* d16: 16 cells, selected cell stores 1
VB_d16  vddb_d16  0  {vdd}
XKEEP_d16  lbl_d16  pchb  ken  vddb_d16  vdd  0  baulk_lbl_keeper
XSEL_d16  0  rwl0  0  0  lbl_d16  0  vdd  0  baulk_bitcell
XU7_d16  lbl_d16  vdd  0  load7
XU8_0_d16  lbl_d16  vdd  0  load8
CLBL_d16  lbl_d16  0  11.7f  $ 16 cells of 2.48 um and the keeper end, 0.24 fF/um as extracted
XMERGE_d16  lbl_d16  vdd  gbl_d16  vdd  0  baulk_merge
XLATCH_d16  gbl_d16  pchb  lat  dout_d16  vdd  0  baulk_gbl_latch
CGBL_d16  gbl_d16  0  5.8f
XLOAD_d16  load_d16  dout_d16  vdrv  0  sg13g2_inv_1
CLOAD_d16  dout_d16  0  10f

* d32: 32 cells, selected cell stores 1
VB_d32  vddb_d32  0  {vdd}
XKEEP_d32  lbl_d32  pchb  ken  vddb_d32  vdd  0  baulk_lbl_keeper
XSEL_d32  0  rwl0  0  0  lbl_d32  0  vdd  0  baulk_bitcell
XU7_d32  lbl_d32  vdd  0  load7
XU8_0_d32  lbl_d32  vdd  0  load8
XU8_1_d32  lbl_d32  vdd  0  load8
XU8_2_d32  lbl_d32  vdd  0  load8
CLBL_d32  lbl_d32  0  21.3f  $ 32 cells of 2.48 um and the keeper end, 0.24 fF/um as extracted
XMERGE_d32  lbl_d32  vdd  gbl_d32  vdd  0  baulk_merge
XLATCH_d32  gbl_d32  pchb  lat  dout_d32  vdd  0  baulk_gbl_latch
CGBL_d32  gbl_d32  0  5.8f
XLOAD_d32  load_d32  dout_d32  vdrv  0  sg13g2_inv_1
CLOAD_d32  dout_d32  0  10f

* d64: 64 cells, selected cell stores 1
VB_d64  vddb_d64  0  {vdd}
XKEEP_d64  lbl_d64  pchb  ken  vddb_d64  vdd  0  baulk_lbl_keeper
XSEL_d64  0  rwl0  0  0  lbl_d64  0  vdd  0  baulk_bitcell
XU7_d64  lbl_d64  vdd  0  load7
XU8_0_d64  lbl_d64  vdd  0  load8
XU8_1_d64  lbl_d64  vdd  0  load8
XU8_2_d64  lbl_d64  vdd  0  load8
XU8_3_d64  lbl_d64  vdd  0  load8
XU8_4_d64  lbl_d64  vdd  0  load8
XU8_5_d64  lbl_d64  vdd  0  load8
XU8_6_d64  lbl_d64  vdd  0  load8
CLBL_d64  lbl_d64  0  40.5f  $ 64 cells of 2.48 um and the keeper end, 0.24 fF/um as extracted
XMERGE_d64  lbl_d64  vdd  gbl_d64  vdd  0  baulk_merge
XLATCH_d64  gbl_d64  pchb  lat  dout_d64  vdd  0  baulk_gbl_latch
CGBL_d64  gbl_d64  0  5.8f
XLOAD_d64  load_d64  dout_d64  vdrv  0  sg13g2_inv_1
CLOAD_d64  dout_d64  0  10f

* w64: 64 cells, selected cell stores 1
VB_w64  vddb_w64  0  {vdd}
XKEEP_w64  lbl_w64  pchb  ken  vddb_w64  vdd  0  baulk_lbl_keeper
XSEL_w64  0  rwl0  0  0  lbl_w64  0  vdd  0  weak_cell
XU7_w64  lbl_w64  vdd  0  load7
XU8_0_w64  lbl_w64  vdd  0  load8
XU8_1_w64  lbl_w64  vdd  0  load8
XU8_2_w64  lbl_w64  vdd  0  load8
XU8_3_w64  lbl_w64  vdd  0  load8
XU8_4_w64  lbl_w64  vdd  0  load8
XU8_5_w64  lbl_w64  vdd  0  load8
XU8_6_w64  lbl_w64  vdd  0  load8
CLBL_w64  lbl_w64  0  40.5f  $ 64 cells of 2.48 um and the keeper end, 0.24 fF/um as extracted
XMERGE_w64  lbl_w64  vdd  gbl_w64  vdd  0  baulk_merge
XLATCH_w64  gbl_w64  pchb  lat  dout_w64  vdd  0  baulk_gbl_latch
CGBL_w64  gbl_w64  0  5.8f
XLOAD_w64  load_w64  dout_w64  vdrv  0  sg13g2_inv_1
CLOAD_w64  dout_w64  0  10f

* h8: 8 cells, selected cell stores 0
VB_h8  vddb_h8  0  {vdd}
XKEEP_h8  lbl_h8  pchb  ken  vddb_h8  vdd  0  baulk_lbl_keeper
XSEL_h8  0  rwl0  0  0  lbl_h8  0  vdd  0  baulk_bitcell
XU7_h8  lbl_h8  vdd  0  load7
CLBL_h8  lbl_h8  0  6.9f  $ 8 cells of 2.48 um and the keeper end, 0.24 fF/um as extracted
XMERGE_h8  lbl_h8  vdd  gbl_h8  vdd  0  baulk_merge
XLATCH_h8  gbl_h8  pchb  lat  dout_h8  vdd  0  baulk_gbl_latch
CGBL_h8  gbl_h8  0  5.8f
XLOAD_h8  load_h8  dout_h8  vdrv  0  sg13g2_inv_1
CLOAD_h8  dout_h8  0  10f

* h16: 16 cells, selected cell stores 0
VB_h16  vddb_h16  0  {vdd}
XKEEP_h16  lbl_h16  pchb  ken  vddb_h16  vdd  0  baulk_lbl_keeper
XSEL_h16  0  rwl0  0  0  lbl_h16  0  vdd  0  baulk_bitcell
XU7_h16  lbl_h16  vdd  0  load7
XU8_0_h16  lbl_h16  vdd  0  load8
CLBL_h16  lbl_h16  0  11.7f  $ 16 cells of 2.48 um and the keeper end, 0.24 fF/um as extracted
XMERGE_h16  lbl_h16  vdd  gbl_h16  vdd  0  baulk_merge
XLATCH_h16  gbl_h16  pchb  lat  dout_h16  vdd  0  baulk_gbl_latch
CGBL_h16  gbl_h16  0  5.8f
XLOAD_h16  load_h16  dout_h16  vdrv  0  sg13g2_inv_1
CLOAD_h16  dout_h16  0  10f

* h32: 32 cells, selected cell stores 0
VB_h32  vddb_h32  0  {vdd}
XKEEP_h32  lbl_h32  pchb  ken  vddb_h32  vdd  0  baulk_lbl_keeper
XSEL_h32  0  rwl0  0  0  lbl_h32  0  vdd  0  baulk_bitcell
XU7_h32  lbl_h32  vdd  0  load7
XU8_0_h32  lbl_h32  vdd  0  load8
XU8_1_h32  lbl_h32  vdd  0  load8
XU8_2_h32  lbl_h32  vdd  0  load8
CLBL_h32  lbl_h32  0  21.3f  $ 32 cells of 2.48 um and the keeper end, 0.24 fF/um as extracted
XMERGE_h32  lbl_h32  vdd  gbl_h32  vdd  0  baulk_merge
XLATCH_h32  gbl_h32  pchb  lat  dout_h32  vdd  0  baulk_gbl_latch
CGBL_h32  gbl_h32  0  5.8f
XLOAD_h32  load_h32  dout_h32  vdrv  0  sg13g2_inv_1
CLOAD_h32  dout_h32  0  10f

* h64: 64 cells, selected cell stores 0
VB_h64  vddb_h64  0  {vdd}
XKEEP_h64  lbl_h64  pchb  ken  vddb_h64  vdd  0  baulk_lbl_keeper
XSEL_h64  0  rwl0  0  0  lbl_h64  0  vdd  0  baulk_bitcell
XU7_h64  lbl_h64  vdd  0  load7
XU8_0_h64  lbl_h64  vdd  0  load8
XU8_1_h64  lbl_h64  vdd  0  load8
XU8_2_h64  lbl_h64  vdd  0  load8
XU8_3_h64  lbl_h64  vdd  0  load8
XU8_4_h64  lbl_h64  vdd  0  load8
XU8_5_h64  lbl_h64  vdd  0  load8
XU8_6_h64  lbl_h64  vdd  0  load8
CLBL_h64  lbl_h64  0  40.5f  $ 64 cells of 2.48 um and the keeper end, 0.24 fF/um as extracted
XMERGE_h64  lbl_h64  vdd  gbl_h64  vdd  0  baulk_merge
XLATCH_h64  gbl_h64  pchb  lat  dout_h64  vdd  0  baulk_gbl_latch
CGBL_h64  gbl_h64  0  5.8f
XLOAD_h64  load_h64  dout_h64  vdrv  0  sg13g2_inv_1
CLOAD_h64  dout_h64  0  10f

* Selected cells get their data by .ic with the write port off, as in the macro,
* where no write holds a cell that is being read.
.ic v(xsel_d8.q)={vdd} v(xsel_d8.qb)=0
.ic v(xsel_d16.q)={vdd} v(xsel_d16.qb)=0
.ic v(xsel_d32.q)={vdd} v(xsel_d32.qb)=0
.ic v(xsel_d64.q)={vdd} v(xsel_d64.qb)=0
.ic v(xsel_w64.q)={vdd} v(xsel_w64.qb)=0
.ic v(xsel_h8.q)=0 v(xsel_h8.qb)={vdd}
.ic v(xsel_h16.q)=0 v(xsel_h16.qb)={vdd}
.ic v(xsel_h32.q)=0 v(xsel_h32.qb)={vdd}
.ic v(xsel_h64.q)=0 v(xsel_h64.qb)={vdd}

.tran 0.1n 50n
.control
set num_threads=1
save vdd clk pchb ken rwl0 lbl_d8 lbl_d16 lbl_d32 lbl_d64 lbl_w64 lbl_h8 lbl_h16 lbl_h32 lbl_h64 gbl_d8 gbl_d16 gbl_d32 gbl_d64 gbl_w64 gbl_h8 gbl_h16 gbl_h32 gbl_h64 dout_d8 dout_d16 dout_d32 dout_d64 dout_w64 dout_h8 dout_h16 dout_h32 dout_h64 vb_d8#branch vb_d16#branch vb_d32#branch vb_d64#branch vb_w64#branch vb_h8#branch vb_h16#branch vb_h32#branch vb_h64#branch
run

* columns for benches/lengthcheck.py
let ivddb_d8 = -vb_d8#branch
let ivddb_d16 = -vb_d16#branch
let ivddb_d32 = -vb_d32#branch
let ivddb_d64 = -vb_d64#branch
let ivddb_w64 = -vb_w64#branch
let ivddb_h8 = -vb_h8#branch
let ivddb_h16 = -vb_h16#branch
let ivddb_h32 = -vb_h32#branch
let ivddb_h64 = -vb_h64#branch
set wr_singlescale
set wr_vecnames
wrdata lengths.dat vdd clk pchb ken rwl0 lbl_d8 lbl_d16 lbl_d32 lbl_d64 lbl_w64 lbl_h8 lbl_h16 lbl_h32 lbl_h64 gbl_d8 gbl_d16 gbl_d32 gbl_d64 gbl_w64 gbl_h8 gbl_h16 gbl_h32 gbl_h64 dout_d8 dout_d16 dout_d32 dout_d64 dout_w64 dout_h8 dout_h16 dout_h32 dout_h64 ivddb_d8 ivddb_d16 ivddb_d32 ivddb_d64 ivddb_w64 ivddb_h8 ivddb_h16 ivddb_h32 ivddb_h64
.endc
.end
