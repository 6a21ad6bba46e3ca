baulk_decoder wordline delay, decoding and standby current

*-------------------------------------------------------------------------------
* decoder.sp  wordline delay, decoding and standby current
*-------------------------------------------------------------------------------

*-------------------------------------------------------------------------------
* Supplies
*-------------------------------------------------------------------------------
.include $ROOT/cells/baulk_bitcell.spice
.include $ROOT/cells/baulk_decoder.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vdd=1.2
VDEC  vddd  0  {vdd}                       $ decoder alone, for its standby current
VBUF  vddb  0  {vdd}
VCEL  vddc  0  {vdd}

*-------------------------------------------------------------------------------
* Stimulus
*-------------------------------------------------------------------------------
* The address steps 1 ns ahead of each EN pulse: 15, 0, 5, 10, then EN stays
* low for the standby window.
VEN  en_src  0  pwl(0 0  2n 0  2.1n {vdd}  4n {vdd}  4.1n 0  6n 0  6.1n {vdd}  8n {vdd}  8.1n 0
+                  10n 0  10.1n {vdd}  12n {vdd}  12.1n 0  14n 0  14.1n {vdd}  16n {vdd}  16.1n 0)
VA0  a0_src  0  pwl(0 {vdd}  5n {vdd}  5.1n 0  9n 0  9.1n {vdd}  13n {vdd}  13.1n 0)
VA1  a1_src  0  pwl(0 {vdd}  5n {vdd}  5.1n 0  13n 0  13.1n {vdd})
VA2  a2_src  0  pwl(0 {vdd}  5n {vdd}  5.1n 0  9n 0  9.1n {vdd}  13n {vdd}  13.1n 0)
VA3  a3_src  0  pwl(0 {vdd}  5n {vdd}  5.1n 0  13n 0  13.1n {vdd})
REN  en_src  en_in  1k
RA0  a0_src  a0_in  1k
RA1  a1_src  a1_in  1k
RA2  a2_src  a2_in  1k
RA3  a3_src  a3_in  1k
XBEN  en  en_in  vddb  0  sg13g2_buf_1
XBA0  a0  a0_in  vddb  0  sg13g2_buf_1
XBA1  a1  a1_in  vddb  0  sg13g2_buf_1
XBA2  a2  a2_in  vddb  0  sg13g2_buf_1
XBA3  a3  a3_in  vddb  0  sg13g2_buf_1

*-------------------------------------------------------------------------------
* Decoder
*-------------------------------------------------------------------------------
XDUT  a0 a1 a2 a3 en  wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15  vddd 0  baulk_decoder

*-------------------------------------------------------------------------------
* Wordline loads
*-------------------------------------------------------------------------------
* WL0 and WL15 each drive 16 cells on both WWL and RWL, 32 pass gates and 16
* read access gates, which is heavier than either port. WBL is low and WBLB
* high, as in a write.
XC0_0  wl0 wl0 0    vddc vddc 0  vddc 0  baulk_bitcell
XC0_1  wl0 wl0 0    vddc vddc 0  vddc 0  baulk_bitcell
XC0_2  wl0 wl0 0    vddc vddc 0  vddc 0  baulk_bitcell
XC0_3  wl0 wl0 0    vddc vddc 0  vddc 0  baulk_bitcell
XC0_4  wl0 wl0 0    vddc vddc 0  vddc 0  baulk_bitcell
XC0_5  wl0 wl0 0    vddc vddc 0  vddc 0  baulk_bitcell
XC0_6  wl0 wl0 0    vddc vddc 0  vddc 0  baulk_bitcell
XC0_7  wl0 wl0 0    vddc vddc 0  vddc 0  baulk_bitcell
XC0_8  wl0 wl0 0    vddc vddc 0  vddc 0  baulk_bitcell
XC0_9  wl0 wl0 0    vddc vddc 0  vddc 0  baulk_bitcell
XC0_10 wl0 wl0 0    vddc vddc 0  vddc 0  baulk_bitcell
XC0_11 wl0 wl0 0    vddc vddc 0  vddc 0  baulk_bitcell
XC0_12 wl0 wl0 0    vddc vddc 0  vddc 0  baulk_bitcell
XC0_13 wl0 wl0 0    vddc vddc 0  vddc 0  baulk_bitcell
XC0_14 wl0 wl0 0    vddc vddc 0  vddc 0  baulk_bitcell
XC0_15 wl0 wl0 0    vddc vddc 0  vddc 0  baulk_bitcell

XC15_0  wl15 wl15 0    vddc vddc 0  vddc 0  baulk_bitcell
XC15_1  wl15 wl15 0    vddc vddc 0  vddc 0  baulk_bitcell
XC15_2  wl15 wl15 0    vddc vddc 0  vddc 0  baulk_bitcell
XC15_3  wl15 wl15 0    vddc vddc 0  vddc 0  baulk_bitcell
XC15_4  wl15 wl15 0    vddc vddc 0  vddc 0  baulk_bitcell
XC15_5  wl15 wl15 0    vddc vddc 0  vddc 0  baulk_bitcell
XC15_6  wl15 wl15 0    vddc vddc 0  vddc 0  baulk_bitcell
XC15_7  wl15 wl15 0    vddc vddc 0  vddc 0  baulk_bitcell
XC15_8  wl15 wl15 0    vddc vddc 0  vddc 0  baulk_bitcell
XC15_9  wl15 wl15 0    vddc vddc 0  vddc 0  baulk_bitcell
XC15_10 wl15 wl15 0    vddc vddc 0  vddc 0  baulk_bitcell
XC15_11 wl15 wl15 0    vddc vddc 0  vddc 0  baulk_bitcell
XC15_12 wl15 wl15 0    vddc vddc 0  vddc 0  baulk_bitcell
XC15_13 wl15 wl15 0    vddc vddc 0  vddc 0  baulk_bitcell
XC15_14 wl15 wl15 0    vddc vddc 0  vddc 0  baulk_bitcell
XC15_15 wl15 wl15 0    vddc vddc 0  vddc 0  baulk_bitcell

CW0   wl0   0  7.2f                        $ 48 um of wire at 0.15 fF/um
CW15  wl15  0  7.2f
CL1   wl1   0  25.2f                       $ 16 cells (18 fF) and the wire
CL2   wl2   0  25.2f
CL3   wl3   0  25.2f
CL4   wl4   0  25.2f
CL5   wl5   0  25.2f
CL6   wl6   0  25.2f
CL7   wl7   0  25.2f
CL8   wl8   0  25.2f
CL9   wl9   0  25.2f
CL10  wl10  0  25.2f
CL11  wl11  0  25.2f
CL12  wl12  0  25.2f
CL13  wl13  0  25.2f
CL14  wl14  0  25.2f

.option method=gear reltol=1e-4
.save v(en) v(vddd) i(VDEC) v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15)
.tran 10p 4u 0 2n

.control
set num_threads=1
run

* delay
meas tran vsupply find v(vddd) at=1n
let half = vsupply / 2
let t_rise = -1
let t_fall = -1
meas tran t_rise trig v(en) val=$&half rise=1 targ v(wl15) val=$&half rise=1
meas tran t_fall trig v(en) val=$&half fall=1 targ v(wl15) val=$&half fall=1
if t_rise > 0
  let t_rise_ns = t_rise * 1e9
  echo "t_rise_ns = $&t_rise_ns"
else
  echo "error: no WL15 rise"
end
if t_fall > 0
  let t_fall_ns = t_fall * 1e9
  echo "t_fall_ns = $&t_fall_ns"
else
  echo "error: no WL15 fall"
end

* decoding
* An address of 16 is a check with EN low. A line that can't be read counts as
* wrong.
compose check_time values 3.8n 7.8n 11.8n 15.8n 17.8n
compose check_address values 15 0 5 10 16
let wrong = 0
let k = 0
while k < 5
  let t = check_time[k]
  let address = check_address[k]
  foreach line 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let level = -100
    meas tran level find v(wl$line) at=$&t
    let want = ($line = address)
    if level < -50
      let wrong = wrong + 1
    else
      if (level > half) <> want
        let wrong = wrong + 1
      end
    end
  end
  let k = k + 1
end
echo "wrong_lines = $&wrong"

* standby
* Stack nodes left by the last access settle over microseconds, so the current
* is averaged over the last 0.5 us of a 4 us run. EN has been low since 16 ns.
let leak = 0
meas tran leak avg i(VDEC) from=3.5u to=4u
let leakage_na = -leak * 1e9
echo "leakage_na = $&leakage_na"
.endc
.end
