import argparse
import re
import sys

import numpy as np

from hush.wrdata import MeasurementError, series, finite_positive, read, run

RISE_DB = 10 * np.log10(2)  # a single zero lifts |H| by this at its frequency


def interpolate_log(frequency, values, at):
    """Value at `at`, linear against log frequency; a complex sweep part by part."""
    position, scale = np.log10(at), np.log10(frequency)
    values = np.asarray(values)
    if np.iscomplexobj(values):
        return np.interp(position, scale, values.real) + 1j * np.interp(position, scale, values.imag)
    return np.interp(position, scale, values)


def _crossing(frequency, values, level):
    """Log-interpolated frequency where `values` first reaches `level` from below."""
    above = np.nonzero(values >= level)[0]
    if len(above) == 0 or above[0] == 0:
        return None
    k = above[0]
    share = (level - values[k - 1]) / (values[k] - values[k - 1])
    low, high = np.log10(frequency[k - 1]), np.log10(frequency[k])
    return 10 ** (low + share * (high - low))


def rejection(frequency, transfer, at):
    """Supply rejection figures from an AC transfer H of a 1 V supply ripple to an output.

    The zero is where |H| has risen 3 dB above its value at the sweep's first
    point. The pole is where the rise levels off: the first frequency above the
    zero at which |H| lies 3 dB below the zero's asymptote |H(DC)| f/fz. For
    H0 (1 + j f/fz) / (1 + j f/fp) it reads fp 0.3% high at fp = 30 fz and 3%
    high at fp = 10 fz, and it is not moved by poles further up.

    Returns db (rejection at `at`), dc_db, zero_hz, pole_hz (None when the
    rise does not level off inside the sweep) and pgb_hz.
    """
    frequency = np.asarray(frequency, dtype=float)
    transfer = np.asarray(transfer, dtype=complex)
    series(frequency, [transfer], 3, sweep=True)
    if np.any(transfer == 0):
        raise MeasurementError("the transfer is exactly zero at some frequency")
    if not (np.isfinite(at) and frequency[0] <= at <= frequency[-1]):
        raise MeasurementError(
            f"{at:g} Hz lies outside the sweep ({frequency[0]:g} to {frequency[-1]:g} Hz)")

    gain_db = 20 * np.log10(np.abs(transfer))
    dc_gain_db = gain_db[0]

    # ZERO
    zero = _crossing(frequency, gain_db - dc_gain_db, RISE_DB)
    if zero is None:
        raise MeasurementError("|H| never rises 3 dB above its low-frequency value in the sweep")
    # A first point a decade below the zero is within 0.05 dB of the DC value.
    if zero < 10 * frequency[0]:
        raise MeasurementError(
            f"the zero at {zero:.4g} Hz lies within a decade of the sweep's start, "
            f"so the first point is no DC value")

    # POLE
    shortfall = dc_gain_db + 20 * np.log10(frequency / zero) - gain_db
    upper = frequency > zero
    pole = _crossing(np.append(zero, frequency[upper]),
                     np.append(-RISE_DB, shortfall[upper]), RISE_DB)

    return {
        "db": -interpolate_log(frequency, gain_db, at),
        "dc_db": -dc_gain_db,
        "zero_hz": zero,
        "pole_hz": pole,
        # The PGB is the DC rejection times the zero frequency ("Black-Box Modeling
        # Approach with PGB Metric for High-Frequency PSRR Prediction in Op-Amps",
        # section 2.2, equation 18, and section 3, equation 64).
        "pgb_hz": 10 ** (-dc_gain_db / 20) * zero,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hush.rejection")
    parser.add_argument("file")
    parser.add_argument("--at", type=finite_positive, required=True)
    parser.add_argument("--name", required=True)
    args = parser.parse_args(argv)
    if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", args.name):
        raise MeasurementError(f"'{args.name}' is no figure name")

    frequency, (transfer,) = read(args.file, "frequency", 1, complex_values=True)
    result = rejection(frequency, transfer, args.at)
    name = args.name
    figures = [
        (f"{name}_db", result["db"]),
        (f"{name}_dc_db", result["dc_db"]),
        (f"{name}_zero_hz", result["zero_hz"]),
    ]
    if result["pole_hz"] is not None:
        figures.append((f"{name}_pole_hz", result["pole_hz"]))
    else:
        print(f"hush.rejection: no {name}_pole_hz, the rise does not level off "
              f"inside the sweep", file=sys.stderr)
    figures.append((f"{name}_pgb_hz", result["pgb_hz"]))
    return figures


if __name__ == "__main__":
    sys.exit(run("hush.rejection", main))
