dufcal whole circuit, DC inputs then the start of calibration
* ------------------------------------------------------------------------------
* top.sp  Whole converter on transistors with its logic
* ------------------------------------------------------------------------------

.include ../circuits/dufcal.spice

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------

* Supplies ramp up over 20 ns from 0 V, a power-up from which the run starts
Vdda  VDDA 0 pwl(0 0 20n {vdd})
Vddd  VDDD 0 pwl(0 0 20n {vddd})
Vddh  VDDH 0 pwl(0 0 20n {vddh})
Vrefp refp_src 0 1.0125
Vrefn refn_src 0 0.1875
Vcm   vcm_src  0 0.6
Rrefp refp_src VREFP 10
Rrefn refn_src VREFN 10
Rcm   vcm_src  VCM   10

* ------------------------------------------------------------------------------
* Clock, reset and start request
* ------------------------------------------------------------------------------

Vclk clk_src 0 pulse(0 {vddd} 0 200p 200p 31.05n 62.5n)
Rclk clk_src CLK 100
Vrst rst_src 0 pwl(0 0 100n 0 100.2n {vddd})
Rrst rst_src RST_N 100
Vcal cal_src 0 pwl(0 0 6.3u 0 6.3002u {vddd})
Rcal cal_src CAL_START 100

* ------------------------------------------------------------------------------
* Input
* ------------------------------------------------------------------------------

* Six differential levels inside codes 37, 229, 466, 581, 803 and 988, each a
* quarter LSB from the transitions of both the ideal and the uncalibrated
* transfer, which differ by half an LSB. Each is set 250 ns after the
* previous sampling has ended.
.param lsb = 1.5625m
.param v0 = {(37  - 511.25) * lsb}
.param v1 = {(229 - 511.25) * lsb}
.param v2 = {(466 - 511.25) * lsb}
.param v3 = {(581 - 511.25) * lsb}
.param v4 = {(803 - 511.25) * lsb}
.param v5 = {(988 - 511.25) * lsb}
Vinp inp_src 0 pwl(0 {0.6 + v0 / 2}
+ 0.6u {0.6 + v0 / 2} 0.61u {0.6 + v1 / 2}
+ 1.6u {0.6 + v1 / 2} 1.61u {0.6 + v2 / 2}
+ 2.6u {0.6 + v2 / 2} 2.61u {0.6 + v3 / 2}
+ 3.6u {0.6 + v3 / 2} 3.61u {0.6 + v4 / 2}
+ 4.6u {0.6 + v4 / 2} 4.61u {0.6 + v5 / 2})
Vinn inn_src 0 pwl(0 {0.6 - v0 / 2}
+ 0.6u {0.6 - v0 / 2} 0.61u {0.6 - v1 / 2}
+ 1.6u {0.6 - v1 / 2} 1.61u {0.6 - v2 / 2}
+ 2.6u {0.6 - v2 / 2} 2.61u {0.6 - v3 / 2}
+ 3.6u {0.6 - v3 / 2} 3.61u {0.6 - v4 / 2}
+ 4.6u {0.6 - v4 / 2} 4.61u {0.6 - v5 / 2})
Rinp inp_src VINP 1k
Rinn inn_src VINN 1k

* ------------------------------------------------------------------------------
* Macro and output load
* ------------------------------------------------------------------------------

Xdut VINP VINN VREFP VREFN VCM CLK RST_N CAL_START
+ CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0
+ VALID CAL_DONE CAL_FAIL VDDA VDDD VDDH 0 dufcal

Cl9 CODE9 0 10f
Cl8 CODE8 0 10f
Cl7 CODE7 0 10f
Cl6 CODE6 0 10f
Cl5 CODE5 0 10f
Cl4 CODE4 0 10f
Cl3 CODE3 0 10f
Cl2 CODE2 0 10f
Cl1 CODE1 0 10f
Cl0 CODE0 0 10f
Clv VALID 0 10f
Cld CAL_DONE 0 10f
Clf CAL_FAIL 0 10f

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

* Conversion k starts at 187.5 ns + k us. Conversions 1 to 5 convert VIN with
* the generator off. CAL_START rises after the strobe of conversion 5, so
* conversion 6 ends without VALID, and conversion 7 is the first of the
* offset step, with ZERO held and no VALID. The run ends 62.5 ns after it;
* a second conversion of the offset step, which repeats the first, added
* 1 us, 12% of the run.
* The run starts from every node at 0 V (uic) as the supplies ramp, because
* the operating point with floating bottom plates did not converge at the
* cold corners. The logic holds reset over the first 187.5 ns.
* ngspice lowers trtol from 7 to 1 for the whole circuit once it holds an
* XSPICE device, here the logic, which made the run half as long again.
* xtrtol keeps 7, and reltol = 1e-3 with trapezoidal integration cuts the run
* to 14 to 17 CPU-minutes a corner under the load of CI. The code error stayed
* at 0 LSB, and 1 LSB at slow_hot, as with the tighter settings, and no corner
* stalled. The KLU solver takes 8% off again (8.3 against 9.0 CPU-minutes at
* typical run alone, same codes and release gaps).
.option klu
.control
set num_threads=1
set xtrtol=7
option reltol=1e-3 method=trap
save v(VALID) v(CODE9) v(CODE8) v(CODE7) v(CODE6) v(CODE5) v(CODE4) v(CODE3) v(CODE2) v(CODE1) v(CODE0)
+ v(VINP) v(VINN) v(CAL_START) v(VDDD) v(xdut.xanalog.SAMPLE) v(xdut.xanalog.ZERO) v(xdut.xanalog.DRV_EN)
+ v(xdut.xanalog.TOP_RESET) i(Vdda) i(Vddh) i(Vrefp)
tran 5n 8.25u uic

* supply and reference currents over conversions 1 to 5
meas tran idda_avg  avg i(Vdda)  from=1.1875u to=6.1875u
meas tran iddh_avg  avg i(Vddh)  from=1.1875u to=6.1875u
meas tran irefp_avg avg i(Vrefp) from=1.1875u to=6.1875u
let idda_ua = -idda_avg * 1e6
let iddh_ua = -iddh_avg * 1e6
let iref_ua = -irefp_avg * 1e6
print idda_ua iddh_ua iref_ua

set wr_singlescale
set wr_vecnames
wrdata top.dat v(VDDD) v(VINP) v(VINN) v(CAL_START) v(xdut.xanalog.SAMPLE) v(xdut.xanalog.ZERO) v(xdut.xanalog.DRV_EN) v(VALID)
+ v(CODE9) v(CODE8) v(CODE7) v(CODE6) v(CODE5) v(CODE4) v(CODE3) v(CODE2) v(CODE1) v(CODE0)
+ v(xdut.xanalog.TOP_RESET)
.endc

.end
