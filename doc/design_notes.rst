.. ------------------------------------------------------------------------------
.. design_notes.rst  Design failures met and their fixes
.. ------------------------------------------------------------------------------

===================
dufcal design notes
===================

Each note gives a failure that a simulation showed during design, its cause
and its fix. Figures name the bench and corner that made them, and all come
from the schematic unless a note says otherwise.

1 Logic
=======

1.1 Raw code lost 62 half LSBs
------------------------------

An Icarus run of the logic with an ideal comparator converted 123.4 mV to
code 559 instead of 590. The raw code was built from concatenated bit
fields, and the fields of bits 6 to 2 were shifted one place short, so their
weights were halved. The sum is now written as constant multiplications of
the doubled weights (1024, 512, 256, 64, 128, 64, 32, 16, 8, 4, 2, 1), and
the same run gives 590.

1.2 Inputs of the whole-circuit run sat on transitions
------------------------------------------------------

Before calibration the raw code is floor(2x + 1055) for an input of x LSB,
so the uncalibrated transfer is round(x) + 511 and its transitions lie half
an LSB from those of the ideal floor(x) + 512. The offset step adds the half
LSB back. Inputs placed at the centres of ideal codes were then exactly on
uncalibrated transitions. The inputs of the top bench now lie three
quarters of an LSB into their codes, a quarter LSB from both sets of
transitions.

1.3 Outputs unknown in reset
----------------------------

The first Icarus reset test started with RST_N already low, so the
asynchronous reset saw no edge and every output was unknown until the first
clock edge. A real power-up drives the pin from an unknown level, so the
test now starts RST_N unknown and drives it low after 1 ns. No output is
then unknown at any check (164 checks, bench logic).

1.4 Whole-circuit run stalled after reset
-----------------------------------------

The first whole-circuit transient at typical had not reached 240 ns after
10 minutes, and the logic alone in d_cosim, with no analog block, stalled at
the first falling clock edge after reset. A 43-bit output vector of d_cosim's
Icarus interface stalls the run as soon as a bit changes, while 32 bits
worked in the same deck. The outputs of the logic wrapper are now two
vectors of 13 and 30 bits in the same node order, and the logic alone runs
3.3 us in 0.1 s.

1.5 VALID after the start request
---------------------------------

The first whole-circuit run at typical converted all six inputs to their
ideal codes, and its VALID count after CAL_START was 1. The conversion of VIN
under way when CAL_START arrived still ended with a strobe, 287 ns after the
request. VALID is now suppressed for any conversion that ends once the
engine has left its idle state.

1.6 Whole-circuit run ran twice and failed to start cold
--------------------------------------------------------

The top bench held a .tran card and a run command, and its currents were
taken from .meas cards, which the control block could not read. ngspice ran
the transient twice, and the second run found the Icarus model already used.
The analysis and the measures now live in the control block alone. The
operating point, with the bottom plates floating, then failed at slow_cold
and fast_cold, and a start from 0 V with the supplies already up stopped
after 5 ps in the generator OTAs. The run now starts from 0 V as the three
supplies ramp over 20 ns, as at power-up, while the logic is held in reset.

1.7 Flow stopped when run from make
-----------------------------------

The flow passed when flow/run.sh was run by hand and through signoff, but in
the first clean-clone CI run it stopped at once, with no rule to make its
floorplan constraints. CI runs signoff from ``make -j2`` (make test), and the
stock flow's own make inherited the parent's job server and flags. The
script now clears MAKEFLAGS, MFLAGS, MAKELEVEL and MAKEFILES before it starts
the flow.

1.8 Planted DAC fault run at five corners
-----------------------------------------

In the same CI run the faults took 430 s after the rows, most of it the
redundant-capacitor fault, whose row dnl reran the model bench at five
corners two at a time. The model's DNL is now also held at typical alone
(row dnl_typical, at most 0.9 LSB like dnl), and the fault is aimed at that
row, which needs one run of the model bench.

1.9 An output launched on both edges
------------------------------------

TOP_RESET rises from a rising-edge register and falls from a falling-edge
one, so that it covers the high half of cycle 15 and cannot glitch. With
output delays on both clock edges, OpenSTA also paired each launching edge
with the opposite capture edge, which asked the output to settle before it
was launched and gave -25 ns of slack on a test netlist. The constraints
give each edge the usual 6.25 ns from its own launching edge and drop the
mixed-edge pairs for setup alone.

2 Noise generator
=================

2.1 Shared mid-rail cancelled the common-mode feedback
------------------------------------------------------

With one VDDH/2 divider for both stages, the common mode of stage 1 came
back to its own inputs through the coupling network of stage 2 and the
shared node. Most of its common-mode feedback cancelled, and the loop gain
was only about 30 dB at 1 kHz. Each stage now has its own divider of
2 × 1 MΩ rhigh with 2 pF.

2.2 Input-capacitance pole in the common-mode loop
--------------------------------------------------

R2 = 345 kΩ against the OTA input capacitance made a pole near 3 MHz in the
common-mode loop, of feedback factor 1, which left 15 degrees of margin at
typical and a negative margin at another corner. R2 is now 157 kΩ with a
smaller input pair, a 0.22 pF lead capacitor across R2 and a 7.8 kΩ Miller
zero resistor. The common-mode margin is now 63.8 degrees or more at every
corner (gng_loop), and it remains the lower of the two margins of each
stage.

2.3 Start-up device stayed on
-----------------------------

The start-up pull-up, gated from a rail, drew 1.2 µA and held its node at
1.5 V, so the start-up device conducted in normal operation. Its gate now
sits on the stage-2 mid-rail behind an enable switch, with an 8 µm
pull-down, and the start-up path draws 0.4 µA.

2.4 Off current through a drain junction
----------------------------------------

Disabling an OTA by pulling its second-stage gate high forward-biased the
drain-to-well junction of the input pair and drew 79 µA per OTA. An NMOS
now holds each OTA output at VSS when the generator is off.

2.5 Off-current tail
--------------------

With the divider switches at the bottom, the coupling capacitors recharged
through 12 MΩ after power-down and drew about 0.3 µA for some 100 µs. With
the switches at the top the generator rests at VSS.

2.6 Two bench errors
--------------------

The .noise result onoise_total is already an rms value, and a square root
taken of it printed 0.758 V instead of 0.575 V. The 95% point of the
start-up was found with cross=last, which picked up the power-down edge, so
its window now ends at 29 µs. Both were found before the benches were
committed.

2.7 Offsets amplified to the stage outputs
------------------------------------------

Each stage amplified the offset of its OTA pair by its DC gain of 74. With
mismatch, o2p - o2n ranged from -1.07 V to +1.10 V (0.56 V rms) and o1p - o1n
from -1.55 V to +0.73 V over 40 samples at slow_hot, and the typical corner was
no better (0.58 V rms at stage 2). These figures come from an operating-point
run of the first cut with mismatch, a scratch deck that was not kept. A series
capacitor in R1 would need some 40 nF, so each stage now has an offset servo.
It integrates the differential output through 25 MΩ into 10 pF and returns the
result to the stage input through a divider of 1/33, at the foot of the noise
resistors in stage 1 and of the coupling resistors in stage 2. The servo
output then carries 33 times the input offset, and the outputs are balanced
within the offset of the servo amplifier. Over 40 samples at slow_hot,
o2p - o2n now lies between -7.6 mV and +9.5 mV and o1p - o1n between
-9.9 mV and +11.4 mV (gng_swing). The servo loops
cross unity between 0.77 kHz (slow_cold) and 2.3 kHz (fast_hot) with at least
64 degrees of margin (gng_loop). They reach into the band, and the .noise run
of gng_noise counts them with the rest of the circuit.

2.8 Operating point lost with the servo on a common-mode tap
-------------------------------------------------------------

The first servo took the plus input of its amplifier from a resistive tap of
the output common mode. At slow_cold, gmin stepping and source stepping both
failed, and the transient operating point left o2p at 2.96 V and o2n at 0 V,
so gng_noise printed 9.2 mV in band. The minus input sat behind 25 MΩ while
the plus input sat behind 1 MΩ, and the two sagged apart under gmin stepping
until the servo saturated. The plus input now sees a copy of the integrator
input, 25 MΩ from OUTN with 10 pF to VSS. Every operating point then converged
at the five corners and in 40 samples each at slow_cold and fast_cold (scratch
operating-point deck).

2.9 Stage margins read through a closed servo
---------------------------------------------

With the servos closed, the differential loops of both stages in gng_loop
crossed unity a second time near 1.3 kHz, where the servo takes over, and
read 272 and 298 degrees at typical from a phase of +92 and +118 degrees. The
crossing is benign, but around an opened stage the servo loop itself turns
unstable, so no margin read from it means anything. Each servo output now
reaches its divider through an inductor that is a short at DC and 1 GH while
the stage loops and the local loops of the servo amplifiers are measured. The
two servo loops are measured with every other loop closed. The bench also
wraps the phase and takes the least margin over every unity-gain crossing of
a loop, and a loop that never crosses stops the run.

2.10 Output stage cut off by its noise current
----------------------------------------------

The class-A output stage of the first cut had 14.7 µA of bias at slow_cold
against 6.76 µA rms of load noise current, a ratio of 0.54 to 4 sigma, and no
corner reached 1 (0.65 at typical, 0.93 at fast_hot). The figures come from a
scratch .noise run of the current into the feedback network and the
attenuator at ATT11. The output stage now has 30 reference units (45 µA at
typical, 22.6 µA at slow_cold), and the lower bandwidth of note 2.13 reduces
the noise current. gng_drive reads the whole load current of every OTA through
its tap at the heaviest attenuator load (every ATT bit low). The lowest ratio
is 1.68 at slow_cold, and the stage-1 ratios are above 40.

2.11 Start-up slowed by the larger output stage
-----------------------------------------------

A first output stage of 48 units of 4 µm / 2 µm loaded PBIAS with 2.4 times
the gate area of the first cut, and gng_startup rose from 3.1 µs to 6.8 µs at
slow_cold. A
3 pF capacitor on PBIAS then took it to 13.2 µs, beyond the 10 µs limit. The
reference unit is now 4 µm / 1 µm, and every PMOS source on PBIAS follows it,
so that start-up takes 3.15 µs at slow_cold.

2.12 Short current sources mirrored five times their current
------------------------------------------------------------

An output PMOS of 192 µm / 0.5 µm, meant to lower its saturation voltage,
carried 470 µA at slow_hot in place of about 94 µA, because the reference unit
is 1 µm long. Every PMOS source keeps the length of the reference unit.

2.13 Output swing against the total noise
-----------------------------------------

The first run of gng_swing gave a margin of -0.43 V at slow_hot. One side of
stage 2 carried 0.48 V rms in total against a swing from 0.19 V to 2.76 V at
VDDH = 3.0 V, and 3.5 sigma of it is 1.69 V. The total was 1.24 times the
in-band noise of one side, and the in-band noise spread by 1.41 from
fast_cold (0.550 V) to slow_hot (0.776 V), so no level met both the swing and
the 0.5 V limit. Four changes were made:

- The Miller capacitor grew from 75 fF to 130 fF, which puts the stage poles
  near 700 kHz.
- A third pole near 700 kHz (99 kΩ rppd and 2.3 pF) was placed between the
  stages.
- 5% of R1 is rsil, so the gain falls 3% from 25 °C to 125 °C and offsets part
  of the rise of the source noise with temperature.
- The output NMOS was widened to 60 µm / 0.5 µm, which lowers its saturation
  voltage to 0.17 V at slow_hot.

The noise source grew to 1.11 MΩ a side to keep the lowest corner in band.
The in-band noise now spreads by 1.24 (0.529 V at fast_cold to 0.653 V at
slow_hot, gng_noise), and the worst margin over 40 samples is 0.060 V at
slow_hot and 0.313 V at typical (gng_swing). The price is a less white
stimulus. At typical the in-band density falls by 6 dB from 100 kHz to
500 kHz (2 dB in the first cut), and samples 1 µs apart correlate by 0.24
(0.05 in the first cut), both from the one-side .noise spectrum of gng_noise.
This widens the counting error of the sigma search a little. The model should
take the spectrum from gng_noise.

2.14 Common-mode loop through the bias line
-------------------------------------------

With the output stage of 48 units, the stage-2 common-mode loop gain of
gng_loop turned through a full 360 degrees between 100 kHz and 300 kHz, at
about 55 dB of loop gain, and the margin read 430 degrees at typical. The
gate-drain capacitance of the large output PMOS couples the common mode of the
outputs into the shared PBIAS node. A 10 pF capacitor on PBIAS removed it, but
the reference current had not settled 24 µs after the supply ramp
(note 2.11). With the final output stage the phase dips to -138 degrees at
55 dB and recovers without a crossing, and the margin at the 29 MHz crossover
is 72 degrees at typical.

2.15 Settling after enable
--------------------------

The servo outputs rest at VSS while the generator is off and must reach
mid-rail after GNG_EN rises. The outputs of both stages settle within 10 mV
in 0.72 ms (fast_hot) to 2.05 ms (slow_cold) in gng_settle, against the
4.1 ms from GNG_EN to the end of the settle step of calibration.

2.16 Gain set by a ratio of unlike resistors
-------------------------------------------

R1 was 4.08 kΩ of rhigh, 1 µm by 2.64 µm, with 0.21 kΩ of rsil. Its
mismatch was 3.0% a stage, so the largest sampled sigma at slow_cold spread
from 245.2 LSB to 271.2 LSB over 40 samples, and 33 of the 40 left the sigma
search no code to spare (att_range at slow_cold with the corner's attenuator,
schematic generator and attenuator, extracted core). R2 and R1 are now built
of one rhigh unit of 1 µm by 26.5 µm, four in series for R2 and ten in
parallel for R1, so the gain is 81 at every corner. Its spread over
mismatch is 0.49% a stage and 0.69% for both, estimated from 400 seeds of the
resistors alone with the kit's mismatch models. Forty units of the full
106 µm length held 0.3 pF at each OTA input and lowered the common-mode
margin to 59° at fast_hot. A larger lead capacitor restored it but cost 7%
of the sampled sigma, so the shorter unit was chosen.

2.17 Bandwidth over temperature
-------------------------------

Without the rsil in R1 the gain no longer falls at 125 °C, but the larger
cause of the spread over corners was the bandwidth. The constant-gm
reference on rhigh set every OTA's gm at 1/R, 46% higher at 125 °C than at
-40 °C on the slow corner, so slow_cold sampled 268.7 LSB against 311.9 LSB
at slow_hot, where the swing is shortest. The reference resistor is now half
rppd and half rsil (+3100 ppm/K), so the band narrows at 125 °C and widens at
-40 °C. The stage-2 coupling corner moved from 2.6 kHz to 32 kHz (0.70 MΩ
with 4.97 pF), because the bias of OUT removes the noise below about 10 kHz
from the samples while it still spends swing. The largest sampled sigma with
the drawn attenuator now lies between 299.5 LSB and 330.4 LSB at the five
corners, the swing margin at slow_hot is 0.096 V over 40 samples, and the
stage margins are 72.6° at worst (fast_hot), against 78.6° before
(sampled_sigma deck, gng_swing, gng_loop, schematic).

2.18 Settling run stopped with a 25 kHz coupling corner
-------------------------------------------------------

With the coupling corner at 25 kHz, stage 2 swung from rail to rail 30 µs
after GNG_EN as stage 1 recovered, and gng_settle stopped at typical with a
time step too small at 42.5 µs. The 40-sample swing margin at slow_hot was
also only 0.048 V. At 32 kHz the run completes at every corner (0.51 ms to
1.48 ms) and the margin is 0.096 V.

3 Core and DAC
==============

3.1 Latch memory
----------------

A NAND latch sat directly on the StrongARM outputs, and its state changed
their load. At slow_cold the comparator then repeated its previous decision
at ±0.8 mV. An inverter now buffers each output into a NOR latch, so both
outputs see the same load in reset.

3.2 Code-dependent offset from kickback
---------------------------------------

The input pair kicks both top plates by about 12 mV at each clock edge, and
the two plates sit behind bottom plates held by PMOS or NMOS drivers of
different impedance. With the first 8 µm × 0.3 µm pair the trip point moved
by ±555 µV with the code at typical. The pair is now 3 µm × 0.2 µm, a
quarter of the gate area, and the PMOS drivers match the NMOS on-resistance
at typical. The shift is now ±55 µV at typical and ±164 µV at slow_cold,
close to linear in the code, so it acts as a gain error of 0.2 LSB or less.
The driver on-resistance ratio still moves from -25% to +16% over the
corners, which the model must carry for the agreement row.

3.3 Integration window too short
--------------------------------

The first noise estimate had an integration window of only 0.1 ns and gave
0.35 mV at typical. 40 fF and 10 fF MIM capacitors on the StrongARM output
and drain nodes widen the window, and the estimate is now 0.245 mV at
typical and 0.397 mV at fast_hot (comparator_noise, referred to the input
through the top-plate gain).

3.4 A check that could not fail
-------------------------------

Inside a ngspice `let`, the characters < and > are file redirections, so the
wrong-way check of the comparator bench passed silently. It now uses gt, lt
and and. A scratch copy with the comparator inputs swapped printed no
figure.

3.5 Drivers left the mid pattern on release
-------------------------------------------

ZERO and DRV_EN fall on one edge at the start of a conversion of VIN or of
the calibration path, and the core enabled its drivers on either. When ZERO
led, the N side left the mid pattern before the drivers let go. In a scratch
deck at fast_hot (core and cdac, top plates held by 10 MΩ, ZERO leading by
0, 0.1 and 0.3 ns) the N-side plate of the 256-unit capacitor rose to 0.64 V
and the released top plates moved apart by 179 mV to 671 mV, a charge that
the next sampling hands back to OUT. The mid-pattern select is now held by
four slow stages after ZERO falls, while the enable follows ZERO and DRV_EN
at once. The same deck then showed the plate at 0.206 V and the top plates
within 1 µV (schematic, scratch runs, not committed).

3.6 VDDD gates in the core
--------------------------

Every line from the logic drove the gates of the core directly, so with
VDDD 0.24 V below VDDA each PMOS on such a line sat just below threshold. The
core now receives every line (COMP_CLK, DRV_EN, ZERO and D11 to D0) on a
long, narrow PMOS as the sampler does, and makes the P-side data from the
received N-side data by an inverter on VDDA. In a scratch deck at fast_hot
with every input high the VDDA current of the core fell by 14.8 µA. The
comparator resolves 0.8 mV in 3.47 ns at slow_cold with the receivers
(comparator, schematic), against 3.59 ns at worst before.

3.7 Run time of the comparator noise estimate
---------------------------------------------

The comparator_noise bench clocked its timing copy at 10 ns and ran to
25 ns with a 10 ps step, and took 186 CPU-seconds at slow_cold, while the
window that it measures ends 1.9 ns after the edge. The run starts from its
operating point, so the edge now comes at 2 ns and the run ends at 8 ns. A
copy of the deck gave the same window (1.87294 ns against 1.87295 ns) and
the same noise (0.1452 mV) at slow_cold in 112 s instead of 211 s, and the
bench now takes 74 s to 85 s a corner (comparator_noise, extracted core,
beside other runs).

4 Attenuator and sampler
========================

4.1 Top-plate switch leakage
----------------------------

As a transmission gate, the top-plate switch leaked about 2.7 nA through
the well junction of its PMOS into a released top plate at fast_hot, a drift
of 0.86 LSB over 700 ns of conversion. It is now an NMOS alone of
16 µm / 1 µm, 1.7 kΩ at slow_cold and about 0.9 nA of leakage at 0.23 V.

4.2 Calibration gates at slow_cold
----------------------------------

Short-channel Vtn + \|Vtp\| exceeds VDDA at slow_cold, so plain gates would
leave a band near mid-rail where neither device conducts. The calibration
and attenuator gates use NMOS of L = 0.8 µm and PMOS of L = 0.3 µm, in a
width ratio of 4 to 3. Swept over 0 V to VDDA in 5 mV steps, the MSB
calibration gate has its worst resistance of 4.18 kΩ at 0.62 V at
slow_cold, a time constant of 4.6 ns on 1.1 pF, and no corner shows a dead
band (scratch sweep of the gate alone, schematic).

4.3 Dummy load connected too early
----------------------------------

The first delay chain of the dummy load, ten short stages, connected the
dummy 0.28 ns before the calibration gates were fully open at fast_cold.
Six long-channel stages now connect it 0.44 ns to 1.63 ns after the gates
are open and release it 0.44 ns to 1.06 ns before they close, at every
corner. Its reset to VCM breaks before make by at least 0.39 ns.

4.4 Sampled references in the calibration path bench
----------------------------------------------------

Bottom plates read after their switches open are moved by charge injection,
while the sample is fixed when the top plates open. The calpath bench now
compares each sampled code with OUT at the sampling instant, and takes the
previous-sample term out of the hand-back figure.

4.5 Run time of transient benches
---------------------------------

ngspice takes its largest step from the print step of tran, so a print step
of 0.2 ns forced 0.2 ns steps and an hour a run. A print step of 2 ns to 5 ns
lets the step adapt, and the calpath bench holds the comparator in reset,
which cut its run time threefold again. The whole-circuit benches use the KLU
solver, which took top from 9.0 to 8.3 CPU-minutes at typical run alone
with the same codes, and top ends after the first conversion of the offset
step. A clean-clone run of the whole of CI (`bash .ci/run`, commit 819f758,
empty HOME, on this machine) then took 15 min 42 s and 86 CPU-minutes of
user time, against 26 min and 161 CPU-minutes before; top took about 7
minutes a corner within it and calcodes 9 minutes.

4.6 Leakage of the off attenuator gates
---------------------------------------

Unselected switch nodes were held at VSS. Each off gate between such a node
and OUT then had its NMOS at VGS = 0, which leaks about 25 nA/µm at fast_hot,
and the 1 MΩ bias of OUT could not hold it. The bench att_leak (attenuator,
sampler, cdac and core, operating point in calibration mode between two
samplings, ATT11 alone) read an OUT common mode of 0.372 V to 0.394 V and a
differential offset of 7.1 LSB rms, 22.3 LSB at worst, over 40 samples at
fast_hot with the old attenuator. Unselected nodes are now held at VCM by a
long-channel NMOS, so that an off gate sees only the swing of OUT, which
leaks both ways alike. The same run now reads 0.604 V and an offset of
-0.27 LSB to -0.15 LSB (rows out_level and out_offset, schematic; 0.607 V
and 0.28 LSB at worst with the firm holds of note 4.13). The
remaining offset comes from the off calibration gates of the sampler and
depends on the code that the drivers hold.

4.7 Noise injected into a floating node
---------------------------------------

calpath returned its injected noise currents to xgng.xchain.vcm1, a port
name inside the generator, which ngspice made into a new floating node. The
currents now return to xgng.vcm1, the mid-rail of the first stage.

4.8 Sampled sigma and the range of the attenuator
-------------------------------------------------

The range of the attenuator was first judged from calpath runs of 40 and 60
conversions, about 11% uncertain, with the noise returned to the floating
node of note 4.7. The sampled sigma is now derived from the generator's
.noise over 10 Hz to 200 MHz (bench sampled_sigma) through a charge model of
OUT (scripts/sampled_sigma.py). Twice a conversion a load of C0 replaces the
one on OUT, the reset dummy at the end of sampling and the DAC at its start,
and this acts as a high-pass at the conversion rate.

The first model took the DAC as bringing no charge, and in a check against
calpath at slow_hot it read 18.6% low, sample by sample. The DAC hands back
g times the previous sample once its top plates return to VCM (design review
R5). With a hand-back gain of 0.865, the top-plate gain of 0.968 times the
share of the 2.27 pF DAC in the 2.54 pF that the dummy matches, the model
follows the 20 codes of that run with a gain error of -0.13% and a residual
of 14.3 LSB rms on a sigma of 216 LSB (calpath at slow_hot with the
attenuator before note 4.9, schematic). With the attenuator of note 4.9,
calpath at the search code of about 2700 put the modelled samples at 326 LSB
rms with peaks of 741 LSB, past full scale, and at ATT10 alone its codes
follow OUT within a few LSB but not the charge model (gain error 199%,
make calpath at slow_hot, schematic), because of note 4.13. With the firm
holds of that note, calpath at ATT10 alone follows the model with a gain
error of -1.6% and a residual of 3.4 LSB rms on a sigma of 204.5 LSB, no
sample beyond full scale, and OUT from 0.16 V to 1.03 V, inside the rails
(make calpath at slow_hot, schematic).

4.9 Attenuator range short against the generator
-------------------------------------------------

With the first attenuator the derived sigma with every ATT bit set was only
257.5 LSB at slow_cold, where the generator is quietest, so the search would
have ended at the top of its range. Every capacitor and its gate were made
1.25 times larger, which gave 272.8 LSB there. The generator's bandwidth was
then narrowed to keep its outputs inside their swing (note 2.13), and the
sampled sigma fell to 200.8 LSB to 232.2 LSB with every bit set, short at
every corner, because the sampled transfer passes little of the noise below
100 kHz.

The attenuator is now twice as large again, 5.74 pF for ATT11. With the
unselected capacitors held firmly at VCM this loaded the generator so much
that its output stage drive fell to 0.80 of 4 sigma of its noise current at
slow_cold (gng_drive, a scratch copy of the attenuator). An unselected node
only needs its DC held, so its hold was made a weak NMOS of about 1 MΩ (firm
again since note 4.13), and an
unselected capacitor floats with the generator above a few tens of kHz. The
drive ratio is then 2.12 at worst (fast_cold), the largest sigma is 268.0 LSB
at slow_cold and 306.8 LSB at slow_hot, and the search ends at least 89 codes
inside its range with the derived sigma 3% off either way (row att_range,
sampled_sigma, schematic).

4.10 OUT beyond the rails
-------------------------

At the tails of the stimulus OUT leaves the VDDA rails (calpath at slow_hot,
-0.03 V to 1.23 V), which forward-biases the diffusions of the gates. A DC
transfer of the calibration sampling path (bench caltransfer, sampler, cdac
and core, OUT driven through 1 kΩ in 21 steps from -1.0 V to +1.0 V
differential, code taken from the top plates) shows that the path stays
straight where it matters. The density of codes at the seven top-bit
boundaries is off the Gaussian by 0.084% at most at slow_hot and 0.60% at
fast_hot, at the boundary of -400 LSB, against 1% (make caltransfer,
schematic). The transfer bends only beyond -0.8 V, outside the scale.

4.11 Settling run stopped with 12 µm holds
-----------------------------------------

The weak holds of note 4.9 were first drawn 12 µm long. In CI the 6 ms
settling run of the generator (gng_settle), which carries the attenuator as
its load, stopped with a time step too small at typical, with the trouble at
VCM, and a tolerance of 1e-3 or the trapezoidal rule moved the stop to the
fast corners. The cause was not isolated. With holds 10 µm long the run
passes at all five corners with the settings of every other bench
(gng_settle, schematic), and the drive ratio of note 4.9 is 2.12 at worst.

4.12 Whole-circuit calibration run with the servoed generator
--------------------------------------------------------------

The offset servos of the generator settle over milliseconds (note 2.15), and
calcodes, a whole-circuit run of 10 µs, started with the generator outputs at
the rails. Four starts failed. The operating point of the whole circuit did
not converge with the generator enabled, nor of the analog macro alone
(gmin and source stepping failed; the transient operating point left the
generator outputs at 2 mV). Initial conditions on every generator node from
an operating point of the generator alone stopped at the first step, and on
the slow nodes alone they left the generator outputs at the rails while its
bias started. Bench switches that tied the servo outputs to the mid-rails
held the mid-rails down and stopped the bias starting, and switches that
tied each servo reference to its stage output turned the common-mode error
of the start into a differential one, which saturated stage 2 once they
opened.

The bench now holds the generator in the state that it settles to without
mismatch, over the first 3.9 µs: both mid-rails, the filtered stage-1
outputs and the stage-2 inputs at VDDH/2, each integrating capacitor shorted
and each servo reference at its mid-rail, through switches of 1 kΩ that are
part of the bench, not of the macro. The servo amplifiers reach mid-rail by
about 3.5 µs, the switches open, and the generator runs free with the known
signal (about 0.85 V peak differential). The logic leaves reset at 3 µs.

With the generator alone held, conversion 1, the first in calibration mode,
read 17.8 LSB low while the other eight were within 1.4 LSB. Its bottom
plates had followed OUT within 1.7 mV, but the first comparator decision,
with 74.5 mV across the top plates, went the wrong way: the top plates sat
at 0.27 V once the drivers took the array, too low for the NMOS input pair,
and the latch kept the previous decision. OUT was 0.33 V above VCM at that
sampling. As the generator's common mode rose from 0 V at the start, the
switch nodes of the attenuator, held by about 1 MΩ, followed it out of the
rails and lifted OUT through the off gates (note 4.13), and OUT returns to
VCM only through its 1 MΩ bias. The bench's switches now also hold every
switch node and OUT at VCM until 3.9 µs. OUT then follows the attenuator
gains within 4.64% and every code is within 1.69 LSB of OUT (rows
cal_path_gain and cal_path_codes, calcodes at typical, extracted core). A
scratch copy of the top netlist with ATT wired in reverse, run through the
same bench, failed cal_path_gain at 99.2%.

4.13 Unselected attenuator nodes beyond the rails
-------------------------------------------------

An unselected capacitor's switch node was held at VCM by a weak NMOS of
about 1 MΩ (note 4.9), so above some tens of kHz it followed the generator.
Beyond about 0.5 V a side it left the VDDA rails, its off transmission gate
conducted, and the capacitor added to the selected one. Bench att_swing
drives the attenuator with ATT10 selected at 100 kHz: the gain was 0.531 at
0.2 V a side and 0.654 at 0.75 V a side at slow_hot (23.1%), 19.2% higher at
typical, 22.6% at slow_cold, 7.9% at fast_hot and 0.3% at fast_cold, with the
ATT11 node swinging from 0.02 V to 1.35 V (schematic). The generator's sigma
is about 0.34 V a side, so the gain bent near the outer top-bit boundaries.
The same conduction lifted OUT by 0.3 V while the generator's common mode
rose at the start of a whole-circuit run (note 4.12).

A firm hold alone (W/L = 2) kept the gain within 0.44% but cut the output
stage drive to 0.89 of 4 sigma at slow_cold (gng_drive, scratch copy of the
attenuator). The hold is now an NMOS of 2 µm by 1 µm and the generator's
output stage has 40 reference units in place of 30 (60 µA at typical). The
gain is within 0.50% at every corner (row att_linearity, att_swing), the
switch node stays within 0.12 V of VCM, and the drive ratio is at least 1.08
(slow_cold). The stage margins rose to 78.5° at worst, the generator's swing
margin with mismatch is 0.057 V, its noise 0.530 V to 0.654 V, the search
has at least 107 codes to spare, and the OUT offset at fast_hot is 0.28 LSB
over 40 samples (gng_loop, gng_swing, gng_noise, sampled_sigma, att_leak,
schematic). A hold of 1 µm by 0.5 µm made the settling run stop with a time
step too small at VCM at fast_cold, as in note 4.11, and 10 pF on the
bench's VCM made it stop at three corners; 2 µm by 1 µm and 0.6 µm by 0.3 µm
both pass at all five corners (gng_settle).

4.14 Reach judged with the drawn attenuator
------------------------------------------

Row att_range took the drawn MIM values, 50 fF of OUT parasitic and no gate
capacitance at every corner, and gave 107 codes to spare at slow_cold. The
bench att_range now simulates the attenuator's coupling and OUT load for each
ATT bit, and OUT's load with the DAC on it, its dummy and its bias, at the
corner (model_attenuator.sp and model_calpath.sp). With those the largest
sampled sigma at slow_cold was 261.4 LSB, not 268.8 LSB, and the search had
no code to spare (att_range at slow_cold, generator before note 2.16,
schematic, extracted core). At the capacitor corners the kit scales the area
term of cap_cmim, so the coupling of ATT11 reads 5.17 pF at fast_cold
against 6.31 pF at slow_cold, while the gates and the DAC stay. The reach
was restored in the generator (notes 2.16 and 2.17).

4.15 Order of the sampling switches with the top-plate reset
-----------------------------------------------------------

The top-plate switches now close on SAMPLE or TOP_RESET through a NAND on
VDDA. The bottom-plate switches used to follow the top-plate drive through
five delay stages, so that the top plates were released first when SAMPLE
fell, but driven from that node the chain would have closed the input and
calibration switches during the reset. The chain now starts at the SAMPLE
receiver. With five stages the order fell from 0.79 ns to 0.53 ns at
fast_cold, because the two stacked NMOS of the NAND pull the large gate
down more slowly than the inverter that it replaced. With nine stages the
bottom-plate switches open 0.74 ns after the top-plate switches at
fast_cold, 1.23 ns at typical, 1.63 ns at slow_cold and 2.19 ns at slow_hot
(scratch deck of the sampler with the cdac, schematic).

4.16 Top-plate gain read in cycle 15
------------------------------------

calpath and caltransfer read the top-plate gain from the step of TOPN when
ZERO sets the mid pattern in cycle 15. The reset now returns the top plates
to VCM in that same cycle, so the step was lost. In these testbenches ZERO
rises one cycle earlier than in the logic, and the step is read before the
reset starts. calpath now prints the charge that the DAC carries to OUT and
its slope against the codes, 0.0027 at slow_hot, where the hand-back gain
was 0.865 before the reset. Its charge model of OUT, without a hand-back,
follows the codes with a gain error of -1.92% and a residual of 5.63 LSB rms
on a sigma of 214.2 LSB (make calpath at slow_hot, commit 0550de7,
schematic with the core extracted). The run took 21 minutes alone with
reltol 1e-4, Gear and a 2 ns print step; with the tolerance and integration
of the whole-circuit benches (reltol 1e-3, trapezoidal, without KLU) and a
4 ns print step it takes 7 min 46 s within its 30 minutes, and the figures
above moved by 0.02%, 0.01 LSB and 0.0002 (scratch runs at slow_hot). It is
outside CI.

4.17 Operating points under KLU
-------------------------------

KLU shortened the attenuator and calibration-path decks by a fifth at
slow_cold, but at fast_cold with mismatch the operating point of the
calibration path with the gates off failed with every node voltage NaN, and
the sample stopped. Both decks solve without KLU again.

4.18 Calibration path bent at negative OUT
-----------------------------------------

make caltransfer, run again after the top-plate reset, gave a density error
of 2.30% at slow_hot and 50.7% at fast_hot at the boundary of -400 LSB,
against the 0.084% and 0.60% recorded when it was first run. Below about
-0.5 V of differential OUT the sampled code runs away from OUT, by 17 LSB at
-0.6 V and 136 LSB at -0.8 V at fast_hot, while the positive side stays
straight. Three runs at fast_hot narrow it down. The levels in the reverse
order gave the same codes, so the bend is static. The bench's older timing
with TOP_RESET held low gave 51.1%, and the whole design of commit 4bbb7e5,
before the reset, gave 48.8%. The bend therefore came with a change between
the first run of the bench and that commit, which no CI bench holds. Its
cause is not found yet and it is listed in signoff/pending.

4.19 Run time of CI after the reach and reset work
-------------------------------------------------

The clean-clone CI run of commit 571e309 (``bash .ci/run`` under ``time``,
alone on this machine, empty HOME) passed both configurations but took
52 min 20 s and 294 CPU-minutes of user time, against the aim of 30 minutes
and 170 CPU-minutes. Under the load of CI each run of top took about
31 minutes and calcodes 48.6 minutes, both beyond their 30 minutes and
passed only by the time-out's patience. The mismatch bench took
55.5 CPU-minutes, agreement 32.6, att_range 25.2 and the model bench 16.3.
The comparator noise run was halved (note 3.7), but that is far from
enough. calcodes took about 15 minutes at typical beside other runs before
the generator's coupling corner moved (note 2.17), so the new generator is
the first suspect for its slowdown, which is not traced yet. The
clean-clone CI run of commit f3e2228, alone on the machine, took 34 min 57 s
and 198.6 CPU-minutes, still beyond the aim; its SNDR and att_range at
fast_hot, the two figures compared, were those of 571e309.

5 Crossed corners
=================

The locked corners move process, passives and supplies together. The
crossings that the specification's ranges also allow were run once, outside
CI, by ``make crossed`` (benches/crossed.toml), each block's shortest bench at
each crossing.

=================  =======  ======  ======  ======  ======  =============
Crossing           Process  VDDA    VDDD    VDDH    Temp    res, cap, hbt
=================  =======  ======  ======  ======  ======  =============
ss_cold_bcs        ss       1.08 V  1.32 V  3.0 V   -40 °C  bcs
ff_hot_low_wcs     ff       1.08 V  1.08 V  3.0 V   125 °C  wcs
sf_low_cold        sf       1.08 V  1.32 V  3.0 V   -40 °C  typ
sf_high_hot        sf       1.32 V  1.08 V  3.6 V   125 °C  typ
fs_low_cold        fs       1.08 V  1.32 V  3.0 V   -40 °C  typ
fs_high_hot        fs       1.32 V  1.08 V  3.6 V   125 °C  typ
=================  =======  ======  ======  ======  ======  =============

The results are listed below with the row that each figure is held to at
the locked corners. The comparator figures come from the extracted core, the
others from the schematic.

=================  ==============  ==============  ===============  ==================
Crossing           t_resolve_ns    noise_mv        out_cm_v         out_offset_abs_lsb
                   (at most 12)    (at most 0.6)   (0.58 to 0.62)   (at most 0.5)
=================  ==============  ==============  ===============  ==================
ss_cold_bcs        4.39            0.152           0.600            0.00001
ff_hot_low_wcs     3.44            0.319           0.607            0.94
sf_low_cold        3.69            0.164           0.600            0.00005
sf_high_hot        3.24            0.300           0.607            0.005
fs_low_cold        3.09            0.171           0.600            0.00002
fs_high_hot        2.99            0.303           0.607            0.081
=================  ==============  ==============  ===============  ==================

The generator benches at the same crossings gave the figures below
(schematic), run again after the change of note 4.13 (``make -j4`` of the
gng_noise, gng_loop, gng_startup and att_leak logs of ``make crossed``; the
att_leak figures above are from that run and did not move).

=================  ============  ===========  ===========  ============  ============
Crossing           vout_rms_v    pm stage 1   pm stage 2   pm servo      t_start_us
                   (0.5 to 0.8)  (45 deg)     (45 deg)     (45 deg)      (at most 10)
=================  ============  ===========  ===========  ============  ============
ss_cold_bcs        0.533         78.3         76.8         64.3          2.57
ff_hot_low_wcs     0.645         81.4         81.4         64.9          2.53
sf_low_cold        0.580         79.2         77.9         64.1          2.90
sf_high_hot        0.613         81.1         81.6         65.0          2.14
fs_low_cold        0.576         79.2         78.1         64.1          3.06
fs_high_hot        0.610         81.0         81.6         65.1          2.16
=================  ============  ===========  ===========  ============  ============

Two failures were met. At ff_hot_low_wcs the OUT offset is 0.94 LSB against
the 0.5 LSB of row out_offset. VDDA is 1.08 V there, so the PMOS of each off
calibration gate has its gate only 68 mV above a bottom plate held at VREFP
and leaks from it into OUT. The offset moves D(i) by about 0.05 LSB at the
outer boundary. Calibration gates split in two with a mid node held at VCM
would remove it, and the case is listed in signoff/pending. At fs_low_cold
the operating point of att_leak first failed after gmin and source stepping,
and a .nodeset of OUT and the top plates at VCM made it fail again. It
converged with the attenuator of note 4.9 and no .nodeset, and the bench
stays without one.

The model bench at the same crossings, run by ``make model-crossed`` at
commit d6e2c97, gave the figures below (model with the RTL, fed by the
schematic blocks and the extracted core of each crossing). Every crossing
meets the rows that the model bench is held to at the locked corners, no
calibration was rejected and no code is missing. Since the coupling corner
moved (note 2.17), the generator's fit puts its lower zero at the 100 Hz
edge of the fitted band and its upper zero at 14 kHz to 21 kHz at every
crossing, with a misfit of 1.8 dB to 2.3 dB rms.

=================  =======  ========  ========  ==========  =========  ===========
Crossing           SNDR     \|DNL\|   \|INL\|   Offset      ATT code   Sigma error
                   (dB)     (LSB)     (LSB)     after, LSB             (%)
=================  =======  ========  ========  ==========  =========  ===========
ss_cold_bcs        60.37    0.252     0.169     -0.005      2688       -0.01
ff_hot_low_wcs     59.18    0.249     0.153     0.096       3112       0.53
sf_low_cold        60.34    0.035     0.038     0.000       2452       0.51
sf_high_hot        59.37    0.048     0.042     0.098       3076       0.44
fs_low_cold        60.30    0.039     0.033     0.082       2512       0.95
fs_high_hot        59.34    0.132     0.129     -0.273      3103       -0.10
=================  =======  ========  ========  ==========  =========  ===========

6 Layout of the core
====================

6.1 Buses that stopped short
----------------------------

The first LVS found EN, ENB and ZB open between the control row and the
drivers. The bus tops were raised only for the driver rows, so the buses ended
below the control row. The control row now raises them too.

6.2 DB links without a via
--------------------------

The same run found every DB net open between its two rows. The Metal3 links
were drawn, but no Via2 joined them to the tracks. The via is now drawn where
each link meets its track.

6.3 Estimated wire loads refused
--------------------------------

The first ``signoff run`` failed LVS because the schematic still held the
ideal CW capacitors. They were removed from circuits/core.spice and
circuits/strongarm.spice once the layout matched, and the extracted netlist
now carries the wiring.

6.4 Latch output coupled onto TOPN
----------------------------------

The first extracted comparator run (typical and slow_hot) held the input
1.44 mV away from its set value before the measured edge, and its first
evaluation did not set the latch the other way. COMP_P and COMP_N ran from the left edge across the
whole row, and COMP_P lay beside TOPN for its full length (5.1 fF), so each
decision of the latch moved TOPN. The latch outputs now leave at the right
edge, next to the latch, and TOPN and TOPP have their own shielded tracks.

6.5 Comparator offset from uneven parasitics
--------------------------------------------

With the inputs shielded, the input stayed within 0.01 mV of its set value,
but the comparator decided the wrong way at +0.8 mV at typical and slow_hot,
while the schematic decided correctly. MIDN carried 2.2 fF more wiring than
MIDP, and 3.7 fF to CLK against 0.7 fF, because the tracks of the two nets
had different neighbours. MIDN, MIDP and CN, CP were then given shielded
pairs of tracks like the inputs. Typical passed (3.81 ns), but the first
evaluation at slow_hot (-0.71 mV) still went the wrong way. The outputs there
fell together to about 0.46 V and stayed within 10 mV of each other for about
3 ns, so differences of a few tenths of a femtofarad decided the result. The
remaining differences came from the devices at both ends of the StrongARM
(0.25 fF from MIDN to CLKB), from the latch inputs (0.14 fF from CN to VDDA
more than from CP) and from lines to the nearer track of a pair being 0.6 um
shorter. The lines to a pair now run to its far track, the latch inputs are
mirrored, and the StrongARM has 2 um of clear space at each end. MIDN and
MIDP then differ by 0.01 fF and CN and CP by 0.17 fF, and every corner passes
(layout notes, section 5).

7 Golden calibration and mismatch bench
=======================================

7.1 Redundant capacitor error taken for a segment error
-------------------------------------------------------

A first test expected a redundant capacitor 2 LSB light to be corrected, and
after calibration eight codes were still missing, 130 codes apart. The
redundant capacitor switches inside every segment, so its error is a step
that no table addressed by the top three bits can remove. The test now holds
a 0.3 LSB error to no missing code and keeps the 2 LSB case as a known limit.

7.2 The 16 LSB limit of the check cannot trip
---------------------------------------------

A bin of 8 codes holds at most 4 codes of overlap or of gap at its boundary,
so \|D(i)\| stays within Bw/2 = 4 LSB for any real step, and a stimulus stuck
at zero gives D(i) = -8 LSB. An MSB 20 units heavy gives D(4) = 4.0 LSB, the
table is accepted and the step is corrected by 4 LSB only. The test that
expects CAL_FAIL in this case fails and is kept as a listed miss (strict
xfail in tests/test_calibration.py). Steps above 4 LSB are under-corrected
in the same way (an MSB 6 units heavy reads D(4) = 4 LSB). Within the
mismatch of the calibration notes (section 3.2) the largest \|D(i)\| is about
0.5 LSB, so the check rests on the ATT range alone.

7.3 Sigma search beyond the target
----------------------------------

The share of hits in the outer intervals is largest near a sigma of 470 LSB
and falls above it, so a trial sigma above about 1250 LSB reads as too
small. A stimulus many times too large therefore keeps every bit and ends at
ATT = 4095, where the check rejects it (generator sigma of 5000 LSB in the
pytest). ATT = 0 is out of reach of any Gaussian stimulus, because the MSB
trial would already be kept. It is reached by a level that does not scale
with ATT, such as a dead generator with OUT pulled 470 LSB off by leakage,
which fills the lower interval at every trial. Both ends are covered by a
pytest.

7.4 Offset term and a segment-4 error
-------------------------------------

O is measured in segment 4, so an error of the top bits moves it by
E(4) - E(3) as well as the input mean. Below mid-scale the offset term of
D(i) then shifts the ROM by that error too, by Bw (128 i - 528) ΔE / 256^2,
0.15 LSB at boundary 1 for an MSB 3 units heavy. For the mismatch of the
calibration notes (section 3.2), where D(4) stays within 0.5 LSB, it is 0.02
LSB at most.

7.5 Fixed regeneration time constant
------------------------------------

A first offset estimate used a fixed tau of 0.5 ns, taken from slow_hot. At
fast_cold tau is 0.19 ns, and in a scratch analysis of bisection runs the
secant was off by up to 9 mV there. tau is now timed in each run between
0.1 V and 0.3 V of \|CP - CN\|.

7.6 SR latch outputs both low near the threshold
------------------------------------------------

The first bisection read its decisions at COMP_P and COMP_N at 4.9 ns. At
slow_hot, within about 0.5 mV of the threshold, CP and CN are still near
their common mode of 0.45 V, both inverters ahead of the latch read them as
low, and the latch holds both outputs low. The bisection then went either
way. Decisions are now read at CP - CN, and the SR latch must agree where it
has settled.

7.7 Sign of the dummy term
--------------------------

The first dummy term had the wrong sign. The pytest that converts with the
charge of both top plates found it at once.

7.8 Operating point
-------------------

Direct Newton iterations never converged on the offset deck, so each
operating point spent 100 iterations before gmin stepping. The deck sets
noopiter, which saves about 13% of its run time.

8 Calibration engine and model
==============================

8.1 Noise streams that did not advance
--------------------------------------

The first calibration of the model ended with every ATT bit set and CAL_FAIL
high, with a sampled sigma of 0 LSB. The generator's noise stream was passed
by reference into a Gaussian draw that called the uniform draw in turn, and
Verilator did not write the stream back from a call inside an expression,
so every draw returned the same value. The generator's filter chain, kept in
an array passed the same way, lost its state, and a later run reached a
sampled sigma of 13 LSB instead of 256 LSB. Each stream now lives in a module
of its own (model/noise_source.sv) whose functions update it in place, and
the chain lives in the generator's own variables. The same build had stopped
on a comment that began with the simulator's name, which it read as a
directive; the make rule now prints the log of a failed build.

8.2 Run time of a calibration
-----------------------------

A calibration takes 5,574,690 conversions, 89.2 million clock cycles. The
first model ran it in 59 s. Most of the time went to the scheduler of timed
processes and to the reference counts of the class handles that held the
noise streams. The harness became a clocked state machine without timing
controls, the streams became modules and the build uses -O3 with fast
handling of unknowns, which brought a calibration with its records to about
30 s (bench logic, model without block simulations).

8.3 Generator spectrum with one zero and two poles
--------------------------------------------------

A first fit of the generator's .noise density to one zero and two poles left
an rms error of 5.5 dB to 5.9 dB and put both poles at the same frequency
(197 kHz at typical). The density rises by 40 dB a decade below its peak,
because each of the two AC-coupled stages has its own zero, and falls by
more than 40 dB a decade above 1 MHz. The model now has two zeros and three
poles, and the fit error at typical is 2.3 dB.

8.4 Attenuator gain from the load of OUT
----------------------------------------

The first parameter of each ATT bit was the rise of the OUT capacitance with
that bit selected, which includes the selected gate and reads the coupling
about 5% high (6.02 pF against 5.74 pF for ATT11 at typical). The model now
takes the coupling capacitance for the numerator of the gain and the load for
its denominator.

8.5 A broken converter stopped the model bench
----------------------------------------------

With the redundant capacitor given the weight of its neighbour, the ramp
after calibration never reached code 1023, and the linearity code raised an
error, so the bench crashed instead of failing its row. A code that the ramp
never reaches now counts as missing with a DNL of -1 LSB, and the same fault
gives a DNL of 7.3 LSB and 196 missing codes at typical (model with ideal
parameters and that weight).

8.6 A wrong capacitor stopped the parameter step
------------------------------------------------

The planted fault that draws the redundant capacitor with the size of its
64-unit neighbour first stopped the model bench at slow_hot, because the
parameter step held every DAC weight within 20% of its nominal value and
refused 62.1 units. A weight far from its size is a design error that the
model must show, not a garbled measurement, so the check now only refuses
weights beyond a factor of 4. The fault then fails row dnl at 6.82 LSB and
row sndr at 26.8 dB (model bench at slow_hot, scratch copy with the patch).

8.7 Generator fit at two crossed corners
----------------------------------------

The model bench stopped at ff_hot_low_wcs and fs_low_cold, because the
second fitted zero of the generator landed at 199 kHz and 220 kHz, outside
its plausible range. The generator's noise is the sum of two paths, the
source through both stages and the stage-2 coupling resistor's own noise,
which stood about 6 dB above the first near 3 kHz. Two zeros and three poles
on one white source cannot follow that sum (2.2 dB to 3.0 dB rms of misfit),
and the free fit found two minima of almost equal cost. The fit now holds
each zero between the low edge of its band and the density's peak and each
pole between the peak and the high edge, starts 20 dB down each side of the
peak, and fails when the density does not fall 20 dB on both sides or the
misfit exceeds 4 dB rms. No plausible range was changed, and the fitted
values at the corners that already passed did not move.
