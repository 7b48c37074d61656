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
which cut its run time threefold again.

5 Open design issues
====================

5.1 Attenuator range against the sigma target
---------------------------------------------

Charge sharing with the DAC and the reset dummy at every conversion lowers
the noise that reaches the DAC to about three quarters of what the AC gain
of the attenuator predicts. At typical the sampled sigma is 188 LSB with
ATT11 and ATT8 and 284 LSB with every bit set (scratch calpath runs of 60
and 40 conversions). The generator gives 0.82 times its typical noise at
fast_cold, so the largest reachable sigma there is about 231 LSB against the
target of 256 LSB, and a sigma search would end with every ATT bit set. A
larger attenuator (about 1.25 times every capacitor) or more generator gain
is needed. It is listed in signoff/pending.

5.2 Drivers on the release edge
-------------------------------

The logic drops ZERO and DRV_EN on the same edge at the start of a
conversion of VIN or of the calibration path. The core enables its drivers
on DRV_EN or ZERO, so the N side can leave the mid pattern for a moment
before the drivers let go. The charge handed back to OUT then moves by
-0.29 LSB with simultaneous edges and by -3.8 LSB when ZERO leads by 0.1 ns
(calpath at typical, schematic). The mid-pattern select must be held in the
core until its enable is low, or ZERO must fall later. It is listed in
signoff/pending.

5.3 Leakage at fast_hot
-----------------------

The long-channel NMOS of the attenuator leaks about 25 nA/µm at zero gate
voltage at fast_hot, so unselected switch nodes sink several hundred nA from
OUT and its common mode falls to 0.524 V. The off calibration gates also
leak between OUT and bottom plates held at VREFN, which makes the leakage
depend on the code. Holding unselected nodes at VCM and splitting the
calibration gates with a mid node at VCM are the candidate fixes.
