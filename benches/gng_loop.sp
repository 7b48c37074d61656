gng_loop: loop gain of both noise-generator stages and their offset servos

* ------------------------------------------------------------------------------
* gng_loop.sp  Phase margin of the generator stages and servos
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

* generator, built as in gng, with its feedback and servo taps brought out
xshift en    enh  enb vddd vddh 0 gng_shifter
xbias  pbias vcm1 vcm2 enh enb vddh 0 gng_bias
xchain outp  outn o1p o1n f1p f1n o2p o2n f2p f2n s1 s1f s1t s2 s2f s2t pbias vcm1 vcm2 enb
+ vddh 0 gng_chain

* Attenuator at mid setting in conversion, the load of stage 2. It leaves
* stage 2 about 1 deg less margin than every ATT bit low, the heaviest load.
xatt   outp outn attp attn hi lo lo lo lo lo lo lo lo lo lo lo hi lo vcm vdda 0 attenuator

* Middlebrook double injection
* Each OTA output reaches everything it drives through its tap, which is closed
* by a 0 V source. An AC voltage on it, then an AC current into the tap, gives
* Tv and Ti, and T = (Tv*Ti - 1)/(Tv + Ti + 2). Both sides of a stage are driven
* together, in antiphase for the differential loop and in phase for the
* common-mode loop.
v1p   f1p o1p dc 0 ac 0
v1n   f1n o1n dc 0 ac 0
i1p   0   f1p dc 0 ac 0
i1n   0   f1n dc 0 ac 0
v2p   f2p o2p dc 0 ac 0
v2n   f2n o2n dc 0 ac 0
i2p   0   f2p dc 0 ac 0
i2n   0   f2n dc 0 ac 0

* Servo loops
* Each servo output reaches its divider through an inductor, a short at DC so
* that the operating point holds every loop closed. It is left at 1 GH while
* the stage loops and the local loops of the servo amplifiers are measured, so
* that the slow servo is open at AC and the loop under test sees a stable
* remainder. With the servo closed around an opened stage, the stage-2 loops
* read from it were meaningless. Sources at the divider top and at the
* integrating capacitor then give the two servo loops by double injection.
lo1   s1  s1o 1g
vs1t  s1t s1o dc 0 ac 0
is1t  0   s1t dc 0 ac 0
vs1f  s1f s1  dc 0 ac 0
is1f  0   s1f dc 0 ac 0
lo2   s2  s2o 1g
vs2t  s2t s2o dc 0 ac 0
is2t  0   s2t dc 0 ac 0
vs2f  s2f s2  dc 0 ac 0
is2f  0   s2f dc 0 ac 0

.control
set num_threads=1
set fstep = "dec 20 1k 1g"
set sstep = "dec 20 1 100meg"

* ------------------------------------------------------------------------------
* Stage loops, servos open at AC
* ------------------------------------------------------------------------------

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
alter @i2p[acmag] = 0
alter @i2n[acmag] = 0

* servo amplifier 1, local loop
alter @vs1f[acmag] = 1
ac $fstep
let tv = -v(s1)/v(s1f)
alter @vs1f[acmag] = 0
alter @is1f[acmag] = 1
ac $fstep
let ix = -i(vs1f)
let ti = -ix/(ix + 1)
let t = (ac9.tv*ti - 1)/(ac9.tv + ti + 2)
alter @is1f[acmag] = 0

* servo amplifier 2, local loop
alter @vs2f[acmag] = 1
ac $fstep
let tv = -v(s2)/v(s2f)
alter @vs2f[acmag] = 0
alter @is2f[acmag] = 1
ac $fstep
let ix = -i(vs2f)
let ti = -ix/(ix + 1)
let t = (ac11.tv*ti - 1)/(ac11.tv + ti + 2)
alter @is2f[acmag] = 0

* ------------------------------------------------------------------------------
* Servo loops, every loop closed
* ------------------------------------------------------------------------------

* servo 1 through stage 1
alter @lo1[inductance] = 1p
alter @vs1t[acmag] = 1
ac $sstep
let tv = -v(s1o)/v(s1t)
alter @vs1t[acmag] = 0
alter @is1t[acmag] = 1
ac $sstep
let ix = -i(vs1t)
let ti = -ix/(ix + 1)
let t = (ac13.tv*ti - 1)/(ac13.tv + ti + 2)
alter @is1t[acmag] = 0
alter @lo1[inductance] = 1g

* servo 2 through stage 2
alter @lo2[inductance] = 1p
alter @vs2t[acmag] = 1
ac $sstep
let tv = -v(s2o)/v(s2t)
alter @vs2t[acmag] = 0
alter @is2t[acmag] = 1
ac $sstep
let ix = -i(vs2t)
let ti = -ix/(ix + 1)
let t = (ac15.tv*ti - 1)/(ac15.tv + ti + 2)
alter @is2t[acmag] = 0
alter @lo2[inductance] = 1g

* ------------------------------------------------------------------------------
* Margins
* ------------------------------------------------------------------------------

* The margin at each unity-gain crossing is 180 deg less the magnitude of the
* wrapped phase, which holds for a falling crossing and for the rising one of
* a loop that the servo closes at low frequency. Each loop takes the least
* margin over its crossings and must have at least one.
define wrap(x) x - 360*floor((x + 180)/360)
foreach loop ac2 ac4 ac6 ac8 ac10 ac12 ac14 ac16
  setplot $loop
  let mag = db(t)
  let ph = 180/pi*cph(t)
  let points = length(mag)
  let k = 1
  let crossings = 0
  let margin = 1000
  let fc = 0
  while k lt points
    if (mag[k-1] ge 0 and mag[k] lt 0) or (mag[k-1] lt 0 and mag[k] ge 0)
      let share = mag[k-1]/(mag[k-1] - mag[k])
      let at = wrap(ph[k-1] + share*(ph[k] - ph[k-1]))
      if 180 - abs(at) lt margin
        let margin = 180 - abs(at)
        let fc = real(frequency[k-1] + share*(frequency[k] - frequency[k-1]))
      end
      let crossings = crossings + 1
    end
    let k = k + 1
  end
  if crossings eq 0
    echo "error: loop $loop never crosses unity gain"
    quit 1
  end
end

setplot new
let pm_stage1_dm_deg = ac2.margin
let pm_stage1_cm_deg = ac4.margin
let pm_stage2_dm_deg = ac6.margin
let pm_stage2_cm_deg = ac8.margin
let pm_amp1_deg      = ac10.margin
let pm_amp2_deg      = ac12.margin
let pm_servo1_deg    = ac14.margin
let pm_servo2_deg    = ac16.margin
print pm_stage1_dm_deg pm_stage1_cm_deg pm_stage2_dm_deg pm_stage2_cm_deg
print pm_amp1_deg pm_amp2_deg pm_servo1_deg pm_servo2_deg
let f_stage1_cm = ac4.fc
let f_stage2_cm = ac8.fc
let f_servo1 = ac14.fc
let f_servo2 = ac16.fc
print f_stage1_cm f_stage2_cm f_servo1 f_servo2

* lower margin of each stage, and the lowest of the four servo loops
define lesser(a, b) (a + b - abs(a - b))/2
let pm_stage1_deg = lesser(pm_stage1_dm_deg, pm_stage1_cm_deg)
let pm_stage2_deg = lesser(pm_stage2_dm_deg, pm_stage2_cm_deg)
let pm_servo_deg  = lesser(lesser(pm_amp1_deg, pm_amp2_deg), lesser(pm_servo1_deg, pm_servo2_deg))
print pm_stage1_deg pm_stage2_deg pm_servo_deg

* loop gain curves for the datasheet
set wr_singlescale
set wr_vecnames
wrdata gng_loop.dat ac2.mag ac2.ph ac4.mag ac4.ph ac6.mag ac6.ph ac8.mag ac8.ph
.endc
.end
