import shutil

import matplotlib.image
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
