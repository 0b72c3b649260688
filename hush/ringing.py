import argparse
import re
import sys

import numpy as np

from hush.wrdata import MeasurementError, Rejected, final_window_start, finite_positive, read, run, series

SETTLED_SHARE = 0.1  # most the final window may wander, as a share of the undershoot
DISTURBANCE_SHARE = 0.1  # most the start may lie off the final value, as a share of the overshoot
LEAST_OVERSHOOT = 1e-7  # V


def damping(ratio):
    """Damping factor of a second-order loop whose ringing falls by `ratio` each half cycle.

    A second-order response to a disturbance rings as exp(-zeta wn t) sin(wd t), so
    two successive extremes differ by exp(-pi zeta / sqrt(1 - zeta^2)), the factor
    that is the overshoot of the same loop's step response. Solved for zeta:
    zeta = -ln(ratio) / sqrt(pi^2 + ln(ratio)^2).
    """
    if not (np.isfinite(ratio) and 0 < ratio < 1):
        raise MeasurementError(f"a ringing ratio of {ratio:.4g} lies outside 0 to 1")
    log = np.log(ratio)
    return -log / np.sqrt(np.pi ** 2 + log ** 2)


def phase_margin(zeta):
    """Phase margin (degrees) of the loop gain wn^2 / (s (s + 2 zeta wn)) with damping zeta.

    PM = atan(2 zeta / sqrt(sqrt(1 + 4 zeta^4) - 2 zeta^2)), which gives 51.8 deg
    at zeta = 0.5 and 76.3 deg at zeta = 1.
    """
    inner = np.sqrt(np.sqrt(1 + 4 * zeta ** 4) - 2 * zeta ** 2)
    return np.degrees(np.arctan2(2 * zeta, inner))


def ringing(time, value, step_time, final_window):
    """Overshoot and undershoot (same unit as `value`) of the response to a disturbance step.

    The final value is the mean over the record's last `final_window`. The
    overshoot is the largest excursion from it after `step_time`. The undershoot
    is the largest excursion to the other side of the final value after the
    overshoot's peak, and is zero where the record never crosses back. The
    record must start near its final value, as a load step on a closed loop
    does, must not swing the other way before its overshoot (a growing
    ringing), and must be settled in the final window.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    series(time, [value], 3)
    window_start = final_window_start(time, step_time, final_window)

    # FINAL VALUE
    window = time >= window_start
    if np.count_nonzero(window) < 2:
        raise MeasurementError("the final window holds fewer than two points")
    final = np.mean(value[window])
    wander = np.max(np.abs(value[window] - final))

    # OVERSHOOT
    after = (time > step_time) & ~window
    excursion = value - final
    peak = np.nonzero(after)[0][np.argmax(np.abs(excursion[after]))]
    overshoot = abs(excursion[peak])
    if overshoot < LEAST_OVERSHOOT:
        raise MeasurementError(
            f"the record moves by {overshoot:.3g} after the step, under {LEAST_OVERSHOOT:g}")
    start = abs(np.interp(step_time, time, value) - final)
    if start > DISTURBANCE_SHARE * overshoot:
        raise MeasurementError(
            f"the record starts {start:.4g} off its final value against an overshoot of "
            f"{overshoot:.4g}, so it is no response to a disturbance step")

    # UNDERSHOOT
    sign = np.sign(excursion[peak])
    earlier = after & (np.arange(len(time)) < peak)
    if np.any(-sign * excursion[earlier] > DISTURBANCE_SHARE * overshoot):
        raise MeasurementError("the record swings the other way before its largest excursion, "
                               "so the ringing grows")
    later = np.arange(len(time)) > peak
    back = -sign * excursion[later & ~window]
    undershoot = max(float(np.max(back)) if back.size else 0.0, 0.0)
    if wander > SETTLED_SHARE * max(undershoot, overshoot / 100):
        raise MeasurementError(
            f"the record wanders by {wander:.4g} in its final window, so it has not settled")
    return overshoot, undershoot


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hush.ringing")
    parser.add_argument("--state", nargs=2, action="append", required=True,
                        metavar=("NAME", "FILE"))
    parser.add_argument("--step", type=float, required=True)
    parser.add_argument("--final-window", type=finite_positive, required=True)
    parser.add_argument("--scale", type=finite_positive, default=1e6,
                        help="multiplies the excursions as printed (default: V to uV)")
    parser.add_argument("--unit", default="uv")
    args = parser.parse_args(argv)

    names = [name for name, _ in args.state]
    for name in names + [args.unit]:
        if not re.fullmatch(r"[A-Za-z0-9_]+", name):
            raise MeasurementError(f"'{name}' cannot be part of a figure name")
    if len(set(names)) != len(names):
        raise MeasurementError("a state is given twice")

    figures = []
    margins = []
    for name, path in args.state:
        time, (value,) = read(path, "time", 1)
        overshoot, undershoot = ringing(time, value, args.step, args.final_window)
        figures += [
            (f"overshoot_{name}_{args.unit}", overshoot * args.scale),
            (f"undershoot_{name}_{args.unit}", undershoot * args.scale),
        ]
        if undershoot == 0:
            margins.append(None)
            continue
        ratio = undershoot / overshoot
        margin = phase_margin(damping(ratio))
        margins.append(margin)
        figures += [(f"ratio_{name}_pct", 100 * ratio), (f"pm_{name}_deg", margin)]

    if None in margins:
        raise Rejected("a state never swings back past its final value, so its damping is "
                       "1 or more and no phase margin is estimated", figures)
    figures.append(("pm_deg", min(margins)))
    return figures


if __name__ == "__main__":
    sys.exit(run("hush.ringing", main))
