dufcal calibration path converted by the logic at three ATT settings
* ------------------------------------------------------------------------------
* calcodes.sp  Known signal through generator, attenuator and converter
* ------------------------------------------------------------------------------

.include ../circuits/dufcal.spice

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------

Vdda  VDDA 0 pwl(0 0 20n {vdd})
Vddd  VDDD 0 pwl(0 0 20n {vddd})
Vddh  VDDH 0 pwl(0 0 20n {vddh})
Vrefp refp_src 0 1.0125
Vrefn refn_src 0 0.1875
Vcm   vcm_src  0 0.6
Rrefp refp_src VREFP 10
Rrefn refn_src VREFN 10
Rcm   vcm_src  VCM   10

* ------------------------------------------------------------------------------
* Clock and reset
* ------------------------------------------------------------------------------

Vclk clk_src 0 pulse(0 {vddd} 0 200p 200p 31.05n 62.5n)
Rclk clk_src CLK 100
* The logic leaves reset at 3 us, once the generator is held settled (below)
Vrst rst_src 0 pwl(0 0 3u 0 3.0002u {vddd})
Rrst rst_src RST_N 100
Vcal cal_src 0 0
Rcal cal_src CAL_START 100

* Input held at mid-scale through its source resistance
Rinp vcm_src VINP 1k
Rinn vcm_src VINN 1k

* ------------------------------------------------------------------------------
* Known signal into the generator
* ------------------------------------------------------------------------------

* A 250 kHz sine in antiphase drives the two noise-source nodes of the first
* stage from its own mid-rail through 1 Mohm each, 0.1 mV a side after the
* divider with the noise resistors, which the generator raises to about 1 V
* peak differential. Each conversion then meets a new phase, and OUT stays
* well inside the rails at ATT11.
.param amplitude = 0.2m
Vsigp sigp xanalog.xgng.vcm1 dc 0 sin(0 {amplitude} 250k 0 0 30)
Vsign sign xanalog.xgng.vcm1 dc 0 sin(0 {-amplitude} 250k 0 0 30)
Rsigp sigp xanalog.xgng.xchain.in1p 1meg
Rsign sign xanalog.xgng.xchain.in1n 1meg

* ------------------------------------------------------------------------------
* Generator held settled at the start of the run
* ------------------------------------------------------------------------------

* The offset servos and mid-rails of the generator settle over 0.7 ms to 2 ms
* after GNG_EN (gng_settle), far beyond a whole-circuit transient, and the
* whole circuit has no operating point that ngspice finds. Over the first
* 3.9 us, switches of this bench, not of the macro, hold the generator in the
* state that it settles to without mismatch: both mid-rails, the filtered
* stage-1 outputs and the stage-2 inputs at VDDH/2, each servo's integrating
* capacitor shorted and its reference input at its mid-rail. The servo
* amplifiers slew to mid-rail by about 3.5 us. The switches open before the
* first calibration-mode sampling, and from then on the generator runs free.
Vmid gng_mid 0 {vddh/2}
Vhold hold 0 pwl(0 1 3.85u 1 3.9u 0)
.model hold sw vt=0.5 vh=0 ron=1k roff=1e12
Shold1  xanalog.xgng.vcm1             gng_mid                 hold 0 hold
Shold2  xanalog.xgng.vcm2             gng_mid                 hold 0 hold
Shold3  xanalog.xgng.xchain.x1p       gng_mid                 hold 0 hold
Shold4  xanalog.xgng.xchain.x1n       gng_mid                 hold 0 hold
Shold5  xanalog.xgng.xchain.in2p      gng_mid                 hold 0 hold
Shold6  xanalog.xgng.xchain.in2n      gng_mid                 hold 0 hold
Shold7  xanalog.xgng.xchain.xsv1.sum  xanalog.xgng.s1         hold 0 hold
Shold8  xanalog.xgng.xchain.xsv1.ref  xanalog.xgng.vcm1       hold 0 hold
Shold9  xanalog.xgng.xchain.xsv2.sum  xanalog.xgng.s2         hold 0 hold
Shold10 xanalog.xgng.xchain.xsv2.ref  xanalog.xgng.vcm2       hold 0 hold

* The generator's common mode rises from 0 V to VDDH/2 as the supplies come
* up. With the attenuator's earlier holds of about 1 Mohm, the switch nodes
* followed it out of the rails and lifted OUT: it still sat 0.3 V above VCM
* at the first calibration-mode sampling, the top plates then sat at 0.27 V
* once the drivers took the array, and the comparator could not decide.
* These switches hold every switch node of the attenuator and OUT at VCM,
* where they have long settled in the chip when calibration converts.
Shold11 xanalog.calp                  VCM                     hold 0 hold
Shold12 xanalog.caln                  VCM                     hold 0 hold
Shold_p11 xanalog.xattenuator.swp11 VCM hold 0 hold
Shold_n11 xanalog.xattenuator.swn11 VCM hold 0 hold
Shold_p10 xanalog.xattenuator.swp10 VCM hold 0 hold
Shold_n10 xanalog.xattenuator.swn10 VCM hold 0 hold
Shold_p9  xanalog.xattenuator.swp9  VCM hold 0 hold
Shold_n9  xanalog.xattenuator.swn9  VCM hold 0 hold
Shold_p8  xanalog.xattenuator.swp8  VCM hold 0 hold
Shold_n8  xanalog.xattenuator.swn8  VCM hold 0 hold
Shold_p7  xanalog.xattenuator.swp7  VCM hold 0 hold
Shold_n7  xanalog.xattenuator.swn7  VCM hold 0 hold
Shold_p6  xanalog.xattenuator.swp6  VCM hold 0 hold
Shold_n6  xanalog.xattenuator.swn6  VCM hold 0 hold
Shold_p5  xanalog.xattenuator.swp5  VCM hold 0 hold
Shold_n5  xanalog.xattenuator.swn5  VCM hold 0 hold
Shold_p4  xanalog.xattenuator.swp4  VCM hold 0 hold
Shold_n4  xanalog.xattenuator.swn4  VCM hold 0 hold
Shold_p3  xanalog.xattenuator.swp3  VCM hold 0 hold
Shold_n3  xanalog.xattenuator.swn3  VCM hold 0 hold
Shold_p2  xanalog.xattenuator.swp2  VCM hold 0 hold
Shold_n2  xanalog.xattenuator.swn2  VCM hold 0 hold
Shold_p1  xanalog.xattenuator.swp1  VCM hold 0 hold
Shold_n1  xanalog.xattenuator.swn1  VCM hold 0 hold
Shold_p0  xanalog.xattenuator.swp0  VCM hold 0 hold
Shold_n0  xanalog.xattenuator.swn0  VCM hold 0 hold

* ------------------------------------------------------------------------------
* Analog macro and logic
* ------------------------------------------------------------------------------

Xanalog VINP VINN VREFP VREFN VCM
+ SAMPLE_Q TOP_RESET_Q CAL_SEL_Q ZERO_Q DRV_EN_Q COMP_CLK_Q GNG_EN_Q
+ D11_Q D10_Q D9_Q D8_Q D7_Q D6_Q D5_Q D4_Q D3_Q D2_Q D1_Q D0_Q
+ ATT11_Q ATT10_Q ATT9_Q ATT8_Q ATT7_Q ATT6_Q ATT5_Q ATT4_Q ATT3_Q ATT2_Q ATT1_Q ATT0_Q
+ COMP_P_B COMP_N_B VDDA VDDD VDDH 0 dufcal_analog

* The logic is held in calibration mode by its bench wrapper, which also
* brings out the raw code. Its lines reach the macro as in the top netlist.
Alogic [CLK_L RST_N_L CAL_START_L COMP_P_L COMP_N_L]
+ [R11_L R10_L R9_L R8_L R7_L R6_L R5_L R4_L R3_L R2_L R1_L R0_L STROBE_L
+  SAMPLE_L TOP_RESET_L CAL_SEL_L ZERO_L DRV_EN_L
+  D11_L D10_L D9_L D8_L D7_L D6_L D5_L D4_L D3_L D2_L D1_L D0_L COMP_CLK_L
+  ATT11_L ATT10_L ATT9_L ATT8_L ATT7_L ATT6_L ATT5_L ATT4_L ATT3_L ATT2_L ATT1_L ATT0_L
+  GNG_EN_L] null logic_calmode
.model logic_calmode d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/dufcal_calmode.vvp"] delay=150p

Ain [CLK_B RST_N_B CAL_START_B COMP_P_B COMP_N_B]
+ [CLK_L RST_N_L CAL_START_L COMP_P_L COMP_N_L] logic_input
.model logic_input adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p)

Aout [R11_L R10_L R9_L R8_L R7_L R6_L R5_L R4_L R3_L R2_L R1_L R0_L STROBE_L
+  SAMPLE_L TOP_RESET_L CAL_SEL_L ZERO_L DRV_EN_L
+  D11_L D10_L D9_L D8_L D7_L D6_L D5_L D4_L D3_L D2_L D1_L D0_L COMP_CLK_L
+  ATT11_L ATT10_L ATT9_L ATT8_L ATT7_L ATT6_L ATT5_L ATT4_L ATT3_L ATT2_L ATT1_L ATT0_L
+  GNG_EN_L]
+ [R11 R10 R9 R8 R7 R6 R5 R4 R3 R2 R1 R0 STROBE
+  SAMPLE_Q TOP_RESET_Q CAL_SEL_Q ZERO_Q DRV_EN_Q
+  D11_Q D10_Q D9_Q D8_Q D7_Q D6_Q D5_Q D4_Q D3_Q D2_Q D1_Q D0_Q COMP_CLK_Q
+  ATT11_Q ATT10_Q ATT9_Q ATT8_Q ATT7_Q ATT6_Q ATT5_Q ATT4_Q ATT3_Q ATT2_Q ATT1_Q ATT0_Q
+  GNG_EN_Q] logic_output
.model logic_output dac_bridge(out_low=0 out_high={vddd} t_rise=60p t_fall=60p)

XinCLK       CLK_B       CLK       VDDD 0 sg13g2_buf_2
XinRST_N     RST_N_B     RST_N     VDDD 0 sg13g2_buf_1
XinCAL_START CAL_START_B CAL_START VDDD 0 sg13g2_buf_1

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

* Simulator settings as in the top bench. Conversion 0 converts VIN at
* mid-scale and gives the offset. Conversions 1 to 3 run at ATT11 alone, 4 to
* 6 at ATT10 alone and 7 to 9 at ATT9 alone.
.option klu
.control
set num_threads=1
set xtrtol=7
option reltol=1e-3 method=trap
save v(VDDD) v(STROBE) v(R11) v(R10) v(R9) v(R8) v(R7) v(R6) v(R5) v(R4) v(R3) v(R2) v(R1) v(R0)
+ v(xanalog.gngp) v(xanalog.gngn) v(xanalog.SAMPLE) v(xanalog.CAL_SEL) v(xanalog.CALP) v(xanalog.CALN)
tran 5n 13.25u uic
set wr_singlescale
set wr_vecnames
wrdata calcodes.dat v(VDDD) v(STROBE) v(R11) v(R10) v(R9) v(R8) v(R7) v(R6) v(R5) v(R4) v(R3) v(R2) v(R1) v(R0)
+ v(xanalog.gngp) v(xanalog.gngn) v(xanalog.SAMPLE) v(xanalog.CAL_SEL) v(xanalog.CALP) v(xanalog.CALN)
.endc

.end
