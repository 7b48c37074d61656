#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model_parameters.py  Block parameters of the converter model at a corner
# ------------------------------------------------------------------------------
"""Block parameters of the real-number model, simulated at the corner of a
signoff command bench and written one "name value" a line in SI units.
The entries below need a definition.

  sampler_tau_s    the DAC charge, sum of w (bottom plate - top plate) over
                   the sum of the weights, approaching the input after a
                   0.4 V differential step, fitted in log
  cal_tau          Elmore delay Im(1/H) / w at 1 MHz of that charge against
                   OUT held stiffly, through the calibration gates and the
                   top-plate switches
  att_farad        rise of the OUT capacitance with the bit alone selected,
                   from AC currents at 1 MHz, so it includes the selected gate
  att_coupling_farad
                   current into OUT from the attenuator input with the bit
                   alone selected, at 1 MHz, the S of the gain S / (S + Cl)
  att_load_farad   OUT capacitance in calibration sampling with every ATT bit
                   off, C0 of the DAC side and Cp of the rest
  att_dummy_farad  C0, the OUT load less a run with the calibration gates off
                   and the dummy kept off OUT
  out_bias_ohm     1 / Re of the OUT admittance at 1 kHz in the same state,
                   the rhigh bias with the leakage of the gates
"""

import argparse
import collections
import math
import re
import resource
import sys
from pathlib import Path

import numpy as np
from scipy import optimize

from scripts import mismatch
from scripts.calcodes import selected_farad
from scripts.calibration import WEIGHTS
from scripts.mismatch import BITS, BenchError
from scripts.sampled_sigma import SpectrumError, read_spectrum
from scripts.waveforms import WaveformError, crossings, read_table

ROOT             = Path(__file__).resolve().parents[1]
SAMPLER_DECK     = ROOT / "benches" / "model_sampler.sp"
CALPATH_DECK     = ROOT / "benches" / "model_calpath.sp"
ATTENUATOR_DECK  = ROOT / "benches" / "model_attenuator.sp"
NOISE_DECK       = ROOT / "benches" / "comparator_noise.sp"
SPECTRUM_DECK    = ROOT / "benches" / "sampled_sigma.sp"

GROUPS           = ("dac", "comparator", "noise", "sampler", "calpath", "generator")
CELLS            = {"dac":        ["cdac"],
                    "comparator": ["cdac", "core", "sg13g2_buf_1", "sg13g2_buf_2", "sg13g2_buf_4"],
                    "noise":      ["cdac", "core", "sg13g2_buf_1", "sg13g2_buf_2", "sg13g2_buf_4"],
                    "sampler":    ["sampler", "cdac", "core", "sg13g2_buf_2", "sg13g2_buf_4"],
                    "calpath":    ["attenuator", "sampler", "cdac", "core",
                                   "sg13g2_buf_1", "sg13g2_buf_2", "sg13g2_buf_4"],
                    "generator":  ["gng", "attenuator"]}

CAL_LEVELS       = (0.2, 0.4, 0.6, 0.8, 1.0)
ATT_BITS         = list(range(11, -1, -1))
KELVIN           = 273.15

# Deck settings that the analysis must match
STEP_AT          = 20e-9         # model_sampler.sp
FINAL_V          = 0.2           # differential input after the step
SETTLING_HZ      = 1e6           # model_calpath.sp, model_attenuator.sp
BIAS_HZ          = 1e3
DELAY_INPUT_V    = 1e-3
FIT_BAND_HZ      = (100.0, 20e6)
FIT_SKIRT_DB     = 20.0          # fall below the peak on each side
FIT_ERROR_DB     = 4.0           # rms in the band, 2.2 to 3.0 dB over the locked and crossed corners

# ------------------------------------------------------------------------------
# Plausible ranges
# ------------------------------------------------------------------------------

# Every entry must lie inside its row, in SI units, or the bench fails. Rows
# marked "share" are shares of the bit's nominal value: its units for the
# weights, the drawn MIM capacitance of the netlist for the ATT bits.
RANGES = {
    "temperature_k":        (200.0,     420.0),
    "weight":               (0.25,      4.0),        # share, wide enough for a drawn size gone wrong
    "dac_farad":            (1.8e-12,   2.8e-12),
    "top_gain":             (0.85,      1.0),
    "comparator_offset_v":  (-0.06,     0.06),
    "comparator_tau_s":     (20e-12,    1e-9),
    "comparator_delay_s":   (0.3e-9,    12e-9),
    "comparator_noise_v":   (20e-6,     1e-3),
    "sampler_tau_s":        (0.5e-9,    15e-9),
    "cal_level":            (0.1,       1.1),
    "cal_tau":              (0.2e-9,    40e-9),
    "att_farad":            (0.8,       1.5),        # share
    "att_load_farad":       (2.0e-12,   4.0e-12),
    "att_dummy_farad":      (1.8e-12,   3.6e-12),
    "out_bias_ohm":         (0.5e6,     2.5e6),
    "gng_sigma_v":          (0.3,       2.0),
    "gng_zero_hz":          (10.0,      100e3),      # each zero
    "gng_pole_hz":          (50e3,      20e6),
}


def names(blocks=GROUPS):
    """File entries of the groups, in file order."""
    wanted = ["temperature_k"]
    if "dac" in blocks:
        wanted += [f"weight_{side}{bit}" for side in "pn" for bit in BITS]
        wanted += ["dac_p_farad", "dac_n_farad", "top_gain"]
    if "comparator" in blocks:
        wanted += ["comparator_offset_v", "comparator_tau_s", "comparator_delay_s"]
    if "noise" in blocks:
        wanted += ["comparator_noise_v"]
    if "sampler" in blocks:
        wanted += ["sampler_tau_s"]
    if "calpath" in blocks:
        wanted += [f"cal_level{index}" for index in range(len(CAL_LEVELS))]
        wanted += [f"cal_tau{index}" for index in range(len(CAL_LEVELS))]
        wanted += [f"att_farad{bit}" for bit in ATT_BITS]
        wanted += [f"att_coupling_farad{bit}" for bit in ATT_BITS]
        wanted += ["att_load_farad", "att_dummy_farad", "out_bias_ohm"]
    if "generator" in blocks:
        wanted += ["gng_sigma_v", "gng_zero1_hz", "gng_zero2_hz", "gng_pole1_hz", "gng_pole2_hz", "gng_pole3_hz"]
    return wanted


def bounds(name):
    if match := re.fullmatch(r"weight_[pn](\d+)", name):
        nominal = WEIGHTS[BITS.index(int(match[1]))]
        low, high = RANGES["weight"]
        return low * nominal, high * nominal
    if match := re.fullmatch(r"att_(?:coupling_)?farad(\d+)", name):
        nominal = selected_farad(1 << int(match[1]))
        low, high = RANGES["att_farad"]
        return low * nominal, high * nominal
    for pattern, row in ((r"dac_[pn]_farad", "dac_farad"), (r"cal_level\d", "cal_level"),
                         (r"cal_tau\d", "cal_tau"), (r"gng_pole[123]_hz", "gng_pole_hz"),
                         (r"gng_zero[12]_hz", "gng_zero_hz")):
        if re.fullmatch(pattern, name):
            return RANGES[row]
    if name in RANGES:
        return RANGES[name]
    raise BenchError(f"{name} is not a model parameter")


def check(values, blocks=GROUPS):
    """Raises unless the entries are exactly those of the groups, finite and plausible."""
    wanted = names(blocks)
    missing = [name for name in wanted if name not in values]
    extra = [name for name in values if name not in wanted]
    if missing or extra:
        raise BenchError(f"parameters missing: {', '.join(missing) or 'none'}; unexpected: {', '.join(extra) or 'none'}")
    for name in wanted:
        value = values[name]
        low, high = bounds(name)
        if not math.isfinite(value):
            raise BenchError(f"{name} = {value} is not finite")
        if not low <= value <= high:
            raise BenchError(f"{name} = {value:.6g} lies outside its plausible range {low:.4g} to {high:.4g}")


# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------

def write_parameters(path, values):
    lines = []
    for name, value in values.items():
        if not re.fullmatch(r"[a-z][a-z0-9_]*", name) or not math.isfinite(value):
            raise BenchError(f"cannot write {name!r} = {value!r}")
        lines.append(f"{name} {value:.9g}\n")
    Path(path).write_text("".join(lines))


def read_parameters(path):
    values = collections.OrderedDict()
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 or words[0] in values:
            raise BenchError(f"{path}:{number}: not one new name and one value: {line[:60]!r}")
        try:
            values[words[0]] = float(words[1])
        except ValueError:
            raise BenchError(f"{path}:{number}: {words[1]!r} is not a number")
        if not math.isfinite(values[words[0]]):
            raise BenchError(f"{path}:{number}: {words[0]} is not finite")
    return values


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def bench_deck(template, folder, name, header, netlist):
    """A plain bench deck with its circuit includes replaced by the corner's header and netlist.

    Inner nodes that the deck probes through a subcircuit of a drawn block,
    such as xcore.xcmp.midn, are flat in the extracted netlist
    (xcore.xcmp_midn), and a source on the hierarchical name would make a new
    floating node without an error, so such names are rewritten.
    """
    text = Path(template).read_text()
    includes = re.findall(r"(?m)^\.include\s+\.\./circuits/\S+[ \t]*\n", text)
    if not includes:
        raise BenchError(f"{template}: no circuit include to replace")
    for line in includes[1:]:
        text = text.replace(line, "", 1)
    text = text.replace(includes[0], f".include {header}\n.include {netlist}\n", 1)
    if "set num_threads=1" not in text:
        text, count = re.subn(r"(?m)^\.control\s*$", ".control\nset num_threads=1", text, count=1)
        if count != 1:
            raise BenchError(f"{template}: no control block")

    cells = Path(netlist).read_text().lower()
    for probe in sorted(set(re.findall(r"\b(x\w+)\.(x\w+)\.(\w+)\b", text.lower()))):
        flat = f"{probe[1]}_{probe[2]}"
        if re.search(rf"(?m)\s{flat}\s", cells):
            text = re.sub(rf"(?i)\b{probe[0]}\.{probe[1]}\.{probe[2]}\b", f"{probe[0]}.{flat}", text)
    path = Path(folder) / name
    path.write_text(text)
    return path


def figure(text, name, deck):
    found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)\s*$", text)
    if len(found) != 1:
        raise BenchError(f"{deck}: {len(found)} values of {name}, one expected")
    try:
        return float(found[0])
    except ValueError:
        raise BenchError(f"{deck}: {name} = {found[0]!r} is not a number")


def dac_charge(columns, side):
    """Weighted DAC charge of one side over its total, in volts: sum w (bottom - top) / sum w."""
    share = WEIGHTS / WEIGHTS.sum()
    top = columns[f"v(top{side})"]
    return sum(weight * (columns[f"v(b{side}{bit})"] - top) for weight, bit in zip(share, BITS))


# ------------------------------------------------------------------------------
# DAC and comparator
# ------------------------------------------------------------------------------

def offset_deck(folder, fields):
    """The mismatch offset deck, with COMP_CLK also written for the timing of the decisions."""
    path = mismatch.write_deck(mismatch.OFFSET_DECK, folder, "mismatch_offset.sp", fields)
    text = path.read_text()
    saved = "save topp topn xcore.cp xcore.cn comp_p comp_n\n"
    written = "v(comp_p) v(comp_n)\n"
    if text.count(saved) != 1 or text.count(written) != 2:
        raise BenchError(f"{mismatch.OFFSET_DECK}: its save and wrdata lines are not those that the model reads")
    text = text.replace(saved, saved[:-1] + " comp_clk\n").replace(written, written[:-1] + " v(comp_clk)\n")
    path.write_text(text)
    return path


def clock_edges(path, vddd):
    """Rising COMP_CLK edge at VDDD / 2 in each run that wrdata appended to the file."""
    blocks = re.split(r"(?m)^(?=\s*time\s)", Path(path).read_text())
    edges = []
    for block in blocks:
        lines = [line.split() for line in block.splitlines() if line.strip()]
        if not lines:
            continue
        if "v(comp_clk)" not in lines[0]:
            raise BenchError(f"{path}: a decision run has no COMP_CLK column")
        data = np.array(lines[1:], dtype=float)
        found = crossings(data[:, 0], data[:, lines[0].index("v(comp_clk)")], vddd / 2, rising=True)
        if not len(found):
            raise BenchError(f"{path}: a decision run has no COMP_CLK edge")
        edges.append(float(found[0]))
    return edges


def regeneration(decisions, threshold_v, edges):
    """Regeneration time constant and the delay from the clock edge to the second level for 1 mV.

    |CP - CN| grows as exp(t / tau) from a start proportional to the input
    less the threshold, so the second level is reached tau ln(d / 1 mV)
    later at 1 mV than at a distance d. The decision farthest from the
    threshold is scaled, because its time is the least disturbed.
    """
    resolved = [(made, edge) for made, edge in zip(decisions, edges) if made.resolved]
    if not resolved:
        raise BenchError("no decision regenerated, so no time constant")
    taus = [(made.second - made.first) / math.log(mismatch.LEVELS[1] / mismatch.LEVELS[0]) for made, _ in resolved]
    tau = float(np.mean(taus))
    if not tau > 0:
        raise BenchError("the regeneration time constant is not positive")
    made, edge = max(resolved, key=lambda pair: abs(pair[0].vin - threshold_v))
    distance = abs(made.vin - threshold_v)
    return tau, made.second - edge + tau * math.log(distance / DELAY_INPUT_V)


def measure_dac(folder, fields, temperature):
    array = mismatch.read_array(mismatch.run_ngspice(
        mismatch.write_deck(mismatch.WEIGHT_DECK, folder, "mismatch_weights.sp", fields), temperature))
    values = collections.OrderedDict()
    for side, row in (("p", array.positive), ("n", array.negative)):
        for bit, weight in zip(BITS, row):
            values[f"weight_{side}{bit}"] = float(weight)
    values["dac_p_farad"] = array.total_p
    values["dac_n_farad"] = array.total_n
    values["top_gain"] = array.gain
    return values


def measure_comparator(folder, fields, temperature, vdd, vddd):
    data = Path(folder) / fields["DATA"]
    data.unlink(missing_ok=True)
    mismatch.run_ngspice(offset_deck(folder, fields), temperature)
    decisions = [mismatch.decision(run, vdd) for run in mismatch.read_runs(data)]
    threshold_v = mismatch.threshold(decisions)
    tau, delay = regeneration(decisions, threshold_v, clock_edges(data, vddd))
    return collections.OrderedDict([("comparator_offset_v", threshold_v), ("comparator_tau_s", tau),
                                    ("comparator_delay_s", delay)])


def measure_noise(folder, header, netlist, temperature):
    """Comparator noise at the top plates, the estimate of the comparator_noise bench before the top-plate gain.

    The deck's print step of 10 ps sets the largest time step of its timing
    run, which then takes most of the CPU budget of a corner. 50 ps moved the
    integration window by 0.4% and the noise by 0.2% at fast_hot, and left
    both unchanged at slow_cold in half the time, so the copy runs with it.
    """
    deck = bench_deck(NOISE_DECK, folder, "comparator_noise.sp", header, netlist)
    text = deck.read_text()
    if text.count("\ntran 10p 8n\n") != 1:
        raise BenchError(f"{NOISE_DECK.name}: its timing run is not the one that the model coarsens")
    deck.write_text(text.replace("\ntran 10p 8n\n", "\ntran 50p 8n\n"))
    noise_v = 1e-3 * figure(mismatch.run_ngspice(deck, temperature), "noise_comparator_mv", deck.name)
    return collections.OrderedDict([("comparator_noise_v", noise_v)])


# ------------------------------------------------------------------------------
# Sampler
# ------------------------------------------------------------------------------

def step_tau(time, charge, step_at=STEP_AT, final_v=FINAL_V):
    """Time constant of the exponential approach of the charge to the input after the step.

    The end value is the input, because the charge has not settled at the end
    of the run at a slow corner. The fit in log runs from half of the step
    left, past the edge of the source and the first movement of the boosted
    gates, down to 1%. The switch resistance moves with the level, so the
    local time constant falls by about 7% over that window at slow_cold.
    """
    start = float(np.interp(step_at, time, charge))
    span = abs(final_v - start)
    error = (final_v - charge) * np.sign(final_v - start)
    window = (time > step_at) & (error < 0.5 * span) & (error > 0.01 * span)
    if np.count_nonzero(window) < 10 or abs(error[-1]) > 0.05 * span:
        raise BenchError(f"the DAC charge went from {start:.4g} V to {charge[-1]:.4g} V, not to {final_v} V")
    slope, offset = np.polyfit(time[window], np.log(error[window]), 1)
    residual = float(np.sqrt(np.mean((offset + slope * time[window] - np.log(error[window])) ** 2)))
    if not slope < 0 or residual > 0.1:
        raise BenchError(f"the tracking is not an exponential approach to the input (residual {residual:.3g} in log)")
    return float(-1 / slope)


def measure_sampler(folder, fields, temperature):
    data = Path(folder) / "model_sampler.dat"
    data.unlink(missing_ok=True)
    mismatch.run_ngspice(mismatch.write_deck(SAMPLER_DECK, folder, "model_sampler.sp", fields), temperature)
    try:
        header, table = read_table(data, min_rows=50)
    except WaveformError as error:
        raise BenchError(str(error))
    columns = {name: table[:, index] for index, name in enumerate(header)}
    wanted = ["v(topp)", "v(topn)"] + [f"v(b{side}{bit})" for side in "pn" for bit in BITS]
    if header[0] != "time" or any(name not in columns for name in wanted):
        raise BenchError(f"{data}: columns {wanted} not all present")
    charge = dac_charge(columns, "p") - dac_charge(columns, "n")
    return collections.OrderedDict([("sampler_tau_s", step_tau(table[:, 0], charge))])


# ------------------------------------------------------------------------------
# Calibration path
# ------------------------------------------------------------------------------

def read_phasors(text):
    """Runs of the calibration-path deck: {(kind, level, hertz): {node: complex}}."""
    runs = {}
    current = None
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if words[:1] == ["run"]:
            try:
                current = runs.setdefault((words[1], float(words[2]), float(words[3])), {})
            except (IndexError, ValueError):
                raise BenchError(f"calibration-path log line {number}: {line[:60]!r}")
        elif words[:1] == ["phasor"]:
            try:
                value = complex(float(words[2]), float(words[3]))
            except (IndexError, ValueError):
                raise BenchError(f"calibration-path log line {number}: {line[:60]!r}")
            if current is None or not (math.isfinite(value.real) and math.isfinite(value.imag)):
                raise BenchError(f"calibration-path log line {number}: {line[:60]!r}")
            current[words[1]] = value
    return runs


def settling_tau(nodes, hertz):
    """Elmore delay of the differential DAC charge against OUT, Im(1/H) / w."""
    columns = {f"v({node})": np.array([value]) for node, value in nodes.items()}
    response = (dac_charge(columns, "p") - dac_charge(columns, "n"))[0] / (nodes["outp"] - nodes["outn"])
    if abs(abs(response) - 1) > 0.05:
        raise BenchError(f"the DAC charge follows OUT by {abs(response):.4f} at {hertz:.3g} Hz, not 1")
    return (1 / response).imag / (2 * math.pi * hertz)


def capacitance(current, hertz):
    return current.imag / (2 * math.pi * hertz)


def read_capacitances(text):
    """{bit or -1: (OUT load, coupling)} in farads at 1 MHz from the attenuator deck."""
    found = {}
    for words in re.findall(r"(?m)^capacitance\s+(-?\d+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", text):
        try:
            load_re, load_im, coupling_re, coupling_im = map(float, words[1:])
        except ValueError:
            raise BenchError(f"attenuator deck printed {' '.join(words)!r}")
        found[int(words[0])] = (capacitance(complex(load_re, load_im), SETTLING_HZ),
                                capacitance(complex(coupling_re, coupling_im), SETTLING_HZ))
    missing = [bit for bit in [-1, *ATT_BITS] if bit not in found]
    if missing:
        raise BenchError(f"attenuator deck printed no capacitance for {missing}")
    return found


def measure_calpath(folder, fields, temperature, figures):
    values = collections.OrderedDict()
    deck = mismatch.write_deck(CALPATH_DECK, folder, "model_calpath.sp",
                               {**fields, "LEVELS": " ".join(f"{level:g}" for level in CAL_LEVELS)})
    runs = read_phasors(mismatch.run_ngspice(deck, temperature))

    def run(kind, level, hertz):
        nodes = runs.get((kind, level, hertz))
        if not nodes or "iout" not in nodes:
            raise BenchError(f"calibration-path deck gave no {kind} run at {level} V and {hertz:.3g} Hz")
        return nodes

    taus = [settling_tau(run("level", level, SETTLING_HZ), SETTLING_HZ) for level in CAL_LEVELS]
    for index, level in enumerate(CAL_LEVELS):
        values[f"cal_level{index}"] = level
    for index, tau in enumerate(taus):
        values[f"cal_tau{index}"] = tau

    values.update(attenuator_entries(folder, fields, temperature))
    out = out_entries(runs)
    figures["out_parasitic_farad"] = out.pop("out_parasitic_farad")
    values.update(out)
    return values


def measure_out(folder, fields, temperature):
    """Coupling and OUT load of each ATT bit, and OUT's load, dummy and bias in calibration sampling.

    The calibration-path deck runs at the middle level alone, which is all
    that the load and the bias need.
    """
    deck = mismatch.write_deck(CALPATH_DECK, folder, "model_calpath.sp", {**fields, "LEVELS": "0.6"})
    runs = read_phasors(mismatch.run_ngspice(deck, temperature))
    values = attenuator_entries(folder, fields, temperature)
    values.update(out_entries(runs))
    return values


def attenuator_entries(folder, fields, temperature):
    loads = read_capacitances(mismatch.run_ngspice(
        mismatch.write_deck(ATTENUATOR_DECK, folder, "model_attenuator.sp", fields), temperature))
    values = collections.OrderedDict()
    for bit in ATT_BITS:
        values[f"att_farad{bit}"] = loads[bit][0] - loads[-1][0]
    for bit in ATT_BITS:
        values[f"att_coupling_farad{bit}"] = loads[bit][1]
    return values


def out_entries(runs):
    """Load of OUT with the DAC on it, the dummy that stands for the DAC, and the bias, from the calpath runs."""
    def current(kind, hertz):
        nodes = runs.get((kind, 0.6, hertz))
        if not nodes or "iout" not in nodes:
            raise BenchError(f"calibration-path deck gave no {kind} run at 0.6 V and {hertz:.3g} Hz")
        return nodes["iout"]

    load = capacitance(current("level", SETTLING_HZ), SETTLING_HZ)
    parasitic = capacitance(current("parasitic", SETTLING_HZ), SETTLING_HZ)
    conductance = current("level", BIAS_HZ).real
    if not conductance > 0 or not load > parasitic > 0:
        raise BenchError(f"OUT load {load:.4g} F, parasitic {parasitic:.4g} F, conductance {conductance:.4g} S")
    return collections.OrderedDict([("att_load_farad", load), ("att_dummy_farad", load - parasitic),
                                    ("out_bias_ohm", 1 / conductance), ("out_parasitic_farad", parasitic)])


# ------------------------------------------------------------------------------
# Generator
# ------------------------------------------------------------------------------

def shape(frequency, zeros, poles):
    """|H|^2 of the generator: a first-order high-pass at each zero and a low-pass at each pole."""
    frequency = np.asarray(frequency, dtype=float)
    value = np.ones_like(frequency)
    for zero in zeros:
        x = (frequency / zero) ** 2
        value = value * x / (1 + x)
    for pole in poles:
        value = value / (1 + (frequency / pole) ** 2)
    return value


def fit_spectrum(frequency, density, band=FIT_BAND_HZ):
    """Two zeros and three poles (each rising) and the rms error in dB of |H|^2 fitted to density^2 in log.

    The offset servos and the coupling between the stages give the zeros,
    and the poles of both stages and the one between them the three poles.
    The zeros are held between the low band edge and the peak of the density
    and the poles between the peak and the high band edge. Left free, a fit
    to a density that falls between its peak and the poles, as it does where
    the stage-2 coupling resistor's own noise stands above the chain, can
    trade a zero for a pole. The search starts at the points 20 dB below the
    peak on either side, at a few spreads, and keeps the best fit.
    """
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if np.count_nonzero(inside) < 20 or np.any(density[inside] <= 0) or not np.all(np.isfinite(density[inside])):
        raise BenchError("the noise density has too few positive points in the fitted band")
    f, level = frequency[inside], 10 * np.log10(density[inside] ** 2)

    # a band-pass inside the band
    peak = int(np.argmax(level))
    below = np.flatnonzero(level[:peak] < level[peak] - FIT_SKIRT_DB)
    above = np.flatnonzero(level[peak:] < level[peak] - FIT_SKIRT_DB)
    if not len(below) or not len(above):
        raise BenchError(f"the noise density does not fall {FIT_SKIRT_DB:g} dB below its peak at "
                         f"{f[peak]:.4g} Hz on both sides inside {band[0]:.4g} to {band[1]:.4g} Hz")
    zero0, pole0 = f[below[-1]], f[peak + above[0]]

    def residual(parameters):
        corners = 10 ** parameters[:5]
        return parameters[5] + 10 * np.log10(shape(f, corners[:2], corners[2:5])) - level

    lowest, top, highest = np.log10([f[0], f[peak], f[-1]])
    low = [lowest] * 2 + [top] * 3 + [-np.inf]
    high = [top] * 2 + [highest] * 3 + [np.inf]
    best = None
    for spread in (1.5, 3.0, 8.0):
        start = np.log10([zero0, zero0 * spread, pole0 / spread ** 2, pole0 / spread, pole0])
        start = np.clip(start, np.array(low[:5]) + 1e-6, np.array(high[:5]) - 1e-6)
        result = optimize.least_squares(residual, np.append(start, level[peak]), bounds=(low, high),
                                        x_scale=[0.3] * 5 + [3.0])
        if best is None or result.cost < best.cost:
            best = result
    corners = 10 ** best.x[:5]
    error = float(np.sqrt(np.mean(best.fun ** 2)))
    if not error <= FIT_ERROR_DB:
        raise BenchError(f"two zeros and three poles follow the noise density only within {error:.3g} dB rms")
    return sorted(map(float, corners[:2])), sorted(map(float, corners[2:5])), error


def generator_entries(path, total_v):
    try:
        frequency, density = read_spectrum(path)
    except (OSError, SpectrumError) as error:
        raise BenchError(f"generator spectrum: {error}")
    if not math.isfinite(total_v) or total_v <= 0:
        raise BenchError(f"generator total noise {total_v} V")
    zeros, poles, error = fit_spectrum(frequency, density)
    values = collections.OrderedDict([("gng_sigma_v", total_v)])
    for index, zero in enumerate(zeros, start=1):
        values[f"gng_zero{index}_hz"] = zero
    for index, pole in enumerate(poles, start=1):
        values[f"gng_pole{index}_hz"] = pole
    return values, error


def run_spectrum(folder, header, netlist, temperature, per_decade=None):
    """The generator's output noise deck at the corner: the spectrum file and the total in V rms.

    per_decade thins the sweep for a run that integrates the spectrum and
    fits nothing: 20 points a decade move the sampled sigma by 0.04%.
    """
    data = Path(folder) / "sampled_sigma.dat"
    data.unlink(missing_ok=True)
    deck = bench_deck(SPECTRUM_DECK, folder, "sampled_sigma.sp", header, netlist)
    if per_decade:
        text, count = re.subn(r"(?m)^(noise v\(outp,outn\) vcm dec) \d+ ", rf"\g<1> {per_decade} ", deck.read_text())
        if count != 1:
            raise BenchError(f"{SPECTRUM_DECK.name}: its noise sweep is not the one that the sampled sigma thins")
        deck.write_text(text)
    return data, figure(mismatch.run_ngspice(deck, temperature), "gng_total_v", deck.name)


def measure_generator(folder, header, netlist, temperature, figures):
    values, error = generator_entries(*run_spectrum(folder, header, netlist, temperature))
    figures["gng_fit_error_db"] = error
    return values


# ------------------------------------------------------------------------------
# Corner
# ------------------------------------------------------------------------------

def measure(folder, header, netlist, temperature, vdd, vddd, vddh, blocks=GROUPS, figures=None):
    """Parameters of the groups in blocks at the corner, in file order; figures gets printed extras."""
    blocks = set(blocks)
    if unknown := blocks - set(GROUPS):
        raise BenchError(f"unknown groups {sorted(unknown)}, known: {', '.join(GROUPS)}")
    figures = {} if figures is None else figures
    cells = Path(netlist).read_text()
    for group in blocks:
        absent = [cell for cell in CELLS[group] if not re.search(rf"(?im)^\.subckt\s+{cell}\b", cells)]
        if absent:
            raise BenchError(f"{netlist} holds no {', '.join(absent)}, which the {group} group simulates")
    if not all(math.isfinite(value) and value > 0 for value in (vdd, vddd, vddh)):
        raise BenchError(f"supplies {vdd}, {vddd}, {vddh} V")

    fields = {"HEADER": header, "NETLIST": netlist, "DATA": "mismatch_offset.dat", "STEP": mismatch.STEP_V}
    found = {"temperature_k": temperature + KELVIN}
    if "dac" in blocks:
        found.update(measure_dac(folder, fields, temperature))
    if "comparator" in blocks:
        found.update(measure_comparator(folder, fields, temperature, vdd, vddd))
    if "noise" in blocks:
        found.update(measure_noise(folder, header, netlist, temperature))
    if "sampler" in blocks:
        found.update(measure_sampler(folder, fields, temperature))
    if "calpath" in blocks:
        found.update(measure_calpath(folder, fields, temperature, figures))
    if "generator" in blocks:
        found.update(measure_generator(folder, header, netlist, temperature, figures))

    values = collections.OrderedDict((name, float(found[name])) for name in names(blocks) if name in found)
    check(values, blocks)
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description="Block parameters of the converter model at a corner")
    parser.add_argument("out", nargs="?", help="parameter file, model.params in $SIGNOFF_DIR by default")
    parser.add_argument("--blocks", default=",".join(GROUPS), help="groups to run, comma-separated")
    args = parser.parse_args(argv)
    figures = {}
    try:
        folder = Path(mismatch.setting("SIGNOFF_DIR"))
        blocks = [word for word in args.blocks.split(",") if word]
        values = measure(folder, mismatch.setting("SIGNOFF_HEADER"), mismatch.setting("SIGNOFF_NETLIST"),
                         float(mismatch.setting("SIGNOFF_TEMP")), float(mismatch.setting("SIGNOFF_VDD")),
                         float(mismatch.setting("SIGNOFF_VDDD")), float(mismatch.setting("SIGNOFF_VDDH")),
                         blocks, figures)
        write_parameters(Path(args.out) if args.out else folder / "model.params", values)
    except (OSError, ValueError, BenchError) as error:
        print(f"model_parameters: {error}", file=sys.stderr)
        return 1

    print("Parameters from ngspice runs of the corner's netlists: the schematic blocks and the core as signoff "
          "hands it over, extracted once drawn. out_parasitic_farad and gng_fit_error_db are "
          "figures only, not entries of the file.")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    usage = resource.getrusage(resource.RUSAGE_SELF).ru_utime + resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    print(f"parameters_cpu_s = {usage:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
