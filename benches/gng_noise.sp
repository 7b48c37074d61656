gng_noise: output noise of the noise generator loaded by the attenuator

* ------------------------------------------------------------------------------
* gng_noise.sp  Output noise of the noise generator
* ------------------------------------------------------------------------------

.include ../circuits/gng.spice
.include ../circuits/attenuator.spice

* supplies and common mode
vdda  vdda 0 {vdd}
vddd  vddd 0 {vddd}
vddh  vddh 0 {vddh}
vcm   vcms 0 dc 0.6 ac 1
rcm   vcms vcm 10

* enable and attenuator controls, static
ven   ens  0 {vddd}
ren   ens  en 100
vhi   his  0 {vdd}
rhi   his  hi 100
vlo   los  0 0
rlo   los  lo 100

* Attenuator at mid setting (ATT11 alone) in conversion, so that its dummy
* load stands in for the DAC.
xdut  outp outn en vddd vddh 0 gng
xatt  outp outn attp attn hi lo lo lo lo lo lo lo lo lo lo lo hi lo vcm vdda 0 attenuator

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* differential, in the band of the specification. A decade sweep stops at
* its last point below 500 kHz, and 83 points a decade put that point at
* 499.86 kHz, where 50 a decade stopped at 478.6 kHz.
noise v(outp,outn) vcm dec 83 1k 500k
let vout_rms_v = onoise_total
print vout_rms_v
wrdata gng_noise_density.dat noise1.onoise_spectrum

* one side over all frequencies, against the output swing
noise v(outp) vcm dec 20 10 100meg
let vout_side_total_v = onoise_total
print vout_side_total_v
wrdata gng_noise_side.dat noise3.onoise_spectrum
.endc
.end
