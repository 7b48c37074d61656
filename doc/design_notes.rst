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
