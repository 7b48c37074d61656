comparator resolution time at 0.8 mV from the DAC at VCM
* ------------------------------------------------------------------------------
* comparator.sp  Comparator resolution time from the DAC
* ------------------------------------------------------------------------------

.include ../circuits/cdac.spice
.include ../circuits/core.spice

* TOPN minus TOPP at the measured evaluation, run with both signs
.param vdiff=0.8m
.param dfinal={vdiff > 0 ? 0 : 1}
.csparam vdiff={vdiff}
.csparam half_a={vdd/2}
.csparam half_d={vddd/2}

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

* The top plates float on 10 Mohm from VCM, so the operating point sets them
* exactly and they keep their charge over the 135 ns run.
VOFFP topp_set vcm {-vdiff/2}
VOFFN topn_set vcm {vdiff/2}
RSETP topp_set topp 10meg
RSETN topn_set topn 10meg

* ------------------------------------------------------------------------------
* Controls through kit buffers
* ------------------------------------------------------------------------------

* D1 toggles away at 5 ns and back at 67.5 ns. The first evaluation sees about
* 3 mV of the other sign, so the latch must flip at the measured one.
VCLK  clk_q  0 pulse(0 {vddd} 36.25n 0.2n 0.2n 31.05n 62.5n)
VD1   d1_q   0 pwl(0 {vddd*dfinal} 5n {vddd*dfinal} 5.2n {vddd*(1-dfinal)}
+                  67.5n {vddd*(1-dfinal)} 67.7n {vddd*dfinal})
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
XBD1  d1       d1_q   vddd 0 sg13g2_buf_2
XBD0  d0       0      vddd 0 sg13g2_buf_2

* ------------------------------------------------------------------------------
* Converter
* ------------------------------------------------------------------------------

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
* Measurement
* ------------------------------------------------------------------------------

.control
save comp_clk comp_p comp_n topp topn
set failed = 0
foreach sign 1 -1
  alterparam vdiff={$sign*0.8e-3}
  reset
  tran 0.2n 135n

  * input just before the measured edge
  let vin = v(topn) - v(topp)
  meas tran vin_edge find vin at=98.5n
  let vin_mv = vin_edge*1e3
  let vin_error = abs(vin_edge - vdiff)
  if vin_error gt 0.04e-3
    echo "comparator input is off its set value: $&vin_mv mV"
    set failed = 1
  end

  * first decision, which must be the other way so that the latch flips
  meas tran vp_first find v(comp_p) at=62n
  if $sign eq 1
    let preset = vp_first lt half_a
  else
    let preset = vp_first gt half_a
  end
  if preset eq 0
    echo "the first evaluation did not set the latch the other way"
    set failed = 1
  end

  * decision shortly before the reset
  meas tran vp_end find v(comp_p) at=125n
  meas tran vn_end find v(comp_n) at=125n
  if $sign eq 1
    let right = (vp_end gt half_a) and (vn_end lt half_a)
  else
    let right = (vn_end gt half_a) and (vp_end lt half_a)
  end
  if right eq 0
    echo "comparator decided the wrong way for $&vin_mv mV"
    set failed = 1
  else
    meas tran t_clock when v(comp_clk)=half_d rise=1 td=90n
    meas tran t_p when v(comp_p)=half_a cross=1 td=90n
    meas tran t_n when v(comp_n)=half_a cross=1 td=90n
    let t_last = (t_p + t_n + abs(t_p - t_n))/2
    let t_ns = (t_last - t_clock)*1e9
    if $sign eq 1
      set t_pos = "$&t_ns"
      set vin_pos = "$&vin_mv"
    else
      set t_neg = "$&t_ns"
      set vin_neg = "$&vin_mv"
    end
  end
end

* decision waveforms for the datasheet
set wr_singlescale
set wr_vecnames
wrdata comparator_pos.dat tran1.comp_clk tran1.comp_p tran1.comp_n
wrdata comparator_neg.dat tran2.comp_clk tran2.comp_p tran2.comp_n

if $failed eq 0
  echo "vin_pos_mv = $vin_pos"
  echo "vin_neg_mv = $vin_neg"
  echo "t_resolve_pos_ns = $t_pos"
  echo "t_resolve_neg_ns = $t_neg"
  let t_worst = ($t_pos + $t_neg + abs($t_pos - $t_neg))/2
  echo "t_resolve_ns = $&t_worst"
end
.endc

.end
