comparator offset of one mismatch sample from two decisions
* ------------------------------------------------------------------------------
* mismatch_offset.sp  Comparator offset from two decisions
* ------------------------------------------------------------------------------

* Template of scripts/mismatch.py, which fills in the paths and the step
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

* TOPN minus TOPP is set by the operating point through 10 Mohm, and the
* plates keep their charge over the 5 ns of each decision
VOFFP topp_set vcm 0
VOFFN topn_set vcm 0
RSETP topp_set topp 10meg
RSETN topn_set topn 10meg

* ------------------------------------------------------------------------------
* Converter
* ------------------------------------------------------------------------------

* The DAC is the first instance, as in the weight deck
XDAC  topp topn
+ bp11 bp10 bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0
+ bn11 bn10 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 0 cdac

XCORE topp topn
+ bp11 bp10 bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0
+ bn11 bn10 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0
+ d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
+ drv_en zero comp_clk comp_p comp_n vrefp vrefn vdda 0 core

* logic receivers
XRP   comp_p_b comp_p vddd 0 sg13g2_buf_1
XRN   comp_n_b comp_n vddd 0 sg13g2_buf_1
CRP   comp_p_b 0 5f
CRN   comp_n_b 0 5f

* ------------------------------------------------------------------------------
* Controls through kit buffers
* ------------------------------------------------------------------------------

* One evaluation starts at 0.5 ns, with the array at the mid code
VCLK  clk_q  0 pulse(0 {vddd} 0.5n 0.2n 0.2n 20n 40n)
VHIGH high_q 0 {vddd}

XBCK  comp_clk clk_q  vddd 0 sg13g2_buf_2
XBEN  drv_en   high_q vddd 0 sg13g2_buf_4
XBZ   zero     0      vddd 0 sg13g2_buf_4
XBD11 d11      high_q vddd 0 sg13g2_buf_2
XBD10 d10      0      vddd 0 sg13g2_buf_2
XBD9  d9       0      vddd 0 sg13g2_buf_2
XBD8  d8       0      vddd 0 sg13g2_buf_2
XBD7  d7       0      vddd 0 sg13g2_buf_2
XBD6  d6       0      vddd 0 sg13g2_buf_2
XBD5  d5       0      vddd 0 sg13g2_buf_2
XBD4  d4       0      vddd 0 sg13g2_buf_2
XBD3  d3       0      vddd 0 sg13g2_buf_2
XBD2  d2       0      vddd 0 sg13g2_buf_2
XBD1  d1       0      vddd 0 sg13g2_buf_2
XBD0  d0       0      vddd 0 sg13g2_buf_2

* The latch holds either state at the operating point, so one is suggested.
* Direct Newton iterations fail on this circuit, so gmin stepping starts at once.
.nodeset v(comp_p)=0 v(comp_n)={vdd}
.option noopiter

* ------------------------------------------------------------------------------
* Decisions
* ------------------------------------------------------------------------------

* The second input lies @STEP@ V toward the threshold that the first decision
* points to. The decision is read at the comparator outputs, because the SR
* latch holds both of its outputs low while they regenerate slowly near the
* threshold. The script reads both runs from the data file.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite
save topp topn xcore.cp xcore.cn comp_p comp_n

tran 0.25n 5n
wrdata @DATA@ v(topp) v(topn) v(xcore.cp) v(xcore.cn) v(comp_p) v(comp_n)
meas tran first_p find v(xcore.cp) at=4.9n
meas tran first_n find v(xcore.cn) at=4.9n
if first_p gt first_n
  let second = -@STEP@
else
  let second = @STEP@
end

alter voffp dc = -second/2
alter voffn dc = second/2
tran 0.25n 5n
wrdata @DATA@ v(topp) v(topn) v(xcore.cp) v(xcore.cn) v(comp_p) v(comp_n)
.endc

.end
