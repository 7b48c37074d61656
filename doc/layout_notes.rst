.. ------------------------------------------------------------------------------
.. layout_notes.rst  Layout of the dufcal core
.. ------------------------------------------------------------------------------

=======================
dufcal core layout
=======================

The core (comparator, SR latch, driver controls with their receivers, and the
24 bottom-plate drivers of circuits/core.spice) is drawn by layout/core.py, a
klayout.db script that places the PCells of the SG13_dev library one at a time
and draws every wire itself. ``make gds`` writes build/gds/core.gds, and
``make test`` builds it before the sign-off runs. The cell is 74.0 um wide and
396.6 um tall (29,400 um2) and holds 553 transistors, two of them shorted
dummies, and four cap_cmim.

1 Floorplan
===========

The core is one column of device rows, built from the bottom up. Every driver
output leaves on Metal2 at the right edge, in bit order, and the vertical
Metal3 buses run along the left edge. The rows are listed below from the
bottom.

.. list-table::
   :header-rows: 1

   * - Rows
     - Contents
   * - BN0, BP0 to BN11, BP11
     - One driver a row, the N side of each bit below its P side. A P-side row
       also holds the two receivers of its data bit (D to DB to DA) at its
       left end. The output devices and the enable gates follow, next to the
       buses, and the select gates come last.
   * - Controls
     - Receivers of DRV_EN and ZERO, the EN and ENB buffers, the ZR delay
       chain, and the ZB and ZF buffers.
   * - Comparator
     - Clock receiver and driver, StrongARM, SR latch.
   * - Capacitors
     - The four cap_cmim of the StrongARM, above the comparator row.

2 Rows and wiring
=================

A row has its NMOS below and its PMOS above a channel of horizontal Metal2
tracks, with a Metal1 VSS rail on a substrate tap strip (ptap1) at the bottom
and a Metal1 VDDA rail on a well tap strip (ntap1, 1 um tall) at the top. One
NWell covers the PMOS and the well tap. The well tap sits 1.26 um above the
PMOS active area because the ntap1 PCell draws nBuLay, which must keep 1 um
from unrelated active area.

Every device has its own column, so the Metal1 lines from the NMOS and the
PMOS never meet in the channel. The gates of a device are joined by a poly bar
on the far side from the channel and contacted beside the last finger, because
the MOS PCells draw no gate contact. Each source, drain and gate then leaves as
one vertical Metal1 line, either to its rail or to the track of its net, where
a Via1 joins it. The tracks of a row are packed by their extent, and every net
keeps one track in its row.

The Metal3 buses (VSS, VDDA, VREFP, VREFN, EN, ENB, ZB, ZF) take their tracks
through Via2 where the tracks cross them, and the rails through a
Via1 and Via2 stack. EN and ENB switch in opposite directions and load all 24
drivers, so the control buses are 1.2 um apart, and in every driver row and
the control row EN and ENB take the lowest tracks with an empty track above
each. DB of each bit reaches the N-side row below on a short
Metal3 link. The top plates of the StrongARM capacitors come down to the
tracks of their nets through a via stack from TopMetal1, and the bottom
plates are joined on Metal5 and taken to the VSS bus.

3 Matching
==========

The comparator row is built for symmetry, because the StrongARM at slow_hot
regenerates slowly and a small load difference between its two sides becomes
an offset of the order of the 0.8 mV that it must resolve.

* The input pair is drawn as four single fingers of 1.5/0.2 um in the order
  INP, INN, INN, INP about the tail, with a shorted dummy of the same size at
  each end. The tail is split into two fingers between the inner fingers.
* The right half of the StrongARM (input fingers, latch pairs, reset devices)
  is the mirror image of the left half, and the capacitor stacks sit at equal
  distances from the centre.
* TOPN and TOPP, MIDN and MIDP, and CN and CP take the lowest tracks as three
  pairs. Both nets of a pair have the same track length, and a VSS track lies
  on each side of every pair. Every line to a pair runs to the far track of
  the pair, so both nets have equal lengths beside their neighbours.
* The latch inputs (XNS, XPS and their mirrored XPR, XNR) sit next to the
  StrongARM, and 2 um of clear space separates the StrongARM from the clock
  driver and the latch.

The extracted wiring capacitance of each net of a pair is listed below (run
``signoff extract signoff/dufcal_core.toml core``).

.. list-table::
   :header-rows: 1

   * - Pair
     - First net (fF)
     - Second net (fF)
   * - TOPN, TOPP
     - 15.60
     - 15.66
   * - MIDN, MIDP
     - 17.02
     - 17.03
   * - CN, CP
     - 23.31
     - 23.14

4 Ports
=======

Every port of the subcircuit core is labelled in the top cell on the text
layer of its metal (Metal2 10/25, Metal3 30/25), with a pin shape under the
label. The places are listed below.

.. list-table::
   :header-rows: 1

   * - Ports
     - Metal
     - Place
   * - BP11 to BP0, BN11 to BN0
     - Metal2
     - right edge, on the track of each driver output
   * - D11 to D0
     - Metal2
     - left edge of each P-side row
   * - DRV_EN, ZERO
     - Metal2
     - left edge of the control row
   * - TOPP, TOPN, COMP_CLK
     - Metal2
     - left edge of the comparator row
   * - COMP_P, COMP_N
     - Metal2
     - right edge of the comparator row
   * - VSS, VDDA, VREFP, VREFN
     - Metal3
     - top end of each bus

5 Results
=========

DRC is the KLayout deck of the kit run by ``signoff run`` on one thread a
deck, and LVS is Magic and netgen through the same command. The results of
``signoff run signoff/dufcal_core.toml`` (verdict SIGNOFF PASS) are listed
below. Every t_resolve_ns figure comes from the extracted core with the DAC
as schematic (bench comparator, no mismatch samples) and is held to the
specification's limit of 12 ns.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC
     - 0 errors (density and antenna rules are not run by the command)
   * - LVS
     - match, 557 devices in the extracted netlist (553 MOS, 4 cap_cmim)
   * - t_resolve_ns, typical
     - 3.13 ns
   * - t_resolve_ns, slow_hot
     - 5.11 ns (worst corner)
   * - t_resolve_ns, slow_cold
     - 4.79 ns
   * - t_resolve_ns, fast_hot
     - 2.62 ns
   * - t_resolve_ns, fast_cold
     - 2.09 ns
   * - fault core_input_finger
     - caught by LVS: XCMP/XINP is W=3 L=0.2 in the schematic and W=1.5 L=0.2 in the layout

5.1 Benches of the macro configuration
--------------------------------------

signoff/dufcal.toml lists the layout of the core, so every bench that holds
the core simulates its extracted netlist (the run folders hold the core as
extracted by Magic), while the DAC and the kit buffers stay schematic. The
figures below come from ``signoff sim signoff/dufcal.toml BENCH --corner
CORNER`` without mismatch samples. signoff prints "met on the schematic" for
both rows, because that configuration is of kind models, although the core in
these runs is the extracted one.

.. list-table::
   :header-rows: 1

   * - Bench, corner
     - Figure
     - Source
   * - comparator, typical
     - t_resolve_ns = 3.135
     - extracted core
   * - comparator, slow_cold
     - t_resolve_ns = 4.790
     - extracted core
   * - comparator_noise, typical
     - noise_mv = 0.215 (t_int_ns = 0.683, top_plate_gain = 0.977)
     - extracted core, .noise estimate
   * - comparator_noise, typical, ``--schematic``
     - noise_mv = 0.250 (t_int_ns = 0.468, top_plate_gain = 0.981)
     - schematic core without wire loads, .noise estimate

The noise bench holds inner nodes of the comparator (xcore.xcmp.midn and
xcore.xcmp.midp). signoff rewrote them as xcore.xcmp_midn and xcore.xcmp_midp,
which are nets of the flat extracted netlist, so the holds sat on the real
nodes and the run ended without an error. The extracted estimate is lower than the
schematic one because the wiring lengthens the integration window.

6 Failures and fixes
====================

The failures met while drawing the core, with their causes and fixes, are
kept in the design notes (doc/design_notes.rst, section 6).

7 Loads against the former estimates
====================================

The extracted wiring of the driver control lines is far above the estimates
that the schematic carried, because EN, ENB and ZB run the full height of the
core on Metal3 and along a track in each of the 24 driver rows. In the first
floorplan EN and ENB carried 345 fF and 366 fF, 143 fF of it between the two,
mostly where their tracks lay side by side in the driver rows. Spacing the
buses, moving the enable gates next to them and giving EN and ENB an empty
track beside them halved both loads, at the cost of 44 um of height. The
nets are listed below (extracted wiring only, without gate capacitance).

.. list-table::
   :header-rows: 1

   * - Net
     - Former estimate (fF)
     - Extracted (fF)
   * - EN
     - 30
     - 155
   * - ENB
     - 30
     - 147
   * - ZB
     - 30
     - 341
   * - COMP_P, COMP_N
     - 15
     - 9.7, 9.1
   * - D5 (each D line alike)
     - 10
     - 5.8

The drivers therefore enable and release later than in the schematic, and ZB
follows ZERO later, which delays the release of the mid pattern and not the
release of the drivers. No committed bench measures these delays, and the
whole-circuit bench (top), whose rows sample_order and drive_order bound the
enable timing, was not run on the extracted core here.

8 Figure
========

doc/figures/core_layout.png shows the core turned on its side, with the
comparator and its capacitors on the left and the drivers to the right of it.
It is written by ``make layout-figure`` (layout/render.py on
build/gds/core.gds) and shows NWell, Activ, GatPoly, Metal1 to Metal3, MIM and
TopMetal1.
