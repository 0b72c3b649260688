import numpy as np
import pytest

from conftest import GARBLED_TRAN, case, shell
from hush.ringing import damping, phase_margin, ringing
from hush.wrdata import MeasurementError

STEP = ["--step", "50e-9", "--final-window", "50e-9"]

# Second-order loop: damping 0.5 gives a ringing ratio of 16.30% and 51.83 deg,
# damping 0.3 gives 37.23% and 33.27 deg.
HALF_RATIO_PCT = 16.30
HALF_PM_DEG = 51.83
THIRD_RATIO_PCT = 37.23
THIRD_PM_DEG = 33.27


def test_formulas_at_known_damping():
    assert phase_margin(0.5) == pytest.approx(HALF_PM_DEG, abs=0.01)
    assert phase_margin(1.0) == pytest.approx(76.35, abs=0.01)
    assert damping(HALF_RATIO_PCT / 100) == pytest.approx(0.5, abs=1e-3)
    assert damping(THIRD_RATIO_PCT / 100) == pytest.approx(0.3, abs=1e-3)


def test_rising_disturbance(cli):
    # 2 mV amplitude: the first peak is 2 mV * 0.866 * exp(-0.577 * pi / 3) = 946.2 uV
    outcome = cli("ringing", "--state", "track", case("ringing_half.dat"), *STEP)
    assert outcome.code == 0
    assert outcome.figures["overshoot_track_uv"] == pytest.approx(946.2, abs=2)
    assert outcome.figures["ratio_track_pct"] == pytest.approx(HALF_RATIO_PCT, abs=0.05)
    assert outcome.figures["pm_track_deg"] == pytest.approx(HALF_PM_DEG, abs=0.2)
    assert outcome.figures["pm_deg"] == outcome.figures["pm_track_deg"]


def test_falling_disturbance(cli):
    outcome = cli("ringing", "--state", "hold", case("ringing_third_falling.dat"), *STEP)
    assert outcome.code == 0
    assert outcome.figures["ratio_hold_pct"] == pytest.approx(THIRD_RATIO_PCT, abs=0.05)
    assert outcome.figures["pm_hold_deg"] == pytest.approx(THIRD_PM_DEG, abs=0.2)


@pytest.mark.parametrize("first, second", [("ringing_half.dat", "ringing_third_falling.dat"),
                                           ("ringing_third_falling.dat", "ringing_half.dat")])
def test_worst_state_in_either_order(cli, first, second):
    outcome = cli("ringing", "--state", "a", case(first), "--state", "b", case(second), *STEP)
    assert outcome.figures["pm_deg"] == pytest.approx(THIRD_PM_DEG, abs=0.2)


def test_overdamped_record_gives_no_margin(cli):
    outcome = cli("ringing", "--state", "track", case("ringing_overdamped.dat"), *STEP)
    assert outcome.code == 0
    assert outcome.figures["undershoot_track_uv"] == 0
    assert "pm_deg" not in outcome.figures and "pm_track_deg" not in outcome.figures


def test_command_line_prints_figures():
    outcome = shell("ringing", "--state", "track", case("ringing_half.dat"), *STEP)
    assert outcome.code == 0
    assert list(outcome.figures) == ["overshoot_track_uv", "undershoot_track_uv",
                                     "ratio_track_pct", "pm_track_deg", "pm_deg"]


@pytest.mark.parametrize("name, arguments", [(name, STEP) for name in GARBLED_TRAN] + [
    ("ringing_flat.dat", STEP),
    ("ringing_unsettled.dat", STEP),
    ("ringing_reference_step.dat", STEP),
    ("ringing_half.dat", ["--step", "280e-9", "--final-window", "50e-9"]),
    ("ringing_half.dat", ["--step", "-1e-9", "--final-window", "50e-9"]),
    ("ringing_half.dat", ["--step", "50e-9", "--final-window", "0"]),
])
def test_bad_input_fails_without_figure(cli, name, arguments):
    outcome = cli("ringing", "--state", "track", case(name), *arguments)
    assert outcome.code != 0 and outcome.figures == {}


def test_state_given_twice_fails(cli):
    outcome = cli("ringing", "--state", "a", case("ringing_half.dat"),
                  "--state", "a", case("ringing_half.dat"), *STEP)
    assert outcome.code != 0 and outcome.figures == {}


def test_growing_ringing_is_refused():
    time = np.linspace(0, 300e-9, 3001)
    since = np.clip(time - 50e-9, 0, None)
    growing = 1e-3 * np.sin(2 * np.pi * 20e6 * since) * np.exp(since / 40e-9) * (since < 200e-9)
    with pytest.raises(MeasurementError):
        ringing(time, growing, 50e-9, 50e-9)


def test_ratio_outside_range_is_refused():
    with pytest.raises(MeasurementError):
        damping(1.2)
    with pytest.raises(MeasurementError):
        damping(0.0)
