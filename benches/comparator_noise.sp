comparator input-referred noise estimated from .noise
* ------------------------------------------------------------------------------
* comparator_noise.sp  Comparator input-referred noise estimate
* ------------------------------------------------------------------------------

* ngspice has no periodic noise analysis, so the noise is estimated. One copy
* of the comparator is frozen in its integration phase (clock high, input-pair
* drains held at VDDA - 0.25 V, latch outputs at VDDA), and the differential
* current into the drain holds is its output. The input-referred density, which
* includes the bottom-plate drivers seen through the DAC, is weighted with the
* window sinc^2(pi f T) of an integrator of length T and integrated from 1 kHz
* to 100 GHz. T runs from the internal clock edge of a second, clocked copy with
* equal inputs to the point where its latch outputs have fallen by |Vtp| of the
* latch PMOS and regeneration takes over. The result is referred to the
* converter input through the top-plate gain g, found by .ac with both
* references moved together.

.include ../circuits/cdac.spice
.include ../circuits/core.spice

.param vhold={vdd - 0.25}
.csparam half_a={vdd/2}
.csparam supply_a={vdd}

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------

VDDA  vdda     0 {vdd}
VDDD  vddd     0 {vddd}
VREFP refp_src 0 dc 1.0125 ac 0
VREFN refn_src 0 dc 0.1875 ac 0
VCM   vcm_src  0 0.6
RREFP refp_src vrefp 10 noisy=0
RREFN refn_src vrefn 10 noisy=0
RVCM  vcm_src  vcm   10 noisy=0

* ------------------------------------------------------------------------------
* Controls through kit buffers
* ------------------------------------------------------------------------------

VHIGH high_q 0 {vddd}
VCLK  clk_q  0 pulse(0 {vddd} 2n 0.2n 0.2n 31.05n 62.5n)

XBCKN comp_clk_n high_q vddd 0 sg13g2_buf_2
XBCKT comp_clk_t clk_q  vddd 0 sg13g2_buf_2
XBEN  drv_en     high_q vddd 0 sg13g2_buf_4
XBZ   zero       0      vddd 0 sg13g2_buf_4
XBD11 d11        high_q vddd 0 sg13g2_buf_2
XBD10 d10        0      vddd 0 sg13g2_buf_2
XBD9  d9         0      vddd 0 sg13g2_buf_2
XBD8  d8         0      vddd 0 sg13g2_buf_2
XBD7  d7         0      vddd 0 sg13g2_buf_2
XBD6  d6         0      vddd 0 sg13g2_buf_2
XBD5  d5         0      vddd 0 sg13g2_buf_2
XBD4  d4         0      vddd 0 sg13g2_buf_2
XBD3  d3         0      vddd 0 sg13g2_buf_2
XBD2  d2         0      vddd 0 sg13g2_buf_2
XBD1  d1         0      vddd 0 sg13g2_buf_2
XBD0  d0         0      vddd 0 sg13g2_buf_2

* ------------------------------------------------------------------------------
* Noise copy, frozen in the integration phase
* ------------------------------------------------------------------------------

* noiseless bias, so the sampled kT/C of the top plates stays out
RSETP vcm topp_dac 10meg noisy=0
RSETN vcm topn_dac 10meg noisy=0
VIN   topn_dac topn dc 0 ac 1

XDAC  topp_dac topn_dac
+ bp11 bp10 bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0
+ bn11 bn10 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 0 cdac

XCORE topp_dac topn
+ bp11 bp10 bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0
+ bn11 bn10 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0
+ d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
+ drv_en zero comp_clk_n comp_p comp_n vrefp vrefn vdda 0 core

XRP   comp_p_b comp_p vddd 0 sg13g2_buf_1
XRN   comp_n_b comp_n vddd 0 sg13g2_buf_1
CRP   comp_p_b 0 5f
CRN   comp_n_b 0 5f

* Holds on the comparator nodes. The current-controlled sources only read the
* hold currents for .noise and load nothing.
VHMN  xcore.xcmp.midn 0 {vhold}
VHMP  xcore.xcmp.midp 0 {vhold}
VHON  xcore.cn        0 {vdd}
VHOP  xcore.cp        0 {vdd}
HSN   sense_n 0 VHMN 1k
HSP   sense_p 0 VHMP 1k

* ------------------------------------------------------------------------------
* Timing copy, clocked with equal inputs
* ------------------------------------------------------------------------------

RSETPT vcm topp_t 10meg
RSETNT vcm topn_t 10meg

XDACT topp_t topn_t
+ bpt11 bpt10 bpt9 bpt8 bpt7 bpt6 bpt5 bpt4 bpt3 bpt2 bpt1 bpt0
+ bnt11 bnt10 bnt9 bnt8 bnt7 bnt6 bnt5 bnt4 bnt3 bnt2 bnt1 bnt0 0 cdac

XCORET topp_t topn_t
+ bpt11 bpt10 bpt9 bpt8 bpt7 bpt6 bpt5 bpt4 bpt3 bpt2 bpt1 bpt0
+ bnt11 bnt10 bnt9 bnt8 bnt7 bnt6 bnt5 bnt4 bnt3 bnt2 bnt1 bnt0
+ d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
+ drv_en zero comp_clk_t comp_p_t comp_n_t vrefp vrefn vdda 0 core

XRPT  comp_p_tb comp_p_t vddd 0 sg13g2_buf_1
XRNT  comp_n_tb comp_n_t vddd 0 sg13g2_buf_1
CRPT  comp_p_tb 0 5f
CRNT  comp_n_tb 0 5f

* ------------------------------------------------------------------------------
* Latch PMOS threshold
* ------------------------------------------------------------------------------

* same size as the latch PMOS, |Vds| = 0.1 V, threshold at 100 nA times W/L
VTHG  vth_g 0 {vdd}
VTHD  vth_d 0 {vdd - 0.1}
XVTH  vth_d vth_g vdda vdda sg13_lv_pmos w=2u l=0.5u ng=2

* ------------------------------------------------------------------------------
* Measurement
* ------------------------------------------------------------------------------

.control
save all

* latch PMOS threshold
dc VTHG $&supply_a 0 -2m
let id = abs(i(VTHD))
meas dc vg_th when id=400n cross=1
let vtp = supply_a - vg_th
set vtp = "$&vtp"

* integration window
* The clock rises at 2 ns, because the run starts from its operating point,
* and the window ends near 4.2 ns at slow_cold. A run to 25 ns with the edge
* at 10 ns gave the same window for twice the CPU time.
save comp_clk_t xcoret.clk xcoret.cp xcoret.cn
tran 10p 8n
let out_cm = (v(xcoret.cp) + v(xcoret.cn))/2
let cm_end = supply_a - $vtp
meas tran t_clock when v(xcoret.clk)=half_a rise=1
meas tran t_end when out_cm=cm_end fall=1
let t_int = t_end - t_clock
set t_int = "$&t_int"

* top-plate gain at 1 MHz
save all
alter @VIN[acmag]=0
alter @VREFP[acmag]=1
alter @VREFN[acmag]=1
ac lin 1 1meg 1meg
let gain_p = abs(v(topp_dac))
let gain_n = abs(v(topn_dac))
let top_gain = (gain_p + gain_n)/2
set top_gain = "$&top_gain"

* integrated noise at the comparator input
alter @VIN[acmag]=1
alter @VREFP[acmag]=0
alter @VREFN[acmag]=0
noise v(sense_n, sense_p) VIN dec 20 1k 100G
setplot noise1
let x = pi*frequency*$t_int
let window = (sin(x)/x)^2
let density = inoise_spectrum^2*window
let total = integ(density)
let v_comparator = sqrt(total[length(total)-1])
let noise_comparator_mv = v_comparator*1e3
let noise_input_mv = noise_comparator_mv/$top_gain
let t_int_ns = $t_int*1e9

echo "vtp_v = $vtp"
echo "t_int_ns = $&t_int_ns"
echo "top_plate_gain = $top_gain"
echo "noise_comparator_mv = $&noise_comparator_mv"
echo "noise_mv = $&noise_input_mv"
.endc

.end
