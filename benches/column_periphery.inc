*-------------------------------------------------------------------------------
* column_periphery.inc  timing, replica, decoders and loads of undrawn columns
*-------------------------------------------------------------------------------
* The including deck sets undrawn, the number of the 16 columns that it does
* not instantiate, before this file.

*-------------------------------------------------------------------------------
* Timing, replica and decoders
*-------------------------------------------------------------------------------
XTIMING   clk re we wloff pchb rclk wclk vdd 0  baulk_timing
XREPLICA  rclk pchb ken lat wloff vdd 0         baulk_replica
XRDEC  ra0 ra1 ra2 ra3 rclk
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 vdd 0  baulk_decoder
XWDEC  wa0 wa1 wa2 wa3 wclk
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 vdd 0  baulk_decoder

* joining tracks of the drawn macro on the phase lines
.include $ROOT/benches/stim/phase_wire.inc

*-------------------------------------------------------------------------------
* Gate loads of the undrawn columns and their write drivers
*-------------------------------------------------------------------------------
* Each net gets one wide device of each type that loads it, with the summed gate
* width of the undrawn columns and the cells' gate length. Source, drain and
* bulk sit on the rail, so the net sees gate capacitance alone.
.param wrwl   = {undrawn * 0.30u}
.param wwwl   = {undrawn * 2 * 0.30u}
.param wpchb  = {undrawn * (2 * (0.50u + 0.15u) + 0.50u)}
.param wken   = {undrawn * 2 * 0.15u}
.param wlat   = {undrawn * 0.45u}
.param wwclkn = {undrawn * (0.15u + 2 * 1.00u)}
.param wwclkp = {undrawn * 0.30u}

.subckt gate_load_n G VSS w=1u
XN  VSS  G  VSS  VSS  sg13_lv_nmos  w={w}  l=0.13u  ad={w * 0.34u}  as={w * 0.34u}  pd={2 * (w + 0.34u)}  ps={2 * (w + 0.34u)}
.ends

.subckt gate_load_p G VDD w=1u l=0.13u
XP  VDD  G  VDD  VDD  sg13_lv_pmos  w={w}  l={l}  ad={w * 0.34u}  as={w * 0.34u}  pd={2 * (w + 0.34u)}  ps={2 * (w + 0.34u)}
.ends

* read wordlines, one access gate a column
XGRWL0   rwl0   0  gate_load_n  w={wrwl}
XGRWL1   rwl1   0  gate_load_n  w={wrwl}
XGRWL2   rwl2   0  gate_load_n  w={wrwl}
XGRWL3   rwl3   0  gate_load_n  w={wrwl}
XGRWL4   rwl4   0  gate_load_n  w={wrwl}
XGRWL5   rwl5   0  gate_load_n  w={wrwl}
XGRWL6   rwl6   0  gate_load_n  w={wrwl}
XGRWL7   rwl7   0  gate_load_n  w={wrwl}
XGRWL8   rwl8   0  gate_load_n  w={wrwl}
XGRWL9   rwl9   0  gate_load_n  w={wrwl}
XGRWL10  rwl10  0  gate_load_n  w={wrwl}
XGRWL11  rwl11  0  gate_load_n  w={wrwl}
XGRWL12  rwl12  0  gate_load_n  w={wrwl}
XGRWL13  rwl13  0  gate_load_n  w={wrwl}
XGRWL14  rwl14  0  gate_load_n  w={wrwl}
XGRWL15  rwl15  0  gate_load_n  w={wrwl}

* write wordlines, two pass gates a column
XGWWL0   wwl0   0  gate_load_n  w={wwwl}
XGWWL1   wwl1   0  gate_load_n  w={wwwl}
XGWWL2   wwl2   0  gate_load_n  w={wwwl}
XGWWL3   wwl3   0  gate_load_n  w={wwwl}
XGWWL4   wwl4   0  gate_load_n  w={wwwl}
XGWWL5   wwl5   0  gate_load_n  w={wwwl}
XGWWL6   wwl6   0  gate_load_n  w={wwwl}
XGWWL7   wwl7   0  gate_load_n  w={wwwl}
XGWWL8   wwl8   0  gate_load_n  w={wwwl}
XGWWL9   wwl9   0  gate_load_n  w={wwwl}
XGWWL10  wwl10  0  gate_load_n  w={wwwl}
XGWWL11  wwl11  0  gate_load_n  w={wwwl}
XGWWL12  wwl12  0  gate_load_n  w={wwwl}
XGWWL13  wwl13  0  gate_load_n  w={wwwl}
XGWWL14  wwl14  0  gate_load_n  w={wwwl}
XGWWL15  wwl15  0  gate_load_n  w={wwwl}

* phase lines
XGPCHB   pchb  vdd  gate_load_p  w={wpchb}
XGKENN   ken   0    gate_load_n  w={wken}
XGKENP   ken   vdd  gate_load_p  w={wken}
XGLATN   lat   0    gate_load_n  w={wlat}
XGLATP   lat   vdd  gate_load_p  w={wlat}
XGWCLKN  wclk  0    gate_load_n  w={wwclkn}
XGWCLKP  wclk  vdd  gate_load_p  w={wwclkp}  l=0.18u

*-------------------------------------------------------------------------------
* Wire of the undrawn columns
*-------------------------------------------------------------------------------
* Each undrawn column carries the wire of the extracted critical column (signoff
* extract of baulk_column, capacitance to all nets). The fixed caps are the
* wiring from the timing and replica blocks to the array.
.param crwl  = {undrawn * 1.80f}
.param cwwl  = {undrawn * 2.20f}
.param cpchb = {undrawn * 5.08f + 9f}
.param cken  = {undrawn * 2.44f + 9f}
.param clat  = {undrawn * 4.05f + 9f}
CRWL0  rwl0   0  {crwl}
CWWL0  wwl0   0  {cwwl}
CRWL1  rwl1   0  {crwl}
CWWL1  wwl1   0  {cwwl}
CRWL2  rwl2   0  {crwl}
CWWL2  wwl2   0  {cwwl}
CRWL3  rwl3   0  {crwl}
CWWL3  wwl3   0  {cwwl}
CRWL4  rwl4   0  {crwl}
CWWL4  wwl4   0  {cwwl}
CRWL5  rwl5   0  {crwl}
CWWL5  wwl5   0  {cwwl}
CRWL6  rwl6   0  {crwl}
CWWL6  wwl6   0  {cwwl}
CRWL7  rwl7   0  {crwl}
CWWL7  wwl7   0  {cwwl}
CRWL8  rwl8   0  {crwl}
CWWL8  wwl8   0  {cwwl}
CRWL9  rwl9   0  {crwl}
CWWL9  wwl9   0  {cwwl}
CRWL10 rwl10  0  {crwl}
CWWL10 wwl10  0  {cwwl}
CRWL11 rwl11  0  {crwl}
CWWL11 wwl11  0  {cwwl}
CRWL12 rwl12  0  {crwl}
CWWL12 wwl12  0  {cwwl}
CRWL13 rwl13  0  {crwl}
CWWL13 wwl13  0  {cwwl}
CRWL14 rwl14  0  {crwl}
CWWL14 wwl14  0  {cwwl}
CRWL15 rwl15  0  {crwl}
CWWL15 wwl15  0  {cwwl}
CPCHB  pchb   0  {cpchb}
CKEN   ken    0  {cken}
CLAT   lat    0  {clat}
CRCLK  rclk   0  4f
CWCLK  wclk   0  9f
