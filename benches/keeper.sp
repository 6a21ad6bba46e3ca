baulk_lbl_keeper keeper current against cell current and 63-cell leakage

*-------------------------------------------------------------------------------
* keeper.sp  keeper strength, cell current and LBL leakage
*-------------------------------------------------------------------------------
.include $ROOT/benches/stack_load.inc
.param vdd=1.2
VDD  vdd  0  {vdd}

* keeper on, precharge over, LBL held at VDD/2
* DK is forced low from outside because an LBL at VDD/2 leaves the keeper gate between the rails.
VK    vddb  0  {vdd}
VLBL  lbl   0  {vdd/2}
VKEN  ken   0  {vdd}
XKEEP lbl  vdd  ken  vddb  vdd  0  baulk_lbl_keeper
VDK   xkeep.dk  0  0

* selected cell storing 1, read at LBL = VDD/2
VCELL cellbl 0 {vdd/2}
XCELL vdd vdd vdd 0 cellbl 0 vdd 0 baulk_bitcell

* 63 unselected cells storing 1, LBL at VDD
VLEAK leakbl 0 {vdd}
XLEAK leakbl vdd 0 load63

.op
.control
set num_threads=1
run
let keeper_ua = -i(VK)*1e6
let cell_ua = -i(VCELL)*1e6
let leak63_na = -i(VLEAK)*1e9
let keeper_share_pct = 100*keeper_ua/cell_ua
let keeper_over_leak = 1000*keeper_ua/leak63_na
echo "keeper_ua = $&keeper_ua"
echo "cell_ua = $&cell_ua"
echo "leak63_na = $&leak63_na"
echo "keeper_share_pct = $&keeper_share_pct"
echo "keeper_over_leak = $&keeper_over_leak"
.endc
.end
