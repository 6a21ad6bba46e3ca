baulk_bitcell write through baulk_write_driver, 0 over 1 and 1 over 0

*-------------------------------------------------------------------------------
* write_margin.sp  write trip of bitcell and write driver
*-------------------------------------------------------------------------------

*-------------------------------------------------------------------------------
* Supplies and stimulus
*-------------------------------------------------------------------------------
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/cells/baulk_bitcell.spice
.include $ROOT/cells/baulk_write_driver.spice
.option method=gear reltol=1e-4
.param vdd=0.95
VDD    vdd       0  {vdd}

* write 0 in the first cycle, 1 in the second
VDIN   din_src   0  pwl(0 0  30n 0  30.1n {vdd})
VWCLK  wclk_src  0  pwl(0 0  5n 0  5.1n {vdd}  25n {vdd}  25.1n 0  35n 0  35.1n {vdd}  55n {vdd}  55.1n 0)
VWWL   wwl_src   0  pwl(0 0  5n 0  5.1n {vdd}  10n {vdd}  10.1n 0  35n 0  35.1n {vdd}  40n {vdd}  40.1n 0)
RDIN   din_src   din_in   1k
RWCLK  wclk_src  wclk_in  1k
RWWL   wwl_src   wwl_in   1k
XBDIN  din    din_in   vdd  0  sg13g2_buf_1
XBWCLK wclk   wclk_in  vdd  0  sg13g2_buf_1

* decoder stand-in
XWL0   wwl_b  wwl_in   vdd  0  sg13g2_inv_1
XWL1   wwl    wwl_b    vdd  0  sg13g2_inv_4

*-------------------------------------------------------------------------------
* Driver, written cell and column
*-------------------------------------------------------------------------------
XDRV   din  wclk  wbl  wblb  vdd  0  baulk_write_driver
XCELL  wwl  0  wbl  wblb  vdd  0  vdd  0  baulk_bitcell

* unselected cells of the column, holding the opposite of the first write
XC01   0  0  wbl  wblb  vdd  0  vdd  0  baulk_bitcell
XC02   0  0  wbl  wblb  vdd  0  vdd  0  baulk_bitcell
XC03   0  0  wbl  wblb  vdd  0  vdd  0  baulk_bitcell
XC04   0  0  wbl  wblb  vdd  0  vdd  0  baulk_bitcell
XC05   0  0  wbl  wblb  vdd  0  vdd  0  baulk_bitcell
XC06   0  0  wbl  wblb  vdd  0  vdd  0  baulk_bitcell
XC07   0  0  wbl  wblb  vdd  0  vdd  0  baulk_bitcell
XC08   0  0  wbl  wblb  vdd  0  vdd  0  baulk_bitcell
XC09   0  0  wbl  wblb  vdd  0  vdd  0  baulk_bitcell
XC10   0  0  wbl  wblb  vdd  0  vdd  0  baulk_bitcell
XC11   0  0  wbl  wblb  vdd  0  vdd  0  baulk_bitcell
XC12   0  0  wbl  wblb  vdd  0  vdd  0  baulk_bitcell
XC13   0  0  wbl  wblb  vdd  0  vdd  0  baulk_bitcell
XC14   0  0  wbl  wblb  vdd  0  vdd  0  baulk_bitcell
XC15   0  0  wbl  wblb  vdd  0  vdd  0  baulk_bitcell
CWBL   wbl   0  4.3f                       $ 0.15 fF/um over 16 cells of 1.8 um pitch
CWBLB  wblb  0  4.3f

* rest of the word on the same write wordline, written 0 from settled bitlines
XR01   wwl  0  0  vdd  vdd  0  vdd  0  baulk_bitcell
XR02   wwl  0  0  vdd  vdd  0  vdd  0  baulk_bitcell
XR03   wwl  0  0  vdd  vdd  0  vdd  0  baulk_bitcell
XR04   wwl  0  0  vdd  vdd  0  vdd  0  baulk_bitcell
XR05   wwl  0  0  vdd  vdd  0  vdd  0  baulk_bitcell
XR06   wwl  0  0  vdd  vdd  0  vdd  0  baulk_bitcell
XR07   wwl  0  0  vdd  vdd  0  vdd  0  baulk_bitcell
XR08   wwl  0  0  vdd  vdd  0  vdd  0  baulk_bitcell
XR09   wwl  0  0  vdd  vdd  0  vdd  0  baulk_bitcell
XR10   wwl  0  0  vdd  vdd  0  vdd  0  baulk_bitcell
XR11   wwl  0  0  vdd  vdd  0  vdd  0  baulk_bitcell
XR12   wwl  0  0  vdd  vdd  0  vdd  0  baulk_bitcell
XR13   wwl  0  0  vdd  vdd  0  vdd  0  baulk_bitcell
XR14   wwl  0  0  vdd  vdd  0  vdd  0  baulk_bitcell
XR15   wwl  0  0  vdd  vdd  0  vdd  0  baulk_bitcell
CWWL   wwl   0  4.3f                       $ wordline wire taken at the bitline estimate

* start from a written 1, bitlines left at its levels
.ic v(xcell.q)={vdd}  v(xcell.qb)=0  v(wbl)={vdd}  v(wblb)=0
.ic v(xc01.q)=0  v(xc02.q)=0  v(xc03.q)=0  v(xc04.q)=0  v(xc05.q)=0
.ic v(xc06.q)=0  v(xc07.q)=0  v(xc08.q)=0  v(xc09.q)=0  v(xc10.q)=0
.ic v(xc11.q)=0  v(xc12.q)=0  v(xc13.q)=0  v(xc14.q)=0  v(xc15.q)=0

*-------------------------------------------------------------------------------
* Static fights
*-------------------------------------------------------------------------------
* Pull-up to pass-gate ratio. A spare cell has QB held low, so its pull-up
* PMOS is fully on, and Q held at the trip point of the QB inverter with WWL
* high and WBL low. The ratio is the pull-up current over the pass-gate
* current there, and the write flips the cell only while it is below 1. The
* sources sit on the inner nodes of the spare cells, which draw their own
* mismatch, so the ratio spreads like that of the written cell.
XTRIP  0    0  vdd   vdd  vdd  0  vdd  0  baulk_bitcell
VTQ    xtrip.q   0  0
XFIGHT vdd  0  fwbl  vdd  vdd  0  vdd  0  baulk_bitcell
VFWBL  fwbl      0  0
VFQ    xfight.q  0  0
VFQB   xfight.qb 0  0

* Driver ratio. A spare driver writes 0 on WBL, which is held at VDD/2, while
* WBLB is still low from the last write, so its cross-coupled PMOS on WBL is
* fully on. The ratio is that PMOS current over the NMOS stack current.
VDDS   vdds   0  {vdd}
VDWBL  dwbl   0  {vdd/2}
VDWBLB dwblb  0  0
XDRVS  0  vdds  dwbl  dwblb  vdds  0  baulk_write_driver

.save v(vdd) v(wwl) v(xcell.q) v(xcell.qb) v(xtrip.q) v(xtrip.qb)
.save i(VFWBL) i(VFQ) i(VDDS) i(VDWBL) i(VDWBLB)

.tran 10p 60n
.control
set num_threads=1
run
let vsup = v(vdd)[0]
let half = vsup / 2
set vsup = $&vsup

* held state before each write and after each WCLK fall
* Measures are sent to /dev/null, so the log holds only figures.
meas tran q_start find v(xcell.q) at=4n > /dev/null
meas tran q_write0 find v(xcell.q) at=33n > /dev/null
meas tran q_write1 find v(xcell.q) at=59n > /dev/null
let write_errors = (q_start lt half) + (q_write0 gt half) + (q_write1 lt half)
echo "write_errors = $&write_errors"

* wordline rise to the Q and QB crossing
if write_errors = 0
  meas tran wwl_on0 when v(wwl)=$&half rise=1 > /dev/null
  meas tran wwl_on1 when v(wwl)=$&half rise=2 > /dev/null
  meas tran flip0 when v(xcell.q)=v(xcell.qb) fall=1 td=5n > /dev/null
  meas tran flip1 when v(xcell.q)=v(xcell.qb) rise=1 td=35n > /dev/null
  let write0_ns = (flip0 - wwl_on0) * 1e9
  let write1_ns = (flip1 - wwl_on1) * 1e9
  let write_ns = max(write0_ns, write1_ns)
  echo "write0_ns = $&write0_ns"
  echo "write1_ns = $&write1_ns"
  echo "write_ns = $&write_ns"
end

* trip point of the QB inverter
dc VTQ 0 $vsup 1m
meas dc trip_v when v(xtrip.qb)=v(xtrip.q) > /dev/null
let trip_pct = 100 * trip_v / $vsup
echo "trip_pct = $&trip_pct"

* currents at the trip point and at the driver's fight
alter VFQ dc = $&trip_v
op
let pass_ua = i(VFWBL) * 1e6
let pullup_ua = (i(VFQ) + i(VFWBL)) * 1e6
let pullup_ratio = pullup_ua / pass_ua
let driver_pmos_ua = (-i(VDDS) - i(VDWBLB)) * 1e6
let driver_nmos_ua = driver_pmos_ua - i(VDWBL) * 1e6
let driver_ratio = driver_pmos_ua / driver_nmos_ua
echo "pass_ua = $&pass_ua"
echo "pullup_ua = $&pullup_ua"
echo "pullup_ratio = $&pullup_ratio"
echo "driver_pmos_ua = $&driver_pmos_ua"
echo "driver_nmos_ua = $&driver_nmos_ua"
echo "driver_ratio = $&driver_ratio"
.endc
.end
