dufcal calibration path, generator noise sampled through attenuator and sampler
* ------------------------------------------------------------------------------
* calpath.sp  Calibration sampling of the noise stimulus
* ------------------------------------------------------------------------------

.include ../circuits/gng.spice
.include ../circuits/attenuator.spice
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
* Noise stimulus
* ------------------------------------------------------------------------------

* Devices are silent in a transient, so a seeded Gaussian current is driven
* across each 1 Mohm noise resistor of the generator. The control section
* sizes it from .noise at the corner (gng_noise_v, rms differential at the
* attenuator inputs from 1 kHz to 500 kHz), so that the transient carries the
* in-band noise of the whole generator, not that of the resistors alone.
.param noise_step  = 20n
.param noise_sigma = 1n
Inoisep xgng.vcm1 xgng.xchain.in1p dc 0 ac 1 trrandom(2 {noise_step} 0 {noise_sigma} 0)
Inoisen xgng.vcm1 xgng.xchain.in1n dc 0 trrandom(2 {noise_step} 0 {noise_sigma} 0)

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
XdrvGNG_EN   GNG_EN    high_src   VDDD 0 sg13g2_buf_1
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

* ATT10 alone, 3.38 pF. With this transient's stimulus the charge model with
* the DAC's hand-back put the samples at 326 LSB rms at code 2700, where the
* search then ended at slow_hot, with peaks of 741 LSB past full scale. At
* ATT10 alone the model without the hand-back puts them at 214 LSB rms, and
* OUT at the end of its 20 samplings spans -413 to +394 LSB (make calpath,
* slow_hot); samples that the model puts beyond full scale are left out of
* the check of the transfer.
XdrvATT11 ATT11 low_src  VDDD 0 sg13g2_buf_1
XdrvATT10 ATT10 high_src VDDD 0 sg13g2_buf_1
XdrvATT9  ATT9  low_src  VDDD 0 sg13g2_buf_1
XdrvATT8  ATT8  low_src  VDDD 0 sg13g2_buf_1
XdrvATT7  ATT7  low_src  VDDD 0 sg13g2_buf_1
XdrvATT6  ATT6  low_src  VDDD 0 sg13g2_buf_1
XdrvATT5  ATT5  low_src  VDDD 0 sg13g2_buf_1
XdrvATT4  ATT4  low_src  VDDD 0 sg13g2_buf_1
XdrvATT3  ATT3  low_src  VDDD 0 sg13g2_buf_1
XdrvATT2  ATT2  low_src  VDDD 0 sg13g2_buf_1
XdrvATT1  ATT1  low_src  VDDD 0 sg13g2_buf_1
XdrvATT0  ATT0  low_src  VDDD 0 sg13g2_buf_1

* ------------------------------------------------------------------------------
* Blocks
* ------------------------------------------------------------------------------

* Input held at mid-scale through its source resistance
Rinp vcm_src VINP 1k
Rinn vcm_src VINN 1k

Xgng GNGP GNGN GNG_EN VDDD VDDH 0 gng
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

* Logic inputs
Ccomp_p COMP_P 0 5f
Ccomp_n COMP_N 0 5f

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

* The code of conversion k is the sampled differential input in LSB, taken
* from the top plates once the first test state is applied:
*   code = ((TOPN - TOPP) / g - 31 (VREFP - VREFN) / 1056) / 1.5625 mV
* where 31 units is the N-minus-P weight of that state and g is the top-plate
* gain, measured in the same conversion from the step of TOPN when ZERO moves
* the N side from the first test state to the mid pattern (-31 units).
.control
set num_threads=1

* size the stimulus: in-band .noise at the attenuator inputs, and the gain
* from one injected current to the same nodes
noise v(GNGP,GNGN) Inoisep dec 20 1k 500k
ac dec 20 1k 500k
let gng_noise_v = noise2.onoise_total
let gain2 = mag(v(GNGP,GNGN))^2
let freq = real(frequency)
let gain2_int = 0
let i = 1
dowhile i < length(freq)
  let gain2_int = gain2_int + 0.5*(gain2[i] + gain2[i-1])*(freq[i] - freq[i-1])
  let i = i + 1
end
* the sources hold each value for noise_step, 20 ns
let sigma_a = sqrt(gng_noise_v^2/(2*gain2_int)/(2*20n))
print gng_noise_v
alterparam noise_sigma = $&sigma_a
reset

save v(OUTP) v(OUTN) v(TOPP) v(TOPN) v(VREFP) v(VREFN) v(GNGP) v(GNGN) v(SAMPLE) v(CAL_SEL) v(VDDD)
+ v(BP11) v(BP10) v(BP9) v(BP8) v(BP7) v(BP6) v(BP5) v(BP4) v(BP3) v(BP2) v(BP1) v(BP0)
+ v(BN11) v(BN10) v(BN9) v(BN8) v(BN7) v(BN6) v(BN5) v(BN4) v(BN3) v(BN2) v(BN1) v(BN0)
* Tolerance and integration of the whole-circuit benches, without KLU, and a
* 4 ns print step. Against reltol 1e-4, Gear and 2 ns they cut the run at
* slow_hot from 21 to 8 minutes, and moved the gain error, residual and
* carried share of the transfer check by 0.02%, 0.01 LSB and 0.0002 (scratch
* runs, schematic with the core extracted).
set xtrtol=7
option reltol=1e-3 method=trap
tran 4n 24u

* OUT range over the last 20 conversions
meas tran outp_min_v min v(OUTP) from=4u to=24u
meas tran outp_max_v max v(OUTP) from=4u to=24u
meas tran outn_min_v min v(OUTN) from=4u to=24u
meas tran outn_max_v max v(OUTN) from=4u to=24u

* spread and common-mode level of OUT
let out = v(OUTP) - v(OUTN)
let out_cm = (v(OUTP) + v(OUTN))/2
meas tran out_rms rms out from=4u to=24u
meas tran out_cm_v avg out_cm from=4u to=24u
let out_sigma_lsb = out_rms/1.5625m
print out_sigma_lsb

* codes of conversions 4 to 23
let dtop = v(TOPN) - v(TOPP)
let vref = v(VREFP) - v(VREFN)
let bottom = (512*(v(BP11)-v(BN11)) + 256*(v(BP10)-v(BN10)) + 128*(v(BP9)-v(BN9))
+ + 32*(v(BP8)-v(BN8)) + 64*(v(BP7)-v(BN7)) + 32*(v(BP6)-v(BN6)) + 16*(v(BP5)-v(BN5))
+ + 8*(v(BP4)-v(BN4)) + 4*(v(BP3)-v(BN3)) + 2*(v(BP2)-v(BN2)) + v(BP1)-v(BN1) + v(BP0)-v(BN0))/1056
let codes = vector(20)
let outs = vector(20)
let carries = vector(20)
let k = 4
dowhile k <= 23
  let t_hold = k*1u + 57.5n
  let t_test = k*1u + 115n
  let t_last = k*1u + 740n
  let t_mid  = k*1u + 830n
  let t_back = k*1u + 928n
  meas tran bottom_back find bottom at=$&t_back
  meas tran top_back find dtop at=$&t_back
  meas tran out_hold find out at=$&t_hold
  meas tran top_test find dtop at=$&t_test
  meas tran topn_last find v(TOPN) at=$&t_last
  meas tran topn_mid find v(TOPN) at=$&t_mid
  meas tran vref_test find vref at=$&t_test
  let g = (topn_last - topn_mid)/(31*vref_test/1056)
  let code = (top_test/g - 31*vref_test/1056)/1.5625m
  let held = out_hold/1.5625m
  let codes[k-4] = code
  let outs[k-4] = held
  let carried = (bottom_back + top_back)/1.5625m
  let carries[k-4] = carried
  echo conversion $&k code $&code out $&held gain $&g carried $&carried
  let k = k + 1
end
* The mean code scatters by sigma / sqrt(20) around the DC level of OUT, so it
* is printed with that error. The DAC carries to OUT at the next sampling the
* bottom-plate state relative to the top plates just before SAMPLE rises.
* After the top-plate reset of cycle 15 that is the mid pattern whatever the
* code, so its slope against the codes, the share of each sample carried
* over, should be near 0 (g, about 0.97, without the reset).
let code_mean_lsb = mean(codes)
let code_sigma_lsb = sqrt(mean((codes - code_mean_lsb)^2))
let out_mean_lsb = mean(outs)
let code_mean_error_lsb = code_sigma_lsb/sqrt(20)
let sample_error_lsb = mean(codes - outs)
let carried_mean_lsb = mean(carries)
let carried_gain = mean((codes - code_mean_lsb)*(carries - carried_mean_lsb))/code_sigma_lsb^2
print code_mean_lsb code_mean_error_lsb code_sigma_lsb out_mean_lsb sample_error_lsb carried_mean_lsb carried_gain

* generator output and sampling controls for the check of the sampled transfer
set wr_singlescale
set wr_vecnames
wrdata calpath.dat v(GNGP) v(GNGN) v(SAMPLE) v(CAL_SEL) v(VDDD)
.endc

.end
