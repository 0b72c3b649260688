import math

import numpy as np
import pytest

from hush.pgb import compare, pgb_formula, read_formula
from hush.wrdata import MeasurementError

# A_dm = 2e4 / (1 + j f/5 kHz), a 100 MHz gain-bandwidth, over a flat supply gain of -1e-3
# into the output CM, so A_dm / A_dd has 146 dB at DC and its zero at 5 kHz.
FREQUENCY = np.logspace(1, 9, 161)
DIFFERENTIAL = 2e4 / (1 + 1j * FREQUENCY / 5e3)
SUPPLY = np.full(len(FREQUENCY), -1e-3, dtype=complex)
FORMULA = {"gm1": 2.5e-3, "c1": 0.1e-12, "cc": 3.0e-12}
FORMULA_HZ = 2.5e-3 / (2 * math.pi * 3.1e-12)  # 128.35 MHz


def write_parts(path, supply, differential):
    names = ["frequency", "ac1.hcm", "ac1.hcm", "adm", "adm"]
    lines = ["".join(f" {name:<17}" for name in names)]
    for row in zip(FREQUENCY, supply.real, supply.imag, differential.real, differential.imag):
        lines.append("".join(f" {value: .10e}" for value in row))
    path.write_text("\n".join(lines) + "\n")
    return path


def write_formula(path, text):
    path.write_text(text)
    return path


def test_formula():
    assert pgb_formula(**FORMULA) == pytest.approx(128.35e6, rel=1e-4)


@pytest.mark.parametrize("name, expected, relative", [
    ("pgb_formula_mhz", FORMULA_HZ / 1e6, 1e-9),
    ("pgb_ac_mhz", 1e5, 5e-3),
    ("pgb_ratio", 1e11 / FORMULA_HZ, 5e-3),
    ("psrr_dc_db", 146.02, 1e-4),
    ("psrr_zero_khz", 5.0, 5e-3),
    ("supply_gain_dc_db", -60.0, 1e-6),
    ("dm_gbw_mhz", 100.0, 5e-3),
    ("dm_gbw_ratio", 1e8 / FORMULA_HZ, 5e-3),
])
def test_known_gains(name, expected, relative):
    figures = dict(compare(FREQUENCY, SUPPLY, DIFFERENTIAL, FORMULA))
    assert figures[name] == pytest.approx(expected, rel=relative)


def test_ratio_splits_into_gain_bandwidth_and_supply_gain():
    figures = dict(compare(FREQUENCY, SUPPLY, DIFFERENTIAL, FORMULA))
    split = figures["dm_gbw_ratio"] / 10 ** (figures["supply_gain_dc_db"] / 20)
    assert figures["pgb_ratio"] == pytest.approx(split, rel=1e-3)


def test_command_line(cli, tmp_path):
    parts = write_parts(tmp_path / "pgb_parts.dat", SUPPLY, DIFFERENTIAL)
    formula = write_formula(tmp_path / "pgb_formula.dat", "gm1 c1 cc\n0.0025 1E-13 3E-12\n")
    outcome = cli("pgb", "figures", parts, formula)
    assert outcome.code == 0 and outcome.figures["pgb_ratio"] == pytest.approx(779.1, rel=5e-3)


@pytest.mark.parametrize("text", [
    "",
    "gm1 c1 cc\n",
    "gm1 c1\n0.0025 1E-13\n",
    "gm1 cc c1\n0.0025 3E-12 1E-13\n",
    "gm1 c1 cc\n0.0025 1E-13 x\n",
    "gm1 c1 cc\n0.0025 1E-13 0\n",
    "gm1 c1 cc\n0.0025 1E-13 nan\n",
    "gm1 c1 cc\n0.0025 1E-13 3E-12\n0.0025 1E-13 3E-12\n",
])
def test_garbled_formula_is_refused(tmp_path, text):
    with pytest.raises(MeasurementError):
        read_formula(write_formula(tmp_path / "pgb_formula.dat", text))


def test_missing_formula_fails_without_figures(cli, tmp_path):
    parts = write_parts(tmp_path / "pgb_parts.dat", SUPPLY, DIFFERENTIAL)
    outcome = cli("pgb", "figures", parts, tmp_path / "missing.dat")
    assert outcome.code != 0 and outcome.figures == {}


def test_zero_differential_gain_fails(cli, tmp_path):
    differential = DIFFERENTIAL.copy()
    differential[40] = 0
    parts = write_parts(tmp_path / "pgb_parts.dat", SUPPLY, differential)
    formula = write_formula(tmp_path / "pgb_formula.dat", "gm1 c1 cc\n0.0025 1E-13 3E-12\n")
    outcome = cli("pgb", "figures", parts, formula)
    assert outcome.code != 0 and outcome.figures == {}
