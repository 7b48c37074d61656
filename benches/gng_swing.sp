gng_swing: output swing of the noise-generator amplifiers against offset and noise

* ------------------------------------------------------------------------------
* gng_swing.sp  Swing margin of the generator amplifiers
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

* generator loaded as in gng_noise
xdut  outp outn en vddd vddh 0 gng
xatt  outp outn attp attn hi lo lo lo lo lo lo lo lo lo lo lo hi lo vcm vdda 0 attenuator

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Noise
* ------------------------------------------------------------------------------

* Each .noise run solves the operating point again, which takes most of the
* run time with the attenuator attached, so a sample gets two runs. Stage 2
* sets the margin, and its n output carries the noise of its p output to
* within 0.1%. The stage-1 outputs (7 to 8 mV) and the stage-1 servo output
* (2 to 3 mV) carry less noise than the stage-2 servo output (29 to 33 mV) at
* typical and slow_hot, so they are charged with the noise of the latter.
set nstep = "dec 10 1 1g"
noise v(xdut.o2p) vcm $nstep
let sigma_stage2 = onoise_total
noise v(xdut.s2) vcm $nstep
let sigma_servo2 = onoise_total

* ------------------------------------------------------------------------------
* Operating point and swing limits
* ------------------------------------------------------------------------------

* Each output stays in its swing while its NMOS (xm6) keeps VDS above its
* saturation voltage and its PMOS source (xm7) does the same from VDDH. Both
* saturation voltages are the model's own at the operating point of the last
* run, and the source of xm6 is VSS, so its VDS is the output voltage.
let supply = @vddh[dc]

let v_o1p = @n.xdut.xchain.xs1.xap.xm6.nsg13_hv_nmos[vds]
let v_o1n = @n.xdut.xchain.xs1.xan.xm6.nsg13_hv_nmos[vds]
let v_o2p = @n.xdut.xchain.xs2.xap.xm6.nsg13_hv_nmos[vds]
let v_o2n = @n.xdut.xchain.xs2.xan.xm6.nsg13_hv_nmos[vds]
let v_s1  = @n.xdut.xchain.xsv1.xamp.xm6.nsg13_hv_nmos[vds]
let v_s2  = @n.xdut.xchain.xsv2.xamp.xm6.nsg13_hv_nmos[vds]

let low_o1p  = @n.xdut.xchain.xs1.xap.xm6.nsg13_hv_nmos[vdss]
let low_o1n  = @n.xdut.xchain.xs1.xan.xm6.nsg13_hv_nmos[vdss]
let low_o2p  = @n.xdut.xchain.xs2.xap.xm6.nsg13_hv_nmos[vdss]
let low_o2n  = @n.xdut.xchain.xs2.xan.xm6.nsg13_hv_nmos[vdss]
let low_s1   = @n.xdut.xchain.xsv1.xamp.xm6.nsg13_hv_nmos[vdss]
let low_s2   = @n.xdut.xchain.xsv2.xamp.xm6.nsg13_hv_nmos[vdss]
let high_o1p = supply - abs(@n.xdut.xchain.xs1.xap.xm7.nsg13_hv_pmos[vdss])
let high_o1n = supply - abs(@n.xdut.xchain.xs1.xan.xm7.nsg13_hv_pmos[vdss])
let high_o2p = supply - abs(@n.xdut.xchain.xs2.xap.xm7.nsg13_hv_pmos[vdss])
let high_o2n = supply - abs(@n.xdut.xchain.xs2.xan.xm7.nsg13_hv_pmos[vdss])
let high_s1  = supply - abs(@n.xdut.xchain.xsv1.xamp.xm7.nsg13_hv_pmos[vdss])
let high_s2  = supply - abs(@n.xdut.xchain.xsv2.xamp.xm7.nsg13_hv_pmos[vdss])

* ------------------------------------------------------------------------------
* Margins
* ------------------------------------------------------------------------------

* Each total is read from the plot of its own run, so that a run that failed
* stops the deck instead of leaving the previous total in place.
define lesser(a, b) (a + b - abs(a - b))/2
let sigma_o2_v = noise2.sigma_stage2
let sigma_s2_v = noise4.sigma_servo2
let margin_o1p = lesser(v_o1p - low_o1p, high_o1p - v_o1p) - 3.5*sigma_s2_v
let margin_o1n = lesser(v_o1n - low_o1n, high_o1n - v_o1n) - 3.5*sigma_s2_v
let margin_o2p = lesser(v_o2p - low_o2p, high_o2p - v_o2p) - 3.5*sigma_o2_v
let margin_o2n = lesser(v_o2n - low_o2n, high_o2n - v_o2n) - 3.5*sigma_o2_v
let margin_s1  = lesser(v_s1 - low_s1, high_s1 - v_s1) - 3.5*sigma_s2_v
let margin_s2  = lesser(v_s2 - low_s2, high_s2 - v_s2) - 3.5*sigma_s2_v

let swing_margin_v = lesser(lesser(margin_o1p, margin_o1n), lesser(margin_o2p, margin_o2n))
let swing_margin_v = lesser(swing_margin_v, lesser(margin_s1, margin_s2))
let offset_o1_v = v_o1p - v_o1n
let offset_o2_v = v_o2p - v_o2n
print v_o2p low_o2p high_o2p sigma_o2_v sigma_s2_v
print offset_o1_v offset_o2_v v_s1 v_s2
print margin_o1p margin_o1n margin_o2p margin_o2n margin_s1 margin_s2
print swing_margin_v
.endc
.end
