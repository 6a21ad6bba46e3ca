baulk_macro standby current in three data states, with the share of each block

*-------------------------------------------------------------------------------
* standby.sp  macro standby current and block shares
*-------------------------------------------------------------------------------
.include $ROOT/cells/baulk_column.spice
.include $ROOT/cells/baulk_macro.spice
.include $ROOT/benches/stim/macro_wired.inc
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/stim/standby_ic.inc
.param vdd=1.2

*-------------------------------------------------------------------------------
* Supplies
*-------------------------------------------------------------------------------
* one source for each macro and each block copy, so every current is read alone
VONES          vdd_ones          0  {vdd}
VZEROS         vdd_zeros         0  {vdd}
VCHECK         vdd_check         0  {vdd}
VDRV           vdrv              0  {vdd}
VBITCELL       vdd_bitcell       0  {vdd}
VBITZERO       vdd_bitzero       0  {vdd}
VDECODER       vdd_decoder       0  {vdd}
VLBL_KEEPER    vdd_lbl_keeper    0  {vdd}
VMERGE         vdd_merge         0  {vdd}
VGBL_LATCH     vdd_gbl_latch     0  {vdd}
VWRITE_DRIVER  vdd_write_driver  0  {vdd}
VTIMING        vdd_timing        0  {vdd}
VREPLICA       vdd_replica       0  {vdd}

*-------------------------------------------------------------------------------
* Macro holding all ones
*-------------------------------------------------------------------------------
* inputs tied low, clock stopped
XONES_TIE_CLK    ones_clk     vdrv  vdrv  0  sg13g2_inv_1
XONES_TIE_RE     ones_re      vdrv  vdrv  0  sg13g2_inv_1
XONES_TIE_WE     ones_we      vdrv  vdrv  0  sg13g2_inv_1
XONES_TIE_RA0    ones_ra0     vdrv  vdrv  0  sg13g2_inv_1
XONES_TIE_RA1    ones_ra1     vdrv  vdrv  0  sg13g2_inv_1
XONES_TIE_RA2    ones_ra2     vdrv  vdrv  0  sg13g2_inv_1
XONES_TIE_RA3    ones_ra3     vdrv  vdrv  0  sg13g2_inv_1
XONES_TIE_WA0    ones_wa0     vdrv  vdrv  0  sg13g2_inv_1
XONES_TIE_WA1    ones_wa1     vdrv  vdrv  0  sg13g2_inv_1
XONES_TIE_WA2    ones_wa2     vdrv  vdrv  0  sg13g2_inv_1
XONES_TIE_WA3    ones_wa3     vdrv  vdrv  0  sg13g2_inv_1
XONES_TIE_DIN0   ones_din0    vdrv  vdrv  0  sg13g2_inv_1
XONES_TIE_DIN1   ones_din1    vdrv  vdrv  0  sg13g2_inv_1
XONES_TIE_DIN2   ones_din2    vdrv  vdrv  0  sg13g2_inv_1
XONES_TIE_DIN3   ones_din3    vdrv  vdrv  0  sg13g2_inv_1
XONES_TIE_DIN4   ones_din4    vdrv  vdrv  0  sg13g2_inv_1
XONES_TIE_DIN5   ones_din5    vdrv  vdrv  0  sg13g2_inv_1
XONES_TIE_DIN6   ones_din6    vdrv  vdrv  0  sg13g2_inv_1
XONES_TIE_DIN7   ones_din7    vdrv  vdrv  0  sg13g2_inv_1
XONES_TIE_DIN8   ones_din8    vdrv  vdrv  0  sg13g2_inv_1
XONES_TIE_DIN9   ones_din9    vdrv  vdrv  0  sg13g2_inv_1
XONES_TIE_DIN10  ones_din10   vdrv  vdrv  0  sg13g2_inv_1
XONES_TIE_DIN11  ones_din11   vdrv  vdrv  0  sg13g2_inv_1
XONES_TIE_DIN12  ones_din12   vdrv  vdrv  0  sg13g2_inv_1
XONES_TIE_DIN13  ones_din13   vdrv  vdrv  0  sg13g2_inv_1
XONES_TIE_DIN14  ones_din14   vdrv  vdrv  0  sg13g2_inv_1
XONES_TIE_DIN15  ones_din15   vdrv  vdrv  0  sg13g2_inv_1

XONES ones_clk ones_re ones_we ones_ra0 ones_ra1 ones_ra2 ones_ra3 ones_wa0 ones_wa1 ones_wa2 ones_wa3
+ ones_din0 ones_din1 ones_din2 ones_din3 ones_din4 ones_din5 ones_din6 ones_din7 ones_din8 ones_din9 ones_din10 ones_din11 ones_din12 ones_din13 ones_din14 ones_din15
+ ones_dout0 ones_dout1 ones_dout2 ones_dout3 ones_dout4 ones_dout5 ones_dout6 ones_dout7 ones_dout8 ones_dout9 ones_dout10 ones_dout11 ones_dout12 ones_dout13 ones_dout14 ones_dout15
+ vdd_ones 0 baulk_macro_wired

* each DOUT drives a kit inverter and 10 fF
XONES_LOAD0   ones_load0   ones_dout0   vdrv  0  sg13g2_inv_1
CONES_LOAD0   ones_dout0   0 10f
XONES_LOAD1   ones_load1   ones_dout1   vdrv  0  sg13g2_inv_1
CONES_LOAD1   ones_dout1   0 10f
XONES_LOAD2   ones_load2   ones_dout2   vdrv  0  sg13g2_inv_1
CONES_LOAD2   ones_dout2   0 10f
XONES_LOAD3   ones_load3   ones_dout3   vdrv  0  sg13g2_inv_1
CONES_LOAD3   ones_dout3   0 10f
XONES_LOAD4   ones_load4   ones_dout4   vdrv  0  sg13g2_inv_1
CONES_LOAD4   ones_dout4   0 10f
XONES_LOAD5   ones_load5   ones_dout5   vdrv  0  sg13g2_inv_1
CONES_LOAD5   ones_dout5   0 10f
XONES_LOAD6   ones_load6   ones_dout6   vdrv  0  sg13g2_inv_1
CONES_LOAD6   ones_dout6   0 10f
XONES_LOAD7   ones_load7   ones_dout7   vdrv  0  sg13g2_inv_1
CONES_LOAD7   ones_dout7   0 10f
XONES_LOAD8   ones_load8   ones_dout8   vdrv  0  sg13g2_inv_1
CONES_LOAD8   ones_dout8   0 10f
XONES_LOAD9   ones_load9   ones_dout9   vdrv  0  sg13g2_inv_1
CONES_LOAD9   ones_dout9   0 10f
XONES_LOAD10  ones_load10  ones_dout10  vdrv  0  sg13g2_inv_1
CONES_LOAD10  ones_dout10  0 10f
XONES_LOAD11  ones_load11  ones_dout11  vdrv  0  sg13g2_inv_1
CONES_LOAD11  ones_dout11  0 10f
XONES_LOAD12  ones_load12  ones_dout12  vdrv  0  sg13g2_inv_1
CONES_LOAD12  ones_dout12  0 10f
XONES_LOAD13  ones_load13  ones_dout13  vdrv  0  sg13g2_inv_1
CONES_LOAD13  ones_dout13  0 10f
XONES_LOAD14  ones_load14  ones_dout14  vdrv  0  sg13g2_inv_1
CONES_LOAD14  ones_dout14  0 10f
XONES_LOAD15  ones_load15  ones_dout15  vdrv  0  sg13g2_inv_1
CONES_LOAD15  ones_dout15  0 10f

*-------------------------------------------------------------------------------
* Macro holding all zeros
*-------------------------------------------------------------------------------
* inputs tied low, clock stopped
XZEROS_TIE_CLK    zeros_clk     vdrv  vdrv  0  sg13g2_inv_1
XZEROS_TIE_RE     zeros_re      vdrv  vdrv  0  sg13g2_inv_1
XZEROS_TIE_WE     zeros_we      vdrv  vdrv  0  sg13g2_inv_1
XZEROS_TIE_RA0    zeros_ra0     vdrv  vdrv  0  sg13g2_inv_1
XZEROS_TIE_RA1    zeros_ra1     vdrv  vdrv  0  sg13g2_inv_1
XZEROS_TIE_RA2    zeros_ra2     vdrv  vdrv  0  sg13g2_inv_1
XZEROS_TIE_RA3    zeros_ra3     vdrv  vdrv  0  sg13g2_inv_1
XZEROS_TIE_WA0    zeros_wa0     vdrv  vdrv  0  sg13g2_inv_1
XZEROS_TIE_WA1    zeros_wa1     vdrv  vdrv  0  sg13g2_inv_1
XZEROS_TIE_WA2    zeros_wa2     vdrv  vdrv  0  sg13g2_inv_1
XZEROS_TIE_WA3    zeros_wa3     vdrv  vdrv  0  sg13g2_inv_1
XZEROS_TIE_DIN0   zeros_din0    vdrv  vdrv  0  sg13g2_inv_1
XZEROS_TIE_DIN1   zeros_din1    vdrv  vdrv  0  sg13g2_inv_1
XZEROS_TIE_DIN2   zeros_din2    vdrv  vdrv  0  sg13g2_inv_1
XZEROS_TIE_DIN3   zeros_din3    vdrv  vdrv  0  sg13g2_inv_1
XZEROS_TIE_DIN4   zeros_din4    vdrv  vdrv  0  sg13g2_inv_1
XZEROS_TIE_DIN5   zeros_din5    vdrv  vdrv  0  sg13g2_inv_1
XZEROS_TIE_DIN6   zeros_din6    vdrv  vdrv  0  sg13g2_inv_1
XZEROS_TIE_DIN7   zeros_din7    vdrv  vdrv  0  sg13g2_inv_1
XZEROS_TIE_DIN8   zeros_din8    vdrv  vdrv  0  sg13g2_inv_1
XZEROS_TIE_DIN9   zeros_din9    vdrv  vdrv  0  sg13g2_inv_1
XZEROS_TIE_DIN10  zeros_din10   vdrv  vdrv  0  sg13g2_inv_1
XZEROS_TIE_DIN11  zeros_din11   vdrv  vdrv  0  sg13g2_inv_1
XZEROS_TIE_DIN12  zeros_din12   vdrv  vdrv  0  sg13g2_inv_1
XZEROS_TIE_DIN13  zeros_din13   vdrv  vdrv  0  sg13g2_inv_1
XZEROS_TIE_DIN14  zeros_din14   vdrv  vdrv  0  sg13g2_inv_1
XZEROS_TIE_DIN15  zeros_din15   vdrv  vdrv  0  sg13g2_inv_1

XZEROS zeros_clk zeros_re zeros_we zeros_ra0 zeros_ra1 zeros_ra2 zeros_ra3 zeros_wa0 zeros_wa1 zeros_wa2 zeros_wa3
+ zeros_din0 zeros_din1 zeros_din2 zeros_din3 zeros_din4 zeros_din5 zeros_din6 zeros_din7 zeros_din8 zeros_din9 zeros_din10 zeros_din11 zeros_din12 zeros_din13 zeros_din14 zeros_din15
+ zeros_dout0 zeros_dout1 zeros_dout2 zeros_dout3 zeros_dout4 zeros_dout5 zeros_dout6 zeros_dout7 zeros_dout8 zeros_dout9 zeros_dout10 zeros_dout11 zeros_dout12 zeros_dout13 zeros_dout14 zeros_dout15
+ vdd_zeros 0 baulk_macro_wired

* each DOUT drives a kit inverter and 10 fF
XZEROS_LOAD0   zeros_load0   zeros_dout0   vdrv  0  sg13g2_inv_1
CZEROS_LOAD0   zeros_dout0   0 10f
XZEROS_LOAD1   zeros_load1   zeros_dout1   vdrv  0  sg13g2_inv_1
CZEROS_LOAD1   zeros_dout1   0 10f
XZEROS_LOAD2   zeros_load2   zeros_dout2   vdrv  0  sg13g2_inv_1
CZEROS_LOAD2   zeros_dout2   0 10f
XZEROS_LOAD3   zeros_load3   zeros_dout3   vdrv  0  sg13g2_inv_1
CZEROS_LOAD3   zeros_dout3   0 10f
XZEROS_LOAD4   zeros_load4   zeros_dout4   vdrv  0  sg13g2_inv_1
CZEROS_LOAD4   zeros_dout4   0 10f
XZEROS_LOAD5   zeros_load5   zeros_dout5   vdrv  0  sg13g2_inv_1
CZEROS_LOAD5   zeros_dout5   0 10f
XZEROS_LOAD6   zeros_load6   zeros_dout6   vdrv  0  sg13g2_inv_1
CZEROS_LOAD6   zeros_dout6   0 10f
XZEROS_LOAD7   zeros_load7   zeros_dout7   vdrv  0  sg13g2_inv_1
CZEROS_LOAD7   zeros_dout7   0 10f
XZEROS_LOAD8   zeros_load8   zeros_dout8   vdrv  0  sg13g2_inv_1
CZEROS_LOAD8   zeros_dout8   0 10f
XZEROS_LOAD9   zeros_load9   zeros_dout9   vdrv  0  sg13g2_inv_1
CZEROS_LOAD9   zeros_dout9   0 10f
XZEROS_LOAD10  zeros_load10  zeros_dout10  vdrv  0  sg13g2_inv_1
CZEROS_LOAD10  zeros_dout10  0 10f
XZEROS_LOAD11  zeros_load11  zeros_dout11  vdrv  0  sg13g2_inv_1
CZEROS_LOAD11  zeros_dout11  0 10f
XZEROS_LOAD12  zeros_load12  zeros_dout12  vdrv  0  sg13g2_inv_1
CZEROS_LOAD12  zeros_dout12  0 10f
XZEROS_LOAD13  zeros_load13  zeros_dout13  vdrv  0  sg13g2_inv_1
CZEROS_LOAD13  zeros_dout13  0 10f
XZEROS_LOAD14  zeros_load14  zeros_dout14  vdrv  0  sg13g2_inv_1
CZEROS_LOAD14  zeros_dout14  0 10f
XZEROS_LOAD15  zeros_load15  zeros_dout15  vdrv  0  sg13g2_inv_1
CZEROS_LOAD15  zeros_dout15  0 10f

*-------------------------------------------------------------------------------
* Macro holding the checkerboard
*-------------------------------------------------------------------------------
* inputs tied low, clock stopped
XCHECK_TIE_CLK    check_clk     vdrv  vdrv  0  sg13g2_inv_1
XCHECK_TIE_RE     check_re      vdrv  vdrv  0  sg13g2_inv_1
XCHECK_TIE_WE     check_we      vdrv  vdrv  0  sg13g2_inv_1
XCHECK_TIE_RA0    check_ra0     vdrv  vdrv  0  sg13g2_inv_1
XCHECK_TIE_RA1    check_ra1     vdrv  vdrv  0  sg13g2_inv_1
XCHECK_TIE_RA2    check_ra2     vdrv  vdrv  0  sg13g2_inv_1
XCHECK_TIE_RA3    check_ra3     vdrv  vdrv  0  sg13g2_inv_1
XCHECK_TIE_WA0    check_wa0     vdrv  vdrv  0  sg13g2_inv_1
XCHECK_TIE_WA1    check_wa1     vdrv  vdrv  0  sg13g2_inv_1
XCHECK_TIE_WA2    check_wa2     vdrv  vdrv  0  sg13g2_inv_1
XCHECK_TIE_WA3    check_wa3     vdrv  vdrv  0  sg13g2_inv_1
XCHECK_TIE_DIN0   check_din0    vdrv  vdrv  0  sg13g2_inv_1
XCHECK_TIE_DIN1   check_din1    vdrv  vdrv  0  sg13g2_inv_1
XCHECK_TIE_DIN2   check_din2    vdrv  vdrv  0  sg13g2_inv_1
XCHECK_TIE_DIN3   check_din3    vdrv  vdrv  0  sg13g2_inv_1
XCHECK_TIE_DIN4   check_din4    vdrv  vdrv  0  sg13g2_inv_1
XCHECK_TIE_DIN5   check_din5    vdrv  vdrv  0  sg13g2_inv_1
XCHECK_TIE_DIN6   check_din6    vdrv  vdrv  0  sg13g2_inv_1
XCHECK_TIE_DIN7   check_din7    vdrv  vdrv  0  sg13g2_inv_1
XCHECK_TIE_DIN8   check_din8    vdrv  vdrv  0  sg13g2_inv_1
XCHECK_TIE_DIN9   check_din9    vdrv  vdrv  0  sg13g2_inv_1
XCHECK_TIE_DIN10  check_din10   vdrv  vdrv  0  sg13g2_inv_1
XCHECK_TIE_DIN11  check_din11   vdrv  vdrv  0  sg13g2_inv_1
XCHECK_TIE_DIN12  check_din12   vdrv  vdrv  0  sg13g2_inv_1
XCHECK_TIE_DIN13  check_din13   vdrv  vdrv  0  sg13g2_inv_1
XCHECK_TIE_DIN14  check_din14   vdrv  vdrv  0  sg13g2_inv_1
XCHECK_TIE_DIN15  check_din15   vdrv  vdrv  0  sg13g2_inv_1

XCHECK check_clk check_re check_we check_ra0 check_ra1 check_ra2 check_ra3 check_wa0 check_wa1 check_wa2 check_wa3
+ check_din0 check_din1 check_din2 check_din3 check_din4 check_din5 check_din6 check_din7 check_din8 check_din9 check_din10 check_din11 check_din12 check_din13 check_din14 check_din15
+ check_dout0 check_dout1 check_dout2 check_dout3 check_dout4 check_dout5 check_dout6 check_dout7 check_dout8 check_dout9 check_dout10 check_dout11 check_dout12 check_dout13 check_dout14 check_dout15
+ vdd_check 0 baulk_macro_wired

* each DOUT drives a kit inverter and 10 fF
XCHECK_LOAD0   check_load0   check_dout0   vdrv  0  sg13g2_inv_1
CCHECK_LOAD0   check_dout0   0 10f
XCHECK_LOAD1   check_load1   check_dout1   vdrv  0  sg13g2_inv_1
CCHECK_LOAD1   check_dout1   0 10f
XCHECK_LOAD2   check_load2   check_dout2   vdrv  0  sg13g2_inv_1
CCHECK_LOAD2   check_dout2   0 10f
XCHECK_LOAD3   check_load3   check_dout3   vdrv  0  sg13g2_inv_1
CCHECK_LOAD3   check_dout3   0 10f
XCHECK_LOAD4   check_load4   check_dout4   vdrv  0  sg13g2_inv_1
CCHECK_LOAD4   check_dout4   0 10f
XCHECK_LOAD5   check_load5   check_dout5   vdrv  0  sg13g2_inv_1
CCHECK_LOAD5   check_dout5   0 10f
XCHECK_LOAD6   check_load6   check_dout6   vdrv  0  sg13g2_inv_1
CCHECK_LOAD6   check_dout6   0 10f
XCHECK_LOAD7   check_load7   check_dout7   vdrv  0  sg13g2_inv_1
CCHECK_LOAD7   check_dout7   0 10f
XCHECK_LOAD8   check_load8   check_dout8   vdrv  0  sg13g2_inv_1
CCHECK_LOAD8   check_dout8   0 10f
XCHECK_LOAD9   check_load9   check_dout9   vdrv  0  sg13g2_inv_1
CCHECK_LOAD9   check_dout9   0 10f
XCHECK_LOAD10  check_load10  check_dout10  vdrv  0  sg13g2_inv_1
CCHECK_LOAD10  check_dout10  0 10f
XCHECK_LOAD11  check_load11  check_dout11  vdrv  0  sg13g2_inv_1
CCHECK_LOAD11  check_dout11  0 10f
XCHECK_LOAD12  check_load12  check_dout12  vdrv  0  sg13g2_inv_1
CCHECK_LOAD12  check_dout12  0 10f
XCHECK_LOAD13  check_load13  check_dout13  vdrv  0  sg13g2_inv_1
CCHECK_LOAD13  check_dout13  0 10f
XCHECK_LOAD14  check_load14  check_dout14  vdrv  0  sg13g2_inv_1
CCHECK_LOAD14  check_dout14  0 10f
XCHECK_LOAD15  check_load15  check_dout15  vdrv  0  sg13g2_inv_1
CCHECK_LOAD15  check_dout15  0 10f

*-------------------------------------------------------------------------------
* Output latches
*-------------------------------------------------------------------------------
* Every latch holds word 0, as after a read of it. The operating point can
* otherwise leave a latch at its metastable point.
.ic v(xones.xcol0.xlatch_s)={vdd}
.ic v(xones.xcol1.xlatch_s)={vdd}
.ic v(xones.xcol2.xlatch_s)={vdd}
.ic v(xones.xcol3.xlatch_s)={vdd}
.ic v(xones.xcol4.xlatch_s)={vdd}
.ic v(xones.xcol5.xlatch_s)={vdd}
.ic v(xones.xcol6.xlatch_s)={vdd}
.ic v(xones.xcol7.xlatch_s)={vdd}
.ic v(xones.xcol8.xlatch_s)={vdd}
.ic v(xones.xcol9.xlatch_s)={vdd}
.ic v(xones.xcol10.xlatch_s)={vdd}
.ic v(xones.xcol11.xlatch_s)={vdd}
.ic v(xones.xcol12.xlatch_s)={vdd}
.ic v(xones.xcol13.xlatch_s)={vdd}
.ic v(xones.xcol14.xlatch_s)={vdd}
.ic v(xones.xcol15.xlatch_s)={vdd}
.ic v(xzeros.xcol0.xlatch_s)=0
.ic v(xzeros.xcol1.xlatch_s)=0
.ic v(xzeros.xcol2.xlatch_s)=0
.ic v(xzeros.xcol3.xlatch_s)=0
.ic v(xzeros.xcol4.xlatch_s)=0
.ic v(xzeros.xcol5.xlatch_s)=0
.ic v(xzeros.xcol6.xlatch_s)=0
.ic v(xzeros.xcol7.xlatch_s)=0
.ic v(xzeros.xcol8.xlatch_s)=0
.ic v(xzeros.xcol9.xlatch_s)=0
.ic v(xzeros.xcol10.xlatch_s)=0
.ic v(xzeros.xcol11.xlatch_s)=0
.ic v(xzeros.xcol12.xlatch_s)=0
.ic v(xzeros.xcol13.xlatch_s)=0
.ic v(xzeros.xcol14.xlatch_s)=0
.ic v(xzeros.xcol15.xlatch_s)=0
.ic v(xcheck.xcol0.xlatch_s)={vdd}
.ic v(xcheck.xcol1.xlatch_s)=0
.ic v(xcheck.xcol2.xlatch_s)={vdd}
.ic v(xcheck.xcol3.xlatch_s)=0
.ic v(xcheck.xcol4.xlatch_s)={vdd}
.ic v(xcheck.xcol5.xlatch_s)=0
.ic v(xcheck.xcol6.xlatch_s)={vdd}
.ic v(xcheck.xcol7.xlatch_s)=0
.ic v(xcheck.xcol8.xlatch_s)={vdd}
.ic v(xcheck.xcol9.xlatch_s)=0
.ic v(xcheck.xcol10.xlatch_s)={vdd}
.ic v(xcheck.xcol11.xlatch_s)=0
.ic v(xcheck.xcol12.xlatch_s)={vdd}
.ic v(xcheck.xcol13.xlatch_s)=0
.ic v(xcheck.xcol14.xlatch_s)={vdd}
.ic v(xcheck.xcol15.xlatch_s)=0

*-------------------------------------------------------------------------------
* Block copies in standby
*-------------------------------------------------------------------------------
* bitcell holding 1, read bitline precharged, write bitlines at its data
XBITCELL       0  0  vdd_bitcell  0            vdd_bitcell  0  vdd_bitcell  0  baulk_bitcell
.ic v(xbitcell.q)={vdd}  v(xbitcell.qb)=0

* bitcell holding 0, printed for comparison and left out of the sum
XBITZERO       0  0  0            vdd_bitzero  vdd_bitzero  0  vdd_bitzero  0  baulk_bitcell
.ic v(xbitzero.q)=0  v(xbitzero.qb)={vdd}

* decoder, address and EN low
XDECODER  0 0 0 0 0
+ decoder_wl0 decoder_wl1 decoder_wl2 decoder_wl3 decoder_wl4 decoder_wl5 decoder_wl6 decoder_wl7
+ decoder_wl8 decoder_wl9 decoder_wl10 decoder_wl11 decoder_wl12 decoder_wl13 decoder_wl14 decoder_wl15
+ vdd_decoder 0 baulk_decoder

* keeper, PCHB and KEN low
XLBL_KEEPER    keeper_lbl  0  0  vdd_lbl_keeper  vdd_lbl_keeper  0  baulk_lbl_keeper
CLBL_KEEPER    keeper_lbl  0  2.9f

* merge, both LBLs high and its GBL precharged
XMERGE         vdrv  vdrv  vdd_merge  vdd_merge  0  baulk_merge

* latch holding 1, PCHB and LAT low
XGBL_LATCH     latch_gbl   0  0  latch_dout  vdd_gbl_latch  0  baulk_gbl_latch
CGBL_LATCH     latch_gbl   0  5.8f
XLATCH_LOAD    latch_load  latch_dout  vdrv  0  sg13g2_inv_1
CLATCH_LOAD    latch_dout  0  10f
.ic v(xgbl_latch.s)={vdd}

* write driver, DIN and WCLK low, bitlines at the ones data
XWRITE_DRIVER  0  0  vdd_write_driver  0  vdd_write_driver  0  baulk_write_driver

* timing, CLK, RE, WE and WLOFF low
XTIMING        0  0  0  0  timing_pchb  timing_rclk  timing_wclk  vdd_timing  0  baulk_timing

* replica, RCLK and PCHB low
XREPLICA       0  0  replica_ken  replica_lat  replica_wloff  vdd_replica  0  baulk_replica

*-------------------------------------------------------------------------------
* Transient
*-------------------------------------------------------------------------------
* Released write bitlines and stack nodes settle over microseconds, so the
* current is the mean of the last 100 ns of a 6 us run. The operating point,
* whose .ic clamps carry part of the supply current, is skipped (uic), because
* with three macros of extracted columns its gmin stepping had not finished
* after 30 minutes. Nodes without .ic start at 0 V, and the drift of the last
* 100 ns shows that they have settled.
.tran 1n 6u 0 10n uic

.control
set num_threads=1
save vones#branch vzeros#branch vcheck#branch
save vbitcell#branch vbitzero#branch vdecoder#branch vlbl_keeper#branch vmerge#branch
save vgbl_latch#branch vwrite_driver#branch vtiming#branch vreplica#branch
save xones.pchb xzeros.pchb xcheck.pchb ones_dout0 zeros_dout0 check_dout0 check_dout1
save xones.xcol0.xcell0_q xones.xcol15.xcell15_q xzeros.xcol0.xcell0_q xzeros.xcol15.xcell15_q
save xcheck.xcol0.xcell0_q xcheck.xcol1.xcell0_q xcheck.xcol15.xcell15_q
save xbitcell.q xbitzero.q xgbl_latch.s vdd_ones
run

* windows
* A failed measure keeps its old value, so each one starts from 1 A, which no
* supply here can draw, and a figure is printed only when both windows read.
let late_from = 5.9u
let late_to = 6u
let early_from = 5.8u
let early_to = 5.9u

* state at the end
* Every PCHB must be low, and the sampled cells, outputs and copies must hold
* their data. A node that can't be read counts as wrong.
let half = 0.5 * v(vdd_ones)[0]
let state_errors = 0
foreach node xones.pchb xzeros.pchb xcheck.pchb xzeros.xcol0.xcell0_q xzeros.xcol15.xcell15_q xcheck.xcol1.xcell0_q zeros_dout0 check_dout1 xbitzero.q
  let level = -100
  meas tran level find v($node) at=$&late_to
  if (level < -50) | (level > half)
    let state_errors = state_errors + 1
  end
end
foreach node xones.xcol0.xcell0_q xones.xcol15.xcell15_q xcheck.xcol0.xcell0_q xcheck.xcol15.xcell15_q ones_dout0 check_dout0 xbitcell.q xgbl_latch.s
  let level = -100
  meas tran level find v($node) at=$&late_to
  if (level < -50) | (level < half)
    let state_errors = state_errors + 1
  end
end
echo "state_errors = $&state_errors"

* macro current and drift
* leakage_ua is printed only when every state reads and every node holds its
* data, so a run that can't be checked leaves the row without its figure.
let unread = 0
foreach state ones zeros check
  let late = 1
  let early = 1
  meas tran late avg i(v$state) from=$&late_from to=$&late_to
  meas tran early avg i(v$state) from=$&early_from to=$&early_to
  let bad_$state = (late eq 1) + (early eq 1)
  let unread = unread + bad_$state
  let current_$state = -late * 1e6
  let drift_$state = (late - early) / late * 100
  if bad_$state > 0
    echo "error: no standby current for $state"
  end
end
if (unread = 0) & (state_errors = 0)
  foreach state ones zeros check
    let leakage_ua = current_$state
    echo "leakage_ua = $&leakage_ua"
  end
  foreach state ones zeros check
    let drift = drift_$state
    echo "drift_{$state}_pct = $&drift"
  end
else
  echo "error: standby figures withheld, $&unread states unread, $&state_errors nodes wrong"
end

* block shares
compose copies values 256 2 32 16 16 16 1 1
let k = 0
let share_sum = 0
let drift_worst = 0
let missing = 0
foreach block bitcell decoder lbl_keeper merge gbl_latch write_driver timing replica
  let late = 1
  let early = 1
  meas tran late avg i(v$block) from=$&late_from to=$&late_to
  meas tran early avg i(v$block) from=$&early_from to=$&early_to
  if (late = 1) | (early = 1)
    echo "error: no standby current for $block"
    let missing = missing + 1
  else
    let copy_na = -late * 1e9
    let share_ua = copy_na * copies[k] / 1000
    let share_sum = share_sum + share_ua
    let drift = abs((late - early) / late * 100)
    if drift > drift_worst
      let drift_worst = drift
    end
    echo "copy_{$block}_na = $&copy_na"
    echo "share_{$block}_ua = $&share_ua"
  end
  let k = k + 1
end
if missing = 0
  echo "share_sum_ua = $&share_sum"
  echo "drift_copies_pct = $&drift_worst"
end

* bitcell holding 0, for comparison
let late = 1
meas tran late avg i(vbitzero) from=$&late_from to=$&late_to
if late = 1
  echo "error: no standby current for the bitcell holding 0"
else
  let copy_na = -late * 1e9
  echo "copy_bitcell_zero_na = $&copy_na"
end

.endc
.end
