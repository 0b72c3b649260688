import importlib.util
import math

import pytest

from conftest import ROOT
from hush import ripple
from hush.ripple import FIRST, OUTPUT
from hush.wrdata import MeasurementError

# A HAND-WORKED TWO-PORT
# Gcm = 1 mS, y_o = -50 mS, y_1 = 10 uS, g_2 = 1 mS: y_1/g_2 = 0.01 and
# den = 1 mS + 0.01 * 50 mS = 1.5 mS. i_r = 1 uA and i_o = -100 uA give the numerator
# 1 uA + 0.01 * 100 uA = 2 uA, so vcm/vdd = -2 uA / 1.5 mS = -1/750, 57.50 dB.
# A current into o1 weighs -1/den, one into the outputs +0.01/den.
TERMS = {"i_r": 1e-6, "i_o": -1e-4, "gcm": 1e-3, "y_o": -5e-2, "y_1": 1e-5, "g_2": 1e-3}
WEIGHT_O1 = -1 / 1.5e-3
WEIGHT_OUT = 0.01 / 1.5e-3


def test_closed_loop_of_the_hand_two_port():
    assert ripple.closed_loop(TERMS) == pytest.approx(-1 / 750, rel=1e-12)
    assert ripple.rejection_db(ripple.closed_loop(TERMS)) == pytest.approx(20 * math.log10(750),
                                                                           abs=1e-9)


def test_shares_of_the_hand_two_port_sum_to_it():
    # i_r as 3 uA and -2 uA, i_o as -120 uA and 20 uA
    groups = {"tops": (FIRST, 3e-6), "sinks": (FIRST, -2e-6),
              "loads": (OUTPUT, -1.2e-4), "sense": (OUTPUT, 2e-5)}
    shares = ripple.shares(groups, TERMS)
    assert shares["tops"] == pytest.approx(-2e-3, rel=1e-12)
    assert shares["sinks"] == pytest.approx(4 / 3 * 1e-3, rel=1e-12)
    assert shares["loads"] == pytest.approx(-0.8e-3, rel=1e-12)
    assert shares["sense"] == pytest.approx(4 / 3 * 1e-4, rel=1e-12)
    assert sum(shares.values()) == pytest.approx(ripple.closed_loop(TERMS), rel=1e-12)


def test_swapped_ports_give_another_answer():
    # The o1 current 1 uA and the output current -100 uA, each delivered into the other node
    shares = ripple.shares({"a": (OUTPUT, 1e-6), "b": (FIRST, -1e-4)}, TERMS)
    assert shares["a"] == pytest.approx(1e-6 * WEIGHT_OUT, rel=1e-12)  # 6.67e-6
    assert shares["b"] == pytest.approx(-1e-4 * WEIGHT_O1, rel=1e-12)  # +0.0667
    swapped = dict(TERMS, i_r=-1e-4, i_o=1e-6)
    assert ripple.closed_loop(swapped) == pytest.approx(sum(shares.values()), rel=1e-12)
    # -(-100 uA - 0.01 * 1 uA) / 1.5 mS: 23.52 dB against 57.50 dB
    assert ripple.rejection_db(ripple.closed_loop(swapped)) == pytest.approx(
        20 * math.log10(1.5e-3 / 1.0001e-4), abs=1e-9)


def test_quadrature_admittance_turns_the_output_share():
    # y_1 = 10j uS: y_1/g_2 = 0.01j, den = 1 mS + 0.5j mS
    terms = dict(TERMS, y_1=1e-5j)
    share = ripple.shares({"loads": (OUTPUT, -1e-4)}, terms)["loads"]
    assert share == pytest.approx(-1e-6j / (1e-3 + 5e-4j), rel=1e-12)
    assert ripple.phase_deg(share) == pytest.approx(-90 - math.degrees(math.atan(0.5)), abs=1e-9)


def test_common_mode_and_fraction():
    assert ripple.common_mode(2e-6, 4e-6) == pytest.approx(3e-6, rel=1e-12)
    assert ripple.fraction_db(1e-6 + 0j, 100e-6) == pytest.approx(-40, abs=1e-9)
    assert ripple.fraction_db(1e-6j, -100e-6) == pytest.approx(-40, abs=1e-9)  # a sink


@pytest.mark.parametrize("change", [{"g_2": None}, {"i_r": float("nan")}, {"y_o": complex(0, math.inf)},
                                    {"g_2": 0.0}])
def test_missing_or_non_finite_term_is_refused(change):
    terms = {name: value for name, value in dict(TERMS, **change).items() if value is not None}
    with pytest.raises(MeasurementError):
        ripple.closed_loop(terms)


def test_non_finite_current_or_zero_bias_is_refused():
    with pytest.raises(MeasurementError, match="not finite"):
        ripple.shares({"loads": (OUTPUT, float("inf"))}, TERMS)
    with pytest.raises(MeasurementError, match="neither"):
        ripple.shares({"loads": ("outputs", 1e-6)}, TERMS)
    with pytest.raises(MeasurementError, match="DC current"):
        ripple.fraction_db(1e-6, 0.0)


# THE BENCH'S PROBES
# The schematic cells, as the netlist that signoff gives with --schematic holds them.
def bench():
    spec = importlib.util.spec_from_file_location("ripple_bench", ROOT / "benches" / "ripple.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def schematic():
    return "".join((ROOT / "cells" / f"{cell}.spice").read_text()
                   for cell in ("hush_ota1", "hush_ota2", "hush_cmfb", "hush_core"))


def test_probe_sits_in_series_with_the_named_terminal():
    module = bench()
    text, currents = module.probed(schematic(), module.probes())
    assert "\nXM5P ripple_xm5p_o1p vbpc ripple_xm5p_fp vdd " in text
    assert "\nvripple_xm5p_fp ripple_xm5p_fp fp 0\n" in text
    assert "\nXCSP vs ripple_xcsp_outp " in text
    assert currents["xm5p_fp"] == "v.xcore.xota1.vripple_xm5p_fp"
    assert currents["xm14s_src_s"] == "v.xcore.xcmfb.vripple_xm14s_src_s"


def test_missing_device_or_cell_fails_the_bench():
    module = bench()
    with pytest.raises(module.SimulationError, match="XM3P is missing from hush_ota1"):
        module.probed(schematic().replace("\nXM3P ", "\nXM3Q "), module.probes())
    extracted = schematic().replace(".subckt hush_ota1", ".subckt other").replace(
        ".subckt hush_ota2", ".subckt other2").replace(".subckt hush_cmfb", ".subckt other3")
    with pytest.raises(module.SimulationError, match="--schematic"):
        module.probed(extracted, module.probes())
