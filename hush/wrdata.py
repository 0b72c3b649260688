import math
import sys

import numpy as np


class MeasurementError(ValueError):
    """A record that cannot give the figure asked of it.

    `figures` holds what may still be printed beside the reason, such as the
    residual of a rejected fit.
    """

    def __init__(self, message, figures=()):
        super().__init__(message)
        self.figures = list(figures)


class Rejected(MeasurementError):
    """A record that was read and measured, and whose result withholds the figure.

    The circuit failed the measurement (a fit too poor to give a gain), so the
    command prints what it found and exits normally; the missing figure fails
    its row.
    """


def series(scale, columns, least, sweep=False):
    """Check a scale (time, or frequency for a sweep) and its columns before they are measured.

    Every array must be one-dimensional, of one length, at least `least` points long and
    finite, and the scale strictly increasing (and positive for a sweep).
    """
    what, points = ("sweep", "frequencies") if sweep else ("record", "time points")
    if any(column.shape != scale.shape for column in columns) or scale.ndim != 1 or len(scale) < least:
        raise MeasurementError(f"the {what} holds fewer than {NUMBERS[least]} points")
    if not all(np.all(np.isfinite(array)) for array in (scale, *columns)):
        raise MeasurementError(f"the {what} holds a value that is not finite")
    if np.any(np.diff(scale) <= 0) or sweep and scale[0] <= 0:
        raise MeasurementError(f"the {points} are not {'positive and ' if sweep else ''}increasing")


NUMBERS = {2: "two", 3: "three", 4: "four"}


def final_window_start(time, step_time, final_window):
    """Start of the final window of a step record, after checking that the step lies before it."""
    if not (np.isfinite(final_window) and final_window > 0):
        raise MeasurementError("the final window must be positive")
    window_start = time[-1] - final_window
    if not (np.isfinite(step_time) and time[0] < step_time < window_start):
        raise MeasurementError(
            f"the step at {step_time:.4g} s must lie inside the record and before its "
            f"final window ({time[0]:.4g} s to {window_start:.4g} s)")
    return window_start


def read(path, scale, vectors, complex_values=False):
    """Read a table that ngspice's wrdata wrote with wr_singlescale and wr_vecnames set.

    The first line holds the names: the scale (time or frequency), then one name
    per real vector, or the same name twice for a complex vector, whose real and
    imaginary parts take two columns. Every further line holds one point. The
    scale and a list of `vectors` arrays are returned. A table with no name line,
    with a scale column per vector, with another number or kind of vectors, or
    with a field that is not a finite number is rejected.
    """
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise MeasurementError(f"{path} is not a text table") from None

    lines = [line for line in lines if line.strip()]
    if not lines:
        raise MeasurementError(f"{path} is empty")

    # HEADER
    names = lines[0].split()
    width = 1 + vectors * (2 if complex_values else 1)
    if names[0] != scale:
        if _is_number(names[0]):
            raise MeasurementError(f"{path} has no name line (set wr_vecnames before wrdata)")
        raise MeasurementError(f"{path} has scale '{names[0]}', expected '{scale}'")
    if len(names) != width:
        raise MeasurementError(
            f"{path} has {len(names)} columns, expected {width} "
            f"({vectors} {'complex' if complex_values else 'real'} vectors on one scale; "
            f"set wr_singlescale)")
    if complex_values:
        for k in range(1, width, 2):
            if names[k] != names[k + 1]:
                raise MeasurementError(f"{path}: '{names[k]}' is not a complex vector")
    elif scale in names[1:]:
        raise MeasurementError(f"{path} repeats its scale (set wr_singlescale before wrdata)")
    elif any(names[k] == names[k + 1] for k in range(1, width - 1)):
        raise MeasurementError(f"{path} holds a complex vector where real ones were expected")

    # POINTS
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != width:
            raise MeasurementError(f"{path} line {number}: {len(fields)} fields, expected {width}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasurementError(f"{path} line {number}: a field is not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"{path} line {number}: a value is not finite")
        rows.append(values)
    if len(rows) < 2:
        raise MeasurementError(f"{path} holds {len(rows)} point(s)")
    table = np.array(rows)

    # SCALE ORDER
    axis = table[:, 0]
    step = np.diff(axis)
    if np.any(step < 0) or (scale != "time" and np.any(step == 0)):
        raise MeasurementError(f"{path}: the {scale} column is not increasing")
    if scale == "time" and np.any(step == 0):
        # wrdata prints nine significant digits, so two time points a few fs
        # apart can print alike. Keep the later one of each such pair.
        keep = np.append(step > 0, True)
        table = table[keep]
        axis = table[:, 0]

    if complex_values:
        columns = [table[:, k] + 1j * table[:, k + 1] for k in range(1, width, 2)]
    else:
        columns = [table[:, k] for k in range(1, width)]
    return axis, columns


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def finite_positive(text):
    """Argument type for a finite positive number."""
    value = float(text)
    if not math.isfinite(value) or value <= 0:
        raise ValueError(text)
    return value


def report(figures):
    for name, value in figures:
        print(f"{name} = {value:.6g}")


def run(program, main, argv=None):
    """Run a command-line entry, turning a failed measurement into one line on stderr."""
    try:
        figures = main(argv)
    except Rejected as error:
        report(error.figures)
        print(f"{program}: {error}", file=sys.stderr)
        return 0
    except MeasurementError as error:
        report(error.figures)
        print(f"{program}: {error}", file=sys.stderr)
        return 1
    report(figures)
    return 0
