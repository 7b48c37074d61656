gng_settle: settling of the noise generator and its offset servos after GNG_EN

* ------------------------------------------------------------------------------
* gng_settle.sp  Settling of the generator after enable
* ------------------------------------------------------------------------------

.include ../circuits/gng.spice
.include ../circuits/attenuator.spice

* supplies
vdda  vdda 0 {vdd}
vddd  vddd 0 {vddd}
vddh  vddh 0 {vddh}
vcm   vcms 0 0.6
rcm   vcms vcm 10

* enable raised at 10 us with a 200 ps edge
ven   ens  0 pwl(0 0 10u 0 10.0002u {vddd})
ren   ens  en 100

* attenuator controls, static
vhi   his  0 {vdd}
rhi   his  hi 100
vlo   los  0 0
rlo   los  lo 100

* attenuator at mid setting in conversion, as in gng_noise
xdut  outp outn en vddd vddh 0 gng
xatt  outp outn attp attn hi lo lo lo lo lo lo lo lo lo lo lo hi lo vcm vdda 0 attenuator

.control
set num_threads=1
save v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n) v(xdut.s1) v(xdut.s2)
tran 2u 6m

* ------------------------------------------------------------------------------
* Settling
* ------------------------------------------------------------------------------

* The error of each stage output is its distance from its value at the end of
* the run. The generator counts as settled once every error stays below 10 mV,
* 3% of the output noise, and the last 0.5 ms must show no drift above 1 mV.
define greater(a, b) (a + b + abs(a - b))/2
let points = length(time)
let err_o1p = abs(v(xdut.o1p) - v(xdut.o1p)[points - 1])
let err_o1n = abs(v(xdut.o1n) - v(xdut.o1n)[points - 1])
let err_o2p = abs(v(xdut.o2p) - v(xdut.o2p)[points - 1])
let err_o2n = abs(v(xdut.o2n) - v(xdut.o2n)[points - 1])
let err = greater(greater(err_o1p, err_o1n), greater(err_o2p, err_o2n))

meas tran drift max err from=5.5m to=6m
if drift gt 1m
  echo "error: the generator still drifts at the end of the run"
  quit 1
end

meas tran t_last when err=10m cross=last
let t_settle_us = (t_last - 10u)*1e6

* servo outputs at the end
let s1_end_v = v(xdut.s1)[points - 1]
let s2_end_v = v(xdut.s2)[points - 1]
print t_settle_us drift s1_end_v s2_end_v
.endc
.end
