import argparse
import sys
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from matplotlib.ticker import FixedLocator, NullFormatter, ScalarFormatter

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

SETTLE_STEP_TIME = 1e-6  # s, as in the settle bench's source
SETTLE_TOLERANCE = 1e-3
SETTLE_FINAL_WINDOW = 50e-9
THD_PERIODS = 4
THD_POINTS = ({(mv, 100) for mv in (200, 400, 800, 1200, 1600, 2000)}
              | {(1200, khz) for khz in (50, 100, 200, 500)})  # (mVppd, kHz), as the thdsweep bench runs


class Runs:
    """The run folders that `signoff sim ... --out DIR` leaves under DIR/spec/BENCH/CORNER.

    signoff empties DIR at every call, so benches run at different corners come
    from separate folders. A bench may be found in one of them only.
    """

    def __init__(self, roots):
        self.roots = [Path(root) / "spec" for root in roots]
        for root in self.roots:
            if not root.is_dir():
                raise MeasurementError(f"{root} holds no runs")

    def folder(self, bench):
        found = [root / bench for root in self.roots if (root / bench).is_dir()]
        if not found:
            raise MeasurementError(f"no runs of the {bench} bench under "
                                   + " or ".join(str(root) for root in self.roots))
        if len(found) > 1:
            raise MeasurementError(f"the {bench} bench has runs in more than one folder")
        return found[0]

    def corners(self, bench):
        folder = self.folder(bench)
        found = [path.name for path in folder.iterdir() if path.is_dir()]
        if "tt" not in found:
            raise MeasurementError(f"the {bench} bench has no run at tt")
        known = [corner for corner in CORNER_ORDER if corner in found]
        return known + sorted(set(found) - set(known))

    def file(self, bench, corner, name):
        return self.folder(bench) / corner / name

    def views(self, bench, corners):
        """How each cell was simulated, read from the cells file of every run.

        signoff heads each listed cell in the run's cells.spice with a comment line
        that names the cell and, for a layout, the extractor. A schematic's children
        follow under their parent's head.
        """
        seen = None
        for corner in corners:
            path = self.file(bench, corner, "cells.spice")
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


def source_line(runs, bench, corners):
    views = runs.views(bench, corners)
    extracted = sorted(cell for cell, view in views.items() if view == "extracted")
    schematic = sorted(cell for cell, view in views.items() if view == "schematic")
    parts = []
    if extracted:
        parts.append(", ".join(extracted) + " extracted by Magic")
    if schematic:
        parts.append(", ".join(schematic) + " schematic")
    return f"{PROGRAM}: {bench} bench at {', '.join(corners)}; " + "; ".join(parts)


def save(figure, path, source):
    lines = textwrap.wrap(source, 125)
    figure.text(0.01, 0.005, "\n".join(lines), fontsize=6, color="dimgray", ha="left", va="bottom")
    figure.tight_layout(rect=(0, 0.015 + 0.018 * len(lines), 1, 1))
    figure.savefig(path, dpi=DPI, metadata={"Software": PROGRAM, "Source": source})
    plt.close(figure)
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
def draw_openloop(runs, out):
    corners = runs.corners("openloop")
    figure, (magnitude, phase) = plt.subplots(2, 1, sharex=True, figsize=SIZE)
    for corner in corners:
        frequency, (gain,) = read(runs.file("openloop", corner, "openloop.dat"),
                                  "frequency", 1, complex_values=True)
        colour = COLOURS.get(corner)
        magnitude.plot(frequency, 20 * np.log10(np.abs(gain)), color=colour, label=corner)
        phase.plot(frequency, phase_degrees(gain), color=colour)
    magnitude.axhline(0, color="gray", linewidth=0.8)
    magnitude.set_ylabel("|A| (dB)")
    magnitude.set_title("Open-loop differential gain, loaded by fbnet and the sampler")
    magnitude.legend(fontsize=7)
    phase.set_ylabel("phase (deg)")
    phase.set_yticks(np.arange(-225, 1, 45))
    phase.set_ylim(-240, 15)
    frequency_axes((magnitude, phase))
    return save(figure, out / "openloop.png", source_line(runs, "openloop", corners))


# LOOP GAIN
def draw_loopgain(runs, out):
    corners = runs.corners("loop")
    figure, (magnitude, phase) = plt.subplots(2, 1, sharex=True, figsize=SIZE)
    for corner in corners:
        colour = COLOURS.get(corner)
        for state, style in (("track", "-"), ("hold", "--")):
            first = runs.file("loop", corner, f"{state}1.dat")
            second = runs.file("loop", corner, f"{state}2.dat")
            frequency, (v1, i1) = read(first, "frequency", 2, complex_values=True)
            frequency2, (v2, i2) = read(second, "frequency", 2, complex_values=True)
            if len(frequency) != len(frequency2) or not np.allclose(frequency, frequency2, rtol=1e-6):
                raise MeasurementError(f"{first} and {second} are not on one frequency sweep")
            gain = loop_gain(v1, i1, v2, i2)
            crossover, margin, _ = margins(frequency, gain)
            label = f"{corner} {state}, PM {margin:.1f} deg"
            magnitude.plot(frequency, 20 * np.log10(np.abs(gain)), style, color=colour, label=label)
            phase.plot(frequency, phase_degrees(gain), style, color=colour)
            phase.plot(crossover, margin - 180, "o", color=colour, markersize=3)
    magnitude.axhline(0, color="gray", linewidth=0.8)
    magnitude.set_ylabel("|T| (dB)")
    magnitude.set_title("Differential loop gain with fbnet, track (solid) and hold (dashed)")
    magnitude.legend(fontsize=6, ncol=2)
    phase.axhline(-180, color="gray", linewidth=0.8)
    phase.set_ylabel("phase (deg)")
    phase.set_yticks(np.arange(-225, 1, 45))
    phase.set_ylim(-240, 15)
    frequency_axes((magnitude, phase))
    return save(figure, out / "loopgain.png", source_line(runs, "loop", corners))


# SUPPLY REJECTION
def draw_rejection(runs, out, mode):
    corners = runs.corners("psrr")
    figure, axis = plt.subplots(figsize=SIZE)
    missing = []
    lowest, highest = np.inf, -np.inf
    for corner in corners:
        frequency, (transfer,) = read(runs.file("psrr", corner, f"psrr_{mode}.dat"),
                                      "frequency", 1, complex_values=True)
        colour = COLOURS.get(corner)
        # A perfectly matched schematic gives an exactly zero transfer at some points
        # (unbounded rejection), so only the points with a transfer are drawn.
        drawn = transfer != 0
        if not np.any(drawn):
            raise MeasurementError(f"the psrr_{mode} transfer at {corner} is zero everywhere")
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
    axis.set_title(f"Rejection, VDD to the {what}, closed loop, inputs at vcm", fontsize=11)
    axis.set_ylabel("rejection (dB)")
    axis.set_ylim(lowest - 10, highest + 10)
    if len(missing) < len(corners):
        axis.plot([], [], "--", color="gray", label="PGB/f (hush.rejection)")
    axis.legend(fontsize=7)
    frequency_axes((axis,))
    source = source_line(runs, "psrr", corners)
    if missing:
        names = ", ".join(corner for corner, _ in missing)
        source += f"; no PGB asymptote at {names} ({missing[0][0]}: {missing[0][1]})"
    return save(figure, out / f"rejection_{mode}.png", source)


# MODEL AGAINST TRANSISTORS
def draw_model(runs, out):
    corners = runs.corners("model")
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in corners:
        frequency, (ripple,) = read(runs.file("model", corner, "rejection_ripple.dat"),
                                    "frequency", 1, complex_values=True)
        _, (transconductance,) = read(runs.file("model", corner, "rejection_gcm.dat"),
                                      "frequency", 1, complex_values=True)
        closed_frequency, (closed,) = read(runs.file("model", corner, "closedloop_psrr.dat"),
                                           "frequency", 1, complex_values=True)
        predicted, _ = supply_rejection(frequency, ripple, transconductance, 1e6)
        colour = COLOURS.get(corner)
        axis.plot(closed_frequency, -20 * np.log10(np.abs(closed)), color=colour, label=corner)
        axis.plot(frequency, -20 * np.log10(np.abs(predicted)), "--", color=colour, linewidth=0.9)
    axis.plot([], [], "--", color="gray", label="model, Gcm/i_r")
    axis.axvline(1e6, color="gray", linewidth=0.6)
    axis.set_title("Rejection, VDD to the output CM: transistors and model", fontsize=11)
    axis.set_ylabel("rejection (dB)")
    axis.legend(fontsize=7)
    frequency_axes((axis,))
    return save(figure, out / "model.png", source_line(runs, "model", corners))


# NOISE
def draw_noise(runs, out):
    corners = runs.corners("noise")
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in corners:
        frequency, (density, _) = read(runs.file("noise", corner, "noise.dat"), "frequency", 2)
        axis.plot(frequency, density * 1e9, color=COLOURS.get(corner), label=corner)
    axis.axvline(100e3, color="gray", linewidth=0.8)
    axis.set_yscale("log")
    axis.yaxis.set_major_locator(FixedLocator([5, 10, 15, 20, 30, 50, 100, 200, 500]))
    axis.yaxis.set_major_formatter(ScalarFormatter())
    axis.yaxis.set_minor_formatter(NullFormatter())
    axis.set_title("Input-referred noise density, source noiseless, switch in track")
    axis.set_ylabel("noise (nV/rtHz)")
    axis.legend(fontsize=7)
    frequency_axes((axis,))
    return save(figure, out / "noise.png", source_line(runs, "noise", corners))


# THD
def thd_points(runs, corner):
    if corner not in runs.corners("thdsweep"):
        raise MeasurementError(f"the thdsweep bench has no run at {corner}")
    folder = runs.file("thdsweep", corner, "")
    points = []
    for millivolts, kilohertz in sorted(THD_POINTS):
        path = folder / f"thd_{millivolts}mv_{kilohertz}khz.dat"
        time, (voltage,) = read(path, "time", 1)
        result = distortion(time, voltage, kilohertz * 1e3, THD_PERIODS)
        points.append((millivolts / 1000, kilohertz * 1e3, result))
    return points


def draw_thd(runs, out):
    points = thd_points(runs, "tt")
    figure, (by_amplitude, by_frequency) = plt.subplots(1, 2, sharey=True, figsize=SIZE)
    sweeps = (
        (by_amplitude, [p for p in points if p[1] == 100e3], 0, "amplitude (Vppd)", "at 100 kHz"),
        (by_frequency, [p for p in points if p[0] == 1.2], 1, "frequency (kHz)", "at 1.2 Vppd"),
    )
    for axis, chosen, index, label, title in sweeps:
        chosen.sort(key=lambda point: point[index])
        x = [point[index] / (1e3 if index else 1) for point in chosen]
        for key, style, name in (("thd_dbc", "o-", "THD"), ("hd2_dbc", "s--", "HD2"),
                                 ("hd3_dbc", "^:", "HD3")):
            axis.plot(x, [point[2][key] for point in chosen], style, markersize=4, label=name)
        axis.set_xlabel(label)
        axis.set_title(title, fontsize=10)
        axis.grid(True, alpha=0.5)
    by_frequency.set_xscale("log")
    by_frequency.xaxis.set_major_locator(FixedLocator([20, 50, 100, 200, 500, 1000]))
    by_frequency.xaxis.set_major_formatter(ScalarFormatter())
    by_frequency.xaxis.set_minor_formatter(NullFormatter())
    by_amplitude.set_ylabel("distortion on the sampling capacitors (dBc)")
    by_amplitude.legend(fontsize=7)
    figure.suptitle("THD, switch in track, last four of five periods")
    return save(figure, out / "thd.png", source_line(runs, "thdsweep", ["tt"]))


# SETTLING
def draw_settle(runs, out):
    runs.corners("settle")
    time, (voltage,) = read(runs.file("settle", "tt", "settle.dat"), "time", 1)
    settled = settling_time(time, voltage, SETTLE_STEP_TIME, SETTLE_TOLERANCE, SETTLE_FINAL_WINDOW)

    final, initial = step_levels(time, voltage, SETTLE_STEP_TIME, time[-1] - SETTLE_FINAL_WINDOW)
    error = (voltage - final) / abs(final - initial) * 100

    after = (time - SETTLE_STEP_TIME) * 1e9
    shown = (after >= -20) & (after <= 200)
    figure, (step, zoom) = plt.subplots(2, 1, sharex=True, figsize=SIZE)
    step.plot(after[shown], voltage[shown], color="black")
    step.set_ylabel("v(capp) - v(capn) (V)")
    step.set_title("0.6 Vppd input step, 1 ns edge, on the sampling capacitors")
    zoom.plot(after[shown], error[shown], color="black")
    band = SETTLE_TOLERANCE * 100
    zoom.axhspan(-band, band, color="tab:green", alpha=0.2, label="0.1% band")
    zoom.axvline(settled * 1e9, color="tab:red", linewidth=0.8,
                 label=f"settled at {settled * 1e9:.1f} ns")
    zoom.set_ylim(-5 * band, 5 * band)
    zoom.set_ylabel("error (% of step)")
    zoom.set_xlabel("time after the step (ns)")
    zoom.legend(fontsize=7)
    for axis in (step, zoom):
        axis.grid(True, alpha=0.5)
    return save(figure, out / "settle.png", source_line(runs, "settle", ["tt"]))


DRAWINGS = [
    draw_openloop,
    draw_loopgain,
    lambda runs, out: draw_rejection(runs, out, "cm"),
    lambda runs, out: draw_rejection(runs, out, "dm"),
    draw_model,
    draw_noise,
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
