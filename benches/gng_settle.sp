gng_settle: settling of the noise generator and its offset servos after GNG_EN, and its off current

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

* enable raised at 10 us and dropped at 6 ms, with 200 ps edges
ven   ens  0 pwl(0 0 10u 0 10.0002u {vddd} 6m {vddd} 6.0002m 0)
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
save v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n) v(xdut.s1) v(xdut.s2) i(vddh)
tran 2u 6.2m

* ------------------------------------------------------------------------------
* Settling
* ------------------------------------------------------------------------------

* The error of each stage output is its distance from its value just before
* GNG_EN falls. The generator counts as settled once every error stays below
* 10 mV, 3% of the output noise, and the last 0.5 ms must show no drift above
* 1 mV.
define greater(a, b) (a + b + abs(a - b))/2
meas tran o1p_end find v(xdut.o1p) at=5.99m
meas tran o1n_end find v(xdut.o1n) at=5.99m
meas tran o2p_end find v(xdut.o2p) at=5.99m
meas tran o2n_end find v(xdut.o2n) at=5.99m
let err_o1p = abs(v(xdut.o1p) - o1p_end)
let err_o1n = abs(v(xdut.o1n) - o1n_end)
let err_o2p = abs(v(xdut.o2p) - o2p_end)
let err_o2n = abs(v(xdut.o2n) - o2n_end)
let err = greater(greater(err_o1p, err_o1n), greater(err_o2p, err_o2n))

meas tran drift max err from=5.49m to=5.99m
if drift gt 1m
  echo "error: the generator still drifts before GNG_EN falls"
  quit 1
end

meas tran t_last when err=10m cross=last to=5.99m
let t_settle_us = (t_last - 10u)*1e6

* servo outputs before GNG_EN falls
meas tran s1_end_v find v(xdut.s1) at=5.99m
meas tran s2_end_v find v(xdut.s2) at=5.99m

* VDDH current once powered down, after a full run
meas tran i_off avg i(vddh) from=6.15m to=6.2m
let iddh_off_ua = -i_off*1e6
print t_settle_us drift s1_end_v s2_end_v iddh_off_ua
.endc
.end
