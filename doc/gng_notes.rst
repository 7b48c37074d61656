.. ------------------------------------------------------------------------------
.. gng_notes.rst  Noise generator notes, servo and output stage
.. ------------------------------------------------------------------------------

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
