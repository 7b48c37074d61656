att_swing: attenuator gain against the swing of the generator
* ------------------------------------------------------------------------------
* att_swing.sp  Attenuator gain at small and large generator swing
* ------------------------------------------------------------------------------

.include ../circuits/attenuator.spice

* ------------------------------------------------------------------------------
* Supplies and controls
* ------------------------------------------------------------------------------

Vdda  VDDA 0 {vdd}
Vddd  VDDD 0 {vddd}
Vcm   VCM  0 0.6

* ATT10 alone, idle between samplings: SAMPLE and CAL_SEL low, so the dummy
* sits on OUT as it does while the converter decides.
Vhigh high_src 0 {vddd}
Vlow  low_src  0 0

* ------------------------------------------------------------------------------
* Generator output
* ------------------------------------------------------------------------------

* A 100 kHz sine in antiphase around the generator's mid-rail, behind its
* 2 kohm isolation resistors. 100 kHz lies in the generator's band, where an
* unselected node held by about 1 Mohm (1 Mohm with 5.74 pF, 28 kHz) followed
* the generator and left the rails. The generator's own sigma is about 0.34 V
* a side at slow_hot, so 0.75 V a side is about 2.2 sigma.
.param swing = 0.2
Vgp gp_src 0 dc {vddh/2} sin({vddh/2} {swing} 100k)
Vgn gn_src 0 dc {vddh/2} sin({vddh/2} {-swing} 100k)
Rgp gp_src GNGP 2k
Rgn gn_src GNGN 2k

Xatt GNGP GNGN OUTP OUTN
+ low_src high_src low_src low_src low_src low_src low_src low_src low_src low_src low_src low_src
+ low_src low_src VCM VDDA 0 attenuator

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

* The gain is the peak-to-peak of OUT over that of the generator output in
* the second half of a 40 us run, at 0.2 V and at 0.75 V a side. It must not
* change with the swing, or the sampled noise is no longer Gaussian at the
* outer top-bit boundaries.
.control
set num_threads=1
alterparam swing = 0.2
reset
tran 20n 40u 0 20n
let vin = v(GNGP) - v(GNGN)
let out = v(OUTP) - v(OUTN)
meas tran in_hi  max vin from=20u to=40u
meas tran in_lo  min vin from=20u to=40u
meas tran out_hi max out from=20u to=40u
meas tran out_lo min out from=20u to=40u
let gain = (out_hi - out_lo) / (in_hi - in_lo)
set gain_small = $&gain
alterparam swing = 0.75
reset
tran 20n 40u 0 20n
let vin = v(GNGP) - v(GNGN)
let out = v(OUTP) - v(OUTN)
meas tran large_in_hi  max vin from=20u to=40u
meas tran large_in_lo  min vin from=20u to=40u
meas tran large_out_hi max out from=20u to=40u
meas tran large_out_lo min out from=20u to=40u
meas tran node_hi max v(xatt.SWP11) from=20u to=40u
meas tran node_lo min v(xatt.SWP11) from=20u to=40u
let gain_large = (large_out_hi - large_out_lo) / (large_in_hi - large_in_lo)
let gain_change_pct = 100 * abs(gain_large / $gain_small - 1)
echo gain_small = $gain_small
print gain_large gain_change_pct node_hi node_lo
.endc

.end
