baulk_macro self-test, controller in Icarus driving the transistor macro at 25 MHz

*-------------------------------------------------------------------------------
* selftest.sp  controller self-test on the transistor macro
*-------------------------------------------------------------------------------
.include $ROOT/benches/macro_dut.inc
.param vdd=1.2

*-------------------------------------------------------------------------------
* Clock, reset and start
*-------------------------------------------------------------------------------
Vclk        clk_src    0  pulse(0 {vdd} 10n 100p 100p 19.9n 40n)
Rclk        clk_src    clk_in     1k
Xclk_drv    clk        clk_in     vdrv  0  sg13g2_buf_1

* Reset covers the rising edges at 10 and 50 ns, start only the one at 90 ns.
Vreset      reset_src  0  pwl(0 {vdd}  80n {vdd}  80.1n 0)
Vstart      start_src  0  pwl(0 0  80n 0  80.1n {vdd}  120n {vdd}  120.1n 0)

*-------------------------------------------------------------------------------
* Bridges
*-------------------------------------------------------------------------------
* The DAC drives unknown pins low, as they are until the first falling edge in reset.
.model to_logic   adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model to_analog  dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=100p t_fall=100p

Ainputs     [clk reset_src start_src 0] [clk_d reset_d start_d idle_d] to_logic

Adout       [dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7
+            dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15]
+           [dout0_d dout1_d dout2_d dout3_d dout4_d dout5_d dout6_d dout7_d
+            dout8_d dout9_d dout10_d dout11_d dout12_d dout13_d dout14_d dout15_d]
+           to_logic

Apins       [re_d we_d ra0_d ra1_d ra2_d ra3_d wa0_d wa1_d wa2_d wa3_d
+            din0_d din1_d din2_d din3_d din4_d din5_d din6_d din7_d
+            din8_d din9_d din10_d din11_d din12_d din13_d din14_d din15_d]
+           [re_dac we_dac ra0_dac ra1_dac ra2_dac ra3_dac wa0_dac wa1_dac wa2_dac wa3_dac
+            din0_dac din1_dac din2_dac din3_dac din4_dac din5_dac din6_dac din7_dac
+            din8_dac din9_dac din10_dac din11_dac din12_dac din13_dac din14_dac din15_dac]
+           to_analog

Aflags      [done_d pass_d] [done pass] to_analog

*-------------------------------------------------------------------------------
* Controller
*-------------------------------------------------------------------------------
* Icarus takes the ports in the order of the module and each vector from its
* most significant bit, so ra3 comes before ra0. The user port is held idle.
.model controller d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/selftest/baulk_ctrl.vvp"] delay=10p

Actrl       [clk_d reset_d idle_d idle_d
+            idle_d idle_d idle_d idle_d
+            idle_d idle_d idle_d idle_d
+            idle_d idle_d idle_d idle_d idle_d idle_d idle_d idle_d
+            idle_d idle_d idle_d idle_d idle_d idle_d idle_d idle_d
+            start_d
+            dout15_d dout14_d dout13_d dout12_d dout11_d dout10_d dout9_d dout8_d
+            dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d]
+           [done_d pass_d re_d we_d
+            ra3_d ra2_d ra1_d ra0_d
+            wa3_d wa2_d wa1_d wa0_d
+            din15_d din14_d din13_d din12_d din11_d din10_d din9_d din8_d
+            din7_d din6_d din5_d din4_d din3_d din2_d din1_d din0_d]
+           controller

*-------------------------------------------------------------------------------
* Pin drivers
*-------------------------------------------------------------------------------
Rre         re_dac     re_in      1k
Xre_drv     re         re_in      vdrv  0  sg13g2_buf_1
Rwe         we_dac     we_in      1k
Xwe_drv     we         we_in      vdrv  0  sg13g2_buf_1

Rra0        ra0_dac    ra0_in     1k
Xra0_drv    ra0        ra0_in     vdrv  0  sg13g2_buf_1
Rra1        ra1_dac    ra1_in     1k
Xra1_drv    ra1        ra1_in     vdrv  0  sg13g2_buf_1
Rra2        ra2_dac    ra2_in     1k
Xra2_drv    ra2        ra2_in     vdrv  0  sg13g2_buf_1
Rra3        ra3_dac    ra3_in     1k
Xra3_drv    ra3        ra3_in     vdrv  0  sg13g2_buf_1

Rwa0        wa0_dac    wa0_in     1k
Xwa0_drv    wa0        wa0_in     vdrv  0  sg13g2_buf_1
Rwa1        wa1_dac    wa1_in     1k
Xwa1_drv    wa1        wa1_in     vdrv  0  sg13g2_buf_1
Rwa2        wa2_dac    wa2_in     1k
Xwa2_drv    wa2        wa2_in     vdrv  0  sg13g2_buf_1
Rwa3        wa3_dac    wa3_in     1k
Xwa3_drv    wa3        wa3_in     vdrv  0  sg13g2_buf_1

Rdin0       din0_dac   din0_in    1k
Xdin0_drv   din0       din0_in    vdrv  0  sg13g2_buf_1
Rdin1       din1_dac   din1_in    1k
Xdin1_drv   din1       din1_in    vdrv  0  sg13g2_buf_1
Rdin2       din2_dac   din2_in    1k
Xdin2_drv   din2       din2_in    vdrv  0  sg13g2_buf_1
Rdin3       din3_dac   din3_in    1k
Xdin3_drv   din3       din3_in    vdrv  0  sg13g2_buf_1
Rdin4       din4_dac   din4_in    1k
Xdin4_drv   din4       din4_in    vdrv  0  sg13g2_buf_1
Rdin5       din5_dac   din5_in    1k
Xdin5_drv   din5       din5_in    vdrv  0  sg13g2_buf_1
Rdin6       din6_dac   din6_in    1k
Xdin6_drv   din6       din6_in    vdrv  0  sg13g2_buf_1
Rdin7       din7_dac   din7_in    1k
Xdin7_drv   din7       din7_in    vdrv  0  sg13g2_buf_1
Rdin8       din8_dac   din8_in    1k
Xdin8_drv   din8       din8_in    vdrv  0  sg13g2_buf_1
Rdin9       din9_dac   din9_in    1k
Xdin9_drv   din9       din9_in    vdrv  0  sg13g2_buf_1
Rdin10      din10_dac  din10_in   1k
Xdin10_drv  din10      din10_in   vdrv  0  sg13g2_buf_1
Rdin11      din11_dac  din11_in   1k
Xdin11_drv  din11      din11_in   vdrv  0  sg13g2_buf_1
Rdin12      din12_dac  din12_in   1k
Xdin12_drv  din12      din12_in   vdrv  0  sg13g2_buf_1
Rdin13      din13_dac  din13_in   1k
Xdin13_drv  din13      din13_in   vdrv  0  sg13g2_buf_1
Rdin14      din14_dac  din14_in   1k
Xdin14_drv  din14      din14_in   vdrv  0  sg13g2_buf_1
Rdin15      din15_dac  din15_in   1k
Xdin15_drv  din15      din15_in   vdrv  0  sg13g2_buf_1

*-------------------------------------------------------------------------------
* Run and verdict
*-------------------------------------------------------------------------------
* Start is sampled at 90 ns and done rises 50 cycles later, at 2090 ns.
.tran 0.5n 2250n 0 5n
.control
set num_threads=1
* XSPICE devices lower trtol from 7 to 1 for the whole circuit. Keep the default
* of the other macro benches, which reads the same at every cycle in half the time.
set xtrtol=7
save vdd done pass
run

meas tran vdd_level  find v(vdd)  at=2230n
meas tran done_level find v(done) at=2230n
meas tran pass_level find v(pass) at=2230n
let selftest_done = done_level gt vdd_level / 2
let selftest_pass = pass_level gt vdd_level / 2
print selftest_done
print selftest_pass
.endc
.end
