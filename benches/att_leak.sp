att_leak: attenuator output level in conversion, held against leakage
* ------------------------------------------------------------------------------
* att_leak.sp  Attenuator output level against gate leakage
* ------------------------------------------------------------------------------

.include ../circuits/attenuator.spice
.include ../circuits/sampler.spice
.include ../circuits/cdac.spice
.include ../circuits/core.spice

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------

Vdda  VDDA 0 {vdd}
Vddd  VDDD 0 {vddd}
Vrefp refp_src 0 1.0125
Vrefn refn_src 0 0.1875
Vcm   vcm_src  0 0.6
Rrefp refp_src VREFP 10
Rrefn refn_src VREFN 10
Rcm   vcm_src  VCM   10

* Generator output at its mid-rail behind its 2 kohm isolation resistors
Vgng  gng_src 0 {vddh/2}
Rgp   gng_src GNGP 2k
Rgn   gng_src GNGN 2k

* Input held at mid-scale through its source resistance
Rinp  vcm_src VINP 1k
Rinn  vcm_src VINN 1k

* ------------------------------------------------------------------------------
* Controls through kit buffers
* ------------------------------------------------------------------------------

* Calibration mode between two samplings: SAMPLE and TOP_RESET low, drivers
* holding the first test state, ATT11 alone, so that every other attenuator
* gate is off.
Vhigh high_src 0 {vddd}

XdrvSAMPLE   SAMPLE    0        VDDD 0 sg13g2_buf_4
XdrvRESET    TOP_RESET 0        VDDD 0 sg13g2_buf_2
XdrvCAL_SEL  CAL_SEL   high_src VDDD 0 sg13g2_buf_2
XdrvZERO     ZERO      0        VDDD 0 sg13g2_buf_4
XdrvDRV_EN   DRV_EN    high_src VDDD 0 sg13g2_buf_4
XdrvCOMP_CLK COMP_CLK  0        VDDD 0 sg13g2_buf_2
XdrvD11      D11       high_src VDDD 0 sg13g2_buf_2
XdrvD10 D10 0 VDDD 0 sg13g2_buf_2
XdrvD9  D9  0 VDDD 0 sg13g2_buf_2
XdrvD8  D8  0 VDDD 0 sg13g2_buf_2
XdrvD7  D7  0 VDDD 0 sg13g2_buf_2
XdrvD6  D6  0 VDDD 0 sg13g2_buf_2
XdrvD5  D5  0 VDDD 0 sg13g2_buf_2
XdrvD4  D4  0 VDDD 0 sg13g2_buf_2
XdrvD3  D3  0 VDDD 0 sg13g2_buf_2
XdrvD2  D2  0 VDDD 0 sg13g2_buf_2
XdrvD1  D1  0 VDDD 0 sg13g2_buf_2
XdrvD0  D0  0 VDDD 0 sg13g2_buf_2

XdrvATT11 ATT11 high_src VDDD 0 sg13g2_buf_1
XdrvATT10 ATT10 0 VDDD 0 sg13g2_buf_1
XdrvATT9  ATT9  0 VDDD 0 sg13g2_buf_1
XdrvATT8  ATT8  0 VDDD 0 sg13g2_buf_1
XdrvATT7  ATT7  0 VDDD 0 sg13g2_buf_1
XdrvATT6  ATT6  0 VDDD 0 sg13g2_buf_1
XdrvATT5  ATT5  0 VDDD 0 sg13g2_buf_1
XdrvATT4  ATT4  0 VDDD 0 sg13g2_buf_1
XdrvATT3  ATT3  0 VDDD 0 sg13g2_buf_1
XdrvATT2  ATT2  0 VDDD 0 sg13g2_buf_1
XdrvATT1  ATT1  0 VDDD 0 sg13g2_buf_1
XdrvATT0  ATT0  0 VDDD 0 sg13g2_buf_1

* ------------------------------------------------------------------------------
* Blocks
* ------------------------------------------------------------------------------

Xatt GNGP GNGN OUTP OUTN
+ ATT11 ATT10 ATT9 ATT8 ATT7 ATT6 ATT5 ATT4 ATT3 ATT2 ATT1 ATT0
+ CAL_SEL SAMPLE VCM VDDA 0 attenuator
Xsam VINP VINN OUTP OUTN TOPP TOPN
+ BP11 BP10 BP9 BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0
+ BN11 BN10 BN9 BN8 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0
+ VCM SAMPLE TOP_RESET CAL_SEL ZERO VDDA 0 sampler
Xdac TOPP TOPN
+ BP11 BP10 BP9 BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0
+ BN11 BN10 BN9 BN8 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0
+ 0 cdac
Xcore TOPP TOPN
+ BP11 BP10 BP9 BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0
+ BN11 BN10 BN9 BN8 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0
+ D11 D10 D9 D8 D7 D6 D5 D4 D3 D2 D1 D0
+ DRV_EN ZERO COMP_CLK COMP_P COMP_N VREFP VREFN VDDA 0 core

Ccomp_p COMP_P 0 5f
Ccomp_n COMP_N 0 5f

* The released top plates carry only capacitors and off switches, so each
* gets a 10 Gohm path to VCM to give the operating point a solution.
Rtopp VCM TOPP 10g
Rtopn VCM TOPN 10g

* ------------------------------------------------------------------------------
* Measurement
* ------------------------------------------------------------------------------

* The differential offset of OUT is what the calibration-mode mean carries
* and the zero-mode offset does not see.
.control
set num_threads=1
op
let out_cm_v = (v(OUTP) + v(OUTN))/2
let out_offset_lsb = (v(OUTP) - v(OUTN))/1.5625m
let out_offset_abs_lsb = abs(out_offset_lsb)
print out_cm_v out_offset_lsb out_offset_abs_lsb
.endc

.end
