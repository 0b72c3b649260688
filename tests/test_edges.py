import numpy as np
import pytest

from conftest import GARBLED_TRAN, case, shell
from hush.edges import largest_excursion, settling_after_edges
from hush.wrdata import MeasurementError

TWO_EDGES = ["--edge", "t_rise=0.5e-6", "--edge", "t_fall=1.2e-6", "--tolerance", "1e-3",
             "--final-window", "0.2e-6", "--worst", "t", "--excursion", "cm_excursion"]
ONE_LINE = ["--edge", "t_vbp=0.5e-6", "--tolerance", "0.05", "--band-of", "step",
            "--final-window", "0.2e-6"]

SLOW_US = 40e-3 * np.log(500)    # 40 ns, to 0.6 mV of 0.6 V
FAST_US = 20e-3 * np.log(1000)   # 20 ns, to 0.3 mV of 0.3 V


@pytest.mark.parametrize("name, rise_us, fall_us", [
    ("edges_slow_rise.dat", SLOW_US, FAST_US),
    ("edges_slow_fall.dat", 20e-3 * np.log(500), 40e-3 * np.log(1000)),
])
def test_each_edge_and_the_worse_one(cli, name, rise_us, fall_us):
    outcome = cli("edges", case(name), *TWO_EDGES)
    assert outcome.code == 0
    assert outcome.figures["t_rise_us"] == pytest.approx(rise_us, abs=1e-4)
    assert outcome.figures["t_fall_us"] == pytest.approx(fall_us, abs=1e-4)
    assert outcome.figures["t_us"] == pytest.approx(max(rise_us, fall_us), abs=1e-4)


@pytest.mark.parametrize("name", ["edges_slow_rise.dat", "edges_slow_fall.dat"])
def test_excursion_is_the_deeper_dip(cli, name):
    outcome = cli("edges", case(name), *TWO_EDGES)
    assert outcome.figures["cm_excursion_mv"] == pytest.approx(80, abs=0.01)


def test_band_of_the_step_is_wider_after_a_rise_from_half():
    # After the rise the step is half the final value, so a band of the step is half as wide.
    time, dm = np.loadtxt(case("edges_slow_rise.dat"), skiprows=1, usecols=(0, 1)).T
    edges = [("rise", 0.5e-6), ("fall", 1.2e-6)]
    (_, of_step), _ = settling_after_edges(time, dm, edges, 1e-3, 0.2e-6, band_of="step")
    assert of_step == pytest.approx(40e-9 * np.log(1000), abs=0.1e-9)


def test_line_reaches_95_percent_of_its_fall(cli):
    outcome = cli("edges", case("edges_line.dat"), *ONE_LINE)
    assert (outcome.code, list(outcome.figures)) == (0, ["t_vbp_us"])
    assert outcome.figures["t_vbp_us"] == pytest.approx(0.1 * np.log(20), abs=1e-4)


def test_command_line_prints_figures():
    outcome = shell("edges", case("edges_slow_rise.dat"), *TWO_EDGES)
    assert (outcome.code, list(outcome.figures)) == (0, ["t_rise_us", "t_fall_us", "t_us",
                                                         "cm_excursion_mv"])


@pytest.mark.parametrize("name", GARBLED_TRAN)
def test_garbled_record_fails_without_figure(cli, name):
    outcome = cli("edges", case(name), *ONE_LINE)
    assert outcome.code != 0 and outcome.figures == {}


WINDOW = ["--tolerance", "1e-3", "--final-window", "0.2e-6", "--excursion", "cm_excursion"]


@pytest.mark.parametrize("name, arguments, reason", [
    ("edges_unsettled.dat", TWO_EDGES, "inside the final window"),
    ("edges_line.dat", ONE_LINE + ["--excursion", "cm_excursion"], "expected 3"),
    ("edges_slow_rise.dat", ONE_LINE, "expected 2"),
    ("edges_slow_rise.dat", ["--edge", "a=3e-6"] + WINDOW, "inside the record"),
    ("edges_slow_rise.dat", ["--edge", "a=1.2e-6", "--edge", "b=0.5e-6"] + WINDOW,
     "increasing time"),
    ("edges_slow_rise.dat", ["--edge", "a=0.5e-6", "--edge", "a=1.2e-6"] + WINDOW, "share a name"),
    ("edges_slow_rise.dat", ["--edge", "a=0.5e-6", "--edge", "b=1.2e-6", "--tolerance", "1e-3",
                             "--final-window", "0.8e-6", "--excursion", "cm"],
     "before its final window"),
])
def test_bad_input_fails_for_its_reason(cli, name, arguments, reason):
    outcome = cli("edges", case(name), *arguments)
    assert outcome.code != 0 and outcome.figures == {}
    assert reason in outcome.stderr


@pytest.mark.parametrize("arguments", [
    ["--edge", "Rise=0.5e-6"] + WINDOW,
    WINDOW,
])
def test_bad_arguments_fail(cli, arguments):
    outcome = cli("edges", case("edges_slow_rise.dat"), *arguments)
    assert outcome.code != 0 and outcome.figures == {}


def test_excursion_refuses_a_window_over_an_edge():
    time = np.linspace(0, 2e-6, 2001)
    with pytest.raises(MeasurementError):
        largest_excursion(time, np.full(time.shape, 0.9), [("a", 0.5e-6), ("b", 0.6e-6)], 0.2e-6)
