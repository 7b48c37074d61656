.. ------------------------------------------------------------------------------
.. calibration_notes.rst  Golden calibration and the mismatch bench
.. ------------------------------------------------------------------------------

==========================
dufcal calibration notes
==========================

1 Golden calibration
====================

scripts/calibration.py holds the start-up calibration as a numpy model of
the converter seen from its input. It is the reference for the logic and for
the real-number model, and it runs on the DAC weights and comparator offset
of every mismatch sample. All inputs and weights are in LSB (1.5625 mV at the
input), and the random numbers come from seeded numpy generators.

1.1 Converter
-------------

The converter is described by its twelve weights w(1) to w(12) in decision
order (512, 256, 128, the redundant 32, then 64 down to 1, and the P-side
dummy), a comparator offset o and a comparator noise n, both referred to the
input. Trial k keeps its bit when the input lies above the trial level::

   d(k) = [ x + o + n(k) > L(k-1) + s(k) ],   L(k) = L(k-1) + s(k) d(k)
   L(0) = -(w(1) + ... + w(11)) / 2,          s(k) = w(k), s(12) = w(12) / 2

The dummy switches on the P side alone, so it moves the level by half its
weight. The raw code counts half LSBs and the output follows the logic::

   raw2 = 1024 d1 + 512 d2 + 256 d3 + 64 d4 + 128 d5 + 64 d6 + ... + 2 d11 + d12
   CODE = clip(floor((raw2 + T2[top3]) / 2) - 16, 0, 1023)

For nominal weights raw2 = floor(2x + 1055), so the zero input lies on the
1054/1055 transition, and the offset correction of an ideal converter (one
half LSB) makes CODE = floor(x) + 512.

1.2 Offset
----------

Thirty-two conversions of a zero input give the offset in LSB with five
fractional bits of a half LSB, and the correction that the logic adds::

   e = sum(raw2) - (32 x 1055 + 16),   O = e / 64,   C = -floor((e + 16) / 32)

The mean of the stimulus then lies at 528 + O on the raw-code scale, and an
ideal converter reads O = -0.5 LSB.

1.3 Sigma search
----------------

The attenuator gives a = S / (S + C0), with S the selected capacitance of
C(j) = 2.30 pF / 1.7^(11 - j) and C0 = 2.6 pF. The generator sigma ahead of
the attenuator is a parameter (560 LSB by default, so that a = 0.457 meets
the target). The search sets ATT from bit 11 down to bit 0. Each trial
converts N samples, nine of 2^16 and three of 2^18, and counts the hits of
the offset-corrected raw code r - O in [27, 91) and [965, 1029), which lie
1.71 to 1.96 sigma from the mean. A trial bit is kept when::

   hits <= N p,   p = P(1.707 < |z| < 1.957) = 0.0375

1.4 Histogram and deviations
----------------------------

With the final ATT, NS = 2^22 samples are counted in seven bins of Bw = 8
codes centred on the raw codes 128 i, i = 1 to 7, that is raw2 from
256 i - 8 to 256 i + 7. The ROM holds the ideal bin probabilities of a
Gaussian of mean 528 and sigma 256::

   P(i) = Phi((128 i + 4 - 528) / 256) - Phi((128 i - 4 - 528) / 256)
   D(i) = [H(i) / P(i) - NS] Bw / NS - O Bw (128 i - 528) / 256^2

The logic holds 1/P(i) rounded to 12 fractional bits (329204 to 1113574 for
2^12 / P), and the golden model uses the same rounded words, so that both
round D(i) on the same number. The logic forms H(i) / P(i) by shift and add
over the 21 bits of the word, and the offset term as -25 O for i = 1 plus
8 O for each bin after it. The logic bench replays every calibration of the
logic through this model on the raw codes that the logic converted and
requires the same table, ATT and CAL_FAIL.

1.5 Table and check
-------------------

Each step is rounded to half an LSB, the table is referred to segment 4,
which holds the zero input and so the offset measurement, and -O is added
once::

   T2[4] = 0,   T2[k] - T2[k-1] = floor(2 D(k) + 1/2)   (half LSBs)
   T2[k] = T2[k] + C

The table is accepted when 0 < ATT < 4095 and every \|D(i)\| is at most
16 LSB. Otherwise every entry is C and CAL_FAIL is set.

1.6 Linearity
-------------

DNL is taken by code density from a noiseless ramp in steps of 1/128 LSB
from -536 to +536 LSB, which overdrives both ends. The density of each of
the codes 1 to 1022 is divided by their mean, and a code with no count is
missing. The same function holds the known-answer tests of the pytest.

2 Mismatch bench
================

The command bench mismatch (scripts/mismatch.py) runs once for each corner
and sample. It writes two decks from the templates benches/mismatch_weights.sp
and benches/mismatch_offset.sp, which include $SIGNOFF_HEADER and
$SIGNOFF_NETLIST, runs ngspice on each in $SIGNOFF_DIR, and exits with 1 when a
deck fails, a measure is missing, or an analysis ran at another temperature
than the corner's. The DAC is the first instance in both decks, so both draw
the same capacitors (checked at slow_hot and fast_cold by printing the MSB
and dummy capacitances in each deck).

2.1 Weights
-----------

An AC analysis at 1 MHz drives both top plates of the cdac through 10 Ω and
returns every bottom plate to a 10 Ω reference through its own ammeter. Each
current is that of one capacitor, and the wire loads to VSS carry none. The
weight of a capacitor is 1056 times its share of its side, which is the share
that sets the converter's transfer. The top-plate gain of the array is the
ratio of the bottom-plate currents to the top-plate current. It leaves out
the input of the comparator (5 fF of wiring and the gates of the input
pair), which is not measured here.

The converter model takes the mean of the two sides for each binary weight
and the P-side dummy alone. Because the N-side dummy stays at VREFN, the zero
of the array lies (w_P,dummy - w_N,dummy) / 4 LSB away from that of the model,
which is added to the offset. A pytest holds this model to a charge
calculation of both top plates with unequal sides, a comparator threshold
and a top-plate parasitic.

2.2 Comparator offset
---------------------

The core converts with the DAC as its source, as in the comparator bench.
The operating point sets TOPN - TOPP through 10 MΩ, the drivers hold the
mid code through kit buffers at VDDD levels, and one clock edge through a
kit buffer starts an evaluation at 0.5 ns. The first decision is taken at
0 V and the second 6 mV toward the threshold that the first points to.

While the latch regenerates, \|CP - CN\| grows as exp(t / tau) from a start
proportional to the input less the threshold. Each run gives the time t1 at
which \|CP - CN\| reaches 0.1 V and tau from the time between 0.1 V and
0.3 V. With tau the mean of the two runs, the threshold is found by a secant
through the signed starts::

   m = sign(CP - CN) exp(-t1 / tau),   v_os = v1 - m1 (v2 - v1) / (m2 - m1)

A run still undecided at 4.9 ns lies on the threshold, and its input is
taken. The offset in LSB at the converter input is -v_os / (g LSB), with g
the top-plate gain.

2.3 Golden calibration of a sample
----------------------------------

The weights and the offset of the sample go into the golden calibration,
seeded with the sample's number (0 at a corner without mismatch). The bench
has no noise analysis, so the comparator noise is taken at the 0.6 mV limit
of the specification. The DNL and missing codes are taken over codes 1 to
1022 both with the offset correction alone and after calibration.

2.4 Figures
-----------

The bench prints the figures below for each corner and sample. The count of
missing codes comes with the offset and the weights of the same sample, so
that a row with samples sees mismatch act.

======================  ======  ====================================================
Figure                  Unit    Meaning
======================  ======  ====================================================
weight_p11_units ...    units   weight of each capacitor of each side, 1056 units a
weight_n0_units                 side
msb_units               units   MSB weight, mean of both sides
dac_p_pf, dac_n_pf      pF      capacitance of each side
top_gain                        top-plate gain of the array without the comparator
decision1_input_mv,     mV      TOPN - TOPP at the two decisions
decision2_input_mv
offset_mv               mV      comparator threshold on TOPN - TOPP
offset_lsb              LSB     the same at the converter input, with the dummies
golden_offset_lsb       LSB     O as the offset step measures it
golden_att                      final attenuator code
golden_sigma_lsb        LSB     stimulus sigma that ATT gives
golden_d1_lsb ...       LSB     D(1) to D(7)
golden_d7_lsb
golden_cal_fail                 1 when the table was rejected
golden_dnl_before_lsb   LSB     worst \|DNL\| with the offset correction alone
golden_dnl_lsb          LSB     worst \|DNL\| after calibration (row golden_dnl)
golden_missing_codes            missing codes after calibration (row
                                golden_missing_codes)
sample_cpu_s            s       CPU time of the sample, ngspice included
======================  ======  ====================================================

2.5 Run time
------------

A sample takes 16.4 s of CPU on average (14.2 to 18.9 s over the 40 samples
of section 3.2, with the machine shared at a load of 6 to 14). Of this, the
two decisions take about 13 s (two operating points of about 220 Newton
iterations each by gmin stepping, and about 590 iterations for each 5 ns
transient), the weights 0.4 s and the golden calibration 2.4 s. The 40
samples at slow_hot and one run at each of the five corners took 12.3
CPU-minutes in all, above the 10 minutes aimed at. A bisection of the offset
to 3 µV takes 14 decisions and about 80 s a sample, and served only to check
the two-decision estimate.

3 Results
=========

All figures of this section come from the golden model in numpy. Where a
figure rests on a sample, its weights and offset come from the schematic of
the cdac and the core with the kit's mismatch models, in the mismatch bench.

3.1 Spread of the deviations
----------------------------

The spread of D(i) over 100 seeds on an ideal converter, with 0.6 mV of
comparator noise and no offset, is given below. It was made by
``python3 -m scripts.calibration spread --seeds 100`` (the make target
calibration-spread), which took 3.0 CPU-minutes, and no table was rejected.

========  =====  ========  ========  =========  ========
Boundary  Code   Mean      Sigma     3 sigma    Worst
========  =====  ========  ========  =========  ========
1         128    0.021     0.087     0.262      0.213
2         256    -0.004    0.056     0.167      0.126
3         384    -0.006    0.047     0.141      0.137
4         512    -0.016    0.048     0.143      0.142
5         640    -0.012    0.051     0.153      0.147
6         768    0.007     0.045     0.135      0.123
7         896    0.013     0.068     0.204      0.180
========  =====  ========  ========  =========  ========

D is in LSB. The final sigma was 0.159% high on average with a standard
deviation of 0.447% and a worst error of 1.392%. At the outer boundary three
standard deviations of D reach 0.262 LSB against the 0.26 LSB of the DNL
budget, and the sigma error is a little above the 0.4% of the plan.

3.2 Mismatch samples at slow_hot
--------------------------------

The run ``signoff sim -j 2 signoff/dufcal.toml mismatch --corner slow_hot
--samples 40`` gave the figures below over its 40 samples (schematic decks,
golden model).

=========================  ==========  ==========  ==========  ===========
Figure                     Mean        Sigma       Least       Largest
=========================  ==========  ==========  ==========  ===========
offset_mv                  -0.430      8.751       -22.780     16.471
offset_lsb                 0.279       5.689       -10.706     14.812
msb_units                  512.096     0.093       511.879     512.332
weight_p11_units           512.125     0.122       511.905     512.433
weight_p10_units           256.029     0.101       255.802     256.304
weight_p9_units            127.994     0.073       127.828     128.157
weight_p8_units            31.971      0.047       31.883      32.064
golden_sigma_lsb           256.61      1.23        254.56      260.32
golden_dnl_before_lsb      0.241       0.114       0.086       0.578
golden_dnl_lsb             0.224       0.102       0.086       0.500
golden_missing_codes       0           0           0           0
=========================  ==========  ==========  ==========  ===========

No table was rejected and no code went missing, so rows golden_missing_codes
(at most 0) and golden_dnl (at most 0.9 LSB) are met at slow_hot. The worst
DNL after calibration, 0.4998 LSB at sample 39, is the half-LSB rounding of a
step. The top-bit mismatch is small (0.12 units on the MSB), so DNL before
calibration is already within 0.58 LSB.

The comparator offset has a standard deviation of 8.75 mV, and the largest,
-22.8 mV, is 14.8 LSB at the converter input. This uses most of the 16 codes
of over-range at each end of the scale.

3.3 Weights at every corner
---------------------------

The weights of one side at each corner without mismatch are listed below, in
units of 1/1056 of the side, from the run ``signoff sim -j 2
signoff/dufcal.toml mismatch --corner
typical,slow_hot,slow_cold,fast_hot,fast_cold --samples 0`` (schematic). The
two sides are equal at every corner. The 64-code step is the width of the
code at the transition of the 64-unit capacitor, w(64) - (w(32) + w(16) + ...
+ w(1)).

==============  ==========  ==========  ==========  ==========  ==========
Capacitor       typical     slow_hot    slow_cold   fast_hot    fast_cold
==============  ==========  ==========  ==========  ==========  ==========
512             512.0078    512.1429    512.1428    511.8429    511.8429
256             255.9961    256.0263    256.0260    255.9600    255.9601
128             127.9981    127.9859    127.9864    128.0121    128.0121
32, redundant   31.9998     31.9742     31.9742     32.0311     32.0311
64              63.9992     63.9745     63.9745     64.0294     64.0293
32              31.9998     31.9742     31.9742     32.0311     32.0311
16              15.9995     15.9774     15.9774     16.0265     16.0265
8               8.0001      7.9824      7.9825      8.0215      8.0216
4               3.9999      3.9865      3.9865      4.0162      4.0162
2               2.0000      1.9901      1.9901      2.0121      2.0121
1               0.9999      0.9927      0.9927      1.0086      1.0086
dummy           0.9999      0.9927      0.9927      1.0086      1.0086
side (pF)       2.2704      2.4968      2.4954      2.0457      2.0445
64-code step    1.0000      1.0712      1.0711      0.9134      0.9132
==============  ==========  ==========  ==========  ==========  ==========

Measured as a share of the side, the MSB moves by only -0.16 and +0.14 units
at the capacitor corners, because the small capacitors, whose perimeter term
is largest, move the total with them. Finding F8 of the design review counts
the MSB in unit capacitors (507.5 at bcs and 515.9 at wcs), a measure that
also carries the perimeter share of the unit. The 64-code step still becomes 0.913
LSB at bcs and 1.071 LSB at wcs, which calibration cannot see inside a
segment. The golden calibration at these corners gives 0.016 LSB of DNL at
typical, 0.297 LSB at slow_hot and slow_cold and 0.273 LSB at fast_hot and
fast_cold, with no missing code. The comparator offset without mismatch is
below 0.015 mV at every corner.

3.4 Offset estimate against bisection
-------------------------------------

The two-decision estimate was checked against a bisection of the same deck
and sample, with 14 or 15 decisions read at CP - CN, on the samples below
(mismatch bench, schematic).

==============  ===============  =============  ==========
Sample          Bisection (mV)   Bench (mV)     Error (mV)
==============  ===============  =============  ==========
slow_hot 1      -5.283           -5.295         -0.012
slow_hot 2      4.996            5.007          0.011
slow_hot 3      -6.870           -6.903         -0.033
slow_hot 4      -2.463           -2.532         -0.069
slow_hot 5      0.809            0.806          -0.003
fast_cold 1     -4.971           -4.983         -0.012
fast_cold 2     6.784            6.853          0.069
slow_hot 22     -2.518           -2.502         0.016
slow_hot 6      -23.934          -22.780        1.154
slow_hot 13     -12.380          -12.180        0.200
slow_hot 15     16.514           16.471         -0.043
slow_hot 35     15.562           15.230         -0.332
==============  ===============  =============  ==========

The estimate is within 0.07 mV when the threshold lies within the 6 mV step,
and within 5% when the secant must reach two to four steps beyond it.

4 Failures and limits found
===========================

The failures and limits met in the golden calibration and the mismatch
bench, with their causes and fixes, are kept in the design notes
(doc/design_notes.rst, section 7).

