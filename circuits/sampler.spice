* ------------------------------------------------------------------------------
* sampler.spice  Bottom-plate sampling switches and top-plate switches
* ------------------------------------------------------------------------------

.include switches.spice
.include boost.spice

.subckt sampler VINP VINN CALP CALN TOPP TOPN
+ BP11 BP10 BP9 BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0
+ BN11 BN10 BN9 BN8 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0
+ VCM SAMPLE TOP_RESET CAL_SEL ZERO VDDA VSS

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------

* Receivers
XRS SAMPLE    SAMPLE_N VDDA VSS receiver
XRT TOP_RESET RESET_N  VDDA VSS receiver
XRZ ZERO      ZERO_N   VDDA VSS receiver
XRC CAL_SEL   CAL_N    VDDA VSS receiver
XIC CAL_N     CAL      VDDA VSS inverter

* Top-plate switch drive, SAMPLE or TOP_RESET
XIT SAMPLE_N RESET_N TOP_EN VDDA VSS nand2 wn=2u wp=2u  $ 32 um of top-switch gate, NMOS stack of two

* The bottom-plate switches follow SAMPLE alone, so that the top-plate reset
* closes no input or calibration switch. On SAMPLE falling this chain holds
* them until the top plates are released.
XD1 SAMPLE_N D1       VDDA VSS delay_stage
XD2 D1       D2       VDDA VSS delay_stage
XD3 D2       D3       VDDA VSS delay_stage
XD4 D3       D4       VDDA VSS delay_stage
XD5 D4       D5       VDDA VSS delay_stage
XD6 D5       D6       VDDA VSS delay_stage
XD7 D6       D7       VDDA VSS delay_stage
XD8 D7       D8       VDDA VSS delay_stage
XD9 D8       SAMPLE_D VDDA VSS delay_stage             $ 0.74 ns of order at fast_cold

* Boosted input switches: SAMPLE and not ZERO and not CAL_SEL
XNB SAMPLE_D ZERO_N CAL_N CLKB VDDA VSS nand3 wn=1.8u wp=0.9u  $ CLKB of both boost circuits
XIB CLKB     CLK          VDDA VSS inverter wn=0.6u wp=1.2u

* Calibration gates: SAMPLE and not ZERO and CAL_SEL
XNC SAMPLE_D ZERO_N CAL   CAL_N3 VDDA VSS nand3
XIC1 CAL_N3  CAL_EN       VDDA VSS inverter wn=1u wp=2u  $ 32 um of gate at L = 0.8u
XIC2 CAL_EN  CAL_ENB      VDDA VSS inverter wn=1u wp=2u

* ------------------------------------------------------------------------------
* Top-plate switches
* ------------------------------------------------------------------------------

* NMOS only, because the well junction of a PMOS leaked several nA into a
* released top plate at 125 C. The long channel lowers the threshold enough
* for 1.7 kohm at VCM with VDDA = 1.08 V and -40 C.
XTP TOPP TOP_EN VCM VSS sg13_lv_nmos w=16u l=1u ng=4   $ 1.7 kohm at slow_cold, below 1 nA off at 125 C
XTN TOPN TOP_EN VCM VSS sg13_lv_nmos w=16u l=1u ng=4

* ------------------------------------------------------------------------------
* Input switches
* ------------------------------------------------------------------------------

XBP VINP GATEP CLK CLKB VDDA VSS boost
XBN VINN GATEN CLK CLKB VDDA VSS boost

* Widths follow the weights, 2 um for 512 units, down to the minimum width,
* for 1.1 pF behind at most 1.25 kohm in the MSB at slow_cold
XSP11 VINP GATEP BP11 VSS sg13_lv_nmos w=2u     l=0.13u ng=2
XSP10 VINP GATEP BP10 VSS sg13_lv_nmos w=1u     l=0.13u ng=1
XSP9  VINP GATEP BP9  VSS sg13_lv_nmos w=0.5u   l=0.13u ng=1
XSP8  VINP GATEP BP8  VSS sg13_lv_nmos w=0.15u  l=0.13u ng=1
XSP7  VINP GATEP BP7  VSS sg13_lv_nmos w=0.25u  l=0.13u ng=1
XSP6  VINP GATEP BP6  VSS sg13_lv_nmos w=0.15u  l=0.13u ng=1
XSP5  VINP GATEP BP5  VSS sg13_lv_nmos w=0.15u  l=0.13u ng=1
XSP4  VINP GATEP BP4  VSS sg13_lv_nmos w=0.15u  l=0.13u ng=1
XSP3  VINP GATEP BP3  VSS sg13_lv_nmos w=0.15u  l=0.13u ng=1
XSP2  VINP GATEP BP2  VSS sg13_lv_nmos w=0.15u  l=0.13u ng=1
XSP1  VINP GATEP BP1  VSS sg13_lv_nmos w=0.15u  l=0.13u ng=1
XSP0  VINP GATEP BP0  VSS sg13_lv_nmos w=0.15u  l=0.13u ng=1

XSN11 VINN GATEN BN11 VSS sg13_lv_nmos w=2u     l=0.13u ng=2
XSN10 VINN GATEN BN10 VSS sg13_lv_nmos w=1u     l=0.13u ng=1
XSN9  VINN GATEN BN9  VSS sg13_lv_nmos w=0.5u   l=0.13u ng=1
XSN8  VINN GATEN BN8  VSS sg13_lv_nmos w=0.15u  l=0.13u ng=1
XSN7  VINN GATEN BN7  VSS sg13_lv_nmos w=0.25u  l=0.13u ng=1
XSN6  VINN GATEN BN6  VSS sg13_lv_nmos w=0.15u  l=0.13u ng=1
XSN5  VINN GATEN BN5  VSS sg13_lv_nmos w=0.15u  l=0.13u ng=1
XSN4  VINN GATEN BN4  VSS sg13_lv_nmos w=0.15u  l=0.13u ng=1
XSN3  VINN GATEN BN3  VSS sg13_lv_nmos w=0.15u  l=0.13u ng=1
XSN2  VINN GATEN BN2  VSS sg13_lv_nmos w=0.15u  l=0.13u ng=1
XSN1  VINN GATEN BN1  VSS sg13_lv_nmos w=0.15u  l=0.13u ng=1
XSN0  VINN GATEN BN0  VSS sg13_lv_nmos w=0.15u  l=0.13u ng=1

* ------------------------------------------------------------------------------
* Calibration gates
* ------------------------------------------------------------------------------

* Widths follow the weights, 4 um for 512 units, for 4.2 kohm and 4.6 ns at
* worst over 0 to VDDA at slow_cold
XCP11 CALP BP11 CAL_EN CAL_ENB VDDA VSS tgate wn=4u     wp=5.333u ngn=2 ngp=2
XCP10 CALP BP10 CAL_EN CAL_ENB VDDA VSS tgate wn=2u     wp=2.667u ngn=1 ngp=1
XCP9  CALP BP9  CAL_EN CAL_ENB VDDA VSS tgate wn=1u     wp=1.333u ngn=1 ngp=1
XCP8  CALP BP8  CAL_EN CAL_ENB VDDA VSS tgate wn=0.25u  wp=0.333u ngn=1 ngp=1
XCP7  CALP BP7  CAL_EN CAL_ENB VDDA VSS tgate wn=0.5u   wp=0.667u ngn=1 ngp=1
XCP6  CALP BP6  CAL_EN CAL_ENB VDDA VSS tgate wn=0.25u  wp=0.333u ngn=1 ngp=1
XCP5  CALP BP5  CAL_EN CAL_ENB VDDA VSS tgate wn=0.15u  wp=0.2u   ngn=1 ngp=1
XCP4  CALP BP4  CAL_EN CAL_ENB VDDA VSS tgate wn=0.15u  wp=0.2u   ngn=1 ngp=1
XCP3  CALP BP3  CAL_EN CAL_ENB VDDA VSS tgate wn=0.15u  wp=0.2u   ngn=1 ngp=1
XCP2  CALP BP2  CAL_EN CAL_ENB VDDA VSS tgate wn=0.15u  wp=0.2u   ngn=1 ngp=1
XCP1  CALP BP1  CAL_EN CAL_ENB VDDA VSS tgate wn=0.15u  wp=0.2u   ngn=1 ngp=1
XCP0  CALP BP0  CAL_EN CAL_ENB VDDA VSS tgate wn=0.15u  wp=0.2u   ngn=1 ngp=1

XCN11 CALN BN11 CAL_EN CAL_ENB VDDA VSS tgate wn=4u     wp=5.333u ngn=2 ngp=2
XCN10 CALN BN10 CAL_EN CAL_ENB VDDA VSS tgate wn=2u     wp=2.667u ngn=1 ngp=1
XCN9  CALN BN9  CAL_EN CAL_ENB VDDA VSS tgate wn=1u     wp=1.333u ngn=1 ngp=1
XCN8  CALN BN8  CAL_EN CAL_ENB VDDA VSS tgate wn=0.25u  wp=0.333u ngn=1 ngp=1
XCN7  CALN BN7  CAL_EN CAL_ENB VDDA VSS tgate wn=0.5u   wp=0.667u ngn=1 ngp=1
XCN6  CALN BN6  CAL_EN CAL_ENB VDDA VSS tgate wn=0.25u  wp=0.333u ngn=1 ngp=1
XCN5  CALN BN5  CAL_EN CAL_ENB VDDA VSS tgate wn=0.15u  wp=0.2u   ngn=1 ngp=1
XCN4  CALN BN4  CAL_EN CAL_ENB VDDA VSS tgate wn=0.15u  wp=0.2u   ngn=1 ngp=1
XCN3  CALN BN3  CAL_EN CAL_ENB VDDA VSS tgate wn=0.15u  wp=0.2u   ngn=1 ngp=1
XCN2  CALN BN2  CAL_EN CAL_ENB VDDA VSS tgate wn=0.15u  wp=0.2u   ngn=1 ngp=1
XCN1  CALN BN1  CAL_EN CAL_ENB VDDA VSS tgate wn=0.15u  wp=0.2u   ngn=1 ngp=1
XCN0  CALN BN0  CAL_EN CAL_ENB VDDA VSS tgate wn=0.15u  wp=0.2u   ngn=1 ngp=1

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------

Cw_vinp  VINP    VSS 15f
Cw_vinn  VINN    VSS 15f
Cw_calp  CALP    VSS 20f
Cw_caln  CALN    VSS 20f
Cw_gatep GATEP   VSS 5f
Cw_gaten GATEN   VSS 5f
Cw_en    CAL_EN  VSS 10f
Cw_enb   CAL_ENB VSS 10f
Cw_top   TOP_EN  VSS 10f
.ends sampler
