gng_loop: loop gain of both noise-generator stages

* ------------------------------------------------------------------------------
* gng_loop.sp  Phase margin of the noise-generator stages
* ------------------------------------------------------------------------------

.include ../circuits/gng.spice
.include ../circuits/attenuator.spice

* supplies and common mode
vdda  vdda 0 {vdd}
vddd  vddd 0 {vddd}
vddh  vddh 0 {vddh}
vcm   vcms 0 0.6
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
xchain outp  outn o1p o1n f1p f1n o2p o2n f2p f2n pbias vcm1 vcm2 enb vddh 0 gng_chain

* attenuator at mid setting in conversion, the load of stage 2
xatt   outp outn attp attn hi lo lo lo lo lo lo lo lo lo lo lo hi lo vcm vdda 0 attenuator

* Middlebrook double injection
* Each tap is closed by a 0 V source, which also senses the current into the
* feedback network. An AC voltage on it, then an AC current into the tap, gives
* Tv and Ti, and T = (Tv*Ti - 1)/(Tv + Ti + 2). Both sides are driven together,
* in antiphase for the differential loop and in phase for the common-mode loop.
v1p   f1p o1p dc 0 ac 0
v1n   f1n o1n dc 0 ac 0
i1p   0   f1p dc 0 ac 0
i1n   0   f1n dc 0 ac 0
v2p   f2p o2p dc 0 ac 0
v2n   f2n o2n dc 0 ac 0
i2p   0   f2p dc 0 ac 0
i2n   0   f2n dc 0 ac 0
.control
set fstep = "dec 20 1k 1g"

* stage 1, differential
alter @v1p[acmag] = 1
alter @v1n[acmag] = 1
alter @v1n[acphase] = 180
ac $fstep
let tv = -v(o1p)/v(f1p)
alter @v1p[acmag] = 0
alter @v1n[acmag] = 0
alter @i1p[acmag] = 1
alter @i1n[acmag] = 1
alter @i1n[acphase] = 180
ac $fstep
let ix = -i(v1p)
let ti = -ix/(ix + 1)
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let mag = db(t)
let ph = 180/pi*cph(t)
meas ac f_stage1_dm when mag=0
meas ac ph_stage1_dm find ph when mag=0
let pm_stage1_dm_deg = 180 + ph_stage1_dm
print pm_stage1_dm_deg
alter @i1p[acmag] = 0
alter @i1n[acmag] = 0

* stage 1, common mode
alter @v1p[acmag] = 1
alter @v1n[acmag] = 1
alter @v1n[acphase] = 0
ac $fstep
let tv = -v(o1p)/v(f1p)
alter @v1p[acmag] = 0
alter @v1n[acmag] = 0
alter @i1p[acmag] = 1
alter @i1n[acmag] = 1
alter @i1n[acphase] = 0
ac $fstep
let ix = -i(v1p)
let ti = -ix/(ix + 1)
let t = (ac3.tv*ti - 1)/(ac3.tv + ti + 2)
let mag = db(t)
let ph = 180/pi*cph(t)
meas ac f_stage1_cm when mag=0
meas ac ph_stage1_cm find ph when mag=0
let pm_stage1_cm_deg = 180 + ph_stage1_cm
print pm_stage1_cm_deg
alter @i1p[acmag] = 0
alter @i1n[acmag] = 0

* stage 2, differential
alter @v2p[acmag] = 1
alter @v2n[acmag] = 1
alter @v2n[acphase] = 180
ac $fstep
let tv = -v(o2p)/v(f2p)
alter @v2p[acmag] = 0
alter @v2n[acmag] = 0
alter @i2p[acmag] = 1
alter @i2n[acmag] = 1
alter @i2n[acphase] = 180
ac $fstep
let ix = -i(v2p)
let ti = -ix/(ix + 1)
let t = (ac5.tv*ti - 1)/(ac5.tv + ti + 2)
let mag = db(t)
let ph = 180/pi*cph(t)
meas ac f_stage2_dm when mag=0
meas ac ph_stage2_dm find ph when mag=0
let pm_stage2_dm_deg = 180 + ph_stage2_dm
print pm_stage2_dm_deg
alter @i2p[acmag] = 0
alter @i2n[acmag] = 0

* stage 2, common mode
alter @v2p[acmag] = 1
alter @v2n[acmag] = 1
alter @v2n[acphase] = 0
ac $fstep
let tv = -v(o2p)/v(f2p)
alter @v2p[acmag] = 0
alter @v2n[acmag] = 0
alter @i2p[acmag] = 1
alter @i2n[acmag] = 1
alter @i2n[acphase] = 0
ac $fstep
let ix = -i(v2p)
let ti = -ix/(ix + 1)
let t = (ac7.tv*ti - 1)/(ac7.tv + ti + 2)
let mag = db(t)
let ph = 180/pi*cph(t)
meas ac f_stage2_cm when mag=0
meas ac ph_stage2_cm find ph when mag=0
let pm_stage2_cm_deg = 180 + ph_stage2_cm
print pm_stage2_cm_deg
alter @i2p[acmag] = 0
alter @i2n[acmag] = 0

* lower margin of each stage
setplot new
let pm_stage1_deg = ac2.pm_stage1_dm_deg
if ac4.pm_stage1_cm_deg < pm_stage1_deg
  let pm_stage1_deg = ac4.pm_stage1_cm_deg
end
let pm_stage2_deg = ac6.pm_stage2_dm_deg
if ac8.pm_stage2_cm_deg < pm_stage2_deg
  let pm_stage2_deg = ac8.pm_stage2_cm_deg
end
print pm_stage1_deg pm_stage2_deg

* loop gain curves for the datasheet
set wr_singlescale
set wr_vecnames
wrdata gng_loop.dat ac2.mag ac2.ph ac4.mag ac4.ph ac6.mag ac6.ph ac8.mag ac8.ph
.endc
.end
