import argparse
import io
import re
import sys
import textwrap
from functools import partial
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from matplotlib.lines import Line2D
from matplotlib.ticker import FixedLocator, NullFormatter, ScalarFormatter
from PIL import Image
from PIL.PngImagePlugin import PngInfo

from hush.loopgain import loop_gain, margins
from hush.model import supply_rejection
from hush.rejection import rejection
from hush.settle import settling_time, step_levels
from hush.thd import distortion
from hush.wrdata import MeasurementError, read

PROGRAM = "python3 -m hush.datasheet"
CORNER_ORDER = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:purple",
           "ff_cold": "tab:green", "ff_hot": "tab:red"}
SIZE = (6.4, 4.8)
DPI = 85

# GAINS
# A run at the corner's own mode is named after its corner, and is at gain 1 (the corners hold
# g2 = 0). Under `signoff sim --at g2=0,1` the runs are CORNER_g2_0.0 and CORNER_g2_1.0, and a
# row that carries `at = {g2 = 1}` runs as CORNER_g2_1. A run at any other mode or supply carries
# the same kind of suffix, and is refused rather than taken for a corner.
GAINS = (1, 2)
GAIN_RUN = re.compile(r"(?P<corner>.+)_g2_(?P<level>[01])(?:\.0)?")
OTHER_RUN = re.compile(r"_(?:g2|en|vdd|temp)_-?\d|_[A-Za-z]\w*_-?\d+\.\d")
GAIN_STYLES = {1: "-", 2: "--"}
GAIN_COLOURS = {1: "black", 2: "tab:orange"}

SETTLE_STEP_TIME = 1e-6  # s, as in the settle bench's source
SETTLE_TOLERANCE = 1e-3
SETTLE_FINAL_WINDOW = 50e-9
THD_PERIODS = 4
THD_POINTS = ({(mv, 100) for mv in (200, 400, 800, 1200, 1600, 2000)}
              | {(1200, khz) for khz in (50, 100, 200, 500)})  # (mVppd out, kHz), as thdsweep runs
MODEL_AT = 1e6  # Hz, where the model bench judges the model
MODEL_TERMS = [  # keyword of hush.model.supply_rejection, and the rejection deck's sweep
    ("transconductance", "gcm"),
    ("output_ripple", "ripple_out"),
    ("output_admittance", "out"),
    ("first_admittance", "o1"),
    ("second_stage", "second"),
]


def corner_and_gain(name):
    """The corner and gain of one run folder's name."""
    match = GAIN_RUN.fullmatch(name)
    corner, gain = (match["corner"], 2 if match["level"] == "1" else 1) if match else (name, 1)
    if OTHER_RUN.search(corner):
        raise MeasurementError(f"the run {name} is at neither gain: gain 1 is CORNER or "
                               "CORNER_g2_0.0, gain 2 is CORNER_g2_1.0 or CORNER_g2_1")
    return corner, gain


class Runs:
    """The run folders that `signoff sim ... --out DIR` leaves under DIR/spec/BENCH/RUN.

    signoff empties DIR at every call, so benches run by separate calls come from separate
    folders. A bench's runs at one gain may be found in one of them only.
    """

    def __init__(self, roots):
        self.roots = [Path(root) / "spec" for root in roots]
        for root in self.roots:
            if not root.is_dir():
                raise MeasurementError(f"{root} holds no runs")

    def _runs(self, bench, gain):
        """{corner: run folder} of one bench at one gain."""
        found = []
        for root in self.roots:
            folder = root / bench
            if not folder.is_dir():
                continue
            runs = {}
            for path in sorted(folder.iterdir()):
                if path.is_dir():
                    corner, at = corner_and_gain(path.name)
                    if at != gain:
                        continue
                    if corner in runs:
                        raise MeasurementError(f"the {bench} bench has two runs at {corner} at "
                                               f"gain {gain} ({runs[corner].name}, {path.name})")
                    runs[corner] = path
            if runs:
                found.append((root, runs))
        if not found:
            raise MeasurementError(f"no runs of the {bench} bench at gain {gain} under "
                                   + " or ".join(str(root) for root in self.roots))
        if len(found) > 1:
            raise MeasurementError(f"the {bench} bench has runs at gain {gain} in more than one folder ("
                                   + ", ".join(str(root.parent) for root, _ in found) + ")")
        return found[0][1]

    def corners(self, bench, gain=1):
        """The bench's corners at one gain. Gain 2 must hold exactly the corners of gain 1,
        so that its curves stand beside a full set."""
        found = self._runs(bench, gain)
        if "tt" not in found:
            raise MeasurementError(f"the {bench} bench has no run at tt at gain {gain}")
        known = [corner for corner in CORNER_ORDER if corner in found]
        corners = known + sorted(set(found) - set(known))
        if gain != 1:
            reference = self.corners(bench, 1)
            if corners != reference:
                raise MeasurementError(
                    f"the {bench} bench has runs at {', '.join(corners)} at gain {gain}, "
                    f"against {', '.join(reference)} at gain 1")
        return corners

    def file(self, bench, corner, name, gain=1):
        runs = self._runs(bench, gain)
        if corner not in runs:
            raise MeasurementError(f"the {bench} bench has no run at {corner} at gain {gain}")
        return runs[corner] / name

    def views(self, bench, corners, gains=(1,)):
        """How each cell was simulated, read from the cells file of every run.

        signoff heads each listed cell in the run's cells.spice with a comment line
        that names the cell and, for a layout, the extractor. A schematic's children
        follow under their parent's head.
        """
        seen = None
        for gain in gains:
            for corner in corners:
                path = self.file(bench, corner, "cells.spice", gain)
                try:
                    lines = path.read_text().splitlines()
                except OSError:
                    raise MeasurementError(f"{path} is missing") from None
                views = {}
                for head, line in zip(lines, lines[1:]):
                    if head.startswith("* ") and line.lower().startswith(".subckt"):
                        cell, _, how = head[2:].partition(",")
                        views[cell.strip()] = "extracted" if "extracted" in how else "schematic"
                if not views:
                    raise MeasurementError(f"{path} names no cells")
                if seen is not None and views != seen:
                    raise MeasurementError(f"the {bench} runs do not simulate the same views")
                seen = views
        return seen


def gain_words(gains):
    if len(gains) == 1:
        return f"gain {gains[0]}" + (" (g2=1)" if gains[0] == 2 else "")
    return "gains " + " and ".join(str(gain) for gain in gains)


def source_line(runs, bench, corners, gains=(1,)):
    views = runs.views(bench, corners, gains)
    extracted = sorted(cell for cell, view in views.items() if view == "extracted")
    schematic = sorted(cell for cell, view in views.items() if view == "schematic")
    parts = []
    if extracted:
        parts.append(", ".join(extracted) + " extracted by Magic")
    if schematic:
        parts.append(", ".join(schematic) + " schematic")
    return (f"{PROGRAM}: {bench} bench at {', '.join(corners)}, {gain_words(gains)}; "
            + "; ".join(parts))


def picture(name, gain):
    return f"{name}.png" if gain == 1 else f"{name}_g2.png"


def save(figure, path, source):
    lines = textwrap.wrap(source, 125)
    figure.text(0.01, 0.005, "\n".join(lines), fontsize=6, color="dimgray", ha="left", va="bottom")
    figure.tight_layout(rect=(0, 0.015 + 0.018 * len(lines), 1, 1))
    rendered = io.BytesIO()
    figure.savefig(rendered, format="png", dpi=DPI)
    plt.close(figure)

    # A palette of 256 colours keeps the antialiased lines and cuts the file to about a third.
    # A curve with numerical noise on it (a matched schematic's differential transfer) would
    # otherwise pass 80 kB.
    image = Image.open(rendered).convert("RGB").quantize(colors=256, method=Image.Quantize.MEDIANCUT)
    text = PngInfo()
    text.add_text("Software", PROGRAM)
    text.add_text("Source", source)
    image.save(path, format="PNG", optimize=True, dpi=(DPI, DPI), pnginfo=text)
    return path


def frequency_axes(axes):
    for axis in axes:
        axis.set_xscale("log")
        axis.grid(True, which="major", alpha=0.5)
        axis.grid(True, which="minor", alpha=0.15)
    axes[-1].set_xlabel("frequency (Hz)")


def phase_degrees(transfer):
    return np.degrees(np.unwrap(np.angle(transfer)))


# OPEN-LOOP GAIN
def draw_openloop(runs, out, gain=1):
    corners = runs.corners("openloop", gain)
    figure, (magnitude, phase) = plt.subplots(2, 1, sharex=True, figsize=SIZE)
    for corner in corners:
        frequency, (response,) = read(runs.file("openloop", corner, "openloop.dat", gain),
                                      "frequency", 1, complex_values=True)
        colour = COLOURS.get(corner)
        magnitude.plot(frequency, 20 * np.log10(np.abs(response)), color=colour, label=corner)
        phase.plot(frequency, phase_degrees(response), color=colour)
    magnitude.axhline(0, color="gray", linewidth=0.8)
    magnitude.set_ylabel("|A| (dB)")
    magnitude.set_title(f"Gain {gain}: open-loop differential gain, loaded by fbnet and the sampler",
                        fontsize=11)
    magnitude.legend(fontsize=7)
    phase.set_ylabel("phase (deg)")
    phase.set_yticks(np.arange(-225, 1, 45))
    phase.set_ylim(-240, 15)
    frequency_axes((magnitude, phase))
    return save(figure, out / picture("openloop", gain),
                source_line(runs, "openloop", corners, (gain,)))


# LOOP GAIN
def draw_loopgain(runs, out, gain=1):
    corners = runs.corners("loop", gain)
    figure, (magnitude, phase) = plt.subplots(2, 1, sharex=True, figsize=SIZE)
    for corner in corners:
        colour = COLOURS.get(corner)
        for state, style in (("track", "-"), ("hold", "--")):
            first = runs.file("loop", corner, f"{state}1.dat", gain)
            second = runs.file("loop", corner, f"{state}2.dat", gain)
            frequency, (v1, i1) = read(first, "frequency", 2, complex_values=True)
            frequency2, (v2, i2) = read(second, "frequency", 2, complex_values=True)
            if len(frequency) != len(frequency2) or not np.allclose(frequency, frequency2, rtol=1e-6):
                raise MeasurementError(f"{first} and {second} are not on one frequency sweep")
            returned = loop_gain(v1, i1, v2, i2)
            crossover, margin, _ = margins(frequency, returned)
            label = f"{corner} {state}, PM {margin:.1f} deg"
            magnitude.plot(frequency, 20 * np.log10(np.abs(returned)), style, color=colour, label=label)
            phase.plot(frequency, phase_degrees(returned), style, color=colour)
            phase.plot(crossover, margin - 180, "o", color=colour, markersize=3)
    magnitude.axhline(0, color="gray", linewidth=0.8)
    magnitude.set_ylabel("|T| (dB)")
    magnitude.set_title(f"Gain {gain}: differential loop gain with fbnet, "
                        "track (solid) and hold (dashed)", fontsize=11)
    magnitude.legend(fontsize=6, ncol=2)
    phase.axhline(-180, color="gray", linewidth=0.8)
    phase.set_ylabel("phase (deg)")
    phase.set_yticks(np.arange(-225, 1, 45))
    phase.set_ylim(-240, 15)
    frequency_axes((magnitude, phase))
    return save(figure, out / picture("loopgain", gain), source_line(runs, "loop", corners, (gain,)))


# SUPPLY REJECTION
def draw_rejection(runs, out, mode, gain=1):
    corners = runs.corners("psrr", gain)
    figure, axis = plt.subplots(figsize=SIZE)
    missing = []
    lowest, highest = np.inf, -np.inf
    for corner in corners:
        frequency, (transfer,) = read(runs.file("psrr", corner, f"psrr_{mode}.dat", gain),
                                      "frequency", 1, complex_values=True)
        colour = COLOURS.get(corner)
        # A perfectly matched schematic gives an exactly zero transfer at some points
        # (unbounded rejection), so only the points with a transfer are drawn.
        drawn = transfer != 0
        if not np.any(drawn):
            raise MeasurementError(f"the psrr_{mode} transfer at {corner}, gain {gain}, "
                                   "is zero everywhere")
        rejection_db = np.full(len(transfer), np.nan)
        rejection_db[drawn] = -20 * np.log10(np.abs(transfer[drawn]))
        lowest = min(lowest, np.nanmin(rejection_db))
        highest = max(highest, np.nanmax(rejection_db))

        # The asymptote is drawn only where the extractor finds a DC value and a zero.
        try:
            result = rejection(frequency, transfer, 1e6)
        except MeasurementError as error:
            missing.append((corner, str(error)))
            axis.plot(frequency, rejection_db, color=colour, label=corner)
            continue
        pgb = result["pgb_hz"]
        axis.plot(frequency, rejection_db, color=colour, label=f"{corner}, PGB {pgb / 1e6:.0f} MHz")
        upper = frequency >= result["zero_hz"] / 10
        axis.plot(frequency[upper], 20 * np.log10(pgb / frequency[upper]), "--", color=colour,
                  linewidth=0.9)
    what = "output CM" if mode == "cm" else "differential output"
    axis.set_title(f"Gain {gain}: rejection, VDD to the {what}, closed loop, inputs at vcm",
                   fontsize=11)
    axis.set_ylabel("rejection (dB)")
    axis.set_ylim(lowest - 10, highest + 10)
    if len(missing) < len(corners):
        axis.plot([], [], "--", color="gray", label="PGB/f (hush.rejection)")
    axis.legend(fontsize=7)
    frequency_axes((axis,))
    source = source_line(runs, "psrr", corners, (gain,))
    if missing:
        names = ", ".join(corner for corner, _ in missing)
        source += f"; no PGB asymptote at {names} ({missing[0][0]}: {missing[0][1]})"
    return save(figure, out / picture(f"rejection_{mode}", gain), source)


# MODEL AGAINST TRANSISTORS
def model_curves(runs, corner, gain=1):
    """The model's VDD-to-CM transfer in the full form that the model bench judges, and the
    closed-loop transistors' one, each with its figures at 1 MHz.

    Every sweep of the rejection deck must lie on the ripple sweep's frequencies, as the
    bench requires.
    """
    def sweep(name):
        return read(runs.file("model", corner, f"rejection_{name}.dat", gain),
                    "frequency", 1, complex_values=True)

    frequency, (ripple,) = sweep("ripple")
    terms = {}
    for keyword, name in MODEL_TERMS:
        points, (terms[keyword],) = sweep(name)
        if not np.array_equal(points, frequency):
            raise MeasurementError(f"the {name} sweep at {corner}, gain {gain}, has other "
                                   "frequencies than the ripple sweep")
    predicted, model_figures = supply_rejection(frequency, ripple, at=MODEL_AT, **terms)
    closed_frequency, (closed,) = read(runs.file("model", corner, "closedloop_psrr.dat", gain),
                                       "frequency", 1, complex_values=True)
    transistor_figures = rejection(closed_frequency, closed, MODEL_AT)
    return (frequency, predicted, model_figures), (closed_frequency, closed, transistor_figures)


def draw_model(runs, out, gain=1):
    corners = runs.corners("model", gain)
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in corners:
        (frequency, predicted, model_figures), (closed_frequency, closed, transistor_figures) = (
            model_curves(runs, corner, gain))
        apart = abs(model_figures["db"] - transistor_figures["db"])
        colour = COLOURS.get(corner)
        axis.plot(closed_frequency, -20 * np.log10(np.abs(closed)), color=colour,
                  label=f"{corner}, {apart:.2f} dB apart at 1 MHz")
        # The model is drawn as sparse open markers, because it lies on the transistors' line.
        axis.plot(frequency, -20 * np.log10(np.abs(predicted)), "o", color=colour, markersize=4,
                  markerfacecolor="none", markevery=8)
    axis.plot([], [], "o", color="gray", markersize=4, markerfacecolor="none",
              label="model with the output ripple term")
    axis.axvline(MODEL_AT, color="gray", linewidth=0.6)
    axis.set_title(f"Gain {gain}: rejection, VDD to the output CM, transistors and model",
                   fontsize=11)
    axis.set_ylabel("rejection (dB)")
    axis.legend(fontsize=7)
    frequency_axes((axis,))
    return save(figure, out / picture("model", gain), source_line(runs, "model", corners, (gain,)))


# NOISE
def draw_noise(runs, out, gain=1):
    corners = runs.corners("noise", gain)
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in corners:
        frequency, (density, _) = read(runs.file("noise", corner, "noise.dat", gain), "frequency", 2)
        axis.plot(frequency, density * 1e9, color=COLOURS.get(corner), label=corner)
    axis.axvline(100e3, color="gray", linewidth=0.8)
    axis.set_yscale("log")
    axis.yaxis.set_major_locator(FixedLocator([5, 10, 15, 20, 30, 50, 100, 200, 500]))
    axis.yaxis.set_major_formatter(ScalarFormatter())
    axis.yaxis.set_minor_formatter(NullFormatter())
    axis.set_title(f"Gain {gain}: input-referred noise density, source noiseless, switch in track",
                   fontsize=11)
    axis.set_ylabel("noise (nV/rtHz)")
    axis.legend(fontsize=7)
    frequency_axes((axis,))
    return save(figure, out / picture("noise", gain), source_line(runs, "noise", corners, (gain,)))


# THD
def thd_points(runs, corner, gain=1):
    if corner not in runs.corners("thdsweep", gain):
        raise MeasurementError(f"the thdsweep bench has no run at {corner} at gain {gain}")
    folder = runs.file("thdsweep", corner, "", gain)
    points = []
    for millivolts, kilohertz in sorted(THD_POINTS):
        path = folder / f"thd_{millivolts}mv_{kilohertz}khz.dat"
        time, (voltage,) = read(path, "time", 1)
        result = distortion(time, voltage, kilohertz * 1e3, THD_PERIODS)
        points.append((millivolts / 1000, kilohertz * 1e3, result))
    return points


def draw_thd(runs, out):
    points = {gain: thd_points(runs, "tt", gain) for gain in GAINS}
    figure, (by_amplitude, by_frequency) = plt.subplots(1, 2, sharey=True, figsize=SIZE)
    # THD is drawn wide and pale under the harmonics, since HD3 sets it and would hide it.
    harmonics = (("thd_dbc", "o", "tab:blue", "THD", 3.5, 0.45),
                 ("hd2_dbc", "s", "tab:green", "HD2", 1.2, 1.0),
                 ("hd3_dbc", "^", "tab:red", "HD3", 1.2, 1.0))
    for gain in GAINS:
        sweeps = (
            (by_amplitude, [p for p in points[gain] if p[1] == 100e3], 0),
            (by_frequency, [p for p in points[gain] if p[0] == 1.2], 1),
        )
        for axis, chosen, index in sweeps:
            chosen.sort(key=lambda point: point[index])
            x = [point[index] / (1e3 if index else 1) for point in chosen]
            for key, marker, colour, _, width, alpha in harmonics:
                axis.plot(x, [point[2][key] for point in chosen], marker + GAIN_STYLES[gain],
                          color=colour, linewidth=width, alpha=alpha, markersize=4,
                          markerfacecolor=colour if gain == 1 else "white")
    for axis, label, title in ((by_amplitude, "output amplitude (Vppd)", "at 100 kHz"),
                               (by_frequency, "frequency (kHz)", "at 1.2 Vppd out")):
        axis.set_xlabel(label)
        axis.set_title(title, fontsize=10)
        axis.grid(True, alpha=0.5)
    by_frequency.set_xscale("log")
    by_frequency.xaxis.set_major_locator(FixedLocator([20, 50, 100, 200, 500, 1000]))
    by_frequency.xaxis.set_major_formatter(ScalarFormatter())
    by_frequency.xaxis.set_minor_formatter(NullFormatter())
    by_amplitude.set_ylabel("distortion on the sampling capacitors (dBc)")
    legend = [Line2D([], [], marker=marker, color=colour, linewidth=width, alpha=alpha,
                     markersize=4, label=name)
              for _, marker, colour, name, width, alpha in harmonics]
    legend += [Line2D([], [], linestyle=GAIN_STYLES[gain], color="gray", label=f"gain {gain}")
               for gain in GAINS]
    by_amplitude.legend(handles=legend, fontsize=7)
    figure.suptitle("THD at gains 1 and 2, same output swing, switch in track, "
                    "last four of five periods", fontsize=11)
    return save(figure, out / "thd.png", source_line(runs, "thdsweep", ["tt"], GAINS))


# SETTLING
def settle_record(runs, gain):
    runs.corners("settle", gain)
    time, (voltage,) = read(runs.file("settle", "tt", "settle.dat", gain), "time", 1)
    settled = settling_time(time, voltage, SETTLE_STEP_TIME, SETTLE_TOLERANCE, SETTLE_FINAL_WINDOW)
    final, initial = step_levels(time, voltage, SETTLE_STEP_TIME, time[-1] - SETTLE_FINAL_WINDOW)
    error = (voltage - final) / abs(final - initial) * 100
    return time, voltage, error, settled


def draw_settle(runs, out):
    records = {gain: settle_record(runs, gain) for gain in GAINS}
    figure, (step, zoom) = plt.subplots(2, 1, sharex=True, figsize=SIZE)
    band = SETTLE_TOLERANCE * 100
    zoom.axhspan(-band, band, color="tab:green", alpha=0.2, label="0.1% band")
    for gain, (time, voltage, error, settled) in records.items():
        after = (time - SETTLE_STEP_TIME) * 1e9
        shown = (after >= -20) & (after <= 200)
        colour = GAIN_COLOURS[gain]
        step.plot(after[shown], voltage[shown], GAIN_STYLES[gain], color=colour, label=f"gain {gain}")
        zoom.plot(after[shown], error[shown], GAIN_STYLES[gain], color=colour)
        zoom.axvline(settled * 1e9, color=colour, linestyle=":", linewidth=0.9,
                     label=f"gain {gain} settled at {settled * 1e9:.1f} ns")
    step.set_ylabel("v(capp) - v(capn) (V)")
    step.set_title("0.6 Vppd step on the sampling capacitors, 1 ns edge, "
                   "input halved at gain 2", fontsize=11)
    step.legend(fontsize=7)
    zoom.set_ylim(-5 * band, 5 * band)
    zoom.set_ylabel("error (% of step)")
    zoom.set_xlabel("time after the step (ns)")
    zoom.legend(fontsize=7)
    for axis in (step, zoom):
        axis.grid(True, alpha=0.5)
    return save(figure, out / "settle.png", source_line(runs, "settle", ["tt"], GAINS))


DRAWINGS = [
    *(partial(draw_openloop, gain=gain) for gain in GAINS),
    *(partial(draw_loopgain, gain=gain) for gain in GAINS),
    *(partial(draw_rejection, mode=mode, gain=gain) for mode in ("cm", "dm") for gain in GAINS),
    *(partial(draw_model, gain=gain) for gain in GAINS),
    *(partial(draw_noise, gain=gain) for gain in GAINS),
    draw_thd,
    draw_settle,
]


def main(argv=None):
    parser = argparse.ArgumentParser(prog=PROGRAM)
    parser.add_argument("--runs", required=True, action="append",
                        help="an --out folder of signoff sim (may be given more than once)")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    runs = Runs(args.runs)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    failed = 0
    for drawing in DRAWINGS:
        try:
            path = drawing(runs, out)
        except MeasurementError as error:
            print(f"hush.datasheet: {error}", file=sys.stderr)
            failed += 1
            continue
        print(f"{path} ({path.stat().st_size // 1024} kB)")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
