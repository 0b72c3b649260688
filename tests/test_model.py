import os
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT
from hush import model
from hush.wrdata import MeasurementError

# SNDR
# An ideal N-bit quantiser and a full-scale sine give 6.02 N + 1.76 dB.
IDEAL_10_BIT_DB = 61.96


def test_full_scale_sine_through_ten_bits():
    step = model.FULL_SCALE / 2 ** model.BITS
    samples = model.record(1.0, {}, 0.0, amplitude=model.FULL_SCALE / 2 - step / 1000)
    assert model.sndr(model.quantise(samples)) == pytest.approx(IDEAL_10_BIT_DB, abs=0.1)


def test_quantiser_clips_at_its_codes():
    step = model.FULL_SCALE / 2 ** model.BITS
    levels = model.quantise(np.array([-10.0, -step / 2, step / 2, 10.0]))
    assert levels / step == pytest.approx([-511.5, -0.5, 0.5, 511.5], rel=1e-12)


def test_doubled_noise_density_raises_the_floor_by_six_db():
    frequency = np.linspace(0, 50e6, 1001)
    density = np.full(frequency.shape, 20e-9)
    single = model.integrated_noise(frequency, density)
    double = model.integrated_noise(frequency, 2 * density)
    floor = [model.sndr(model.record(1.0, {}, noise)) for noise in (single * 100, double * 100)]
    assert single == pytest.approx(20e-9 * np.sqrt(50e6), rel=1e-9)
    assert floor[0] - floor[1] == pytest.approx(20 * np.log10(2), abs=0.05)


def test_harmonic_in_the_record_is_read_back():
    samples = model.record(1.0, {3: -60.0}, 0.0)
    assert model.sndr(samples) == pytest.approx(60.0, abs=1e-6)


# SUPPLY REJECTION
# i_r = 1 uA (1 + j f/100 kHz), Gcm = 1 mS: 60 dB at DC, a zero at 100 kHz, and
# 60 - 10 log10(1 + 10^2) dB at 1 MHz.
def test_single_zero_rejection_at_one_megahertz():
    frequency = np.logspace(1, 9, 161)
    ripple = 1e-6 * (1 + 1j * frequency / 100e3)
    transconductance = np.full(frequency.shape, 1e-3 + 0j)
    _, figures = model.supply_rejection(frequency, ripple, transconductance, 1e6)
    assert figures["db"] == pytest.approx(60 - 10 * np.log10(101), abs=1e-3)
    assert figures["dc_db"] == pytest.approx(60, abs=1e-6)
    assert figures["zero_hz"] == pytest.approx(100e3, rel=5e-3)
    assert figures["pgb_hz"] == pytest.approx(100e6, rel=5e-3)


def test_falling_transconductance_lowers_the_rejection():
    frequency = np.logspace(1, 9, 161)
    ripple = np.full(frequency.shape, 1e-6 + 0j)
    transconductance = 1e-3 / (1 + 1j * frequency / 100e3)
    _, figures = model.supply_rejection(frequency, ripple, transconductance, 1e6)
    assert figures["db"] == pytest.approx(60 - 10 * np.log10(101), abs=1e-3)


# GAIN
def test_gain_with_endless_open_loop_gain_is_the_resistor_ratio():
    assert model.closed_loop_gain(1e15, 1e3, 1.1e3, 2.2e3) == pytest.approx(2.2 / 2.1, rel=1e-9)


def test_gain_loses_one_part_in_a_hundred_at_a_loop_gain_of_99():
    beta = model.feedback_factor(1e3, 1e3, 2e3)
    assert model.closed_loop_gain(99 / beta, 1e3, 1e3, 2e3) == pytest.approx(0.99, rel=1e-9)


# HARMONICS
def test_cubic_term_gives_a_quarter_at_the_third_harmonic():
    harmonics = model.nonlinear_harmonics([0.0, 1.0, 0.0, 0.2], 0.5)
    assert harmonics[3] == pytest.approx(0.2 * 0.5 ** 3 / 4, rel=1e-9)
    assert harmonics[2] == pytest.approx(0.0, abs=1e-15)


def test_square_term_gives_a_half_at_the_second_harmonic():
    harmonics = model.nonlinear_harmonics([0.0, 1.0, 0.3], 0.5)
    assert harmonics[2] == pytest.approx(0.3 * 0.5 ** 2 / 2, rel=1e-9)


def test_second_stage_error_is_divided_by_both_loops():
    second = [0.0, 0.2, 0.0, 0.02]  # A2 = 5
    first = [0.0, 1e-3]  # linear
    loop = 100.0 + 0j
    expected = 20 * np.log10(0.02 * 0.6 ** 3 / 4 * 5 / (6 * 101) / 0.6)
    assert model.harmonic_distortion(second, first, 0.6, loop, 200.0) == pytest.approx(expected, abs=1e-9)


def test_curvature_recovers_a_polynomial():
    output = np.linspace(-0.8, 0.8, 81)
    coefficients = [1e-4, 0.2, 0.0, 0.02, 0.0, 0.01]
    fitted = model.curvature(output, np.polynomial.polynomial.polyval(output, coefficients), 0.7)
    assert fitted == pytest.approx(coefficients, abs=1e-9)


def test_curvature_refuses_a_short_sweep():
    output = np.linspace(-0.5, 0.5, 51)
    with pytest.raises(MeasurementError, match="does not reach"):
        model.curvature(output, output, 0.7)


# THE COMMAND
# A stand-in for ngspice prints what the decks print and writes the data files that a case
# asks for, so the bench's failures are tried without a simulator.
FAKE = """#!/bin/sh
{body}
"""


def run_bench(tmp_path, body):
    tools = tmp_path / "tools"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text(FAKE.format(body=body))
    fake.chmod(0o755)
    folder = tmp_path / "run"
    folder.mkdir()
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    environment = dict(os.environ, PATH=f"{tools}:{os.environ['PATH']}",
                       SIGNOFF_HEADER=str(tmp_path / "header.spice"),
                       SIGNOFF_NETLIST=str(tmp_path / "cells.spice"), SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "benches/model.py"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)


GOOD_LOG = 'echo "cm = 9.0e-01"; echo "rin = 1.0e+03"; echo "rf = 2.0e+03"; echo "model block done"'


@pytest.mark.parametrize("body, reason", [
    ("exit 1", "exited with 1"),
    ('echo "cm = 9.0e-01"', "stopped before its end"),
    ('echo "model block done"', "no operating point"),
    ('echo "cm = 5.0e-01"; echo "model block done"', "common mode sits at 0.500"),
    ('echo "cm = nan"; echo "model block done"', "not a finite number"),
    ('echo "Error: no such vector"; ' + GOOD_LOG, "reported an error"),
    (GOOD_LOG, "cannot read"),
    (GOOD_LOG + '; printf "frequency a a\\n1 2\\n" > openloop_ac.dat', "line 2"),
    (GOOD_LOG + '; printf "frequency a a\\n1 x 0\\n2 1 0\\n" > openloop_ac.dat', "not a number"),
])
def test_failed_or_garbled_block_fails_the_bench(tmp_path, body, reason):
    result = run_bench(tmp_path, body)
    assert result.returncode == 1
    assert reason in result.stderr
    assert "psrr_cm_err_db" not in result.stdout
