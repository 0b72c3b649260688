import argparse
import pathlib
import re
import sys

# P half -> N half of the extracted core; every other net is its own image
MIRROR = {"inp1": "inn1", "inp2": "inn2", "outp": "outn", "sensep": "sensen", "o1p": "o1n",
          "xota2_czp": "xota2_czn", "xota1_dp": "xota1_dn", "xota1_fp": "xota1_fn",
          "xota1_sp": "xota1_sn"}
IMAGE = {**MIRROR, **{n: p for p, n in MIRROR.items()}}

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([afpnum]?)f?", re.IGNORECASE)


class NetlistError(Exception):
    pass


def farads(text):
    match = NUMBER.fullmatch(text)
    if not match:
        raise ValueError(text)
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def read(path):
    """Couplings in fF between named nets, keyed by the sorted pair of names."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such file")
    couplings = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields or fields[0][0] not in "Cc":
            continue
        if len(fields) != 4:
            raise NetlistError(f"{path}:{number}: not 'Cname net net value': {line.strip()}")
        _, a, b, text = fields
        try:
            value = farads(text)
        except ValueError:
            raise NetlistError(f"{path}:{number}: bad value '{text}'") from None
        if value < 0:
            raise NetlistError(f"{path}:{number}: negative capacitance")
        # the sense string's inner nodes are named by coordinates
        if a == b or a.startswith("net_") or b.startswith("net_"):
            continue
        key = tuple(sorted((a, b)))
        couplings[key] = couplings.get(key, 0.0) + value * 1e15
    if not couplings:
        raise NetlistError(f"{path}: no coupling capacitors")
    return couplings


def pairs(couplings):
    """Each coupling and its mirror image once, as (key, fF, image key, fF)."""
    found = {}
    for key in couplings:
        image = tuple(sorted(IMAGE.get(net, net) for net in key))
        if image != key:
            found[tuple(sorted((key, image)))] = None
    return [(first, couplings.get(first, 0.0), second, couplings.get(second, 0.0))
            for first, second in sorted(found)]


def score(a, b, limit_ff=2.0, limit_rel=0.2):
    """Above 1 when a and b differ by more than both limits."""
    difference = abs(a - b)
    if difference == 0:
        return 0.0
    return min(difference / limit_ff, difference / max(a, b) / limit_rel)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare the mirrored couplings of the extracted core.")
    parser.add_argument("netlist", nargs="?", default="build/extracted/hush_core.spice")
    parser.add_argument("--limit-ff", type=float, default=2.0)
    parser.add_argument("--limit-rel", type=float, default=0.2)
    parser.add_argument("--all", action="store_true", help="list the pairs that pass too")
    options = parser.parse_args(argv)

    try:
        found = pairs(read(options.netlist))
    except NetlistError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    if not found:
        print("error: no coupling has a mirror image", file=sys.stderr)
        return 2

    rows = sorted(((score(a, b, options.limit_ff, options.limit_rel), first, a, second, b)
                   for first, a, second, b in found), reverse=True)
    failing = [row for row in rows if row[0] > 1]
    listed = rows if options.all else failing
    if listed:
        print(f"{'coupling':<30}{'fF':>8}  {'image':<30}{'fF':>8}{'diff':>8}")
    for s, first, a, second, b in listed:
        flag = "  FAIL" if s > 1 else ""
        print(f"{'-'.join(first):<30}{a:8.2f}  {'-'.join(second):<30}{b:8.2f}{abs(a - b):8.2f}{flag}")

    _, first, a, second, b = rows[0]
    print(f"worst: {'-'.join(first)} {a:.2f} fF against {'-'.join(second)} {b:.2f} fF "
          f"({abs(a - b):.2f} fF, {100 * abs(a - b) / max(a, b, 1e-12):.0f} %)")
    print(f"{len(failing)} of {len(rows)} pairs differ by more than {options.limit_ff:g} fF "
          f"and {100 * options.limit_rel:g} %")
    return 1 if failing else 0


if __name__ == "__main__":
    sys.exit(main())
