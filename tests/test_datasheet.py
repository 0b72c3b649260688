import shutil

import matplotlib.image
import numpy as np
import pytest
from PIL import Image

from conftest import case
from hush import datasheet
from hush.wrdata import MeasurementError

EXTRACTED = """* The cells of bench loop
* hush_core, extracted by Magic
.subckt hush_core inp inn
.ends
* hush_bias
.subckt hush_bias iref vbn
.ends
"""
SCHEMATIC = """* The cells of bench loop
* hush_bias
.subckt hush_bias iref vbn
.ends
* hush_core
.subckt hush_ota1 inp inn
.ends
.subckt hush_core inp inn
.ends
"""

LOOP_FILES = {
    "track1.dat": "loop_track_run1.dat",
    "track2.dat": "loop_track_run2.dat",
    "hold1.dat": "loop_hold_run1.dat",
    "hold2.dat": "loop_hold_run2.dat",
}


def loop_run(root, corner, cells=EXTRACTED, files=LOOP_FILES):
    folder = root / "spec" / "loop" / corner
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(cells)
    for name, source in files.items():
        shutil.copy(case(source), folder / name)
    return folder


def test_loop_gain_is_drawn_and_names_its_run(tmp_path):
    loop_run(tmp_path / "runs", "tt")
    loop_run(tmp_path / "runs", "ff_hot")
    path = datasheet.draw_loopgain(datasheet.Runs([tmp_path / "runs"]), tmp_path)
    source = Image.open(path).info["Source"]
    assert path.stat().st_size < 80_000
    assert "loop bench at tt, ff_hot" in source
    assert "hush_core extracted" in source and "hush_bias schematic" in source
    assert matplotlib.image.imread(path).shape[2] in (3, 4)


def test_schematic_run_is_named_schematic(tmp_path):
    loop_run(tmp_path / "runs", "tt", cells=SCHEMATIC)
    runs = datasheet.Runs([tmp_path / "runs"])
    assert datasheet.source_line(runs, "loop", ["tt"]).endswith("hush_bias, hush_core schematic")


def test_views_that_differ_between_corners_fail(tmp_path):
    loop_run(tmp_path / "runs", "tt")
    loop_run(tmp_path / "runs", "ss_cold", cells=SCHEMATIC)
    with pytest.raises(MeasurementError, match="same views"):
        datasheet.draw_loopgain(datasheet.Runs([tmp_path / "runs"]), tmp_path)


def test_bench_without_typical_run_fails(tmp_path):
    loop_run(tmp_path / "runs", "ss_cold")
    with pytest.raises(MeasurementError, match="no run at tt"):
        datasheet.draw_loopgain(datasheet.Runs([tmp_path / "runs"]), tmp_path)


def test_bench_in_two_folders_fails(tmp_path):
    loop_run(tmp_path / "first", "tt")
    loop_run(tmp_path / "second", "tt")
    runs = datasheet.Runs([tmp_path / "first", tmp_path / "second"])
    with pytest.raises(MeasurementError, match="more than one folder"):
        datasheet.draw_loopgain(runs, tmp_path)


@pytest.mark.parametrize("garbled", ["empty.dat", "ac2_nan.dat", "ac2_text.dat", "ac1_columns.dat"])
def test_garbled_record_fails(tmp_path, garbled):
    files = dict(LOOP_FILES, **{"hold2.dat": garbled})
    loop_run(tmp_path / "runs", "tt", files=files)
    with pytest.raises(MeasurementError):
        datasheet.draw_loopgain(datasheet.Runs([tmp_path / "runs"]), tmp_path)


def test_missing_benches_fail_the_command(tmp_path, capsys):
    loop_run(tmp_path / "runs", "tt")
    code = datasheet.main(["--runs", str(tmp_path / "runs"), "--out", str(tmp_path / "img")])
    captured = capsys.readouterr()
    assert code == 1
    assert "loopgain.png" in captured.out
    assert "no runs of the openloop bench" in captured.err


def test_missing_runs_folder_fails(tmp_path):
    with pytest.raises(MeasurementError, match="holds no runs"):
        datasheet.Runs([tmp_path / "nothing"])


def test_thd_sweep_with_a_missing_point_fails(tmp_path):
    folder = tmp_path / "runs" / "spec" / "thdsweep" / "tt"
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(EXTRACTED)
    for millivolts in (200, 400, 800, 1200, 1600, 2000):
        shutil.copy(case("thd_hd2_70_hd3_80.dat"), folder / f"thd_{millivolts}mv_100khz.dat")
    with pytest.raises(MeasurementError, match="thd_1200mv_50khz.dat"):
        datasheet.draw_thd(datasheet.Runs([tmp_path / "runs"]), tmp_path)


def psrr_run(root, dm_lines):
    folder = root / "spec" / "psrr" / "tt"
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(EXTRACTED)
    shutil.copy(case("rejection_zero_pole.dat"), folder / "psrr_cm.dat")
    (folder / "psrr_dm.dat").write_text("\n".join(dm_lines) + "\n")


def test_known_rejection_draws_its_pgb(tmp_path):
    psrr_run(tmp_path / "runs", [])
    path = datasheet.draw_rejection(datasheet.Runs([tmp_path / "runs"]), tmp_path, "cm")
    assert "no PGB" not in Image.open(path).info["Source"]


def test_transfer_that_is_zero_everywhere_fails(tmp_path):
    lines = [" frequency hdm hdm"] + [f" {10 ** k:.6e} 0 0" for k in range(1, 9)]
    psrr_run(tmp_path / "runs", lines)
    with pytest.raises(MeasurementError, match="zero everywhere"):
        datasheet.draw_rejection(datasheet.Runs([tmp_path / "runs"]), tmp_path, "dm")


def test_model_run_without_its_transconductance_fails(tmp_path):
    folder = tmp_path / "runs" / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(EXTRACTED)
    shutil.copy(case("rejection_zero_pole.dat"), folder / "rejection_ripple.dat")
    shutil.copy(case("rejection_zero_pole.dat"), folder / "closedloop_psrr.dat")
    with pytest.raises(MeasurementError, match="rejection_gcm.dat"):
        datasheet.draw_model(datasheet.Runs([tmp_path / "runs"]), tmp_path)


# GAIN SPLIT
def test_runs_of_both_gains_in_one_folder_are_two_gains(tmp_path):
    for name in ("tt", "ff_hot", "tt_g2_1.0", "ff_hot_g2_1.0"):
        loop_run(tmp_path / "runs", name)
    runs = datasheet.Runs([tmp_path / "runs"])
    assert runs.corners("loop", 1) == ["tt", "ff_hot"]
    assert runs.corners("loop", 2) == ["tt", "ff_hot"]
    assert runs.file("loop", "ff_hot", "track1.dat", 1).parent.name == "ff_hot"
    assert runs.file("loop", "ff_hot", "track1.dat", 2).parent.name == "ff_hot_g2_1.0"

    first = datasheet.draw_loopgain(runs, tmp_path, 1)
    second = datasheet.draw_loopgain(runs, tmp_path, 2)
    assert (first.name, second.name) == ("loopgain.png", "loopgain_g2.png")
    assert "loop bench at tt, ff_hot, gain 1;" in Image.open(first).info["Source"]
    assert "loop bench at tt, ff_hot, gain 2 (g2=1);" in Image.open(second).info["Source"]
    assert second.stat().st_size < 80_000


@pytest.mark.parametrize("names", [
    ("tt_g2_0.0", "tt_g2_1.0"),  # signoff sim --at g2=0,1
    ("tt", "tt_g2_1"),  # a row with at = {g2 = 1}
])
def test_names_of_a_gain_sweep_and_of_a_row(tmp_path, names):
    for name in names:
        loop_run(tmp_path / "runs", name)
    runs = datasheet.Runs([tmp_path / "runs"])
    assert runs.file("loop", "tt", "track1.dat", 1).parent.name == names[0]
    assert runs.file("loop", "tt", "track1.dat", 2).parent.name == names[1]


@pytest.mark.parametrize("garbled_gain", [1, 2])
def test_each_gain_draws_from_its_own_runs(tmp_path, garbled_gain):
    garbled = dict(LOOP_FILES, **{"hold2.dat": "ac2_nan.dat"})
    loop_run(tmp_path / "runs", "tt", files=garbled if garbled_gain == 1 else LOOP_FILES)
    loop_run(tmp_path / "runs", "tt_g2_1.0", files=garbled if garbled_gain == 2 else LOOP_FILES)
    runs = datasheet.Runs([tmp_path / "runs"])
    with pytest.raises(MeasurementError, match="not finite"):
        datasheet.draw_loopgain(runs, tmp_path, garbled_gain)
    assert datasheet.draw_loopgain(runs, tmp_path, 3 - garbled_gain).is_file()


def test_gains_from_separate_folders(tmp_path):
    loop_run(tmp_path / "corners", "tt")
    loop_run(tmp_path / "corners_g2", "tt_g2_1.0")
    runs = datasheet.Runs([tmp_path / "corners", tmp_path / "corners_g2"])
    assert datasheet.draw_loopgain(runs, tmp_path, 2).name == "loopgain_g2.png"


def test_missing_gain_two_fails(tmp_path):
    loop_run(tmp_path / "runs", "tt")
    runs = datasheet.Runs([tmp_path / "runs"])
    assert datasheet.draw_loopgain(runs, tmp_path, 1).is_file()
    with pytest.raises(MeasurementError, match="no runs of the loop bench at gain 2"):
        datasheet.draw_loopgain(runs, tmp_path, 2)


def test_missing_gain_one_fails(tmp_path):
    loop_run(tmp_path / "runs", "tt_g2_1.0")
    with pytest.raises(MeasurementError, match="no runs of the loop bench at gain 1"):
        datasheet.draw_loopgain(datasheet.Runs([tmp_path / "runs"]), tmp_path, 1)


def test_gain_two_at_fewer_corners_fails(tmp_path):
    for name in ("tt", "ss_hot", "tt_g2_1.0"):
        loop_run(tmp_path / "runs", name)
    with pytest.raises(MeasurementError, match="at tt at gain 2, against tt, ss_hot at gain 1"):
        datasheet.draw_loopgain(datasheet.Runs([tmp_path / "runs"]), tmp_path, 2)


def test_two_runs_of_one_gain_at_one_corner_fail(tmp_path):
    loop_run(tmp_path / "runs", "tt")
    loop_run(tmp_path / "runs", "tt_g2_0.0")
    with pytest.raises(MeasurementError, match="two runs at tt at gain 1"):
        datasheet.draw_loopgain(datasheet.Runs([tmp_path / "runs"]), tmp_path, 1)


def test_one_gain_in_two_folders_fails(tmp_path):
    loop_run(tmp_path / "corners", "tt")
    loop_run(tmp_path / "corners", "tt_g2_1")
    loop_run(tmp_path / "corners_g2", "tt_g2_1.0")
    runs = datasheet.Runs([tmp_path / "corners", tmp_path / "corners_g2"])
    assert datasheet.draw_loopgain(runs, tmp_path, 1).is_file()
    with pytest.raises(MeasurementError, match="at gain 2 in more than one folder"):
        datasheet.draw_loopgain(runs, tmp_path, 2)


@pytest.mark.parametrize("name", ["tt_en_0.0", "tt_en_0", "tt_g2_0.5", "tt_vdd_1.62"])
def test_run_at_another_mode_is_refused(tmp_path, name):
    loop_run(tmp_path / "runs", "tt")
    loop_run(tmp_path / "runs", name)
    with pytest.raises(MeasurementError, match="at neither gain"):
        datasheet.draw_loopgain(datasheet.Runs([tmp_path / "runs"]), tmp_path, 1)


def test_corner_name_ending_in_a_number_is_a_corner(tmp_path):
    loop_run(tmp_path / "runs", "tt")
    loop_run(tmp_path / "runs", "ss_cold_198")
    assert datasheet.Runs([tmp_path / "runs"]).corners("loop", 1) == ["tt", "ss_cold_198"]


def test_command_fails_on_a_missing_gain(tmp_path, capsys):
    loop_run(tmp_path / "runs", "tt")
    code = datasheet.main(["--runs", str(tmp_path / "runs"), "--out", str(tmp_path / "img")])
    captured = capsys.readouterr()
    assert code == 1
    assert "loopgain.png" in captured.out and "loopgain_g2.png" not in captured.out
    assert "no runs of the loop bench at gain 2" in captured.err
    assert not (tmp_path / "img" / "loopgain_g2.png").exists()


# THD AND SETTLING AT BOTH GAINS
# Only the 100 kHz points, which the known record gives.
THD_AT_100KHZ = {(200, 100), (1200, 100)}


def thdsweep_run(root, name, record="thd_hd2_70_hd3_80.dat"):
    folder = root / "spec" / "thdsweep" / name
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(EXTRACTED)
    for millivolts, kilohertz in THD_AT_100KHZ:
        shutil.copy(case(record), folder / f"thd_{millivolts}mv_{kilohertz}khz.dat")


def test_thd_reads_each_gain_from_its_runs(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "THD_POINTS", THD_AT_100KHZ)
    thdsweep_run(tmp_path / "typical", "tt", record="tran1_nan.dat")
    thdsweep_run(tmp_path / "typical_g2", "tt_g2_1.0")
    runs = datasheet.Runs([tmp_path / "typical", tmp_path / "typical_g2"])
    points = datasheet.thd_points(runs, "tt", 2)
    assert [point[2]["hd2_dbc"] for point in points] == pytest.approx([-70, -70], abs=0.1)
    assert [point[2]["hd3_dbc"] for point in points] == pytest.approx([-80, -80], abs=0.1)
    with pytest.raises(MeasurementError, match="not finite"):
        datasheet.thd_points(runs, "tt", 1)


def test_thd_draws_both_gains(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "THD_POINTS", THD_AT_100KHZ)
    thdsweep_run(tmp_path / "runs", "tt_g2_0.0")
    thdsweep_run(tmp_path / "runs", "tt_g2_1.0")
    path = datasheet.draw_thd(datasheet.Runs([tmp_path / "runs"]), tmp_path)
    assert "thdsweep bench at tt, gains 1 and 2;" in Image.open(path).info["Source"]


def test_thd_without_gain_two_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "THD_POINTS", THD_AT_100KHZ)
    thdsweep_run(tmp_path / "runs", "tt")
    with pytest.raises(MeasurementError, match="no runs of the thdsweep bench at gain 2"):
        datasheet.draw_thd(datasheet.Runs([tmp_path / "runs"]), tmp_path)


def settle_run(root, name, record):
    folder = root / "spec" / "settle" / name
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(EXTRACTED)
    shutil.copy(case(record), folder / "settle.dat")


# The cases step at 100 ns. A 10 ns time constant settles to 0.1% in 10 ns ln(1000), and the
# glitch falls back into the band 127.5 ns after the step.
EXPONENTIAL_NS = 10 * np.log(1e3)


@pytest.mark.parametrize("first, second, expected", [
    ("settle_exp_rise.dat", "settle_glitch.dat", (EXPONENTIAL_NS, 127.5)),
    ("settle_glitch.dat", "settle_exp_fall.dat", (127.5, EXPONENTIAL_NS)),
])
def test_settling_reads_each_gain_from_its_runs(tmp_path, monkeypatch, first, second, expected):
    monkeypatch.setattr(datasheet, "SETTLE_STEP_TIME", 100e-9)
    settle_run(tmp_path / "runs", "tt", first)
    settle_run(tmp_path / "runs", "tt_g2_1", second)
    runs = datasheet.Runs([tmp_path / "runs"])
    settled = [datasheet.settle_record(runs, gain)[3] * 1e9 for gain in (1, 2)]
    assert settled == pytest.approx(expected, abs=0.1)
    path = datasheet.draw_settle(runs, tmp_path)
    assert "settle bench at tt, gains 1 and 2;" in Image.open(path).info["Source"]


def test_settling_without_gain_two_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "SETTLE_STEP_TIME", 100e-9)
    settle_run(tmp_path / "runs", "tt", "settle_exp_rise.dat")
    with pytest.raises(MeasurementError, match="no runs of the settle bench at gain 2"):
        datasheet.draw_settle(datasheet.Runs([tmp_path / "runs"]), tmp_path)


# MODEL, FULL FORM
# The two-port of make_model_cases.py: 57.50 dB at DC in full form (60 dB held), and the
# transistors 1 dB above it.
MODEL_FILES = ["rejection_ripple.dat", "rejection_ripple_out.dat", "rejection_gcm.dat",
               "rejection_out.dat", "rejection_o1.dat", "rejection_second.dat",
               "closedloop_psrr.dat"]
FULL_DC_DB = 20 * np.log10(750)


def model_run(root, name, replaced=None):
    folder = root / "spec" / "model" / name
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(EXTRACTED)
    for file in MODEL_FILES:
        shutil.copy(case(f"model_{file}"), folder / file)
    for file, source in (replaced or {}).items():
        if source is None:
            (folder / file).unlink()
        else:
            shutil.copy(case(source), folder / file)
    return folder


def test_model_curve_is_the_full_form(tmp_path):
    model_run(tmp_path / "runs", "tt")
    model, transistors = datasheet.model_curves(datasheet.Runs([tmp_path / "runs"]), "tt")
    frequency, predicted, figures = model
    assert predicted[0] == pytest.approx(-2e-6 / 1.5e-3 * (1 + 1e-4j), rel=1e-6)
    assert figures["dc_db"] == pytest.approx(FULL_DC_DB, abs=1e-3)
    assert figures["db"] == pytest.approx(FULL_DC_DB - 10 * np.log10(101), abs=1e-3)
    assert transistors[2]["db"] - figures["db"] == pytest.approx(1.0, abs=1e-3)


def test_model_curve_reads_each_gain_from_its_runs(tmp_path):
    model_run(tmp_path / "runs", "tt")
    # At gain 2 the outputs' admittance is halved: -25 mS gives a denominator of 1.25 mS.
    folder = model_run(tmp_path / "runs", "tt_g2_1.0")
    text = (folder / "rejection_out.dat").read_text().splitlines()
    halved = [text[0]] + [" ".join([line.split()[0], f"{float(line.split()[1]) / 2:.8e}",
                                    line.split()[2]]) for line in text[1:]]
    (folder / "rejection_out.dat").write_text("\n".join(halved) + "\n")
    runs = datasheet.Runs([tmp_path / "runs"])
    first = datasheet.model_curves(runs, "tt", 1)[0][2]["dc_db"]
    second = datasheet.model_curves(runs, "tt", 2)[0][2]["dc_db"]
    assert (first, second) == pytest.approx((FULL_DC_DB, 20 * np.log10(1.25e-3 / 2e-6)), abs=1e-3)
    assert datasheet.draw_model(runs, tmp_path, 2).name == "model_g2.png"


@pytest.mark.parametrize("replaced, reason", [
    ({"rejection_second.dat": None}, "rejection_second.dat"),
    ({"rejection_ripple_out.dat": None}, "rejection_ripple_out.dat"),
    ({"rejection_o1.dat": "rejection_zero_pole.dat"}, "other frequencies"),
    ({"rejection_out.dat": "ac1_nan.dat"}, "not finite"),
])
def test_model_run_without_a_full_form_sweep_fails(tmp_path, replaced, reason):
    model_run(tmp_path / "runs", "tt", replaced)
    with pytest.raises(MeasurementError, match=reason):
        datasheet.draw_model(datasheet.Runs([tmp_path / "runs"]), tmp_path)
