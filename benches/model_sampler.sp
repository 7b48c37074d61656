input tracking of the model: a differential step through the boosted switches
* ------------------------------------------------------------------------------
* model_sampler.sp  Tracking of VIN onto the DAC after a step
* ------------------------------------------------------------------------------

* Template of scripts/model_parameters.py, which fills in the paths
.include @HEADER@
.include @NETLIST@

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------

VDDA  vdda     0 {vdd}
VDDD  vddd     0 {vddd}
VREFP refp_src 0 1.0125
VREFN refn_src 0 0.1875
VCM   vcm_src  0 0.6
RREFP refp_src vrefp 10
RREFN refn_src vrefn 10
RVCM  vcm_src  vcm   10

* 0.4 V differential step at 20 ns, 16 ns into sampling, behind 1 kohm a
* side. The fit does not need the first sampling settled at a slow corner.
VINP  vinp_src 0 pwl(0 0.5 20n 0.5 20.05n 0.7)
VINN  vinn_src 0 pwl(0 0.7 20n 0.7 20.05n 0.5)
RINP  vinp_src vinp 1k
RINN  vinn_src vinn 1k

* OUT idle at VCM on its bias
ROUTP vcm outp 1meg
ROUTN vcm outn 1meg

* ------------------------------------------------------------------------------
* Controls through kit buffers
* ------------------------------------------------------------------------------

* The drivers hold the first test state at the operating point and let go at
* 2 ns, and SAMPLE rises at 4 ns, as at the start of a conversion. TOP_RESET
* stays low, because the operating point already holds the top plates at VCM,
* where the reset of cycle 15 leaves them.
VDRV  drv_q    0 pwl(0 {vddd} 2n {vddd} 2.2n 0)
VSAM  sample_q 0 pwl(0 0 4n 0 4.2n {vddd})
VHIGH high_q   0 {vddd}

XBS   sample    sample_q vddd 0 sg13g2_buf_4
XBTR  top_reset 0        vddd 0 sg13g2_buf_2
XBC   cal_sel   0        vddd 0 sg13g2_buf_2
XBZ   zero      0        vddd 0 sg13g2_buf_4
XBEN  drv_en    drv_q    vddd 0 sg13g2_buf_4
XBCK  comp_clk  0        vddd 0 sg13g2_buf_2
XBD11 d11       high_q   vddd 0 sg13g2_buf_2
XBD10 d10       0        vddd 0 sg13g2_buf_2
XBD9  d9        0        vddd 0 sg13g2_buf_2
XBD8  d8        0        vddd 0 sg13g2_buf_2
XBD7  d7        0        vddd 0 sg13g2_buf_2
XBD6  d6        0        vddd 0 sg13g2_buf_2
XBD5  d5        0        vddd 0 sg13g2_buf_2
XBD4  d4        0        vddd 0 sg13g2_buf_2
XBD3  d3        0        vddd 0 sg13g2_buf_2
XBD2  d2        0        vddd 0 sg13g2_buf_2
XBD1  d1        0        vddd 0 sg13g2_buf_2
XBD0  d0        0        vddd 0 sg13g2_buf_2

* ------------------------------------------------------------------------------
* Blocks
* ------------------------------------------------------------------------------

XSAM  vinp vinn outp outn topp topn
+ bp11 bp10 bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0
+ bn11 bn10 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0
+ vcm sample top_reset cal_sel zero vdda 0 sampler

XDAC  topp topn
+ bp11 bp10 bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0
+ bn11 bn10 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 0 cdac

XCORE topp topn
+ bp11 bp10 bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0
+ bn11 bn10 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0
+ d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
+ drv_en zero comp_clk comp_p comp_n vrefp vrefn vdda 0 core

CCP   comp_p 0 5f
CCN   comp_n 0 5f

* A released top plate carries only capacitors and off switches
RTOPP vcm topp 10g
RTOPN vcm topn 10g

* ------------------------------------------------------------------------------
* Measurement
* ------------------------------------------------------------------------------

* The latch holds either state at the operating point, so one is suggested.
* Direct Newton iterations fail on this circuit, so gmin stepping starts at once.
.nodeset v(comp_p)=0 v(comp_n)={vdd}
.option noopiter

* The script fits the settling of the DAC charge from the written plates. The
* run covers six time constants at slow_cold, and a print step of 0.5 ns
* lets the step adapt, which gave the same time constant within 0.2% as 0.1 ns
* in two thirds of the time.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vinp vinn topp topn bp11 bp10 bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0
+ bn11 bn10 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0
tran 0.5n 70n
wrdata model_sampler.dat v(vinp) v(vinn) v(topp) v(topn)
+ v(bp11) v(bp10) v(bp9) v(bp8) v(bp7) v(bp6) v(bp5) v(bp4) v(bp3) v(bp2) v(bp1) v(bp0)
+ v(bn11) v(bn10) v(bn9) v(bn8) v(bn7) v(bn6) v(bn5) v(bn4) v(bn3) v(bn2) v(bn1) v(bn0)
.endc

.end
