import argparse
import re
import sys

import numpy as np

from hush.settle import settling_time, step_levels
from hush.wrdata import MeasurementError, finite_positive, read, run, series

NAME = re.compile(r"[a-z][a-z0-9_]*")


def windows(time, edges):
    """Each edge's own stretch of the record, from the edge before it (or the record's start)
    to the edge after it (or the record's end)."""
    names = [name for name, _ in edges]
    moments = [moment for _, moment in edges]
    if not edges:
        raise MeasurementError("no edge was given")
    if len(set(names)) != len(names):
        raise MeasurementError("two edges share a name")
    if not all(np.isfinite(moments)) or np.any(np.diff(moments) <= 0):
        raise MeasurementError("the edges must be finite and in increasing time")
    if not time[0] < moments[0] or not moments[-1] < time[-1]:
        raise MeasurementError(
            f"the edges must lie inside the record ({time[0]:.4g} s to {time[-1]:.4g} s)")
    starts = [time[0]] + moments[:-1]
    ends = moments[1:] + [np.nextafter(time[-1], np.inf)]
    return [(name, moment, start, end)
            for name, moment, start, end in zip(names, moments, starts, ends)]


def settling_after_edges(time, voltage, edges, tolerance, final_window, band_of="final"):
    """Settling time (s) after each of several edges in one record.

    Each edge is judged on its own stretch (see `windows`), so its final value
    is the average over the last `final_window` before the next edge.
    """
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    series(time, [voltage], 2)
    times = []
    for name, moment, start, end in windows(time, edges):
        inside = (time >= start) & (time < end)
        try:
            times.append((name, settling_time(time[inside], voltage[inside], moment, tolerance,
                                              final_window, band_of)))
        except MeasurementError as error:
            raise MeasurementError(f"edge {name}: {error}") from None
    return times


def largest_excursion(time, voltage, edges, final_window):
    """Largest distance (V) of the record from its settled value after any edge.

    The settled value of each edge is the average over the last `final_window`
    before the next edge, as in `settling_after_edges`.
    """
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    series(time, [voltage], 2)
    largest = 0.0
    for _, moment, start, end in windows(time, edges):
        inside = (time >= start) & (time < end)
        window_start = time[inside][-1] - final_window
        if not moment < window_start:
            raise MeasurementError("the final window reaches back over an edge")
        settled, _ = step_levels(time[inside], voltage[inside], moment, window_start)
        after = inside & (time > moment)
        largest = max(largest, float(np.max(np.abs(voltage[after] - settled))))
    return largest


def edge(text):
    """Argument type NAME=TIME."""
    name, _, moment = text.partition("=")
    if not NAME.fullmatch(name):
        raise ValueError(text)
    return name, float(moment)


def edge_name(text):
    """Argument type for a figure's name."""
    if not NAME.fullmatch(text):
        raise ValueError(text)
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hush.edges")
    parser.add_argument("file")
    parser.add_argument("--edge", type=edge, action="append", required=True,
                        help="NAME=TIME, in increasing time; prints NAME_us")
    parser.add_argument("--tolerance", type=finite_positive, required=True)
    parser.add_argument("--band-of", choices=["step", "final"], default="final")
    parser.add_argument("--final-window", type=finite_positive, required=True)
    parser.add_argument("--worst", type=edge_name, help="also print NAME_us, the longest time")
    parser.add_argument("--excursion", type=edge_name,
                        help="print NAME_mv, the second vector's largest excursion")
    args = parser.parse_args(argv)

    time, columns = read(args.file, "time", 2 if args.excursion else 1)
    times = settling_after_edges(time, columns[0], args.edge, args.tolerance, args.final_window,
                                 args.band_of)
    figures = [(f"{name}_us", seconds * 1e6) for name, seconds in times]
    if args.worst:
        figures.append((f"{args.worst}_us", max(seconds for _, seconds in times) * 1e6))
    if args.excursion:
        excursion = largest_excursion(time, columns[1], args.edge, args.final_window)
        figures.append((f"{args.excursion}_mv", excursion * 1e3))
    return figures


if __name__ == "__main__":
    sys.exit(run("hush.edges", main))
