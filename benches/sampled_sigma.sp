sampled_sigma: generator noise at the attenuator inputs, for the sampled sigma
* ------------------------------------------------------------------------------
* sampled_sigma.sp  Generator output noise over the sampled bandwidth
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

* Every ATT bit set in conversion, with the dummy standing in for the DAC.
* This is the lightest load, because the capacitors then meet OUT in series
* instead of the firm holds at VCM.
xdut  outp outn en vddd vddh 0 gng
xatt  outp outn attp attn hi hi hi hi hi hi hi hi hi hi hi hi hi lo vcm vdda 0 attenuator

* The samples see the whole spectrum, so the sweep runs far past both poles
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(outp,outn) vcm dec 40 10 200meg
let gng_total_v = onoise_total
print gng_total_v
wrdata sampled_sigma.dat noise1.onoise_spectrum
.endc
.end
