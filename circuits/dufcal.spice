* ------------------------------------------------------------------------------
* dufcal.spice  Top level of the dufcal converter macro
* ------------------------------------------------------------------------------

.include gng.spice
.include attenuator.spice
.include sampler.spice
.include cdac.spice
.include core.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.subckt dufcal_analog VINP VINN VREFP VREFN VCM
+ SAMPLE_Q TOP_RESET_Q CAL_SEL_Q ZERO_Q DRV_EN_Q COMP_CLK_Q GNG_EN_Q
+ D11_Q D10_Q D9_Q D8_Q D7_Q D6_Q D5_Q D4_Q D3_Q D2_Q D1_Q D0_Q
+ ATT11_Q ATT10_Q ATT9_Q ATT8_Q ATT7_Q ATT6_Q ATT5_Q ATT4_Q ATT3_Q ATT2_Q ATT1_Q ATT0_Q
+ COMP_P_B COMP_N_B VDDA VDDD VDDH VSS

* ------------------------------------------------------------------------------
* Analog blocks
* ------------------------------------------------------------------------------

Xgng GNGP GNGN GNG_EN VDDD VDDH VSS gng

Xattenuator GNGP GNGN CALP CALN
+ ATT11 ATT10 ATT9 ATT8 ATT7 ATT6 ATT5 ATT4 ATT3 ATT2 ATT1 ATT0
+ CAL_SEL SAMPLE VCM VDDA VSS attenuator

Xsampler VINP VINN CALP CALN TOPP TOPN
+ BP11 BP10 BP9 BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0
+ BN11 BN10 BN9 BN8 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0
+ VCM SAMPLE TOP_RESET CAL_SEL ZERO VDDA VSS sampler

Xcdac TOPP TOPN
+ BP11 BP10 BP9 BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0
+ BN11 BN10 BN9 BN8 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0
+ VSS cdac

Xcore TOPP TOPN
+ BP11 BP10 BP9 BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0
+ BN11 BN10 BN9 BN8 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0
+ D11 D10 D9 D8 D7 D6 D5 D4 D3 D2 D1 D0
+ DRV_EN ZERO COMP_CLK COMP_P COMP_N VREFP VREFN VDDA VSS core

* ------------------------------------------------------------------------------
* Logic interface
* ------------------------------------------------------------------------------

* Control line drivers
XoutSAMPLE    SAMPLE    SAMPLE_Q    VDDD VSS sg13g2_buf_4
XoutTOP_RESET TOP_RESET TOP_RESET_Q VDDD VSS sg13g2_buf_2
XoutCAL_SEL   CAL_SEL   CAL_SEL_Q   VDDD VSS sg13g2_buf_2
XoutZERO      ZERO      ZERO_Q      VDDD VSS sg13g2_buf_4
XoutDRV_EN    DRV_EN    DRV_EN_Q    VDDD VSS sg13g2_buf_4
XoutCOMP_CLK  COMP_CLK  COMP_CLK_Q  VDDD VSS sg13g2_buf_2
XoutGNG_EN    GNG_EN    GNG_EN_Q    VDDD VSS sg13g2_buf_1
XoutD11 D11 D11_Q VDDD VSS sg13g2_buf_2
XoutD10 D10 D10_Q VDDD VSS sg13g2_buf_2
XoutD9  D9  D9_Q  VDDD VSS sg13g2_buf_2
XoutD8  D8  D8_Q  VDDD VSS sg13g2_buf_2
XoutD7  D7  D7_Q  VDDD VSS sg13g2_buf_2
XoutD6  D6  D6_Q  VDDD VSS sg13g2_buf_2
XoutD5  D5  D5_Q  VDDD VSS sg13g2_buf_2
XoutD4  D4  D4_Q  VDDD VSS sg13g2_buf_2
XoutD3  D3  D3_Q  VDDD VSS sg13g2_buf_2
XoutD2  D2  D2_Q  VDDD VSS sg13g2_buf_2
XoutD1  D1  D1_Q  VDDD VSS sg13g2_buf_2
XoutD0  D0  D0_Q  VDDD VSS sg13g2_buf_2
XoutATT11 ATT11 ATT11_Q VDDD VSS sg13g2_buf_1
XoutATT10 ATT10 ATT10_Q VDDD VSS sg13g2_buf_1
XoutATT9  ATT9  ATT9_Q  VDDD VSS sg13g2_buf_1
XoutATT8  ATT8  ATT8_Q  VDDD VSS sg13g2_buf_1
XoutATT7  ATT7  ATT7_Q  VDDD VSS sg13g2_buf_1
XoutATT6  ATT6  ATT6_Q  VDDD VSS sg13g2_buf_1
XoutATT5  ATT5  ATT5_Q  VDDD VSS sg13g2_buf_1
XoutATT4  ATT4  ATT4_Q  VDDD VSS sg13g2_buf_1
XoutATT3  ATT3  ATT3_Q  VDDD VSS sg13g2_buf_1
XoutATT2  ATT2  ATT2_Q  VDDD VSS sg13g2_buf_1
XoutATT1  ATT1  ATT1_Q  VDDD VSS sg13g2_buf_1
XoutATT0  ATT0  ATT0_Q  VDDD VSS sg13g2_buf_1

* Comparator receivers
XinCOMP_P    COMP_P_B    COMP_P    VDDD VSS sg13g2_buf_1
XinCOMP_N    COMP_N_B    COMP_N    VDDD VSS sg13g2_buf_1

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------

* Control lines run about 150 um across the macro, 0.2 fF/um
Cw_SAMPLE    SAMPLE    VSS 30f
Cw_TOP_RESET TOP_RESET VSS 30f
Cw_CAL_SEL   CAL_SEL   VSS 30f
Cw_ZERO      ZERO      VSS 30f
Cw_DRV_EN    DRV_EN    VSS 30f
Cw_COMP_CLK  COMP_CLK  VSS 20f
Cw_GNG_EN    GNG_EN    VSS 40f
Cw_COMP_P    COMP_P    VSS 20f
Cw_COMP_N    COMP_N    VSS 20f

.ends dufcal_analog

.subckt dufcal VINP VINN VREFP VREFN VCM CLK RST_N CAL_START
+ CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0
+ VALID CAL_DONE CAL_FAIL VDDA VDDD VDDH VSS

Xanalog VINP VINN VREFP VREFN VCM
+ SAMPLE_Q TOP_RESET_Q CAL_SEL_Q ZERO_Q DRV_EN_Q COMP_CLK_Q GNG_EN_Q
+ D11_Q D10_Q D9_Q D8_Q D7_Q D6_Q D5_Q D4_Q D3_Q D2_Q D1_Q D0_Q
+ ATT11_Q ATT10_Q ATT9_Q ATT8_Q ATT7_Q ATT6_Q ATT5_Q ATT4_Q ATT3_Q ATT2_Q ATT1_Q ATT0_Q
+ COMP_P_B COMP_N_B VDDA VDDD VDDH VSS dufcal_analog

* ------------------------------------------------------------------------------
* Logic
* ------------------------------------------------------------------------------

* The synthesised block is simulated as its RTL in Icarus. Its flip-flop
* outputs are modelled by the bridges, and every line then passes through a
* kit buffer on VDDD, so the analog blocks see real edges and VDDD levels.
Alogic [CLK_L RST_N_L CAL_START_L COMP_P_L COMP_N_L]
+ [CODE9_L CODE8_L CODE7_L CODE6_L CODE5_L CODE4_L CODE3_L CODE2_L CODE1_L CODE0_L
+  VALID_L CAL_DONE_L CAL_FAIL_L SAMPLE_L TOP_RESET_L CAL_SEL_L ZERO_L DRV_EN_L
+  D11_L D10_L D9_L D8_L D7_L D6_L D5_L D4_L D3_L D2_L D1_L D0_L COMP_CLK_L
+  ATT11_L ATT10_L ATT9_L ATT8_L ATT7_L ATT6_L ATT5_L ATT4_L ATT3_L ATT2_L ATT1_L ATT0_L
+  GNG_EN_L] null logic_rtl
.model logic_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/dufcal_logic.vvp"] delay=150p

Ain [CLK_B RST_N_B CAL_START_B COMP_P_B COMP_N_B]
+ [CLK_L RST_N_L CAL_START_L COMP_P_L COMP_N_L] logic_input
.model logic_input adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p)

Aout [CODE9_L CODE8_L CODE7_L CODE6_L CODE5_L CODE4_L CODE3_L CODE2_L CODE1_L CODE0_L
+  VALID_L CAL_DONE_L CAL_FAIL_L SAMPLE_L TOP_RESET_L CAL_SEL_L ZERO_L DRV_EN_L
+  D11_L D10_L D9_L D8_L D7_L D6_L D5_L D4_L D3_L D2_L D1_L D0_L COMP_CLK_L
+  ATT11_L ATT10_L ATT9_L ATT8_L ATT7_L ATT6_L ATT5_L ATT4_L ATT3_L ATT2_L ATT1_L ATT0_L
+  GNG_EN_L]
+ [CODE9_Q CODE8_Q CODE7_Q CODE6_Q CODE5_Q CODE4_Q CODE3_Q CODE2_Q CODE1_Q CODE0_Q
+  VALID_Q CAL_DONE_Q CAL_FAIL_Q SAMPLE_Q TOP_RESET_Q CAL_SEL_Q ZERO_Q DRV_EN_Q
+  D11_Q D10_Q D9_Q D8_Q D7_Q D6_Q D5_Q D4_Q D3_Q D2_Q D1_Q D0_Q COMP_CLK_Q
+  ATT11_Q ATT10_Q ATT9_Q ATT8_Q ATT7_Q ATT6_Q ATT5_Q ATT4_Q ATT3_Q ATT2_Q ATT1_Q ATT0_Q
+  GNG_EN_Q] logic_output
.model logic_output dac_bridge(out_low=0 out_high={vddd} t_rise=60p t_fall=60p)

* Input receivers
XinCLK       CLK_B       CLK       VDDD VSS sg13g2_buf_2
XinRST_N     RST_N_B     RST_N     VDDD VSS sg13g2_buf_1
XinCAL_START CAL_START_B CAL_START VDDD VSS sg13g2_buf_1


* Output pins
XoutCODE9 CODE9 CODE9_Q VDDD VSS sg13g2_buf_1
XoutCODE8 CODE8 CODE8_Q VDDD VSS sg13g2_buf_1
XoutCODE7 CODE7 CODE7_Q VDDD VSS sg13g2_buf_1
XoutCODE6 CODE6 CODE6_Q VDDD VSS sg13g2_buf_1
XoutCODE5 CODE5 CODE5_Q VDDD VSS sg13g2_buf_1
XoutCODE4 CODE4 CODE4_Q VDDD VSS sg13g2_buf_1
XoutCODE3 CODE3 CODE3_Q VDDD VSS sg13g2_buf_1
XoutCODE2 CODE2 CODE2_Q VDDD VSS sg13g2_buf_1
XoutCODE1 CODE1 CODE1_Q VDDD VSS sg13g2_buf_1
XoutCODE0 CODE0 CODE0_Q VDDD VSS sg13g2_buf_1
XoutVALID    VALID    VALID_Q    VDDD VSS sg13g2_buf_1
XoutCAL_DONE CAL_DONE CAL_DONE_Q VDDD VSS sg13g2_buf_1
XoutCAL_FAIL CAL_FAIL CAL_FAIL_Q VDDD VSS sg13g2_buf_1

.ends dufcal
