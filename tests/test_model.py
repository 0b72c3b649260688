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


# OUTPUT RIPPLE TERM
# i_r = 1 uA (1 + j f/100 kHz), Gcm = 1 mS, y_1 = 10 uS, g_2 = 1 mS, so y_1/g_2 = 0.01.
# i_o = -100 uA (1 + j f/100 kHz) doubles the numerator to 2 uA (1 + j f/100 kHz), and
# y_o = -50 mS lifts the denominator to 1.5 mS: 20 log10(750) = 57.50 dB at DC, less
# 10 log10(101) at 1 MHz.
TWO_PORT_DC_DB = 20 * np.log10(750)


def two_port(frequency):
    shape = np.ones(frequency.shape, dtype=complex)
    return {"output_ripple": -1e-4 * (1 + 1j * frequency / 100e3),
            "output_admittance": -5e-2 * shape,
            "first_admittance": 1e-5 * shape,
            "second_stage": 1e-3 * shape}


def test_output_ripple_term_at_one_megahertz():
    frequency = np.logspace(1, 9, 161)
    ripple = 1e-6 * (1 + 1j * frequency / 100e3)
    transconductance = np.full(frequency.shape, 1e-3 + 0j)
    transfer, figures = model.supply_rejection(frequency, ripple, transconductance, 1e6,
                                               **two_port(frequency))
    assert transfer[0] == pytest.approx(-2e-6 / 1.5e-3 * (1 + 1e-4j), rel=1e-9)
    assert figures["dc_db"] == pytest.approx(TWO_PORT_DC_DB, abs=1e-6)
    assert figures["db"] == pytest.approx(TWO_PORT_DC_DB - 10 * np.log10(101), abs=1e-3)


def test_output_ripple_term_vanishes_with_a_still_first_stage():
    frequency = np.logspace(1, 9, 161)
    ripple = 1e-6 * (1 + 1j * frequency / 100e3)
    transconductance = np.full(frequency.shape, 1e-3 + 0j)
    terms = two_port(frequency)
    terms["first_admittance"] = np.zeros(frequency.shape, dtype=complex)
    with_terms, _ = model.supply_rejection(frequency, ripple, transconductance, 1e6, **terms)
    held, _ = model.supply_rejection(frequency, ripple, transconductance, 1e6)
    assert with_terms == pytest.approx(held, rel=1e-12)


def test_output_ripple_term_needs_all_four_sweeps():
    frequency = np.logspace(1, 9, 161)
    ripple = 1e-6 * (1 + 1j * frequency / 100e3)
    terms = two_port(frequency)
    del terms["second_stage"]
    with pytest.raises(MeasurementError, match="together"):
        model.supply_rejection(frequency, ripple, np.full(frequency.shape, 1e-3 + 0j), 1e6, **terms)


# GAIN
def test_gain_with_endless_open_loop_gain_is_the_resistor_ratio():
    assert model.closed_loop_gain(1e15, 1e3, 1.1e3, 2.2e3) == pytest.approx(2.2 / 2.1, rel=1e-9)


def test_gain_loses_one_part_in_a_hundred_at_a_loop_gain_of_99():
    beta = model.feedback_factor(1e3, 1e3, 2e3)
    assert model.closed_loop_gain(99 / beta, 1e3, 1e3, 2e3) == pytest.approx(0.99, rel=1e-9)


# GAIN 2
# Unequal segments, so a swapped tap shows: Ra 400, Rb 600, Rf 2000 give Rin 1000 and Rf 2000 at
# gain 1, Rin 400 and Rf 2600 at gain 2.
def test_tapped_string_at_each_gain():
    assert model.feedback_resistors(400.0, 600.0, 2000.0, False) == (1000.0, 2000.0)
    assert model.feedback_resistors(400.0, 600.0, 2000.0, True) == (400.0, 2600.0)


def test_gain_two_at_nominal_segments():
    rin, rf = model.feedback_resistors(1e3 / 3, 2e3 / 3, 2e3, True)
    assert model.feedback_factor(1e3, rin, rf) == pytest.approx(1 / 3, rel=1e-12)
    assert model.closed_loop_gain(1e15, 1e3, rin, rf) == pytest.approx(2.0, rel=1e-9)
    assert model.closed_loop_gain(99 * 3, 1e3, rin, rf) == pytest.approx(1.98, rel=1e-9)


def test_input_tone_halves_at_gain_two():
    assert model.input_amplitude(False) == pytest.approx(0.6, rel=1e-12)
    assert model.input_amplitude(True) == pytest.approx(0.3, rel=1e-12)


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


def run_bench(tmp_path, body, g2="0"):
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
                       SIGNOFF_NETLIST=str(tmp_path / "cells.spice"), SIGNOFF_DIR=str(folder),
                       SIGNOFF_G2=g2)
    return subprocess.run([sys.executable, "benches/model.py"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)


# The g2 pin reads high in the decks written with it on the supply.
PIN = 'pin=0; grep -qF "v = {1} * v(vdd)" "$2" && pin=1; echo "g2_pin = $pin"'
GOOD_LOG = ('echo "cm = 9.0e-01"; ' + PIN + '; echo "ra = 4.0e+02"; echo "rb = 6.0e+02"; '
            'echo "rf = 2.0e+03"; echo "model block done"')


@pytest.mark.parametrize("body, reason", [
    ("exit 1", "exited with 1"),
    ('echo "cm = 9.0e-01"', "stopped before its end"),
    ('echo "model block done"', "no operating point"),
    ('echo "cm = 9.0e-01"; echo "model block done"', "no level of the g2 pin"),
    ('echo "cm = 9.0e-01"; echo "g2_pin = 0.5"; echo "model block done"', "g2 pin sits at 0.500"),
    ('echo "cm = 9.0e-01"; echo "g2_pin = 0"; echo "ra = 4.0e+02"; echo "model block done"',
     "did not see the g2 pin high"),
    ('echo "cm = 9.0e-01"; pin=0; [ "$2" = openloop.sp ] && pin=1; echo "g2_pin = $pin"; '
     'echo "model block done"', "disagree on the g2 pin"),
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


# A WHOLE RUN OF KNOWN ANSWER
# The stand-in writes every data file. The open-loop gain is 10^6, the segments are Ra 400,
# Rb 600 and Rf 2000, and the rejection sweeps are the two-port case above, whose closed loop
# the transistors' file holds exactly. The gain-2 runs give other noise, so a figure read from
# the wrong folder shows.
BLOCKS = '''
import sys
from pathlib import Path

import numpy as np

deck = Path(sys.argv[1])
high = "v = {1} * v(vdd)" in deck.read_text()
name = deck.stem


def table(path, scale, names, frequency, *columns):
    with open(path, "w") as handle:
        handle.write(" ".join([scale, *names]) + "\\n")
        for row in zip(frequency, *columns):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\\n")


def ac(path, label, values, frequency):
    values = np.broadcast_to(np.asarray(values, dtype=complex), frequency.shape)
    table(path, "frequency", [label, label], frequency, values.real, values.imag)


sweep = np.logspace(1, 9, 161)
zero = 1 + 1j * sweep / 100e3
print("cm = 0.9")
print(f"g2_pin = {1 if high else 0}")
if name == "openloop":
    print("ra = 400")
    print("rb = 600")
    print("rf = 2000")
    ac("openloop_ac.dat", "a", 1e6, sweep)
if name == "rejection":
    ac("rejection_ripple.dat", "o1", 1e-6 * zero, sweep)
    ac("rejection_ripple_out.dat", "out", -1e-4 * zero, sweep)
    ac("rejection_gcm.dat", "o1", 1e-3, sweep)
    ac("rejection_out.dat", "out", -5e-2, sweep)
    ac("rejection_o1.dat", "o1", 1e-5, sweep)
    ac("rejection_second.dat", "out", 1e-3, sweep)
if name == "closedloop":
    ac("closedloop_psrr.dat", "hcm", -2e-6 / 1.5e-3 * zero, sweep)
    port = np.logspace(3, 8, 51)
    flat = np.ones(port.shape)
    table("closedloop_portnoise.dat", "frequency", ["onoise_spectrum", "inoise_spectrum"],
          port, flat * 1e-8, flat * (10e-9 if high else 15e-9))
    band = np.linspace(100, 1e9 + 100, 101)
    density = (200e-6 if high else 100e-6) / np.sqrt(1e9)
    table("closedloop_noise.dat", "frequency", ["onoise_spectrum", "inoise_spectrum"],
          band, np.full(band.shape, density), np.full(band.shape, density))
if name == "transfer":
    output = np.linspace(-0.9, 0.9, 91)
    first = output / 5 + 0.01 * output ** 3
    table("transfer_dc.dat", "v-sweep", ["vid", "vo1", "vod"], output, first / 1e4, first, output)
print("model block done")
'''


def ideal_sndr(amplitude, noise_rms):
    step = model.FULL_SCALE / 2 ** model.BITS
    return 10 * np.log10(amplitude ** 2 / 2 / (step ** 2 / 12 + noise_rms ** 2))


def test_whole_run_gives_both_gains_and_the_output_ripple_term(tmp_path):
    blocks = tmp_path / "blocks.py"
    blocks.write_text(BLOCKS)
    result = run_bench(tmp_path, f'exec "{sys.executable}" "{blocks}" "$2"')
    assert result.returncode == 0, result.stderr
    figures = dict((name, float(value)) for name, value in
                   (line.split(" = ") for line in result.stdout.splitlines()))

    gain1, gain2 = 2000 / 2000, 2600 / 1400
    assert figures["rin_ohm"] == pytest.approx(1000, rel=1e-9)
    assert figures["gain"] == pytest.approx(gain1, rel=1e-5)
    assert figures["g2_rin_ohm"] == pytest.approx(400, rel=1e-9)
    assert figures["g2_rf_ohm"] == pytest.approx(2600, rel=1e-9)
    assert figures["g2_beta"] == pytest.approx(0.35, rel=1e-9)
    assert figures["g2_gain"] == pytest.approx(gain2, rel=1e-5)

    assert figures["vn_nv"] == pytest.approx(15, rel=1e-6)
    assert figures["g2_vn_nv"] == pytest.approx(10, rel=1e-6)
    assert figures["sampled_noise_uv"] == pytest.approx(100, rel=1e-6)
    assert figures["g2_sampled_noise_uv"] == pytest.approx(200, rel=1e-6)
    assert figures["g2_dr_db"] == pytest.approx(ideal_sndr(0.7, 200e-6), abs=1e-3)
    # the 1.2 Vppd output tone: 0.6 V peak at gain 1, 0.3 V peak in at gain 2
    assert figures["sndr_db"] == pytest.approx(ideal_sndr(0.6 * gain1, 100e-6), abs=0.3)
    assert figures["g2_sndr_db"] == pytest.approx(ideal_sndr(0.3 * gain2, 200e-6), abs=0.3)

    assert figures["psrr_cm_dc_db"] == pytest.approx(TWO_PORT_DC_DB, abs=1e-3)
    assert figures["psrr_cm_db"] == pytest.approx(TWO_PORT_DC_DB - 10 * np.log10(101), abs=1e-3)
    assert figures["psrr_cm_held_db"] == pytest.approx(60 - 10 * np.log10(101), abs=1e-3)
    assert figures["psrr_cm_err_db"] == pytest.approx(0, abs=1e-6)
    assert figures["ripple_o1_ua"] == pytest.approx(np.sqrt(101), rel=1e-3)
    assert figures["ripple_outputs_ua"] == pytest.approx(np.sqrt(101), rel=1e-3)


@pytest.mark.parametrize("spoil, reason", [
    ("rm -f rejection_second.dat", "rejection_second.dat"),
    ('printf "frequency o1 o1\\n10 1e-5 0\\n20 1e-5 0\\n" > rejection_o1.dat', "other frequencies"),
])
def test_missing_or_garbled_output_ripple_sweep_fails_the_bench(tmp_path, spoil, reason):
    blocks = tmp_path / "blocks.py"
    blocks.write_text(BLOCKS)
    result = run_bench(tmp_path, f'"{sys.executable}" "{blocks}" "$2"; {spoil}')
    assert result.returncode == 1
    assert reason in result.stderr
    assert "psrr_cm_db" not in result.stdout


def test_gain_one_corner_whose_runs_see_the_pin_high_fails(tmp_path):
    body = GOOD_LOG.replace(PIN, 'echo "g2_pin = 1"')
    result = run_bench(tmp_path, body)
    assert result.returncode == 1
    assert "saw the g2 pin high at a gain-1 corner" in result.stderr


def test_gain_two_corner_runs_its_blocks_once(tmp_path):
    blocks = tmp_path / "blocks.py"
    blocks.write_text(BLOCKS.replace('high = "v = {1} * v(vdd)" in deck.read_text()', "high = True"))
    result = run_bench(tmp_path, f'exec "{sys.executable}" "{blocks}" "$2"', g2="1")
    assert result.returncode == 0, result.stderr
    assert not (tmp_path / "run" / "g2").exists()
    figures = dict((name, float(value)) for name, value in
                   (line.split(" = ") for line in result.stdout.splitlines()))
    assert figures["gain"] == pytest.approx(figures["g2_gain"], rel=1e-12)
