import cmath
import math

from hush.wrdata import MeasurementError

TERMS = ("i_r", "i_o", "gcm", "y_o", "y_1", "g_2")
FIRST = "o1"  # a current into o1 or a folding node
OUTPUT = "out"  # a current into the outputs
ZERO_DB = -600.0  # printed for a share or fraction that is exactly zero


def _finite(name, value):
    """`value` as a complex number, refused when it is missing or not finite."""
    if value is None:
        raise MeasurementError(f"{name} is missing")
    try:
        value = complex(value)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name} is not a number: {value!r}") from None
    if not (math.isfinite(value.real) and math.isfinite(value.imag)):
        raise MeasurementError(f"{name} is not finite: {value}")
    return value


def _terms(terms):
    missing = [name for name in TERMS if name not in terms]
    if missing:
        raise MeasurementError(f"the two-port lacks {', '.join(missing)}")
    values = {name: _finite(name, terms[name]) for name in TERMS}
    if values["g_2"] == 0:
        raise MeasurementError("the second stage's CM transconductance g_2 is exactly zero")
    return values


def denominator(terms):
    """den = Gcm - y_1 y_o / g_2, the CM loop's transconductance with o1 free."""
    t = _terms(terms)
    den = t["gcm"] - t["y_1"] * t["y_o"] / t["g_2"]
    if den == 0:
        raise MeasurementError("the two-port's denominator Gcm - y_1 y_o / g_2 is exactly zero")
    return den


def closed_loop(terms):
    """vcm/vdd with o1 and the outputs free."""
    t = _terms(terms)
    return -(t["i_r"] - t["y_1"] * t["i_o"] / t["g_2"]) / denominator(t)


def weights(terms):
    """Output CM per unit current delivered into o1 (FIRST) and into the outputs (OUTPUT)."""
    t = _terms(terms)
    den = denominator(t)
    return {FIRST: -1 / den, OUTPUT: t["y_1"] / t["g_2"] / den}


def shares(groups, terms):
    """Each group's share of vcm/vdd.

    `groups` maps a name to (port, current): port FIRST or OUTPUT, current the CM ripple
    current (A per volt of VDD) that the group delivers into that node, positive into it.
    """
    weight = weights(terms)
    result = {}
    for name, (port, current) in groups.items():
        if port not in weight:
            raise MeasurementError(f"{name}: port {port!r} is neither {FIRST!r} nor {OUTPUT!r}")
        result[name] = weight[port] * _finite(f"{name}'s current", current)
    return result


def common_mode(p, n):
    """(p + n)/2, the CM of one quantity read on both sides."""
    return (_finite("the p side", p) + _finite("the n side", n)) / 2


def gain_db(value):
    """20 log10 |value|, ZERO_DB for an exact zero."""
    value = abs(_finite("the value", value))
    return 20 * math.log10(value) if value > 0 else ZERO_DB


def rejection_db(transfer):
    """-20 log10 |vcm/vdd|."""
    if _finite("the transfer", transfer) == 0:
        raise MeasurementError("the transfer is exactly zero")
    return -gain_db(transfer)


def phase_deg(value):
    return math.degrees(cmath.phase(_finite("the value", value)))


def fraction_db(ripple, bias):
    """|AC current| / |DC current| of one source in dB, per volt of VDD."""
    bias = abs(_finite("the DC current", bias).real)
    if bias == 0:
        raise MeasurementError("the DC current is exactly zero")
    return gain_db(abs(_finite("the ripple current", ripple)) / bias)
