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
| attenuator | circuits/attenuator.spice | 12 cap_cmim per side in ratio 1.7, transmission gates to OUT, 1 MOhm bias to VCM, switched dummy load |
| sampler | circuits/sampler.spice | clock-boosted NMOS input switches, calibration transmission gates, top-plate switches |
| cdac | circuits/cdac.spice | one cap_cmim per weight, 1056 units of 2.150 fF per side |
| core | circuits/core.spice | StrongARM comparator, SR latch, 24 tri-state bottom-plate drivers with predrive |
| logic | rtl/dufcal_logic.sv | SAR sequence, raw code in half LSBs, correction table, calibration engine |
| top | circuits/dufcal.spice | the blocks, kit buffers on VDDD for every control line, and the logic |

## 2 Results

The table gives every row of the specification with its worst figure over
the five corners (typical, slow_hot, slow_cold, fast_hot, fast_cold), or the
corner that the row names. Every transistor figure comes from the schematic
with estimated wire loads, in the run of `bash .ci/run` on a clean clone of
commit 540db0a on 2026-12-20, which took 38 minutes on 8 cores and ended
SIGNOFF OPEN.

| Row | Limit | Figure | Worst corner | Source | State |
|---|---|---|---|---|---|
| function_typical, code error | at most 2 LSB | 0 LSB | typical | top, schematic | met |
| function, code error | at most 2 LSB | 1 LSB | slow_hot | top, schematic | met |
| idda, VDDA in conversion, generator off | at most 45 uA at typical | 4.67 uA | typical | top, schematic | met |
| iref, reference current (stretch) | reported | 3.31 to 3.95 uA | slow_cold | top, schematic | reported |
| iddh_off, VDDH with the generator off (stretch) | reported | 0.00008 to 0.015 uA | fast_hot | top, schematic | reported |
| comparator_resolve, 0.8 mV | at most 12 ns | 3.59 ns | slow_hot | comparator, schematic | met on the schematic, extracted core not drawn |
| comparator_noise | at most 0.6 mV | 0.397 mV | fast_hot | comparator_noise, .noise estimate, schematic | met on the schematic, extracted core not drawn |
| gng_noise, 1 kHz to 500 kHz | 0.5 to 0.8 V rms | 0.543 to 0.766 V | fast_cold, slow_hot | gng_noise, .noise, schematic | met |
| gng_stability_1 | at least 45 deg | 63.8 deg | fast_cold | gng_loop, common-mode loop, schematic | met |
| gng_stability_2 | at least 45 deg | 66.2 deg | slow_cold | gng_loop, common-mode loop, schematic | met |
| gng_startup | at most 10 us | 3.14 us | slow_cold | gng_startup, schematic | met |
| logic_reset | 0 unknown outputs | 0 | RTL | logic, Icarus | met |
| sndr, dnl, inl, offsets (model) | 54 dB, 0.9 LSB | none | | model not built | pending |
| missing_codes (40 seeds, slow_hot) | 0 | none | | mismatch bench not built | pending |
| agreement | at most 0.5 LSB | none | | agreement bench not built | pending |
| logic_bench | 0 failures | none | | logic bench not built | pending |
| setup_slack, hold_slack, route_violations, logic_power | 0 ns, 0 | none | | flow not built | pending |

The project adds three rows of its own from the review of the plan, all met
in the same run at every corner: SAMPLE falls at least 31.25 ns before
DRV_EN rises and rises at least 31.26 ns after DRV_EN falls (limit 15 ns
each), and no VALID follows CAL_START. The zero-mode conversions after CAL_START ran at every
corner.

## 3 Use

The project needs these tools on the machine: `signoff` (the sign-off
command, already installed and tested), ngspice 45 with d_cosim and the
Icarus Verilog library, Icarus Verilog, GNU make, Python 3 and the IHP
SG13G2 PDK under `PDK_ROOT`. Only a run of `signoff` whose last line reads
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failed item stands
in signoff/pending, which lists what is not met or not built yet.

The whole converter converting at typical, the main job:

```
python3 -m pip install numpy scipy pytest && make top
```

Every test, with the sign-off run and the pending list, as CI runs it:

```
python3 -m pip install numpy scipy pytest && make test
```

| Target | Action |
|---|---|
| `make rtl` | compiles the logic for the d_cosim model of the top netlist |
| `make top` | whole circuit at typical |
| `make bench BENCH=name CORNER=corner` | one bench at one corner |
| `make calpath` | calibration sampling path at slow_hot |
| `make pytest` | tests of the project's own measurement scripts and DAC rules |
| `make signoff` | `signoff run signoff/dufcal.toml`, every row at every corner |
| `make test` | all of the above, then prints signoff/pending |

## 4 State of the design

Every analog block is built on transistors, and the whole circuit converts
with its logic at every corner. The logic runs the conversion sequence, the
raw code in half LSBs, the output table and the offset step of calibration.
The sigma search, the histogram and the correction are not built yet, so a
calibration ends with CAL_FAIL high and the table holds the offset
correction alone. The model, the mismatch and agreement benches, the
self-checking logic bench, the OpenROAD flow and the drawn core are not
built yet. Each of them stands in signoff/pending, which CI prints, with the
rows that they bear.

## 5 Documents

The datasheet (doc/datasheet.rst) gives the pins, conditions, timing and the
block curves. The review of the plan, with the test or run that covers each
finding, is in doc/design_review.rst, and the failures met during design
with their fixes are in doc/design_notes.rst. Documents are cited by title
and section. The reference for the technique is the presentation "A 13-bit
80 MS/s self-calibrated pipeline ADC with digitally-assisted histogram-based
calibration using on-chip thermal noise" (sections "Histogram-based
algorithm" and "Required analog blocks to assist calibration: GNG, PGA").
