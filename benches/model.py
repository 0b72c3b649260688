#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hush import model  # noqa: E402
from hush.rejection import interpolate_log, rejection  # noqa: E402
from hush.wrdata import MeasurementError, read  # noqa: E402

ROOT = Path.cwd()
DECKS = ROOT / "benches" / "model"
SOURCE = 1e3  # the bench's source resistor, fixed over the corners
AT = 1e6  # rejection frequency
LOW = 100.0  # where the open-loop sweep gives its DC gain
SPAN = 0.7  # output range of the curvature fit, V differential
NGSPICE_LIMIT = 900  # s, a hung run fails the bench


class SimulationError(RuntimeError):
    pass


def simulate(name, folder):
    text = (DECKS / f"{name}.sp").read_text()
    text = (text.replace("@HEADER@", os.environ["SIGNOFF_HEADER"])
                .replace("@NETLIST@", os.environ["SIGNOFF_NETLIST"])
                .replace("@ROOT@", str(ROOT)))
    (folder / f"{name}.sp").write_text(text)
    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True,
                                text=True, timeout=NGSPICE_LIMIT)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name}: ngspice ran past {NGSPICE_LIMIT} s") from None
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {result.returncode}")
    if re.search(r"^\s*error", log, re.IGNORECASE | re.MULTILINE):
        raise SimulationError(f"{name}: ngspice reported an error (see {name}.log)")
    if "model block done" not in log:
        raise SimulationError(f"{name}: the deck stopped before its end (see {name}.log)")
    return printed(name, log)


def printed(name, log):
    values = {}
    for key, value in re.findall(r"^(\w+) = (\S+)$", log, re.MULTILINE):
        try:
            values[key] = float(value)
        except ValueError:
            raise SimulationError(f"{name}: '{key} = {value}' is not a number") from None
        if not np.isfinite(values[key]):
            raise SimulationError(f"{name}: '{key} = {value}' is not a finite number")
    if "cm" not in values:
        raise SimulationError(f"{name}: no operating point was printed")
    if abs(values["cm"] - 0.9) > 0.05:
        raise SimulationError(f"{name}: the output common mode sits at {values['cm']:.3f} V")
    return values


def value_at(frequency, transfer, at):
    """Complex transfer at one frequency, interpolated on a log scale."""
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasurementError(f"{at:g} Hz lies outside the sweep")
    return interpolate_log(frequency, np.asarray(transfer, dtype=complex), at)


def evaluate(folder, openloop):
    """The model's figures from the block runs' results in `folder`."""
    figures = []

    # GAIN
    frequency, (open_gain,) = read(folder / "openloop_ac.dat", "frequency", 1, complex_values=True)
    dc_gain = abs(value_at(frequency, open_gain, LOW))
    if not {"rin", "rf"} <= openloop.keys():
        raise MeasurementError("the open-loop block printed no resistors")
    rin, rf = openloop["rin"], openloop["rf"]
    beta = model.feedback_factor(SOURCE, rin, rf)
    gain = model.closed_loop_gain(dc_gain, SOURCE, rin, rf)
    figures += [("a0_db", 20 * np.log10(dc_gain)), ("rin_ohm", rin), ("rf_ohm", rf),
                ("gain", gain), ("loop_error_pct", 100 / (1 + dc_gain * beta))]

    # HARMONICS
    # HD2 is left out: the driver is matched, so its DC transfer has no even curvature.
    _, (error, first, output) = read(folder / "transfer_dc.dat", "v-sweep", 3)
    amplitude = gain * model.TONE_AMPLITUDE
    second_stage = model.curvature(output, first, SPAN)
    first_stage = model.curvature(first, error, SPAN / abs(1 / second_stage[1]))
    at_third = value_at(frequency, open_gain, 3 * model.TONE)
    hd3 = model.harmonic_distortion(second_stage, first_stage, amplitude, beta * at_third, at_third)
    figures += [("hd3_dbc", hd3)]

    # NOISE
    noise_frequency, (output_noise, _) = read(folder / "closedloop_noise.dat", "frequency", 2)
    port_frequency, (_, input_noise) = read(folder / "closedloop_portnoise.dat", "frequency", 2)
    sampled = model.integrated_noise(noise_frequency, output_noise)
    figures += [("vn_nv", 1e9 * value_at(port_frequency, input_noise, model.TONE).real),
                ("sampled_noise_uv", 1e6 * sampled)]

    # VDD TO OUTPUT CM
    frequency, (ripple,) = read(folder / "rejection_ripple.dat", "frequency", 1, complex_values=True)
    gcm_frequency, (transconductance,) = read(folder / "rejection_gcm.dat", "frequency", 1, complex_values=True)
    if not np.array_equal(frequency, gcm_frequency):
        raise MeasurementError("the ripple and Gcm sweeps have different frequencies")
    _, predicted = model.supply_rejection(frequency, ripple, transconductance, AT)
    cl_frequency, (closed,) = read(folder / "closedloop_psrr.dat", "frequency", 1, complex_values=True)
    transistors = rejection(cl_frequency, closed, AT)
    figures += [("psrr_cm_db", predicted["db"]), ("psrr_cm_dc_db", predicted["dc_db"]),
                ("psrr_cm_zero_hz", predicted["zero_hz"])]
    if predicted["pole_hz"] is not None:
        figures += [("psrr_cm_pole_hz", predicted["pole_hz"])]
    figures += [("pgb_mhz", predicted["pgb_hz"] / 1e6),
                ("psrr_cm_transistors_db", transistors["db"]),
                ("psrr_cm_err_db", abs(predicted["db"] - transistors["db"]))]

    # LONG RECORD
    samples = model.record(gain, {3: hd3}, sampled)
    figures += [("sndr_db", model.sndr(model.quantise(samples))),
                ("dr_db", model.dynamic_range(sampled))]
    return figures


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    openloop = simulate("openloop", folder)
    simulate("rejection", folder)
    simulate("closedloop", folder)
    simulate("transfer", folder)
    for name, value in evaluate(folder, openloop):
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasurementError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
