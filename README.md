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
| gng | circuits/gng.spice | rhigh noise sources, two AC-coupled stages of gain 72 on sg13_hv Miller OTAs, self-biased reference with start-up, VDDD-to-VDDH level shifter |
| attenuator | circuits/attenuator.spice | 12 cap_cmim per side in ratio 1.7 (2.87 pF down to 8.4 fF), transmission gates to OUT, unselected nodes held at VCM, 1 MOhm bias to VCM, switched dummy load |
| sampler | circuits/sampler.spice | clock-boosted NMOS input switches, calibration transmission gates, top-plate switches |
| cdac | circuits/cdac.spice | one cap_cmim per weight, 1056 units of 2.150 fF per side |
| core | circuits/core.spice, layout/core.py | StrongARM comparator, SR latch, receivers of the VDDD lines, 24 tri-state bottom-plate drivers with predrive; drawn and extracted |
| logic | rtl/dufcal_logic.sv | SAR sequence, raw code in half LSBs, correction table, calibration engine |
| top | circuits/dufcal.spice | the blocks, kit buffers on VDDD for every control line, and the logic |

## 2 Results

The table gives every row of the specification with its worst figure over
the five corners (typical, slow_hot, slow_cold, fast_hot, fast_cold), or the
corner that the row names. The comparator core is drawn, and every bench
that holds it simulates its extracted netlist. The other blocks are
schematics with estimated wire loads. The figures come from `signoff sim`
runs of each bench at each corner and `signoff run signoff/dufcal_core.toml`
on 2026-12-20, during the design of the blocks that they name. The
calibration-path figures are in the datasheet, section 6.

| Row | Limit | Figure | Worst corner | Source | State |
|---|---|---|---|---|---|
| function_typical, code error | at most 2 LSB | 0 LSB | typical | top, extracted core | met |
| function, code error | at most 2 LSB | 1 LSB | fast_hot, slow_hot | top, extracted core at typical, slow_cold and fast_hot, schematic core at slow_hot and fast_cold | met |
| idda, VDDA in conversion, generator off | at most 45 uA at typical | 8.46 uA | typical | top, extracted core | met |
| comparator_resolve, 0.8 mV | at most 12 ns | 5.11 ns | slow_hot | comparator, extracted core | met |
| comparator_noise | at most 0.6 mV | 0.340 mV | fast_hot | comparator_noise, .noise estimate, extracted core | met |
| gng_noise, 1 kHz to 500 kHz | 0.5 to 0.8 V rms | 0.530 to 0.654 V | fast_cold, slow_hot | gng_noise, .noise, schematic | met |
| gng_stability_1 | at least 45 deg | 78.7 deg | fast_cold | gng_loop, schematic | met |
| gng_stability_2 | at least 45 deg | 78.5 deg | slow_cold | gng_loop, schematic | met |
| gng_startup | at most 10 us | 3.50 us | slow_cold | gng_startup, schematic | met |
| logic_reset | 0 unknown outputs | 0 | RTL | logic, Icarus | met |
| missing_codes (40 samples, slow_hot) | 0 | golden calibration: 0 | slow_hot | mismatch bench, golden model on schematic decks | model not built, pending |
| sndr, dnl, inl, offsets (model) | 54 dB, 0.9 LSB | none | | model not built | pending |
| agreement | at most 0.5 LSB | none | | agreement bench not built | pending |
| logic_bench | 0 failures | none | | logic bench not built | pending |
| setup_slack, hold_slack, route_violations, logic_power | 0 ns, 0 | none | | flow not built | pending |

The project adds rows of its own from the design reviews, all met in the
same runs: the order of SAMPLE and DRV_EN (at least 31.2 ns against 15 ns
each way), no VALID after CAL_START, OUT held at VCM (0.600 V to 0.607 V)
with at most 0.28 LSB of offset over 40 samples at fast_hot, the reach of the
attenuator (at least 107 codes to spare), its linearity over the
generator's swing (within 0.50%), the generator's swing with mismatch
(0.057 V of margin at slow_hot), its output drive (1.08 times 4 sigma),
servo margin (64.0 degrees) and settling (2.05 ms), and the golden
calibration on the mismatch samples (no missing code, DNL 0.50 LSB). A
known signal through generator, attenuator and converter in calibration
mode follows the attenuator gains within 4.64% and converts within 1.69 LSB
of OUT (rows cal_path_gain and cal_path_codes, calcodes at typical,
extracted core, `signoff sim` on 2026-12-20).

## 3 Use

The project needs these tools on the machine: `signoff` (the sign-off
command, already installed and tested), ngspice 45 with d_cosim and the
Icarus Verilog library, Icarus Verilog, Magic, Netgen, KLayout with its
Python module, GNU make, Python 3 and the IHP SG13G2 PDK under `PDK_ROOT`.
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
| `make gds` | draws the core into build/gds/core.gds |
| `make top` | whole circuit at typical |
| `make bench BENCH=name CORNER=corner` | one bench at one corner |
| `make pytest` | tests of the project's own scripts and DAC rules |
| `make signoff` | `signoff run` on signoff/dufcal.toml and signoff/dufcal_core.toml |
| `make test` | all of the above, then prints signoff/pending |
| `make calpath` | calibration path at slow_hot with the check of the sampled transfer, outside CI |
| `make caltransfer` | DC transfer of the calibration sampling path at slow_hot and fast_hot, outside CI |
| `make crossed` | each block's shortest bench at the crossed corners, outside CI |
| `make calibration-spread` | spread of D(i) of the golden calibration over 100 seeds, outside CI |
| `make layout-figure` | PNG of the core layout for the datasheet |

## 4 State of the design

Every analog block is built on transistors, the comparator core is drawn
and extracted, and the whole circuit converts with its logic at every
corner. The logic runs the conversion sequence, the raw code in half LSBs,
the output table and the offset step of calibration. The golden calibration
(scripts/calibration.py) runs the whole algorithm in numpy on the DAC
weights and comparator offset of every mismatch sample. The sigma search,
the histogram and the correction of the logic, the real-number model, the
agreement and logic benches and the OpenROAD flow are not built yet, so a
calibration of the macro ends with CAL_FAIL high and the table holds the
offset correction alone. Each of them stands in signoff/pending, which CI
prints, with the rows that they bear and the misses found on the way.

## 5 Documents

The datasheet (doc/datasheet.rst) gives the pins, conditions, timing and the
block curves. The reviews of the plan and of the first cut, with the test or
run that covers each finding, are in doc/design_review.rst, and the failures
met during design with their fixes are in doc/design_notes.rst. The golden
calibration and the mismatch bench are described in doc/calibration_notes.rst
and the layout of the core in doc/layout_notes.rst. Documents are cited by title
and section. The reference for the technique is the presentation "A 13-bit
80 MS/s self-calibrated pipeline ADC with digitally-assisted histogram-based
calibration using on-chip thermal noise" (sections "Histogram-based
algorithm" and "Required analog blocks to assist calibration: GNG, PGA").
