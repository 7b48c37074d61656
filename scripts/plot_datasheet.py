#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_datasheet.py  Datasheet curves from the schematic benches
# ------------------------------------------------------------------------------
"""Plots the datasheet curves from the runs of signoff sim.

The benches gng_noise, gng_loop and comparator write their curves with wrdata
into their run folders, and the model bench its records. Run each of them
first at typical, gng_noise also at slow_hot and fast_cold, for example:

    signoff sim signoff/dufcal.toml gng_noise --corner typical,slow_hot,fast_cold -j 1

then, from the project's root, python3 -m scripts.plot_datasheet. The
folders of a whole ``signoff run signoff/dufcal.toml`` are taken first.
"""

import argparse
import sys
from pathlib import Path

import numpy as np

from scripts import linearity, model_run, spectrum
from scripts.waveforms import WaveformError, read_table

ROOT = Path(__file__).resolve().parent.parent
NOISE_CORNERS = ["typical", "slow_hot", "fast_cold"]
CORNER = "typical"

BAND = (1e3, 500e3)
NOISE_SPAN = (1e3, 10e6)
LOOP_SPAN = (1e3, 1e9)
DECISION_WINDOW = (96e-9, 106e-9)

# The in-band sweep of 50 points a decade stops at its last point below 500 kHz
BAND_STEP = 10 ** (1 / 50)

# Plots of gng_loop.sp, in the order the deck runs them
LOOPS = [("ac2", "stage 1 differential"), ("ac4", "stage 1 common mode"),
         ("ac6", "stage 2 differential"), ("ac8", "stage 2 common mode")]

# Transient plots of comparator.sp, one for each sign of the input
DECISIONS = [("tran1", "+0.8 mV", "comparator_pos.dat"), ("tran2", "-0.8 mV", "comparator_neg.dat")]

WIDTH_IN, HEIGHT_IN, DPI = 6.4, 4.0, 100
COLOURS = {"typical": "tab:blue", "slow_hot": "tab:red", "fast_cold": "tab:green"}


class DataError(Exception):
    pass


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def run_folder(build, bench, corner):
    """The bench's folder of a whole signoff run if there is one, else that of signoff sim."""
    whole = build / "dufcal" / "spec" / bench / corner
    return whole if whole.is_dir() else build / f"dufcal.sim.{bench}" / "spec" / bench / corner


def read_columns(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: missing, run the bench with signoff sim first")
    try:
        header, data = read_table(path)
    except WaveformError as error:
        raise DataError(str(error))
    names = [name.lower() for name in names]
    absent = [name for name in names if name not in header]
    if absent:
        raise DataError(f"{path}: no column {', '.join(absent)} in the header {' '.join(header)!r}")
    if not np.all(np.diff(data[:, 0]) > 0):
        raise DataError(f"{path}: the {header[0]} column does not rise")
    return {name: data[:, header.index(name)] for name in [header[0], *names]}


def require_span(path, scale, low, high, step=1.0):
    """The scale must run from low to high, or to within one sweep step of high."""
    if scale[0] > low * (1 + 1e-6) or scale[-1] < high / step * (1 - 1e-6):
        raise DataError(f"{path}: runs from {scale[0]:.4g} to {scale[-1]:.4g}, not over {low:.4g} to {high:.4g}")


def read_noise(build, corner):
    """Differential density in the band, and the density of OUTP alone, in V/sqrt(Hz)."""
    folder = run_folder(build, "gng_noise", corner)
    band = read_columns(folder / "gng_noise_density.dat", ["noise1.onoise_spectrum"])
    side = read_columns(folder / "gng_noise_side.dat", ["noise3.onoise_spectrum"])
    require_span(folder / "gng_noise_density.dat", band["frequency"], *BAND, step=BAND_STEP)
    require_span(folder / "gng_noise_side.dat", side["frequency"], *NOISE_SPAN)
    for path, density in [("gng_noise_density.dat", band["noise1.onoise_spectrum"]),
                          ("gng_noise_side.dat", side["noise3.onoise_spectrum"])]:
        if not np.all(density > 0):
            raise DataError(f"{folder / path}: a noise density is not positive")
    return (band["frequency"], band["noise1.onoise_spectrum"],
            side["frequency"], side["noise3.onoise_spectrum"])


def read_loops(build, corner):
    """Frequency and, for each loop, its label, gain in dB and phase in degrees."""
    path = run_folder(build, "gng_loop", corner) / "gng_loop.dat"
    names = [f"{plot}.{part}" for plot, _ in LOOPS for part in ("mag", "ph")]
    columns = read_columns(path, names)
    require_span(path, columns["frequency"], *LOOP_SPAN)
    loops = [(label, columns[f"{plot}.mag"], columns[f"{plot}.ph"]) for plot, label in LOOPS]
    return columns["frequency"], loops


def read_decisions(build, corner):
    """Time and COMP_CLK, COMP_P, COMP_N of each sign of the input."""
    folder = run_folder(build, "comparator", corner)
    decisions = []
    for plot, label, name in DECISIONS:
        columns = read_columns(folder / name, [f"{plot}.comp_clk", f"{plot}.comp_p", f"{plot}.comp_n"])
        require_span(folder / name, columns["time"], *DECISION_WINDOW)
        decisions.append((label, columns["time"], columns[f"{plot}.comp_clk"],
                          columns[f"{plot}.comp_p"], columns[f"{plot}.comp_n"]))
    return decisions


def read_model(build, corner):
    """Static linearity before and after calibration and the sine record of the model bench."""
    folder = run_folder(build, "model", corner)
    try:
        before = model_run.read_ramp(folder / "model_before.hist")
        after = model_run.read_ramp(folder / "model_after.hist")
        codes, cycles = model_run.read_sine(folder / "model_sine.txt")
        return (linearity.static(before.counts, before.start, before.step),
                linearity.static(after.counts, after.start, after.step), spectrum.coherent(codes, cycles))
    except (model_run.ModelError, linearity.LinearityError, spectrum.SpectrumError) as error:
        raise DataError(f"model records of {corner}: {error}")


def unity_crossing(frequency, gain_db, phase):
    """Frequency and phase where the loop gain first falls through 0 dB, or None."""
    below = np.nonzero((gain_db[:-1] >= 0) & (gain_db[1:] < 0))[0]
    if not len(below):
        return None
    k = below[0]
    share = gain_db[k] / (gain_db[k] - gain_db[k + 1])
    where = np.exp(np.log(frequency[k]) + share * (np.log(frequency[k + 1]) - np.log(frequency[k])))
    return where, phase[k] + share * (phase[k + 1] - phase[k])


# ------------------------------------------------------------------------------
# Plotting
# ------------------------------------------------------------------------------

def new_figure(pyplot, rows=1):
    figure, axes = pyplot.subplots(rows, 1, figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI, sharex=True, squeeze=False)
    return figure, axes[:, 0]


def save(pyplot, figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    pyplot.close(figure)
    print(f"wrote {path} ({path.stat().st_size // 1024} kB)")


def plot_noise(pyplot, noise, path):
    figure, (axis,) = new_figure(pyplot)
    for corner, (band_frequency, band_density, side_frequency, side_density) in noise.items():
        colour = COLOURS[corner]
        axis.loglog(band_frequency, band_density * 1e6, color=colour, linewidth=1.6,
                    label=f"OUTP - OUTN, {corner}")
        shown = (side_frequency >= NOISE_SPAN[0] * 0.999) & (side_frequency <= NOISE_SPAN[1] * 1.001)
        axis.loglog(side_frequency[shown], side_density[shown] * 1e6, color=colour, linewidth=1.0,
                    linestyle="--", label=f"OUTP alone, {corner}")
    axis.axvspan(*BAND, color="0.93", zorder=0)
    for edge in BAND:
        axis.axvline(edge, color="0.3", linestyle=":", linewidth=1.2)
    axis.text(BAND[0] * 1.1, 0.96, "1 kHz", transform=axis.get_xaxis_transform(), fontsize=8, va="top")
    axis.text(BAND[1] * 1.1, 0.96, "500 kHz", transform=axis.get_xaxis_transform(), fontsize=8, va="top")
    axis.set_xlim(*NOISE_SPAN)
    axis.set_ylim(1, 1e4)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel(r"output noise density ($\mu$V/$\sqrt{\mathrm{Hz}}$)")
    axis.set_title("Noise generator output noise, schematic\n"
                   "bench gng_noise (.noise) at typical, slow_hot and fast_cold", fontsize=10)
    axis.grid(True, which="major", color="0.85")
    axis.legend(fontsize=7, ncol=2, loc="lower left")
    save(pyplot, figure, path)


def plot_loops(pyplot, frequency, loops, path):
    figure, (gain_axis, phase_axis) = new_figure(pyplot, rows=2)
    # Stage 1 is drawn wider, because the two differential loops nearly coincide
    for (label, gain_db, phase), colour in zip(loops, ["tab:blue", "tab:cyan", "tab:red", "tab:orange"]):
        style = "-" if "differential" in label else "--"
        width = 2.4 if label.startswith("stage 1") else 1.2
        gain_axis.semilogx(frequency, gain_db, color=colour, linestyle=style, linewidth=width, label=label)
        phase_axis.semilogx(frequency, phase, color=colour, linestyle=style, linewidth=width)
        crossing = unity_crossing(frequency, gain_db, phase)
        if crossing is not None:
            gain_axis.plot(crossing[0], 0, "o", color=colour, markersize=4)
            phase_axis.plot(crossing[0], crossing[1], "o", color=colour, markersize=4)
    gain_axis.axhline(0, color="0.4", linewidth=0.8)
    phase_axis.axhline(-180, color="0.4", linewidth=0.8)
    gain_axis.set_ylabel("|T| (dB)")
    phase_axis.set_ylabel("phase of T (deg)")
    phase_axis.set_xlabel("frequency (Hz)")
    phase_axis.set_xlim(*LOOP_SPAN)
    phase_axis.set_yticks(range(-360, 1, 90))
    for axis in (gain_axis, phase_axis):
        axis.grid(True, which="major", color="0.85")
    gain_axis.legend(fontsize=7, ncol=2, loc="lower left")
    gain_axis.set_title("Noise generator loop gain, schematic, bench gng_loop at typical\n"
                        "dots mark the unity-gain crossings", fontsize=10)
    save(pyplot, figure, path)


def plot_decisions(pyplot, decisions, path):
    figure, axes = new_figure(pyplot, rows=2)
    for axis, (label, time, clock, positive, negative) in zip(axes, decisions):
        shown = (time >= DECISION_WINDOW[0]) & (time <= DECISION_WINDOW[1])
        nanoseconds = time[shown] * 1e9
        axis.plot(nanoseconds, clock[shown], color="0.6", linewidth=1.0, label="COMP_CLK")
        axis.plot(nanoseconds, positive[shown], color="tab:blue", linewidth=1.4, label="COMP_P")
        axis.plot(nanoseconds, negative[shown], color="tab:red", linewidth=1.4, linestyle="--", label="COMP_N")
        axis.text(0.99, 0.5, f"TOPN - TOPP = {label}", transform=axis.transAxes, ha="right", va="center", fontsize=8)
        axis.set_ylabel("V")
        axis.grid(True, color="0.85")
    axes[0].legend(fontsize=7, loc="center left")
    axes[-1].set_xlabel("time (ns)")
    axes[-1].set_xlim(DECISION_WINDOW[0] * 1e9, DECISION_WINDOW[1] * 1e9)
    axes[0].set_title("Comparator decision at 0.8 mV from the DAC, extracted core\n"
                      "bench comparator at typical", fontsize=10)
    save(pyplot, figure, path)


def plot_linearity(pyplot, before, after, corner, path):
    figure, axes = pyplot.subplots(2, 2, figsize=(WIDTH_IN * 1.25, HEIGHT_IN * 1.2), dpi=DPI, sharex=True)
    codes = np.arange(1, 1023)
    transitions = np.arange(1, 1024)
    for column, (label, result) in enumerate((("before calibration", before), ("after calibration", after))):
        axes[0, column].plot(codes, result.dnl, color="tab:blue", linewidth=0.6)
        axes[1, column].plot(transitions, result.inl, color="tab:red", linewidth=0.8)
        axes[0, column].set_title(f"{label}: |DNL| {result.worst_dnl:.2f}, |INL| {result.worst_inl:.2f} LSB",
                                  fontsize=9)
        axes[1, column].set_xlabel("code")
        for row in (0, 1):
            axes[row, column].grid(True, color="0.85")
            axes[row, column].set_ylim(-1, 1)
    axes[0, 0].set_ylabel("DNL (LSB)")
    axes[1, 0].set_ylabel("INL (LSB)")
    figure.suptitle(f"Static linearity, model with block parameters at {corner}, bench model\n"
                    "code density of 2^20 ramp samples, INL against the endpoint line", fontsize=10)
    save(pyplot, figure, path)


def plot_spectrum(pyplot, dynamic, corner, path):
    figure, (axis,) = new_figure(pyplot)
    frequency = np.arange(len(dynamic.power_db)) / (2 * (len(dynamic.power_db) - 1)) * 1e3
    axis.plot(frequency, dynamic.power_db, color="tab:blue", linewidth=0.5)
    axis.set_xlim(0, 500)
    axis.set_ylim(-140, 5)
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("power (dBFS)")
    axis.grid(True, color="0.85")
    axis.set_title(f"Output spectrum after calibration, model with block parameters at {corner}\n"
                   f"-1 dBFS at 499.94 kHz, 2^14 samples, SNDR {dynamic.sndr_db:.1f} dB, "
                   f"SFDR {dynamic.sfdr_db:.1f} dB", fontsize=10)
    save(pyplot, figure, path)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--build", type=Path, default=ROOT / "build" / "signoff",
                        help="folder that holds the dufcal.sim.BENCH runs")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "figures")
    args = parser.parse_args(argv)

    try:
        noise = {corner: read_noise(args.build, corner) for corner in NOISE_CORNERS}
        frequency, loops = read_loops(args.build, CORNER)
        decisions = read_decisions(args.build, CORNER)
        before, after, dynamic = read_model(args.build, CORNER)
    except (OSError, DataError) as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1

    # Only this script needs matplotlib, so it is loaded here
    try:
        import matplotlib
        matplotlib.use("Agg")
        from matplotlib import pyplot
    except ImportError:
        print("plot_datasheet: matplotlib is missing (python3 -m pip install matplotlib)", file=sys.stderr)
        return 1

    args.out.mkdir(parents=True, exist_ok=True)
    plot_noise(pyplot, noise, args.out / "gng_noise_density.png")
    plot_loops(pyplot, frequency, loops, args.out / "gng_loop_gain.png")
    plot_decisions(pyplot, decisions, args.out / "comparator_decision.png")
    plot_linearity(pyplot, before, after, CORNER, args.out / "model_linearity.png")
    plot_spectrum(pyplot, dynamic, CORNER, args.out / "model_spectrum.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
