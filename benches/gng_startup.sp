gng_startup: start-up of the noise-generator reference

* ------------------------------------------------------------------------------
* gng_startup.sp  Start-up of the self-biased reference on a VDDH ramp
* ------------------------------------------------------------------------------

.include ../circuits/gng.spice
.include ../circuits/attenuator.spice

* supplies, VDDH ramped from 1 us to 2 us
vdda  vdda 0 {vdd}
vddd  vddd 0 {vddd}
vddh  vddh 0 pwl(0 0 1u 0 2u {vddh})
vcm   vcms 0 0.6
rcm   vcms vcm 10

* enable high through the ramp, dropped at 30 us
ven   ens 0 pwl(0 {vddd} 30u {vddd} 30.0002u 0)
ren   ens en 100

* attenuator controls, static
vhi   his 0 {vdd}
rhi   his hi 100
vlo   los 0 0
rlo   los lo 100

xdut  outp outn en vddd vddh 0 gng
xatt  outp outn attp attn hi lo lo lo lo lo lo lo lo lo lo lo hi lo vcm vdda 0 attenuator

.control
set num_threads=1
save v(xdut.xbias.ns) i(vddh)
tran 10n 50u

* reference current, read as the voltage on its source resistor
meas tran v_ref_end find v(xdut.xbias.ns) at=29u
meas tran v_ref_early find v(xdut.xbias.ns) at=24u
if v_ref_end < 0.03
  echo "error: the reference stayed in its zero-current state"
  quit 1
end
let drift = abs(v_ref_end - v_ref_early)/v_ref_end
if drift > 0.01
  echo "error: the reference current has not settled by 24 us"
  quit 1
end

* time from the start of the ramp to the last crossing of 95%
let v_ref_95 = 0.95*v_ref_end
meas tran t_ref_95 when v(xdut.xbias.ns)=$&v_ref_95 to=29u cross=last
let t_start_us = (t_ref_95 - 1u)*1e6

* VDDH current, enabled and powered down
meas tran i_on avg i(vddh) from=25u to=29u
meas tran i_off avg i(vddh) from=45u to=50u
let iddh_on_ua = -i_on*1e6
let iddh_off_ua = -i_off*1e6

print t_start_us iddh_on_ua iddh_off_ua
.endc
.end
