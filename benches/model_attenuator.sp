attenuator capacitors of the model, each ATT bit alone at small signal
* ------------------------------------------------------------------------------
* model_attenuator.sp  OUT load and coupling of each ATT bit
* ------------------------------------------------------------------------------

* Template of scripts/model_parameters.py, which fills in the paths
.include @HEADER@
.include @NETLIST@

.csparam supply_d={vddd}

* ------------------------------------------------------------------------------
* Supplies and sources
* ------------------------------------------------------------------------------

VDDA  vdda    0 {vdd}
VDDD  vddd    0 {vddd}
VCM   vcm_src 0 0.6
RVCM  vcm_src vcm 10

* Generator outputs stiff at their mid-rail. OUT is held at VCM with a
* differential small signal, so the OUT current gives the load of OUT and the
* current of VGP the coupling of the selected capacitor.
VGP   gngp 0 {vddh/2}
VGN   gngn 0 {vddh/2}
VOUTP outp 0 dc 0.6 ac 1
VOUTN outn 0 dc 0.6 ac 1 180

* ------------------------------------------------------------------------------
* Controls through kit buffers
* ------------------------------------------------------------------------------

* Calibration sampling, so the dummy is off OUT
VHIGH high_q 0 {vddd}
XBS   sample  high_q vddd 0 sg13g2_buf_4
XBC   cal_sel high_q vddd 0 sg13g2_buf_2

VA11  att11_q 0 0
VA10  att10_q 0 0
VA9   att9_q  0 0
VA8   att8_q  0 0
VA7   att7_q  0 0
VA6   att6_q  0 0
VA5   att5_q  0 0
VA4   att4_q  0 0
VA3   att3_q  0 0
VA2   att2_q  0 0
VA1   att1_q  0 0
VA0   att0_q  0 0

XBA11 att11 att11_q vddd 0 sg13g2_buf_1
XBA10 att10 att10_q vddd 0 sg13g2_buf_1
XBA9  att9  att9_q  vddd 0 sg13g2_buf_1
XBA8  att8  att8_q  vddd 0 sg13g2_buf_1
XBA7  att7  att7_q  vddd 0 sg13g2_buf_1
XBA6  att6  att6_q  vddd 0 sg13g2_buf_1
XBA5  att5  att5_q  vddd 0 sg13g2_buf_1
XBA4  att4  att4_q  vddd 0 sg13g2_buf_1
XBA3  att3  att3_q  vddd 0 sg13g2_buf_1
XBA2  att2  att2_q  vddd 0 sg13g2_buf_1
XBA1  att1  att1_q  vddd 0 sg13g2_buf_1
XBA0  att0  att0_q  vddd 0 sg13g2_buf_1

* ------------------------------------------------------------------------------
* Attenuator
* ------------------------------------------------------------------------------

XATT  gngp gngn outp outn
+ att11 att10 att9 att8 att7 att6 att5 att4 att3 att2 att1 att0
+ cal_sel sample vcm vdda 0 attenuator

* ------------------------------------------------------------------------------
* Measurement
* ------------------------------------------------------------------------------

* Every ATT bit off (bit -1), then each bit alone, at 1 MHz. Direct Newton
* iterations fail on the operating point, so gmin stepping starts at once.
.option noopiter

.control
set num_threads=1
let high = supply_d

foreach bit -1 11 10 9 8 7 6 5 4 3 2 1 0
  if $bit ge 0
    alter va{$bit} dc = high
  end
  ac lin 1 1meg 1meg
  let load_re = real(-i(voutp))
  let load_im = imag(-i(voutp))
  let coupling_re = real(i(vgp))
  let coupling_im = imag(i(vgp))
  echo "capacitance $bit $&load_re $&load_im $&coupling_re $&coupling_im"
  destroy all
  if $bit ge 0
    alter va{$bit} dc = 0
  end
end
.endc

.end
