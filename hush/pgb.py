import argparse
import math
import sys
from pathlib import Path

import numpy as np

from hush.rejection import rejection
from hush.wrdata import MeasurementError, read, run

PROGRAM = "python3 -m hush.pgb"
FORMULA_NAMES = ["gm1", "c1", "cc"]


def read_formula(path):
    """gm1 (S), C1 and Cc (F) from the two lines that the pgb bench echoes."""
    try:
        lines = [line.split() for line in Path(path).read_text(encoding="ascii").splitlines()
                 if line.strip()]
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise MeasurementError(f"{path} is not a text table") from None
    if len(lines) != 2 or lines[0] != FORMULA_NAMES or len(lines[1]) != len(FORMULA_NAMES):
        raise MeasurementError(f"{path} does not hold the lines '{' '.join(FORMULA_NAMES)}' "
                               f"and their three values")
    try:
        values = [float(field) for field in lines[1]]
    except ValueError:
        raise MeasurementError(f"{path}: a value is not a number") from None
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise MeasurementError(f"{path}: every value must be finite and positive")
    return dict(zip(FORMULA_NAMES, values))


def pgb_formula(gm1, c1, cc):
    return gm1 / (2 * math.pi * (c1 + cc))


def compare(frequency, supply_gain, differential_gain, formula):
    """PGB of A_dm / A_dd from the sweep against the formula, with the two factors it splits into.

    The extractor takes 1/PSRR = A_dd / A_dm as its transfer. Applied to 1 / A_dm
    alone it gives the differential gain-bandwidth, and the ratio of the two PGBs
    is then the supply gain below the zero.
    """
    supply_gain = np.asarray(supply_gain, dtype=complex)
    differential_gain = np.asarray(differential_gain, dtype=complex)
    if np.any(differential_gain == 0):
        raise MeasurementError("the differential gain is exactly zero at some frequency")

    psrr = rejection(frequency, supply_gain / differential_gain, frequency[-1])
    gain = rejection(frequency, 1 / differential_gain, frequency[-1])
    formula_hz = pgb_formula(**formula)
    return [
        ("pgb_formula_mhz", formula_hz / 1e6),
        ("pgb_ac_mhz", psrr["pgb_hz"] / 1e6),
        ("pgb_ratio", psrr["pgb_hz"] / formula_hz),
        ("psrr_dc_db", psrr["dc_db"]),
        ("psrr_zero_khz", psrr["zero_hz"] / 1e3),
        ("supply_gain_dc_db", 20 * np.log10(abs(supply_gain[0]))),
        ("dm_gbw_mhz", gain["pgb_hz"] / 1e6),
        ("dm_gbw_ratio", gain["pgb_hz"] / formula_hz),
    ]


def figures(arguments):
    frequency, (supply_gain, differential_gain) = read(
        arguments.parts, "frequency", 2, complex_values=True)
    return compare(frequency, supply_gain, differential_gain, read_formula(arguments.formula))


# PLOT

def _run_folder(folder, bench, corner):
    return Path(folder) / "spec" / bench / corner


def closed_loop_cm(folder, bench, name, corner):
    frequency, (transfer,) = read(_run_folder(folder, bench, corner) / name, "frequency", 1,
                                  complex_values=True)
    return frequency, transfer, rejection(frequency, transfer, 1e6)


def plot(arguments):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    corner = arguments.corner
    design = closed_loop_cm(arguments.psrr, "psrr", "psrr_cm.dat", corner)
    miller = closed_loop_cm(arguments.miller, "miller", "miller_cm.dat", corner)
    formula_hz = pgb_formula(**read_formula(_run_folder(arguments.pgb, "pgb", corner)
                                            / "pgb_formula.dat"))

    figure, axes = pyplot.subplots(figsize=(6.0, 3.6), dpi=100)
    for (frequency, transfer, result), label, colour in (
            (design, "hush_driver", "tab:blue"), (miller, "plain Miller variant", "tab:red")):
        rejection_db = -20 * np.log10(np.abs(transfer))
        axes.semilogx(frequency, rejection_db, color=colour, label=f"{label}")
        asymptote = frequency > result["zero_hz"] / 3
        axes.semilogx(frequency[asymptote],
                      20 * np.log10(result["pgb_hz"] / frequency[asymptote]),
                      color=colour, linestyle="--", linewidth=0.8,
                      label=f"PGB/f, {result['pgb_hz'] / 1e6:.0f} MHz")
    formula_band = design[0] > 1e5
    axes.semilogx(design[0][formula_band], 20 * np.log10(formula_hz / design[0][formula_band]),
                  color="grey", linestyle=":", linewidth=0.8,
                  label=f"gm1/2\u03c0(C1+Cc) over f, {formula_hz / 1e6:.0f} MHz")

    axes.set_xlim(design[0][0], design[0][-1])
    axes.set_ylim(-10, 80)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("VDD to output CM rejection (dB)")
    axes.set_title(f"Closed-loop supply rejection, schematic, {corner}", fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="lower left")
    figure.text(0.99, 0.01, f"made by {PROGRAM}", fontsize=6, ha="right", va="bottom",
                color="grey")
    figure.tight_layout()
    figure.savefig(arguments.out, dpi=100,
                   metadata={"Software": PROGRAM,
                             "Title": "VDD to output CM rejection, design and plain Miller"})
    pyplot.close(figure)

    return [
        ("design_cm_db", design[2]["db"]),
        ("design_cm_pgb_mhz", design[2]["pgb_hz"] / 1e6),
        ("miller_cm_db", miller[2]["db"]),
        ("miller_cm_pgb_mhz", miller[2]["pgb_hz"] / 1e6),
        ("pgb_formula_mhz", formula_hz / 1e6),
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(prog=PROGRAM)
    commands = parser.add_subparsers(dest="command", required=True)

    bench = commands.add_parser("figures", help="figures of one run of the pgb bench")
    bench.add_argument("parts", help="pgb_parts.dat: supply gain to the CM and differential gain")
    bench.add_argument("formula", help="pgb_formula.dat: gm1, C1 and Cc")

    drawing = commands.add_parser("plot", help="draw the rejection of the design and the variant")
    drawing.add_argument("--psrr", required=True, help="--out folder of the psrr bench")
    drawing.add_argument("--pgb", required=True, help="--out folder of the pgb bench")
    drawing.add_argument("--miller", required=True, help="--out folder of the miller bench")
    drawing.add_argument("--corner", default="tt")
    drawing.add_argument("--out", required=True, help="PNG to write")

    arguments = parser.parse_args(argv)
    return figures(arguments) if arguments.command == "figures" else plot(arguments)


if __name__ == "__main__":
    sys.exit(run(PROGRAM, main))
