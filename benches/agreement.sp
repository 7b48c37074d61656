dufcal top-bit transition levels on the sampler, cdac and core
* ------------------------------------------------------------------------------
* agreement.sp  One decision a run at each top-bit boundary
* ------------------------------------------------------------------------------

* Template of scripts/transitions.py, which fills in the paths and the inputs
.include @HEADER@
.include @NETLIST@

* Conversion timing of the logic at 16 MHz, from the rising edge of cycle 0
.param edge    = 200p
.param sample1 = 31.25n
.param sample0 = 156.25n
.param cycle3  = 187.5n
.param clock1  = 218.75n
.param clock0  = 250n
.csparam vddd_level = {vddd}
.csparam cycle3     = {cycle3}
.csparam settled    = {cycle3 + edge}
.csparam clock0     = {clock0}

* ------------------------------------------------------------------------------
* Supplies, references and input
* ------------------------------------------------------------------------------

VDDA  vdda     0 {vdd}
VDDD  vddd     0 {vddd}
VREFP refp_src 0 1.0125
VREFN refn_src 0 0.1875
VCM   vcm_src  0 0.6
RREFP refp_src vrefp 10
RREFN refn_src vrefn 10
RVCM  vcm_src  vcm   10

* DC differential input at 0.6 V, set before each run
VINP  inp_src  0 dc 0.6
VINN  inn_src  0 dc 0.6
RINP  inp_src  vinp 1k
RINN  inn_src  vinn 1k

* Attenuator OUT stand-in, at VCM on its bias resistor and dummy load
RCALP vcm calp 1meg
RCALN vcm caln 1meg
CCALP calp 0 2.6p
CCALN caln 0 2.6p

* ------------------------------------------------------------------------------
* Control lines
* ------------------------------------------------------------------------------

* Logic outputs at VDDD with 200 ps edges behind 100 ohm, and the wire loads
* of the macro. ZERO and CAL_SEL stay low from cycle 0 in a conversion of VIN,
* and D8 to D0 in every trial pattern of the top three bits.
VSAMPLE sample_l 0 pwl(0 0 {sample1} 0 {sample1 + edge} {vddd} {sample0} {vddd} {sample0 + edge} 0)
VDRV    drv_l    0 pwl(0 0 {cycle3} 0 {cycle3 + edge} {vddd})
VCLK    clk_l    0 pwl(0 0 {clock1} 0 {clock1 + edge} {vddd} {clock0} {vddd} {clock0 + edge} 0)

* Trial pattern, set before each run
VD11    d11_l    0 pwl(0 0 {cycle3} 0 {cycle3 + edge} 0)
VD10    d10_l    0 pwl(0 0 {cycle3} 0 {cycle3 + edge} 0)
VD9     d9_l     0 pwl(0 0 {cycle3} 0 {cycle3 + edge} 0)

RSAMPLE sample_l sample   100
RDRV    drv_l    drv_en   100
RCLK    clk_l    comp_clk 100
RD11    d11_l    d11      100
RD10    d10_l    d10      100
RD9     d9_l     d9       100

CWSAMPLE sample   0 30f
CWDRV    drv_en   0 30f
CWCLK    comp_clk 0 20f

* ------------------------------------------------------------------------------
* Converter
* ------------------------------------------------------------------------------

* TOP_RESET stays low: the run starts in cycle 0 with the top plates at VCM,
* where the reset of cycle 15 leaves them
XSAMPLER vinp vinn calp caln topp topn
+ bp11 bp10 bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0
+ bn11 bn10 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0
+ vcm sample 0 0 0 vdda 0 sampler

XDAC topp topn
+ bp11 bp10 bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0
+ bn11 bn10 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 0 cdac

XCORE topp topn
+ bp11 bp10 bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0
+ bn11 bn10 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0
+ d11 d10 d9 0 0 0 0 0 0 0 0 0
+ drv_en 0 comp_clk comp_p comp_n vrefp vrefn vdda 0 core

* logic receivers
XRP  comp_p_b comp_p vddd 0 sg13g2_buf_1
XRN  comp_n_b comp_n vddd 0 sg13g2_buf_1
CWP  comp_p   0 20f
CWN  comp_n   0 20f
CRP  comp_p_b 0 5f
CRN  comp_n_b 0 5f

* ------------------------------------------------------------------------------
* Initial state
* ------------------------------------------------------------------------------

* The run starts just after the drivers have let go of the mid pattern at
* cycle 0, because a start in cycle 15 costs a fifth more time for the same
* levels. The operating point holds the bottom plates at the mid pattern, the
* top plates at VCM and the latch in one state, and releases them at the start.
.ic v(topp)=0.6    v(topn)=0.6    v(comp_p)=0    v(comp_n)={vdd}
.ic v(bp11)=1.0125 v(bp10)=0.1875 v(bp9)=0.1875 v(bp8)=0.1875 v(bp7)=0.1875 v(bp6)=0.1875
.ic v(bp5)=0.1875  v(bp4)=0.1875  v(bp3)=0.1875 v(bp2)=0.1875 v(bp1)=0.1875 v(bp0)=0.1875
.ic v(bn11)=1.0125 v(bn10)=0.1875 v(bn9)=0.1875 v(bn8)=0.1875 v(bn7)=0.1875 v(bn6)=0.1875
.ic v(bn5)=0.1875  v(bn4)=0.1875  v(bn3)=0.1875 v(bn2)=0.1875 v(bn1)=0.1875 v(bn0)=0.1875

* Direct Newton iterations fail on the core, so gmin stepping starts at once
.option noopiter

* ------------------------------------------------------------------------------
* Decisions
* ------------------------------------------------------------------------------

* Boundary k of the first three decisions is decided with the bits of k on
* D11 to D9 and every lower bit clear. Each run appends its waveforms to the
* data file, in the order of the boundary list.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite
save topp topn xcore.cp xcore.cn comp_p comp_n

set inputs = ( @INPUTS@ )
set run = 0
foreach boundary @BOUNDARIES@
  let next = $run + 1
  set run = "$&next"
  set input = $inputs[$run]

  * trial pattern
  let bit11 = floor($boundary / 4) * vddd_level
  let bit10 = (floor($boundary / 2) - 2 * floor($boundary / 4)) * vddd_level
  let bit9  = ($boundary - 2 * floor($boundary / 2)) * vddd_level
  alter @vd11[pwl] = [ 0 0 $&cycle3 0 $&settled $&bit11 ]
  alter @vd10[pwl] = [ 0 0 $&cycle3 0 $&settled $&bit10 ]
  alter @vd9[pwl]  = [ 0 0 $&cycle3 0 $&settled $&bit9 ]

  * VINP - VINN
  let positive = 0.6 + $input / 2
  let negative = 0.6 - $input / 2
  alter vinp dc = $&positive
  alter vinn dc = $&negative

  tran @STEP@ $&clock0
  wrdata @DATA@ v(topp) v(topn) v(xcore.cp) v(xcore.cn) v(comp_p) v(comp_n)
  echo "agreement_run $boundary $input"
end
.endc

.end
