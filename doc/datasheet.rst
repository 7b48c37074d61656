.. ------------------------------------------------------------------------------
.. datasheet.rst  Datasheet of the dufcal ADC macro
.. ------------------------------------------------------------------------------

================
dufcal datasheet
================

1 Description
=============

dufcal is a 10-bit differential SAR ADC hard macro for IHP SG13G2, converting
at 1 MS/s from a 16 MHz clock. It is placed in a power-management chip, where
it digitizes rail voltages and load currents for telemetry and fault limits.
The input range is 1.6 Vpp differential around 0.6 V.

The capacitor DAC is sampled on its bottom plates and is binary, except for
one redundant capacitor after the top three bits. Every error of the three
largest capacitors therefore shows as a step at one of seven top-bit
transitions. At start-up the macro measures its own offset with the input
zeroed and then calibrates these steps by a histogram of a Gaussian stimulus,
which an on-chip thermal noise generator feeds through a sub-binary
attenuator. The corrections are held in an eight-entry table addressed by the
first three decisions and are added to every output code. The noise generator
runs from the 3.0 to 3.6 V rail of the chip (VDDH) and is powered down once
calibration has ended.

After calibration the converter reaches an SNDR of 58.7 dB at -1 dBFS near
Nyquist and a DNL within 0.27 LSB at the worst corner, and no code is missing
from -40 to 125 °C (model with block parameters of each corner, section 8).
Calibration takes 5.57 s (section 9).

2 Pins
======

The pins of the macro are listed below.

=================  =======  =====================================================
Pin                Dir      Description
=================  =======  =====================================================
VINP, VINN         in       differential input
VREFP, VREFN, VCM  in       references
CLK                in       16 MHz clock
RST_N              in       asynchronous reset, synchronous release
CAL_START          in       start-up request, a rising edge starts calibration
CODE[9:0]          out      corrected code, offset binary, held during calibration
VALID              out      one-cycle strobe for each conversion of VIN, never
                            during calibration
CAL_DONE           out      high once calibration has ended
CAL_FAIL           out      high with CAL_DONE when the table was rejected
VDDA, VDDD, VDDH   supply   converter, logic and noise generator rails
VSS                supply   ground, shared by all domains
=================  =======  =====================================================

3 Operating conditions
======================

The references and the clock are supplied from outside the macro. The
reference span of 0.825 V makes one DAC unit exactly one output LSB, so the
redundant capacitor gives 16 codes of over-range at each end of the scale.

=========================  =================================================
Item                       Value
=========================  =================================================
VDDA, VDDD                 1.08 to 1.32 V, independent of each other
VDDH                       3.0 to 3.6 V, noise generator only
VREFP, VREFN, VCM          1.0125 V, 0.1875 V, 0.6 V
Input                      1.6 Vpp differential at 0.6 V, LSB 1.5625 mV
Clock                      16 MHz, 16 cycles per conversion
Temperature                -40 to 125 °C
Testbench sources          input 1 kΩ per side, references 10 Ω, clock and
                           controls through kit buffers or 100 Ω with 200 ps
                           edges
=========================  =================================================

The figures of this datasheet are given at the corners below. VDDD is crossed
against VDDA at the extremes, so that the control lines, which pass from the
logic to the analog blocks without level shifters, meet their worst levels.

=========  =======  ======  ======  ======  ======  =============
Corner     Process  VDDA    VDDD    VDDH    Temp    res, cap, hbt
=========  =======  ======  ======  ======  ======  =============
typical    tt       1.20 V  1.20 V  3.3 V   25 °C   typ
slow_hot   ss       1.08 V  1.32 V  3.0 V   125 °C  wcs
slow_cold  ss       1.08 V  1.32 V  3.0 V   -40 °C  wcs
fast_hot   ff       1.32 V  1.08 V  3.6 V   125 °C  bcs
fast_cold  ff       1.32 V  1.08 V  3.6 V   -40 °C  bcs
=========  =======  ======  ======  ======  ======  =============

4 Timing
========

A conversion takes 16 cycles of CLK (1 µs). The logic registers its outputs
on the rising edge of CLK, with three exceptions. SAMPLE is registered on the
falling edge, so that it moves half a clock away from DRV_EN, COMP_CLK is
gated by the low half of CLK, and TOP_RESET rises on the rising edge of
cycle 15 and falls on its falling edge.

At the start of cycle 0 DRV_EN falls and the bottom-plate drivers release
the array. SAMPLE rises half a clock later and falls at the falling edge of
cycle 2, so the input is tracked for two clock periods (125 ns). When SAMPLE
falls the top-plate switches open first and the bottom-plate switches follow.
DRV_EN rises at the start of cycle 3 with the MSB trial set. The comparator
evaluates while COMP_CLK is high, in the low half of cycles 3 to 14, and is
reset in the high half. Each decision is captured at the next rising edge,
which also sets the next trial, so the DAC has half a clock to settle before
every evaluation. At the start of cycle 15 the twelfth decision is captured
and the drivers set the mid pattern on both sides (BP11 and BN11 at VREFP,
every other bottom plate at VREFN). In the high half of cycle 15 TOP_RESET
closes the top-plate switches alone while the drivers hold the mid pattern,
so the array holds the same charge before every sampling and hands neither
a sample nor an offset back to the input or to the attenuator. CODE and
VALID are registered at the next rising edge, which starts cycle 0 of the
following conversion.

The events of one conversion of VIN are listed below.

==========  ============  ====================================================
Cycle       CLK edge      Event
==========  ============  ====================================================
0           rising        DRV_EN falls, the drivers release the array
0           falling       SAMPLE rises, the input switches close
2           falling       SAMPLE falls, top plates open before bottom plates
3           rising        DRV_EN rises with the MSB trial (D11)
3 to 14     low half      COMP_CLK high, decision of bit 11 down to bit 0
4 to 14     rising        decision captured, next trial set
15          rising        last decision captured, ZERO rises, mid pattern set,
                          TOP_RESET rises, top plates to VCM
15          falling       TOP_RESET falls, top plates released
next 0      rising        CODE and VALID registered, VALID high for one cycle
==========  ============  ====================================================

The twelve decisions give a raw code in half LSBs, raw2 = 2·Σ w·b + b_dummy
(0 to 2111), with the weights 512, 256, 128, 32, 64, 32, 16, 8, 4, 2 and 1
of bits 11 to 1 and the P-side dummy as bit 0. The output code is::

   CODE = clip(floor((raw2 + T2[top3]) / 2) - 16, 0, 1023)

where top3 is the first three decisions and T2 is the correction table in
half LSBs, zero before calibration.

During calibration the same sequence is run. In the offset step DRV_EN stays
high and ZERO stays high until the MSB trial, so the drivers hold the mid
pattern while SAMPLE closes the top-plate switches alone. In the later steps
CAL_SEL is high and the bottom plates sample the attenuator output. VALID
stays low and CODE holds its last value throughout calibration.

5 Noise generator
=================

The noise generator amplifies the thermal noise of two 1.11 MΩ rhigh sources
by two AC-coupled stages on sg13_hv devices. Each stage is a pair of two-stage
Miller OTAs in the instrumentation arrangement, with a differential gain of
1 + 2·R2/R1 = 81 and a common-mode gain of 1. R2 and R1 are built of one
rhigh unit, four in series for R2 and ten in parallel for R1, so the gain is
a ratio of like units, and its spread over mismatch is about 0.7% for both
stages (an estimate from 400 seeds of the resistors alone). The stage poles
lie near 600 kHz with a third pole between the stages. The second stage is
AC-coupled with a corner near 32 kHz, because OUT passes little of the noise
below a few tens of kHz to the samples. The reference that biases every OTA
runs on half rppd and half rsil, so the band narrows at 125 °C, where the
swing is shortest, and widens at -40 °C. An offset servo on each stage
integrates its differential output (25 MΩ into 10 pF) and returns it to the
stage input through a divider of 1/33, so that no OTA offset is amplified to
an output. The generator draws 190 µA to 349 µA from VDDH while on
(gng_startup), and its outputs and servos settle within 1.48 ms of GNG_EN
rising (gng_settle, slow_cold), inside the 4.1 ms of the settle step of
calibration. In every testbench of this section the generator is loaded by
the attenuator in conversion, so that the dummy load of the attenuator
stands in for the DAC. The figures of this section come from the schematic,
in the clean-clone CI run of commit 17e7d22.

5.1 Output noise and swing
--------------------------

The output noise below comes from the schematic, by .noise in the testbench
gng_noise at each corner with ATT11 alone, integrated from 1 kHz to 500 kHz,
the band of the specification. Note that a decade sweep of .noise ends at
its last point below the stop frequency, so the sweep has 83 points a decade
and ends at 499.86 kHz.

=========  ==============================
Corner     OUTP - OUTN, 1 kHz to 500 kHz
           (limit 0.5 to 0.8 V rms)
=========  ==============================
typical    0.619 V rms
slow_hot   0.628 V rms
slow_cold  0.648 V rms
fast_hot   0.527 V rms
fast_cold  0.546 V rms
=========  ==============================

Every OTA output, at its operating point with mismatch plus 3.5 sigma of its
total noise, stays inside its swing with at least 0.096 V to spare over 40
samples at slow_hot (gng_swing). The output stage carries at least 1.26
times 4 sigma of the noise current of its load at every corner (gng_drive,
an estimate from .noise). The in-band density falls by about 5.7 dB from
100 kHz to 500 kHz at typical.

.. image:: figures/gng_noise_density.png

5.2 Loop stability
------------------

Each stage is opened at its feedback taps by Middlebrook double injection, in
antiphase for the differential loop and in phase for the common-mode loop,
with the servos opened at AC. The servo loops are opened in turn with every
other loop closed. The margins below come from the schematic, testbench
gng_loop at each corner. The figure of each stage is the lower of its two
loops, held to the limit of 45°.

.. image:: figures/gng_loop_gain.png

=========  ============  ============  ============
Corner     Stage 1       Stage 2       Servos
=========  ============  ============  ============
typical    79.4°         79.0°         87.4°
slow_hot   77.6°         77.7°         87.3°
slow_cold  83.7°         82.0°         87.5°
fast_hot   72.6°         74.0°         75.3°
fast_cold  79.5°         79.3°         87.4°
=========  ============  ============  ============

5.3 Start-up and supply current
-------------------------------

The self-biased reference is started on a VDDH ramp with GNG_EN high, and
the start-up time runs from the start of the ramp to the last crossing of 95%
of the final reference current. It is at most 2.95 µs, at slow_cold
(gng_startup, schematic). With GNG_EN low the generator draws at most 36 nA
from VDDH (gng_settle, fast_hot, schematic).

6 Attenuator and calibration path
=================================

The attenuator sets the sigma of the stimulus that reaches the DAC. Each
side holds twelve cap_cmim in a ratio of 1.7, from 5.74 pF (ATT11) down to
17 fF (ATT0), between the generator output and a switch node. A selected
node is joined to OUT by a transmission gate. An unselected one is held at
VCM by an NMOS of W/L = 2, so that an off gate sees only the swing of OUT and
leaks both ways alike, and the node stays within 0.12 V of VCM at 0.75 V a
side of generator swing (att_swing, schematic); the generator's output stage
carries that load. OUT is biased at
VCM through 1 MΩ. While the sampler converts, a
dummy of the DAC's capacitance is switched onto OUT and is reset to VCM in
between, so that OUT sees the same load in every phase.

The sampled sigma is derived from the generator's .noise through a charge
model of OUT. Twice a conversion a load of C0 replaces the one on OUT, the
reset dummy at the end of sampling and the DAC at its start, and the DAC
brings only the charge of the mid pattern, because its top plates were reset
in cycle 15. The model follows the codes of the calibration path bench
calpath within -1.92%, with a residual of 5.63 LSB rms on a sigma of
214.2 LSB, and the charge that the DAC carries to OUT moves with the codes
by 0.0027 (make calpath at slow_hot, ATT10 alone, schematic with the core
extracted, commit 0550de7). The bench att_range takes the generator's .noise and the
attenuator's coupling and OUT load of each ATT bit, with the gates, the DAC,
its dummy and the bias of OUT, from simulations at the corner. The largest
sigma, with every ATT bit set, is listed below with the code that the sigma
search reaches for 256 LSB and the codes it has to spare at the ends of its
range with the derived sigma taken 3% off either way (att_range, schematic,
extracted core, the clean-clone CI run of commit 17e7d22).

=========  ================  ==========  ==============
Corner     Largest sigma     ATT code    Codes to spare
           (LSB)             for 256     (row att_range)
=========  ================  ==========  ==============
typical    313.1             2444        1452
slow_hot   297.9             2825        940
slow_cold  319.3             2380        1502
fast_hot   276.4             3395        410
fast_cold  300.9             2647        1262
=========  ================  ==========  ==============

Over 40 mismatch samples of generator and attenuator the search keeps at
least 1263 codes to spare at slow_cold (largest sigma 304.6 LSB to 337.8 LSB)
and 858 at fast_cold (289.8 LSB to 316.4 LSB), against the 2 of row
att_range_mismatch (att_range, same run).

The path from OUT to the sampled code is not straight at the negative end.
Driven in 21 DC steps from -1.0 V to +1.0 V differential (make caltransfer,
schematic, extracted core, commit 46f6d56), the density of codes at the
boundary of -400 LSB is 2.30% off the Gaussian at slow_hot and 50.7% at
fast_hot, where the code of an OUT of -0.6 V reads 17 LSB and one of -0.8 V
136 LSB beyond the straight line; the other six boundaries are within 0.18%
at slow_hot and 3.9% at fast_hot. The same run with the levels in the
reverse order gave the same codes, so this is a static bend of the path and
not a settling effect, and the design before the top-plate reset gave 48.8%
at fast_hot in the same bench. The cause is not found yet, and the error is
listed in signoff/pending (caltransfer_negative_end). Between samplings OUT
stays at 0.607 V at fast_hot, where the gates leak most, and differs between
its sides by 0.26 LSB at worst over 40 mismatch samples (att_leak,
the clean-clone CI run of commit 17e7d22).

Ahead of OUT the attenuator is linear over the generator's swing: with ATT10
selected the gain at 0.75 V a side, about 2.2 sigma of the generator at
slow_hot, is within 0.50% of the gain at 0.2 V at every corner (att_swing,
schematic, row att_linearity).

A known 250 kHz signal fed into the generator through 1 MΩ and converted in
calibration mode by the whole circuit with its logic follows the attenuator
gains at ATT11, ATT10 and ATT9 alone within 4.64%, and every code is within
1.69 LSB of OUT at its sampling (calcodes at typical, extracted core).

7 Comparator
============

The comparator is a StrongARM stage with an NMOS input pair at 0.6 V, whose
outputs are buffered into an SR latch that holds the decision while COMP_CLK
is low. COMP_P goes high after an evaluation in which V(TOPN) is above
V(TOPP), which keeps the bit under trial. Every line from the logic enters
the core through a receiver on VDDA, and the mid-pattern select of the
drivers is held for four slow stages after ZERO falls, so that the drivers
let go before the N side leaves the mid pattern. The core is drawn by
layout/core.py (74.0 µm by 396.6 µm, DRC clean, LVS matched), and every
figure of this section comes from its extracted netlist with the DAC as
schematic.

.. image:: figures/core_layout.png

7.1 Resolution time
-------------------

The testbench comparator drives the core from the DAC with its top plates set
0.8 mV apart, in both signs, after an evaluation of the other sign, so that
the latch must flip. The resolution time runs from COMP_CLK rising through
VDDD/2 to the later of COMP_P and COMP_N crossing VDDA/2. The figures below
come from ``signoff run signoff/dufcal_core.toml`` (extracted core).

=========  ===================
Corner     Worst of both signs
           (limit 12 ns)
=========  ===================
typical    3.13 ns
slow_hot   5.11 ns
slow_cold  4.79 ns
fast_hot   2.62 ns
fast_cold  2.09 ns
=========  ===================

.. image:: figures/comparator_decision.png

7.2 Input-referred noise
------------------------

ngspice has no periodic noise analysis, so the noise of the comparator is an
estimate from .noise. One copy is frozen in its integration phase, and its
input-referred density, which includes the bottom-plate drivers seen through
the DAC, is weighted by the window of an integrator whose length is taken from
a clocked copy. The result is referred to the converter input through the
top-plate gain. The figures below come from the testbench comparator_noise
at each corner (extracted core).

=========  ===============  ===========  =====================
Corner     Integration      Top-plate    Noise at the input
           window           gain         (limit 0.6 mV rms)
=========  ===============  ===========  =====================
typical    0.68 ns          0.977        0.215 mV rms
slow_hot   0.92 ns          0.979        0.260 mV rms
slow_cold  1.87 ns          0.979        0.145 mV rms
fast_hot   0.31 ns          0.974        0.340 mV rms
fast_cold  0.46 ns          0.974        0.196 mV rms
=========  ===============  ===========  =====================

8 Converter
===========

The converter's figures after calibration come from the real-number model,
which runs the unchanged RTL of the logic under Verilator with the block
parameters of its corner. The model bench simulates the leaf blocks at the
corner in ngspice for those parameters (DAC weights and top-plate gain from
an AC run, comparator offset and regeneration from two decisions of the
extracted core, comparator noise from .noise, sampler and calibration-gate
settling, attenuator capacitances, OUT load and bias, generator noise
density), then records a ramp before calibration, runs the start-up
calibration and records a ramp and a sine after it. The ramps have 2\ :sup:`20`
samples over 1072 LSB, about 980 a code, so the code density has about
0.03 LSB rms of its own error a code. The sine is -1 dBFS at 499.94 kHz,
8191 cycles in 2\ :sup:`14` samples, coherent with a rectangular window. The
figures below come from ``signoff run signoff/dufcal.toml`` in the clean-clone CI run of commit 17e7d22
(model fed by schematic blocks and the extracted core).

=========  ========  ========  ========  ==========  ===========  ===========
Corner     SNDR      SFDR      \|DNL\|   \|INL\|     Offset       \|DNL\|
           (dB)      (dB)      (LSB)     (LSB)       before,      before
           ≥ 54                ≤ 0.9     ≤ 1         after (LSB)  (LSB)
=========  ========  ========  ========  ==========  ===========  ===========
typical    60.00     85.8      0.045     0.042       0.50, 0.00   0.10
slow_hot   59.56     85.9      0.258     0.156       0.51, 0.00   0.24
slow_cold  60.35     83.7      0.267     0.149       0.51, 0.00   0.22
fast_hot   58.74     75.4      0.261     0.329       0.64, -0.10  0.33
fast_cold  60.08     85.9      0.256     0.174       0.62, 0.13   0.29
=========  ========  ========  ========  ==========  ===========  ===========

The limit of 1 LSB on the INL is a stretch row. The offset is the mean
error of the transition levels with the gain left in.
Before calibration it carries the half LSB that the raw code lies from the
ideal transfer, which the offset step adds back. The INL is taken against
the line through the first and last transitions.

.. image:: figures/model_linearity.png

.. image:: figures/model_spectrum.png

The cluster of bins near 326 kHz, about -87 dBFS, is the quantisation error
of this coherent record. An ideal 10-bit quantiser fed the same 2\ :sup:`14`
samples shows it at -83 dBFS, and comparator noise spreads it.

No code is missing after calibration in any of 40 mismatch samples at
slow_hot. Each sample takes its DAC weights and its comparator offset and
regeneration from the schematic decks of that sample, and the model
calibrates it with the unchanged RTL. The comparator noise is held at its
limit of 0.6 mV in these samples, and the calibration path keeps typical
values, because the search sets the sampled sigma to 256 LSB whatever the
path's gain. The golden calibration in numpy runs beside it on the same
weights as a cross-check (mismatch bench, same run).

=====================================  ================  ================
Figure over 40 samples at slow_hot     Model with RTL    Golden model
=====================================  ================  ================
Missing codes after calibration        0 in every one    0 in every one
Worst \|DNL\| after calibration        0.452 LSB         0.469 LSB
Comparator offset, rms and range       6.59 mV           -15.3 to 13.2 mV
Final ATT code                         2733 to 3072
=====================================  ================  ================

The model and the transistors agree on the seven top-bit transition levels.
On the transistors each level is found from two decisions of the sampler,
the DAC and the extracted core, driven with the logic's control sequence
and the trial pattern of its boundary. The model is fed from the same decks
at the same corner, and its levels come from a ramp of 1/64 LSB a
conversion with the comparator quiet (agreement bench, same run).

=========  ====================  ==============
Corner     Largest difference    At boundary
           (limit 0.5 LSB)
=========  ====================  ==============
typical    0.137 LSB             3
slow_hot   0.327 LSB             7
slow_cold  0.215 LSB             7
fast_hot   0.087 LSB             7
fast_cold  0.084 LSB             7
=========  ====================  ==============

9 Calibration
=============

A rising edge of CAL_START, synchronised over three clock cycles, starts the
sequence below, which runs at the conversion rate. VALID stays low and CODE
holds its last value until CAL_DONE rises, and a conversion of VIN under way
when the engine starts ends without VALID.

==========  ============================  =================================================
Step        Conversions                   Action
==========  ============================  =================================================
Offset      32                            ZERO mode, generator on. The raw codes are summed
                                          into the offset O with 1/64 LSB of resolution.
Settle      4096                          Generator and coupling networks settle, ATT11 set.
Sigma       9 × 2\ :sup:`16` +             Successive approximation over ATT, MSB first.
            3 × 2\ :sup:`18`               Hits of the offset-corrected code in 27 to 91 and
                                          965 to 1029 LSB against floor(N·0.0374724).
Histogram   2\ :sup:`22`                   Counts H(i) in bins of 8 codes centred on raw code
                                          128 i, i = 1 to 7.
Correct     23 clock cycles a bin          D(i) = [H(i)·P\ :sup:`-1`\ (i) - NS]·Bw/NS
                                          - O·Bw·(128 i - 528)/256², P\ :sup:`-1` from a ROM
                                          of 12 fractional bits, by shift and add.
Check                                     The table is kept if ATT ended inside its range
                                          and every \|D(i)\| is at most 16 LSB.
Done                                      Generator off, ATT cleared, CAL_DONE high, engine
                                          clock stopped by the kit's latch clock gate.
==========  ============================  =================================================

Each D(i) is rounded to half an LSB, and the table T2 is the running sum of
those steps from the mid-scale boundary, less the rounded offset. A rejected
table keeps the offset correction alone and sets CAL_FAIL with CAL_DONE. The
whole sequence takes 5,574,688 conversions, 5.57 s at 1 MS/s. CAL_START may
be raised again after CAL_DONE, and the sequence runs anew.

The search ends with the sampled sigma 0.26% to 0.73% above 256 LSB, against
the 0.4% of one standard deviation that the DNL budget assumes, so at some
corners the search's own counting error exceeds that standard deviation
(model bench, the clean-clone CI run of commit 17e7d22, one seed a corner). It ends at ATT codes 2444 to 3472,
at least 623 codes from either end of its range (row
model_att_spare).

10 Supply current and power
===========================

The supply currents below come from the whole-circuit run at typical (top,
extracted core), in conversion with the generator off, and the logic power
from the routed logic, in the clean-clone CI run of commit 17e7d22.

=========================  ===================  ===============================================
Supply                     Figure               Source
=========================  ===================  ===============================================
VDDA                       8.69 µA              top at typical, limit 45 µA
VREFP                      4.08 µA              top at typical, reference charge
VDDH, generator off        0.36 nA              top at typical
VDDH, generator on         190 µA to 349 µA     gng_startup, schematic, over the corners
VDDD, logic                221 µW               flow, routed logic at the typical Liberty corner
=========================  ===================  ===============================================

The logic power is an OpenSTA estimate on the routed logic with the engine
clock stopped. In the flow run at commit 9a541f0 the clock tree took 116 µW
of the 204 µW then drawn, because the tree builder
balanced the running branch against the gated engine tree with delay
buffers. Registers on the running clock are set to 0.1 transitions a cycle.

11 Input drive
==============

Each side of the input is sampled onto its DAC half for 125 ns, and the
bottom plates start every sampling from the mid pattern. The switch
resistance below is the sampler's time constant, measured by the model bench
with a 1 kΩ source, over the DAC half, less that source (the clean-clone CI
run of commit 17e7d22).

=========  ==============  ===============
Corner     DAC half        Switch
=========  ==============  ===============
typical    2.27 pF         0.98 kΩ
slow_hot   2.50 pF         2.24 kΩ
slow_cold  2.50 pF         2.32 kΩ
fast_hot   2.05 pF         0.91 kΩ
fast_cold  2.04 pF         0.59 kΩ
=========  ==============  ===============

A full-scale step settles to half an LSB in ln(1024) time constants, which
puts one time constant of source and switch together at 18 ns or less. This
estimate assumes one time constant over the whole 125 ns and does not hold
at the slow corners. A full-scale input through 4.9 kΩ a side fails to
settle to half an LSB at slow_hot and slow_cold, as a simulation of the top
level's sampling that is not among the project's benches showed. The
testbenches drive the input through 1 kΩ a side, and no bench of the project
drives it through a larger source.

12 Logic
========

The logic is one synthesised block on VDDD, run through the kit's stock
OpenROAD flow by flow/run.sh at the slow (1.08 V, 125 °C) and fast (1.32 V,
-40 °C) corners, each timed alone with a 5% derate. The constraints are in
flow/dufcal_logic.sdc. A comparator decision arrives at most 43.25 ns after
the rising edge, and every output to the analog blocks settles within
6.25 ns of its launching edge.

========================  ==============================
Figure                    Routed logic
========================  ==============================
Cells                     5799, of them 560 flip-flops
Flip-flops behind the     508 (flow run at 9a541f0)
engine clock gate
Worst setup slack         3.79 ns (slow)
Worst hold slack          0.140 ns (fast)
Routing violations        0
========================  ==============================

The figures come from the flow bench in the clean-clone CI run of commit 17e7d22, which runs
flow/run.sh on the routed logic. The same run gives the logic power of
section 10. The two flip-flops added since commit 9a541f0 form TOP_RESET
and run on the main clock.
