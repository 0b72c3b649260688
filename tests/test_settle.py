import numpy as np
import pytest

from conftest import GARBLED_TRAN, case, shell
from hush.settle import settling_time
from hush.wrdata import MeasurementError

STEP = ["--step", "100e-9", "--tolerance", "1e-3"]
EXPONENTIAL_NS = 10 * np.log(1e3)  # 0.6 V step, 10 ns time constant: 69.08 ns


@pytest.mark.parametrize("name", ["settle_exp_rise.dat", "settle_exp_fall.dat"])
def test_exponential_settling(cli, name):
    outcome = cli("settle", case(name), *STEP)
    assert outcome.figures["t_ns"] == pytest.approx(EXPONENTIAL_NS, abs=0.1)


def test_last_excursion_counts_not_the_first_entry(cli):
    # A glitch of twice the band falls back into it 127.5 ns after the step.
    outcome = cli("settle", case("settle_glitch.dat"), *STEP)
    assert outcome.figures["t_ns"] == pytest.approx(127.5, abs=0.1)


def test_command_line_prints_figure():
    outcome = shell("settle", case("settle_exp_rise.dat"), *STEP, "--final-window", "50e-9")
    assert (outcome.code, list(outcome.figures)) == (0, ["t_ns"])


@pytest.mark.parametrize("name, arguments", [(name, STEP) for name in GARBLED_TRAN] + [
    ("settle_small_step.dat", STEP),
    ("settle_ringing.dat", STEP),
    ("settle_never.dat", STEP),
    ("settle_exp_rise.dat", ["--step", "380e-9", "--tolerance", "1e-3"]),
    ("settle_exp_rise.dat", ["--step", "-1e-9", "--tolerance", "1e-3"]),
    ("settle_exp_rise.dat", ["--step", "100e-9", "--tolerance", "2"]),
])
def test_bad_input_fails_without_figure(cli, name, arguments):
    outcome = cli("settle", case(name), *arguments)
    assert outcome.code != 0 and outcome.figures == {}


def test_record_outside_band_at_its_end_is_refused():
    time = np.linspace(0, 400e-9, 4001)
    ramp = np.where(time > 100e-9, (time - 100e-9) * 1e6, 0)
    with pytest.raises(MeasurementError):
        settling_time(time, ramp, 100e-9, 1e-3)


def test_function_refuses_a_nan():
    time = np.linspace(0, 400e-9, 4001)
    voltage = np.where(time > 100e-9, 0.6, 0.0)
    voltage[3000] = np.nan
    with pytest.raises(MeasurementError):
        settling_time(time, voltage, 100e-9, 1e-3)
