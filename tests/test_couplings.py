import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "couplings"

spec = importlib.util.spec_from_file_location("couplings", ROOT / "layout" / "couplings.py")
couplings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(couplings)


# READING
def test_reads_couplings_in_ff():
    found = couplings.read(CASES / "symmetric.spice")
    assert found[("o1p", "outp")] == pytest.approx(2.0)
    assert found[("inn1", "outp")] == pytest.approx(1.5)   # written as 1.5f


def test_nets_named_by_coordinates_are_left_out():
    found = couplings.read(CASES / "symmetric.spice")
    assert not any(net.startswith("net_") for key in found for net in key)


def test_self_images_are_not_compared():
    keys = {first for first, _, _, _ in couplings.pairs(couplings.read(CASES / "symmetric.spice"))}
    assert ("o1n", "o1p") not in keys
    assert ("vdd", "vss") not in keys


def test_coupling_without_image_counts_as_zero():
    found = couplings.pairs(couplings.read(CASES / "asymmetric.spice"))
    row = next(row for row in found if ("inp1", "vbt2") in (row[0], row[2]))
    assert sorted((row[1], row[3])) == pytest.approx([0.0, 6.24])


# LIMITS
@pytest.mark.parametrize("a, b, passes", [
    (2.0, 3.5, True),     # 1.5 fF, 43 %
    (30.0, 34.0, True),   # 4 fF, 12 %
    (10.0, 12.6, False),  # 2.6 fF, 21 %
    (0.0, 2.1, False),
    (5.0, 5.0, True),
])
def test_a_pair_passes_on_either_limit(a, b, passes):
    assert (couplings.score(a, b) <= 1) == passes


# WHOLE RUNS
def test_symmetric_case_passes(capsys):
    assert couplings.main([str(CASES / "symmetric.spice")]) == 0
    assert "0 of 5 pairs" in capsys.readouterr().out


def test_asymmetric_case_fails(capsys):
    assert couplings.main([str(CASES / "asymmetric.spice")]) == 1
    out = capsys.readouterr().out
    assert "2 of 3 pairs" in out
    assert "worst: o1n-outn 3.47 fF against o1p-outp 10.45 fF" in out


@pytest.mark.parametrize("name", ["missing.spice", "garbled_value.spice", "garbled_line.spice",
                                  "no_couplings.spice"])
def test_unreadable_netlist_fails(name, capsys):
    assert couplings.main([str(CASES / name)]) == 2
    assert "error:" in capsys.readouterr().err
