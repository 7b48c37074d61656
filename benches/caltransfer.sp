dufcal calibration sampling path, DC transfer from OUT to the sampled code
* ------------------------------------------------------------------------------
* caltransfer.sp  DC transfer of the calibration sampling path
* ------------------------------------------------------------------------------

.include ../circuits/sampler.spice
.include ../circuits/cdac.spice
.include ../circuits/core.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------

Vdda  VDDA 0 {vdd}
Vddd  VDDD 0 {vddd}
Vddh  VDDH 0 {vddh}
Vrefp refp_src 0 1.0125
Vrefn refn_src 0 0.1875
Vcm   vcm_src  0 0.6
Rrefp refp_src VREFP 10
Rrefn refn_src VREFN 10
Rcm   vcm_src  VCM   10

* ------------------------------------------------------------------------------
* Controls
* ------------------------------------------------------------------------------

* Conversion k starts at k us - 100 ns, so that the run opens while sampling
* and every node has a DC path. SAMPLE is high from 31.25 to 156.25 ns of the
* conversion, the drivers apply the first test state (D11 alone) at 187.5 ns,
* and TOP_RESET closes the top-plate switches from 937.5 to 968.75 ns, as in
* the logic. ZERO sets the mid pattern a cycle earlier than the logic does,
* at 875 ns, so that the step of the top plates that gives the top-plate gain
* is read before the reset returns them to VCM. DRV_EN and ZERO fall together
* at the start of the next conversion, as in the logic. The comparator is held
* in reset, because no decision is used and its clocking triples the run time.
Vsample sample_src 0 pwl(0 {vddd} 56.15n {vddd} 56.35n 0 931.15n 0 931.35n {vddd} 1u {vddd}) r=0
Vreset  reset_src  0 pwl(0 0 837.4n 0 837.6n {vddd} 868.65n {vddd} 868.85n 0 1u 0) r=0
Vdrv    drv_src    0 pwl(0 0 87.4n 0 87.6n {vddd} 899.9n {vddd} 900.1n 0 1u 0) r=0
Vd11    d11_src    0 pwl(0 0 87.4n 0 87.6n {vddd} 774.9n {vddd} 775.1n 0 1u 0) r=0
Vzero   zero_src   0 pwl(0 0 774.9n 0 775.1n {vddd} 899.9n {vddd} 900.1n 0 1u 0) r=0
Vhigh   high_src   0 {vddd}
Vlow    low_src    0 0

XdrvSAMPLE   SAMPLE    sample_src VDDD 0 sg13g2_buf_4
XdrvRESET    TOP_RESET reset_src  VDDD 0 sg13g2_buf_2
XdrvCAL_SEL  CAL_SEL   high_src   VDDD 0 sg13g2_buf_2
XdrvZERO     ZERO      zero_src   VDDD 0 sg13g2_buf_4
XdrvDRV_EN   DRV_EN    drv_src    VDDD 0 sg13g2_buf_4
XdrvCOMP_CLK COMP_CLK  low_src    VDDD 0 sg13g2_buf_2
XdrvD11      D11       d11_src    VDDD 0 sg13g2_buf_2
XdrvD10 D10 low_src VDDD 0 sg13g2_buf_2
XdrvD9  D9  low_src VDDD 0 sg13g2_buf_2
XdrvD8  D8  low_src VDDD 0 sg13g2_buf_2
XdrvD7  D7  low_src VDDD 0 sg13g2_buf_2
XdrvD6  D6  low_src VDDD 0 sg13g2_buf_2
XdrvD5  D5  low_src VDDD 0 sg13g2_buf_2
XdrvD4  D4  low_src VDDD 0 sg13g2_buf_2
XdrvD3  D3  low_src VDDD 0 sg13g2_buf_2
XdrvD2  D2  low_src VDDD 0 sg13g2_buf_2
XdrvD1  D1  low_src VDDD 0 sg13g2_buf_2
XdrvD0  D0  low_src VDDD 0 sg13g2_buf_2

* ------------------------------------------------------------------------------
* OUT levels
* ------------------------------------------------------------------------------

* OUT steps through 21 differential levels from -1.0 V to +1.0 V around VCM,
* one a conversion, each set 600 ns before it is sampled. Each side is
* driven through 1 kohm, stiff enough that only the sampling path can bend
* the transfer.
Voutp outp_src 0 pwl(0 0.100
+ 0.45u 0.100 0.46u 0.150 1.45u 0.150 1.46u 0.200
+ 2.45u 0.200 2.46u 0.250 3.45u 0.250 3.46u 0.300
+ 4.45u 0.300 4.46u 0.350 5.45u 0.350 5.46u 0.400
+ 6.45u 0.400 6.46u 0.450 7.45u 0.450 7.46u 0.500
+ 8.45u 0.500 8.46u 0.550 9.45u 0.550 9.46u 0.600
+ 10.45u 0.600 10.46u 0.650 11.45u 0.650 11.46u 0.700
+ 12.45u 0.700 12.46u 0.750 13.45u 0.750 13.46u 0.800
+ 14.45u 0.800 14.46u 0.850 15.45u 0.850 15.46u 0.900
+ 16.45u 0.900 16.46u 0.950 17.45u 0.950 17.46u 1.000
+ 18.45u 1.000 18.46u 1.050 19.45u 1.050 19.46u 1.100)
Voutn outn_src 0 pwl(0 1.100
+ 0.45u 1.100 0.46u 1.050 1.45u 1.050 1.46u 1.000
+ 2.45u 1.000 2.46u 0.950 3.45u 0.950 3.46u 0.900
+ 4.45u 0.900 4.46u 0.850 5.45u 0.850 5.46u 0.800
+ 6.45u 0.800 6.46u 0.750 7.45u 0.750 7.46u 0.700
+ 8.45u 0.700 8.46u 0.650 9.45u 0.650 9.46u 0.600
+ 10.45u 0.600 10.46u 0.550 11.45u 0.550 11.46u 0.500
+ 12.45u 0.500 12.46u 0.450 13.45u 0.450 13.46u 0.400
+ 14.45u 0.400 14.46u 0.350 15.45u 0.350 15.46u 0.300
+ 16.45u 0.300 16.46u 0.250 17.45u 0.250 17.46u 0.200
+ 18.45u 0.200 18.46u 0.150 19.45u 0.150 19.46u 0.100)

* ------------------------------------------------------------------------------
* Blocks
* ------------------------------------------------------------------------------

* Input held at mid-scale through its source resistance
Rinp vcm_src VINP 1k
Rinn vcm_src VINN 1k

* OUT driven around VCM, half the level on each side
Routp outp_src OUTP 1k
Routn outn_src OUTN 1k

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

* Logic inputs
Ccomp_p COMP_P 0 5f
Ccomp_n COMP_N 0 5f

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

* The code of each conversion is taken from the top plates as in calpath,
* with the top-plate gain measured in the same conversion.
.control
set num_threads=1
save v(OUTP) v(OUTN) v(TOPP) v(TOPN) v(VREFP) v(VREFN)
tran 2n 21u

let out = v(OUTP) - v(OUTN)
let dtop = v(TOPN) - v(TOPP)
let vref = v(VREFP) - v(VREFN)
let k = 0
dowhile k <= 20
  let t_hold = k*1u + 57.5n
  let t_test = k*1u + 115n
  let t_last = k*1u + 740n
  let t_mid  = k*1u + 830n
  meas tran out_hold find out at=$&t_hold
  meas tran top_test find dtop at=$&t_test
  meas tran topn_last find v(TOPN) at=$&t_last
  meas tran topn_mid find v(TOPN) at=$&t_mid
  meas tran vref_test find vref at=$&t_test
  let g = (topn_last - topn_mid)/(31*vref_test/1056)
  let code = (top_test/g - 31*vref_test/1056)/1.5625m
  echo level $&k out $&out_hold code $&code
  let k = k + 1
end
.endc

.end
