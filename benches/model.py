#!/usr/bin/env python3
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hush import model, ngspice  # noqa: E402
from hush.ngspice import SimulationError  # noqa: E402
from hush.rejection import interpolate_log, rejection  # noqa: E402
from hush.wrdata import MeasurementError, read  # noqa: E402

ROOT = Path.cwd()
DECKS = ROOT / "benches" / "model"
SOURCE = 1e3  # the bench's source resistor, fixed over the corners
AT = 1e6  # rejection frequency
LOW = 100.0  # where the open-loop sweep gives its DC gain
SPAN = 0.7  # output range of the curvature fit, V differential


def simulate(name, folder, gain2=False):
    """Run one block deck in `folder`, at the corner's mode or with the g2 pin on the supply."""
    text = (DECKS / f"{name}.sp").read_text()
    text = (text.replace("@HEADER@", os.environ["SIGNOFF_HEADER"])
                .replace("@NETLIST@", os.environ["SIGNOFF_NETLIST"])
                .replace("@ROOT@", str(ROOT))
                .replace("@G2@", "1" if gain2 else "g2"))
    folder.mkdir(exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    log = ngspice.run(name, folder, "model block done")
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
    if "g2_pin" not in values:
        raise SimulationError(f"{name}: no level of the g2 pin was printed")
    if min(abs(values["g2_pin"]), abs(values["g2_pin"] - 1)) > 0.05:
        raise SimulationError(f"{name}: the g2 pin sits at {values['g2_pin']:.3f} of the supply")
    return values


def mode(runs):
    """True at gain 2, from the g2 pin as each block run of one mode saw it."""
    levels = {name: values["g2_pin"] > 0.5 for name, values in runs.items()}
    if len(set(levels.values())) != 1:
        raise SimulationError(f"the block runs disagree on the g2 pin: {levels}")
    return levels.popitem()[1]


def value_at(frequency, transfer, at):
    """Complex transfer at one frequency, interpolated on a log scale."""
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasurementError(f"{at:g} Hz lies outside the sweep")
    return interpolate_log(frequency, np.asarray(transfer, dtype=complex), at)


def amplifier(folder, openloop, gain2):
    """Gain, HD3, noise and the long record at one gain, from one mode's block runs."""
    figures = []

    # GAIN
    frequency, (open_gain,) = read(folder / "openloop_ac.dat", "frequency", 1, complex_values=True)
    dc_gain = abs(value_at(frequency, open_gain, LOW))
    if not {"ra", "rb", "rf"} <= openloop.keys():
        raise MeasurementError("the open-loop block printed no resistors")
    rin, rf = model.feedback_resistors(openloop["ra"], openloop["rb"], openloop["rf"], gain2)
    beta = model.feedback_factor(SOURCE, rin, rf)
    gain = model.closed_loop_gain(dc_gain, SOURCE, rin, rf)
    figures += [("a0_db", 20 * np.log10(dc_gain)), ("rin_ohm", rin), ("rf_ohm", rf),
                ("beta", beta), ("gain", gain), ("loop_error_pct", 100 / (1 + dc_gain * beta))]

    # HARMONICS
    # HD2 is left out: the driver is matched, so its DC transfer has no even curvature.
    _, (error, first, output) = read(folder / "transfer_dc.dat", "v-sweep", 3)
    amplitude = gain * model.input_amplitude(gain2)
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

    # LONG RECORD
    samples = model.record(gain, {3: hd3}, sampled, amplitude=model.input_amplitude(gain2))
    figures += [("sndr_db", model.sndr(model.quantise(samples))),
                ("dr_db", model.dynamic_range(sampled))]
    return figures


def sweep(folder, name, frequency=None):
    """One complex CM current of the rejection block, on the same frequencies as the others."""
    points, (values,) = read(folder / f"rejection_{name}.dat", "frequency", 1, complex_values=True)
    if frequency is not None and not np.array_equal(points, frequency):
        raise MeasurementError(f"the {name} sweep has other frequencies than the ripple sweep")
    return points, values


def supply(folder):
    """VDD to output CM from the rejection block, against the closed-loop transistors."""
    frequency, ripple = sweep(folder, "ripple")
    terms = {key: sweep(folder, name, frequency)[1] for key, name in [
        ("transconductance", "gcm"), ("output_ripple", "ripple_out"),
        ("output_admittance", "out"), ("first_admittance", "o1"), ("second_stage", "second")]}
    transconductance = terms.pop("transconductance")
    _, predicted = model.supply_rejection(frequency, ripple, transconductance, AT, **terms)
    through_outputs = terms["first_admittance"] * terms["output_ripple"] / terms["second_stage"]
    _, held = model.supply_rejection(frequency, ripple, transconductance, AT)
    cl_frequency, (closed,) = read(folder / "closedloop_psrr.dat", "frequency", 1, complex_values=True)
    transistors = rejection(cl_frequency, closed, AT)

    figures = [("psrr_cm_db", predicted["db"]), ("psrr_cm_dc_db", predicted["dc_db"]),
               ("psrr_cm_zero_hz", predicted["zero_hz"])]
    if predicted["pole_hz"] is not None:
        figures += [("psrr_cm_pole_hz", predicted["pole_hz"])]
    figures += [("pgb_mhz", predicted["pgb_hz"] / 1e6),
                ("ripple_o1_ua", 1e6 * abs(value_at(frequency, ripple, AT))),
                ("ripple_outputs_ua", 1e6 * abs(value_at(frequency, through_outputs, AT))),
                ("psrr_cm_held_db", held["db"]),
                ("psrr_cm_transistors_db", transistors["db"]),
                ("psrr_cm_err_db", abs(predicted["db"] - transistors["db"]))]
    return figures


def evaluate(folder, runs, gain2_folder, gain2_runs):
    """The model's figures: the corner's mode under their own names, gain 2 with a g2_ prefix."""
    corner_gain2 = mode(runs)
    if not mode(gain2_runs):
        raise SimulationError("the gain-2 block runs did not see the g2 pin high")
    figures = amplifier(folder, runs["openloop"], corner_gain2)
    figures += supply(folder)
    figures += [(f"g2_{name}", value)
                for name, value in amplifier(gain2_folder, gain2_runs["openloop"], True)]
    return figures


def simulate_all(names, folder, gain2=False):
    return {name: simulate(name, folder, gain2) for name in names}


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    names = ("openloop", "rejection", "closedloop", "transfer")
    if float(os.environ["SIGNOFF_G2"]) > 0.5:
        runs = simulate_all(names, folder)
        gain2_folder, gain2_runs = folder, runs
    else:
        # The two gains' DC sweeps take most of the time, so the gains run side by side.
        gain2_folder = folder / "g2"
        with ThreadPoolExecutor(max_workers=2) as pool:
            first = pool.submit(simulate_all, names, folder)
            second = pool.submit(simulate_all, ("openloop", "closedloop", "transfer"), gain2_folder, True)
            runs, gain2_runs = first.result(), second.result()
    if gain2_folder != folder and mode(runs):
        raise SimulationError("the corner's block runs saw the g2 pin high at a gain-1 corner")
    for name, value in evaluate(folder, runs, gain2_folder, gain2_runs):
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasurementError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
