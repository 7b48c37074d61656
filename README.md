# dufcal

dufcal is a 10-bit, 1 MS/s differential SAR ADC macro for IHP SG13G2. It
digitizes rail voltages and load currents for telemetry and fault limits in a
power-management chip. At start-up it measures its own offset and is designed
to calibrate its capacitor DAC against on-chip thermal noise, by a histogram
of a Gaussian noise stimulus around the seven top-bit transitions. The
converter runs from VDDA and VDDD of 1.08 to 1.32 V, and its noise generator
from VDDH of 3.0 to 3.6 V, which is powered down once calibration has ended.

## 1 Block diagram

The signal path and the calibration path share the sampler, the DAC and the
core.

```
 VINP/VINN --> sampler (boosted NMOS, per bit) --+
                                                 +--> cdac P/N --> core: StrongARM + SR latch --> logic --> CODE[9:0], VALID, CAL_DONE, CAL_FAIL
 gng (VDDH) --> attenuator (12 bits, 1.7) --> sampler (TG, per bit)    ^ bottom-plate drivers (VREFP/VREFN) <-- logic
```

| Block | File | Contents |
|---|---|---|
| gng | circuits/gng.spice | rhigh noise sources, two AC-coupled stages of gain 81 on sg13_hv Miller OTAs with gain resistors of one rhigh unit, self-biased reference with start-up, VDDD-to-VDDH level shifter |
| attenuator | circuits/attenuator.spice | 12 cap_cmim per side in ratio 1.7 (2.87 pF down to 8.4 fF), transmission gates to OUT, unselected nodes held at VCM, 1 MOhm bias to VCM, switched dummy load |
| sampler | circuits/sampler.spice | clock-boosted NMOS input switches, calibration transmission gates, top-plate switches closed by SAMPLE or by TOP_RESET in cycle 15 |
| cdac | circuits/cdac.spice | one cap_cmim per weight, 1056 units of 2.150 fF per side |
| core | circuits/core.spice, layout/core.py | StrongARM comparator, SR latch, receivers of the VDDD lines, 24 tri-state bottom-plate drivers with predrive; drawn and extracted |
| logic | rtl/dufcal_logic.sv | SAR sequence, raw code in half LSBs, correction table, calibration engine |
| top | circuits/dufcal.spice | the blocks, kit buffers on VDDD for every control line, and the logic |

## 2 Results

The table gives every row of the specification with its worst figure over
the five corners (typical, slow_hot, slow_cold, fast_hot, fast_cold), or the
corner that the row names. The comparator core is drawn, and every bench
that holds it simulates its extracted netlist. The other blocks are
schematics with estimated wire loads. The converter's figures after
calibration come from the real-number model, which runs the RTL of the
logic under Verilator with block parameters simulated at the same corner.
The figures come from `signoff run` on signoff/dufcal.toml and
signoff/dufcal_core.toml in the clean-clone CI run of commit 17e7d22. The datasheet gives each corner.

| Row | Limit | Figure | Worst corner | Source | State |
|---|---|---|---|---|---|
| sndr, -1 dBFS at 499.94 kHz | at least 54 dB | 58.74 dB | fast_hot | model bench, model fed by schematic blocks and extracted core | met |
| dnl after calibration | at most 0.9 LSB | 0.267 LSB | slow_cold | model bench | met |
| dnl_typical, project row | at most 0.9 LSB | 0.045 LSB | typical | model bench | met |
| inl after calibration (stretch) | at most 1 LSB | 0.329 LSB | fast_hot | model bench | met |
| offset before, after calibration | printed | 0.64 LSB, 0.13 LSB | fast_hot, fast_cold | model bench | printed |
| dnl before calibration | printed | 0.33 LSB | fast_hot | model bench | printed |
| missing_codes, 40 samples at slow_hot | 0 | 0 in every sample | slow_hot | mismatch bench, model with RTL fed by schematic decks of each sample | met |
| agreement, top-bit levels | at most 0.5 LSB | 0.327 LSB | slow_hot | agreement bench, extracted core against the model | met |
| function_typical, code error | at most 2 LSB | 0 LSB | typical | top, extracted core | met |
| function, code error | at most 2 LSB | 1 LSB | fast_hot, slow_hot | top, extracted core | met |
| idda, VDDA in conversion, generator off | at most 45 uA at typical | 8.69 uA | typical | top, extracted core | met |
| comparator_resolve, 0.8 mV | at most 12 ns | 5.04 ns | slow_hot | comparator, extracted core | met |
| comparator_noise | at most 0.6 mV | 0.340 mV | fast_hot | comparator_noise, .noise estimate, extracted core | met |
| gng_noise, 1 kHz to 500 kHz | 0.5 to 0.8 V rms | 0.527 to 0.648 V | fast_hot, slow_cold | gng_noise, .noise, schematic | met |
| gng_stability_1 | at least 45 deg | 72.6 deg | fast_hot | gng_loop, schematic | met |
| gng_stability_2 | at least 45 deg | 74.0 deg | fast_hot | gng_loop, schematic | met |
| gng_startup | at most 10 us | 2.95 us | slow_cold | gng_startup, schematic | met |
| logic_bench | 0 failures | 0 of 51 checks in 5 cases | RTL | logic, model with the RTL under Verilator | met |
| logic_reset | 0 unknown outputs | 0 | RTL | logic, Icarus | met |
| setup_slack, 5% derate | at least 0 ns | 3.79 ns | slow | flow, routed logic | met |
| hold_slack, 5% derate | at least 0 ns | 0.140 ns | fast | flow, routed logic | met |
| route_violations | 0 | 0 | | flow, routed logic | met |
| logic_power (stretch) | printed | 221 uW | typical | flow, OpenSTA estimate with stated activity | printed |

The project adds rows of its own from the design reviews, all met in the
same run: the order of SAMPLE and DRV_EN (at least 31.2 ns against 15 ns
each way), no VALID after CAL_START, OUT held at VCM (0.600 V to 0.607 V)
with at most 0.26 LSB of offset over 40 samples at fast_hot, the reach of the
sigma search with the generator and attenuator of each corner (at least 410
codes to spare, fast_hot) and over 40 mismatch samples at slow_cold and
fast_cold (at least 858 codes), the codes that the model's own search
leaves to spare (at least 623, fast_hot), the attenuator's linearity over
the generator's swing (within 0.50%), the generator's swing with mismatch
(0.096 V of margin at slow_hot), its output drive (1.26 times 4 sigma),
servo margin (75.3 degrees) and settling (1.48 ms), the calibration path
with a known signal (4.54% and 1.92 LSB, calcodes at typical, extracted
core), and the golden calibration on the mismatch samples (no missing code,
DNL 0.469 LSB). The three planted faults of signoff/dufcal.toml are caught:
the redundant capacitor drawn with its neighbour's size fails the model's
DNL at typical (row dnl_typical, 7.27 LSB), a correction added with the
wrong sign fails logic_bench (5 failed checks), and a tenth of the
generator's Miller capacitor fails gng_stability_1 (25.8 degrees). The
planted finger fault of the core fails LVS in signoff/dufcal_core.toml.

## 3 Use

The project needs these tools on the machine: `signoff` (the sign-off
command, already installed and tested), ngspice 45 with d_cosim and the
Icarus Verilog library, Icarus Verilog, Verilator 5, Yosys with read_slang,
OpenROAD with the stock OpenROAD flow under `FLOW_HOME`, Magic, Netgen,
KLayout with its Python module, GNU make, Python 3 and the IHP SG13G2 PDK
under `PDK_ROOT`. The datasheet's curves also need matplotlib.
Only a run of `signoff` whose last line reads SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failed item stands in signoff/pending, which
lists what is not met or not built yet.

The whole converter converting at typical, the main job:

```
python3 -m pip install numpy scipy pytest && make top
```

Every test, with the sign-off runs of both configurations and the pending
list, as CI runs it:

```
python3 -m pip install numpy scipy pytest && make test
```

| Target | Action |
|---|---|
| `make rtl` | compiles the logic for the d_cosim models of the benches |
| `make model` | builds the real-number model with the logic under Verilator (build/model/Vharness) |
| `make gds` | draws the core into build/gds/core.gds |
| `make top` | whole circuit at typical |
| `make bench BENCH=name CORNER=corner` | one bench at one corner |
| `make pytest` | tests of the project's own scripts and DAC rules |
| `make signoff` | `signoff run` on signoff/dufcal.toml and signoff/dufcal_core.toml |
| `make test` | all of the above, then prints signoff/pending |
| `make calpath` | calibration path at slow_hot with the check of the sampled transfer, outside CI |
| `make caltransfer` | DC transfer of the calibration sampling path at slow_hot and fast_hot, outside CI |
| `make crossed` | each block's shortest bench at the crossed corners, outside CI |
| `make model-crossed` | the model bench at the six crossed corners, two at a time, outside CI |
| `make calibration-spread` | spread of D(i) of the golden calibration over 100 seeds, outside CI |
| `make layout-figure` | PNG of the core layout for the datasheet |
| `make figures` | the datasheet's curves from the runs in build/signoff, with matplotlib |

## 4 State of the design

Every block of the specification is built. The analog blocks are on
transistors, the comparator core is drawn and extracted, and the whole
circuit converts with its logic at every corner. The logic runs the
conversion sequence and the whole start-up calibration (offset, sigma
search, histogram, correction and check), and stops the engine's clock with
the kit's latch clock gate once calibration is done. The model runs that
logic unchanged with real-number models of the analog blocks, whose
parameters come from block simulations at the same corner, and every row of
the specification is met. The calibration stimulus reaches its sigma with
codes to spare at every corner and over mismatch of the generator and the
attenuator, and the top-plate reset of cycle 15 leaves no previous sample in
the array. signoff/pending, which CI prints, lists the misses and finds that
remain: the check of the table that cannot trip with bins of 8 codes, the
comparator offset against the over-range at production yield, the
unresolved nominal decision of the mismatch offset deck, the unchecked
gating of COMP_CLK, the OUT offset at one crossed corner, the logic's power
budget, and the findings of the design review that belong to later work,
background recalibration among them.

## 5 Documents

The datasheet (doc/datasheet.rst) gives the pins, conditions, timing, the
block curves, the converter's figures, the calibration sequence, power,
input drive and the logic. The reviews of the plan and of the first cut, with the test or
run that covers each finding, are in doc/design_review.rst, and the failures
met during design with their fixes are in doc/design_notes.rst. The golden
calibration and the mismatch bench are described in doc/calibration_notes.rst
and the layout of the core in doc/layout_notes.rst. Documents are cited by title
and section. The reference for the technique is the presentation "A 13-bit
80 MS/s self-calibrated pipeline ADC with digitally-assisted histogram-based
calibration using on-chip thermal noise" (sections "Histogram-based
algorithm" and "Required analog blocks to assist calibration: GNG, PGA").
