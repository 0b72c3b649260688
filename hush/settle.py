import argparse
import sys

import numpy as np

from hush.wrdata import MeasurementError, final_window_start, finite_positive, read, run, series

LEAST_STEP = 10e-3  # V


def step_levels(time, voltage, step_time, window_start):
    """Final value, the time average from `window_start` to the record's end, and the value
    at `step_time`."""
    inside = time > window_start
    window_time = np.concatenate([[window_start], time[inside]])
    window_value = np.concatenate([[np.interp(window_start, time, voltage)], voltage[inside]])
    final = np.sum(np.diff(window_time) * (window_value[1:] + window_value[:-1]) / 2)
    final /= time[-1] - window_start
    return final, np.interp(step_time, time, voltage)


def settling_time(time, voltage, step_time, tolerance, final_window=50e-9, band_of="step"):
    """Settling time (s) of a step that starts at `step_time`.

    The final value is the time average over the record's last `final_window`.
    The step is the final value less the value at `step_time`. The settling
    time is the last instant at which |v - final| exceeds tolerance * |step|
    (or tolerance * |final| with `band_of="final"`), interpolated between
    points, less `step_time`.
    """
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    series(time, [voltage], 2)
    if not (np.isfinite(tolerance) and 0 < tolerance < 1):
        raise MeasurementError("the tolerance must lie between 0 and 1")
    window_start = final_window_start(time, step_time, final_window)

    # FINAL VALUE AND STEP
    final, initial = step_levels(time, voltage, step_time, window_start)
    step = final - initial
    if abs(step) < LEAST_STEP:
        raise MeasurementError(f"the step is {1e3 * step:.3g} mV, under 10 mV")
    if band_of not in ("step", "final"):
        raise MeasurementError(f"the band is taken of the step or the final value, not '{band_of}'")
    band = tolerance * abs(step if band_of == "step" else final)

    # LAST EXCURSION
    later = time > step_time
    record_time = np.concatenate([[step_time], time[later]])
    error = np.concatenate([[initial], voltage[later]]) - final
    outside = np.abs(error) > band
    if np.all(outside):
        raise MeasurementError("the record never enters the band")
    last = np.nonzero(outside)[0][-1]
    if record_time[last] >= window_start:
        raise MeasurementError(
            f"the record leaves the band at {record_time[last]:.4g} s, inside the final window")
    edge = np.sign(error[last]) * band
    share = (error[last] - edge) / (error[last] - error[last + 1])
    settled = record_time[last] + share * (record_time[last + 1] - record_time[last])
    return settled - step_time


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hush.settle")
    parser.add_argument("file")
    parser.add_argument("--step", type=float, required=True)
    parser.add_argument("--tolerance", type=finite_positive, required=True)
    parser.add_argument("--final-window", type=finite_positive, default=50e-9)
    args = parser.parse_args(argv)

    time, (voltage,) = read(args.file, "time", 1)
    settled = settling_time(time, voltage, args.step, args.tolerance, args.final_window)
    return [("t_ns", settled * 1e9)]


if __name__ == "__main__":
    sys.exit(run("hush.settle", main))
