sg13_lv off-current and read stack current, cell standby current

*-------------------------------------------------------------------------------
* device.sp  device off-current, stack current, cell standby
*-------------------------------------------------------------------------------

*-------------------------------------------------------------------------------
* Supplies
*-------------------------------------------------------------------------------
.param vdd=1.2
.param wnm=150  lnm=130
.param wstack=300  lstack=130
VDD  vdd  0  {vdd}

*-------------------------------------------------------------------------------
* Off devices
*-------------------------------------------------------------------------------
* Each device gets its own meter, so the drain current is read without the
* junction current of the other devices on the supply.
VNOFF  vdd   dnoff  0
XNOFF  dnoff 0      0    0    sg13_lv_nmos  w={wnm*1e-9}  l={lnm*1e-9}  ad={wnm*0.34e-15}  as={wnm*0.34e-15}  pd={2*(wnm+340)*1e-9}  ps={2*(wnm+340)*1e-9}
VPOFF  dpoff 0      0
XPOFF  dpoff vdd    vdd  vdd  sg13_lv_pmos  w={wnm*1e-9}  l={lnm*1e-9}  ad={wnm*0.34e-15}  as={wnm*0.34e-15}  pd={2*(wnm+340)*1e-9}  ps={2*(wnm+340)*1e-9}

*-------------------------------------------------------------------------------
* Read stack, access over data, bitline held at VDD
*-------------------------------------------------------------------------------
VSTACK  vdd     dstack  0
XACCESS dstack  vdd     mid  0  sg13_lv_nmos  w={wstack*1e-9}  l={lstack*1e-9}  ad={wstack*0.34e-15}  as={wstack*0.17e-15}  pd={2*(wstack+340)*1e-9}  ps={(wstack+340)*1e-9}
XDATA   mid     vdd     0    0  sg13_lv_nmos  w={wstack*1e-9}  l={lstack*1e-9}  ad={wstack*0.17e-15}  as={wstack*0.34e-15}  pd={(wstack+340)*1e-9}    ps={2*(wstack+340)*1e-9}

*-------------------------------------------------------------------------------
* Standby current of the cells
*-------------------------------------------------------------------------------
* Every copy has its own meters, and the standby current is the sum that the
* high sources deliver. A bitcell holds 1 with its read stack footed at VSS,
* the leakiest read state, and its write bitlines at the stored data, at the
* opposite data or both high. A write driver has WCLK low and its released
* bitlines held at the levels of its last write, or both low.
.include $ROOT/cells/baulk_bitcell.spice
.include $ROOT/cells/baulk_write_driver.spice

VCD_VDD   cd_vdd   0  {vdd}
VCD_RBL   cd_rbl   0  {vdd}
VCD_WBL   cd_wbl   0  {vdd}
XCELL_D   0  0  cd_wbl  0       cd_rbl  0  cd_vdd  0  baulk_bitcell

VCO_VDD   co_vdd   0  {vdd}
VCO_RBL   co_rbl   0  {vdd}
VCO_WBLB  co_wblb  0  {vdd}
XCELL_O   0  0  0       co_wblb  co_rbl  0  co_vdd  0  baulk_bitcell

VCH_VDD   ch_vdd   0  {vdd}
VCH_RBL   ch_rbl   0  {vdd}
VCH_WBL   ch_wbl   0  {vdd}
VCH_WBLB  ch_wblb  0  {vdd}
XCELL_H   0  0  ch_wbl  ch_wblb  ch_rbl  0  ch_vdd  0  baulk_bitcell

VD0_VDD   d0_vdd   0  {vdd}
VD0_WBLB  d0_wblb  0  {vdd}
XDRV_0    0    0  0  d0_wblb  d0_vdd  0  baulk_write_driver

VD1_VDD   d1_vdd   0  {vdd}
VD1_DIN   d1_din   0  {vdd}
VD1_WBL   d1_wbl   0  {vdd}
XDRV_1    d1_din  0  d1_wbl  0  d1_vdd  0  baulk_write_driver

* both bitlines drifted low, so the WCLK head carries the full supply
VDL_VDD   dl_vdd   0  {vdd}
XDRV_L    0    0  0  0  dl_vdd  0  baulk_write_driver

.ic v(xcell_d.q)={vdd}  v(xcell_o.q)={vdd}  v(xcell_h.q)={vdd}
.ic v(xcell_d.qb)=0     v(xcell_o.qb)=0     v(xcell_h.qb)=0

.control
set num_threads=1

* off-current, width and length in nm
foreach w 150 300 600 1200
  foreach l 130 180 250 350 500
    alterparam wnm = $w
    alterparam lnm = $l
    reset
    op
    let inmos = abs(i(VNOFF)) * 1e9
    let ipmos = abs(i(VPOFF)) * 1e9
    let inmos_um = inmos * 1000 / $w
    let ipmos_um = ipmos * 1000 / $w
    echo "ioff_nmos_w{$w}_l{$l}_na = $&inmos"
    echo "ioff_nmos_w{$w}_l{$l}_na_per_um = $&inmos_um"
    echo "ioff_pmos_w{$w}_l{$l}_na = $&ipmos"
    echo "ioff_pmos_w{$w}_l{$l}_na_per_um = $&ipmos_um"
  end
end

* read stack on-current, both devices of one size
foreach l 130 180
  foreach w 150 180 200 210 220 230 235 240 260 280 300 400 500
    alterparam wstack = $w
    alterparam lstack = $l
    reset
    op
    let istack = abs(i(VSTACK)) * 1e6
    echo "istack_w{$w}_l{$l}_ua = $&istack"
  end
end

* standby current, taken from a transient so that the latches keep their state
tran 0.1n 20n
let cell_data = -(i(VCD_VDD) + i(VCD_RBL) + i(VCD_WBL)) * 1e9
let cell_opposite = -(i(VCO_VDD) + i(VCO_RBL) + i(VCO_WBLB)) * 1e9
let cell_high = -(i(VCH_VDD) + i(VCH_RBL) + i(VCH_WBL) + i(VCH_WBLB)) * 1e9
let cell_read = -i(VCD_RBL) * 1e9
let driver_din0 = -(i(VD0_VDD) + i(VD0_WBLB)) * 1e9
let driver_din1 = -(i(VD1_VDD) + i(VD1_DIN) + i(VD1_WBL)) * 1e9
let driver_low = -i(VDL_VDD) * 1e9
meas tran q_data find v(xcell_d.q) at=20n > /dev/null
meas tran q_opposite find v(xcell_o.q) at=20n > /dev/null
meas tran q_high find v(xcell_h.q) at=20n > /dev/null
meas tran bitcell_standby_data_na find cell_data at=20n > /dev/null
meas tran bitcell_standby_opposite_na find cell_opposite at=20n > /dev/null
meas tran bitcell_standby_high_na find cell_high at=20n > /dev/null
meas tran bitcell_read_stack_na find cell_read at=20n > /dev/null
meas tran driver_standby_din0_na find driver_din0 at=20n > /dev/null
meas tran driver_standby_din1_na find driver_din1 at=20n > /dev/null
meas tran driver_standby_low_na find driver_low at=20n > /dev/null
let half = 0.5 * v(cd_vdd)[0]
let standby_errors = (q_data lt half) + (q_opposite lt half) + (q_high lt half)
echo "standby_errors = $&standby_errors"
echo "bitcell_standby_data_na = $&bitcell_standby_data_na"
echo "bitcell_standby_opposite_na = $&bitcell_standby_opposite_na"
echo "bitcell_standby_high_na = $&bitcell_standby_high_na"
echo "bitcell_read_stack_na = $&bitcell_read_stack_na"
echo "driver_standby_din0_na = $&driver_standby_din0_na"
echo "driver_standby_din1_na = $&driver_standby_din1_na"
echo "driver_standby_low_na = $&driver_standby_low_na"
.endc
.end
