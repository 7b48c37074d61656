calibration path of the model: OUT load and bias, calibration-gate settling
* ------------------------------------------------------------------------------
* model_calpath.sp  OUT load and calibration-gate settling at small signal
* ------------------------------------------------------------------------------

* Template of scripts/model_parameters.py, which fills in the paths
.include @HEADER@
.include @NETLIST@

.csparam supply_d={vddd}

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------

VDDA  vdda     0 {vdd}
VDDD  vddd     0 {vddd}
VREFP refp_src 0 1.0125
VREFN refn_src 0 0.1875
VCM   vcm_src  0 0.6
RREFP refp_src vrefp 10
RREFN refn_src vrefn 10
RVCM  vcm_src  vcm   10

* Generator outputs stiff at their mid-rail
VGP   gngp 0 {vddh/2}
VGN   gngn 0 {vddh/2}

* OUT held by the bench at each level, differential small signal. The P-side
* source current gives the load of OUT.
VOUTP outp 0 dc 0.6 ac 1
VOUTN outn 0 dc 0.6 ac 1 180

* Input at mid-scale through its source resistance
RINP  vcm_src vinp 1k
RINN  vcm_src vinn 1k

* ------------------------------------------------------------------------------
* Controls through kit buffers
* ------------------------------------------------------------------------------

* Calibration sampling: SAMPLE and CAL_SEL high, drivers off, every ATT bit
* off. The attenuator and the sampler get their own SAMPLE, so that the
* calibration gates can be turned off with the dummy kept off OUT. TOP_RESET
* stays low, as it does while SAMPLE is high.
VHIGH high_q   0 {vddd}
VSAA  sample_a 0 {vddd}
VSAS  sample_s 0 {vddd}
VDRV  drv_q    0 0

XBSA  sample_att sample_a vddd 0 sg13g2_buf_4
XBSS  sample     sample_s vddd 0 sg13g2_buf_4
XBTR  top_reset  0        vddd 0 sg13g2_buf_2
XBCS  cal_sel    high_q   vddd 0 sg13g2_buf_2
XBZ   zero       0        vddd 0 sg13g2_buf_4
XBEN  drv_en     drv_q    vddd 0 sg13g2_buf_4
XBCK  comp_clk   0        vddd 0 sg13g2_buf_2
XBD11 d11        0        vddd 0 sg13g2_buf_2
XBD10 d10        0        vddd 0 sg13g2_buf_2
XBD9  d9         0        vddd 0 sg13g2_buf_2
XBD8  d8         0        vddd 0 sg13g2_buf_2
XBD7  d7         0        vddd 0 sg13g2_buf_2
XBD6  d6         0        vddd 0 sg13g2_buf_2
XBD5  d5         0        vddd 0 sg13g2_buf_2
XBD4  d4         0        vddd 0 sg13g2_buf_2
XBD3  d3         0        vddd 0 sg13g2_buf_2
XBD2  d2         0        vddd 0 sg13g2_buf_2
XBD1  d1         0        vddd 0 sg13g2_buf_2
XBD0  d0         0        vddd 0 sg13g2_buf_2
XBA11 att11      0        vddd 0 sg13g2_buf_1
XBA10 att10      0        vddd 0 sg13g2_buf_1
XBA9  att9       0        vddd 0 sg13g2_buf_1
XBA8  att8       0        vddd 0 sg13g2_buf_1
XBA7  att7       0        vddd 0 sg13g2_buf_1
XBA6  att6       0        vddd 0 sg13g2_buf_1
XBA5  att5       0        vddd 0 sg13g2_buf_1
XBA4  att4       0        vddd 0 sg13g2_buf_1
XBA3  att3       0        vddd 0 sg13g2_buf_1
XBA2  att2       0        vddd 0 sg13g2_buf_1
XBA1  att1       0        vddd 0 sg13g2_buf_1
XBA0  att0       0        vddd 0 sg13g2_buf_1

* ------------------------------------------------------------------------------
* Blocks
* ------------------------------------------------------------------------------

XATT  gngp gngn outp outn
+ att11 att10 att9 att8 att7 att6 att5 att4 att3 att2 att1 att0
+ cal_sel sample_att vcm vdda 0 attenuator

XSAM  vinp vinn outp outn topp topn
+ bp11 bp10 bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0
+ bn11 bn10 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0
+ vcm sample top_reset cal_sel zero vdda 0 sampler

XDAC  topp topn
+ bp11 bp10 bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0
+ bn11 bn10 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 0 cdac

XCORE topp topn
+ bp11 bp10 bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0
+ bn11 bn10 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0
+ d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
+ drv_en zero comp_clk comp_p comp_n vrefp vrefn vdda 0 core

CCP   comp_p 0 5f
CCN   comp_n 0 5f

* A released top plate carries only capacitors and off switches
RTOPP vcm topp 10g
RTOPN vcm topn 10g

* ------------------------------------------------------------------------------
* Measurement
* ------------------------------------------------------------------------------

* Direct Newton iterations fail on this circuit, so gmin stepping starts at once
.option noopiter

* Each run is an operating point and an AC analysis from 1 kHz to 1 MHz. The
* script takes the bias from the OUT current at 1 kHz, and the load and the
* settling at 1 MHz.
.control
set num_threads=1
let high = supply_d

* calibration gates at each OUT level
foreach level @LEVELS@
  alter voutp dc = $level
  alter voutn dc = $level
  ac dec 1 1k 1meg
  foreach k 0 3
    let hertz = frequency[$k]
    echo "run level $level $&hertz"
    foreach node outp outn topp topn bp11 bp10 bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn11 bn10 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0
      let re = real(v($node)[$k])
      let im = imag(v($node)[$k])
      echo "phasor $node $&re $&im"
    end
    let re = real(-i(voutp)[$k])
    let im = imag(-i(voutp)[$k])
    echo "phasor iout $&re $&im"
  end
  destroy all
end

* calibration gates off and the dummy kept off OUT, which leaves the
* attenuator, the gates and the wiring; the drivers hold the bottom plates
alter voutp dc = 0.6
alter voutn dc = 0.6
alter vsas dc = 0
alter vdrv dc = high
ac dec 1 1k 1meg
let hertz = frequency[3]
echo "run parasitic 0.6 $&hertz"
let re = real(-i(voutp)[3])
let im = imag(-i(voutp)[3])
echo "phasor iout $&re $&im"
.endc

.end
