gng_drive: noise current of the generator output stages against their bias

* ------------------------------------------------------------------------------
* gng_drive.sp  Output-stage bias against its noise current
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

* generator, built as in gng, with its feedback taps brought out
xshift en    enh  enb vddd vddh 0 gng_shifter
xbias  pbias vcm1 vcm2 enh enb vddh 0 gng_bias
xchain outp  outn o1p o1n f1p f1n o2p o2n f2p f2n s1 s1 s1 s2 s2 s2 pbias vcm1 vcm2 enb
+ vddh 0 gng_chain

* Every ATT bit low puts all twelve capacitors of each side on the output, the
* heaviest load that the attenuator can present.
xatt   outp outn attp attn lo lo lo lo lo lo lo lo lo lo lo lo hi lo vcm vdda 0 attenuator

* Current sense
* Each OTA output reaches everything it drives (feedback network, servo input,
* and the coupling or output network) through its tap, so a 0 V source there
* carries the whole load current. A unity transresistance turns it into a
* voltage that .noise can take as its output.
v1p   f1p o1p 0
v1n   f1n o1n 0
v2p   f2p o2p 0
v2n   f2n o2n 0
h1p   i1p 0 v1p 1
h1n   i1n 0 v1n 1
h2p   i2p 0 v2p 1
h2n   i2n 0 v2n 1

.control
set num_threads=1

* standing current of each class-A output stage
op
let bias_1p = @n.xchain.xs1.xap.xm6.nsg13_hv_nmos[ids]
let bias_1n = @n.xchain.xs1.xan.xm6.nsg13_hv_nmos[ids]
let bias_2p = @n.xchain.xs2.xap.xm6.nsg13_hv_nmos[ids]
let bias_2n = @n.xchain.xs2.xan.xm6.nsg13_hv_nmos[ids]

* load current noise over all frequencies, an estimate from .noise
set nstep = "dec 10 1 1g"
noise v(i1p) vcm $nstep
let sigma_1p = onoise_total
noise v(i1n) vcm $nstep
let sigma_1n = onoise_total
noise v(i2p) vcm $nstep
let sigma_2p = onoise_total
noise v(i2n) vcm $nstep
let sigma_2n = onoise_total

* Each total is read from the plot of its own run, so that a run that failed
* stops the deck instead of leaving the previous total in place.
define lesser(a, b) (a + b - abs(a - b))/2
setplot op1
let ratio_1p = bias_1p/(4*noise2.sigma_1p)
let ratio_1n = bias_1n/(4*noise4.sigma_1n)
let ratio_2p = bias_2p/(4*noise6.sigma_2p)
let ratio_2n = bias_2n/(4*noise8.sigma_2n)
let drive_ratio = lesser(lesser(ratio_1p, ratio_1n), lesser(ratio_2p, ratio_2n))
let bias_2p_ua = bias_2p*1e6
let sigma_2p_ua = noise6.sigma_2p*1e6
print bias_2p_ua sigma_2p_ua ratio_1p ratio_1n ratio_2p ratio_2n
print drive_ratio
.endc
.end
