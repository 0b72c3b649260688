#!/usr/bin/env python3
import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hush import ngspice, ripple  # noqa: E402
from hush.ngspice import SimulationError  # noqa: E402
from hush.ripple import FIRST, OUTPUT  # noqa: E402
from hush.wrdata import MeasurementError  # noqa: E402

ROOT = Path.cwd()
CIRCUIT = ROOT / "benches" / "model" / "rejection.sp"
ANALYSES = ROOT / "benches" / "ripple" / "held.sp"
CORE = "xcore"  # the circuit's instance of hush_core
CORE_CELL = "hush_core"
AGREEMENT_DB = 0.05  # the sum of the shares against the two-port

# GROUPS
# Each group's p and n terminals, each probed on the named net in the group's cell, and the held
# node that the current reaches: the folding nodes pass theirs on to o1 through the PMOS
# cascodes. Pair cascode XM2P drains into fn and XM2N into fp. The PMOS cascodes are probed on
# both ends, so their group holds what they add themselves, by their gates on vbpc and their
# wells on vdd, beside the fold's current that they carry; with it the fold and o1 are closed.
GROUPS = [
    ("pair_cascodes", "hush_ota1", FIRST, [("XM2P", "fn")], [("XM2N", "fp")]),
    ("cmfb_tops", "hush_ota1", FIRST, [("XM4P", "fp")], [("XM4N", "fn")]),
    ("fixed_tops", "hush_ota1", FIRST, [("XM3P", "fp")], [("XM3N", "fn")]),
    ("pmos_cascodes", "hush_ota1", FIRST, [("XM5P", "o1p"), ("XM5P", "fp")],
     [("XM5N", "o1n"), ("XM5N", "fn")]),
    ("sinks", "hush_ota1", FIRST, [("XM8P", "o1p")], [("XM8N", "o1n")]),
    ("loads", "hush_ota2", OUTPUT, [("XM10P", "outp")], [("XM10N", "outn")]),
    ("cs", "hush_ota2", OUTPUT, [("XM6P", "outp")], [("XM6N", "outn")]),
    ("ff_pairs", "hush_ota2", OUTPUT, [("XM11P", "outn")], [("XM11N", "outp")]),
    ("sense_resistors", "hush_cmfb", OUTPUT, [("XRSP1", "outp")], [("XRSN1", "outn")]),
    ("sense_bypass", "hush_cmfb", OUTPUT, [("XCSP", "outp")], [("XCSN", "outn")]),
]

# CURRENT SOURCES
# Fractional ripple, |AC| / DC, on the drain. XM0 and XM12 are the gain-1 tails.
SOURCES = [
    ("hush_ota1", "XM0", "tail1"),
    ("hush_ota1", "XM3P", "fp"),
    ("hush_ota1", "XM4P", "fp"),
    ("hush_ota1", "XM8P", "o1p"),
    ("hush_ota2", "XM10P", "outp"),
    ("hush_ota2", "XM12", "ftail1"),
    ("hush_cmfb", "XM14S", "src_s"),
    ("hush_cmfb", "XM14R", "src_r"),
    ("hush_cmfb", "XM13S", "cmc"),
    ("hush_cmfb", "XM13R", "cmr"),
]


def probes():
    """Every probed terminal, as (cell, device, net), over the groups and the sources."""
    table = {(cell, device, net) for _, cell, _, p, n in GROUPS for device, net in p + n}
    return sorted(table | set(SOURCES))


def key(device, net):
    """The name of one probed terminal in the deck and its printed values."""
    return f"{device}_{net}".lower()


# NETLIST
def statements(text):
    """The netlist's lines with continuation lines joined to their statement."""
    return re.sub(r"\n[ \t]*\+", " ", text).splitlines()


def instance_fields(line):
    """Name, terminals and model of an instance line: the fields before its parameters."""
    fields = line.split("$")[0].split()
    end = next((k for k, field in enumerate(fields) if "=" in field), len(fields))
    return fields[0], fields[1:end - 1], fields[end - 1]


def subcircuit(lines, cell):
    """First and last line of `cell`'s body, or None when the netlist does not define it."""
    start = next((k for k, line in enumerate(lines)
                  if re.match(rf"\.subckt\s+{cell}\s", line, re.IGNORECASE)), None)
    if start is None:
        return None
    end = next((k for k in range(start + 1, len(lines))
                if re.match(r"\.ends\b", lines[k], re.IGNORECASE)), None)
    if end is None:
        raise SimulationError(f"{cell} has no .ends in the netlist")
    return start + 1, end


def instance(lines, parent, cell):
    """Name of the one instance of `cell` inside `parent`, in lower case as ngspice names it."""
    first, last = subcircuit(lines, parent)
    names = [name for name, _, model in
             (instance_fields(line) for line in lines[first:last] if line[:1].lower() == "x")
             if model.lower() == cell.lower()]
    if len(names) != 1:
        raise SimulationError(f"{parent} holds {len(names)} instances of {cell}, expected one")
    return names[0].lower()


def probed(text, table):
    """The netlist with a 0 V source in series with each probed terminal, and their currents.

    The source runs from the device's side to the net, so its current is the current that the
    device delivers into the net.
    """
    lines = statements(text)
    if subcircuit(lines, CORE_CELL) is None:
        raise SimulationError(f"{CORE_CELL} is not in the netlist")
    cells = sorted({cell for cell, _, _ in table})
    absent = [cell for cell in cells if subcircuit(lines, cell) is None]
    if absent:
        raise SimulationError(
            f"{', '.join(absent)} not in the netlist: the extracted core has no device names, "
            f"run the bench with --schematic")
    currents = {}
    for cell in cells:
        path = f"{CORE}.{instance(lines, CORE_CELL, cell)}"
        first, last = subcircuit(lines, cell)
        sources = []
        for owner, device, net in table:
            if owner != cell:
                continue
            found = [k for k in range(first, last)
                     if lines[k].split()[:1] and lines[k].split()[0].lower() == device.lower()]
            if len(found) != 1:
                raise SimulationError(f"{device} is {'repeated in' if found else 'missing from'} "
                                      f"{cell} in the netlist")
            fields = lines[found[0]].split("$")[0].split()
            _, nodes, _ = instance_fields(lines[found[0]])
            if net not in nodes:
                raise SimulationError(f"{device} in {cell} has no terminal on {net}")
            inner = f"ripple_{key(device, net)}"
            fields[1 + nodes.index(net)] = inner
            lines[found[0]] = " ".join(fields)
            sources.append(f"vripple_{key(device, net)} {inner} {net} 0")
            currents[key(device, net)] = f"v.{path}.vripple_{key(device, net)}"
        lines[last:last] = sources
    return "\n".join(lines) + "\n", currents


# DECK
def deck(currents):
    """The held circuit of the model's rejection block, with the bench's own analyses."""
    circuit = CIRCUIT.read_text()
    if "\n.control" not in circuit:
        raise SimulationError(f"{CIRCUIT.name} has no .control section to replace")
    circuit = circuit[:circuit.index("\n.control")] + "\n"
    sources = [key(device, net) for _, device, net in SOURCES]
    dc = [f"let dc_{name} = i({currents[name]})" for name in sources]
    dc += ["print " + " ".join(f"dc_{name}" for name in sources)]
    ac = [f"let ac_{name} = i({current})" for name, current in currents.items()]
    ac += ["print " + " ".join(f"ac_{name}" for name in currents)]
    analyses = ANALYSES.read_text().replace("@DC@", "\n".join(dc)).replace("@AC@", "\n".join(ac))
    return (circuit + analyses).replace("@HEADER@", os.environ["SIGNOFF_HEADER"]) \
        .replace("@ROOT@", str(ROOT)).replace("@G2@", "g2")


def simulate(folder):
    table = probes()
    try:
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    except OSError as error:
        raise SimulationError(f"cannot read the netlist: {error.strerror}") from None
    text, currents = probed(netlist, table)
    (folder / "ripple_cells.spice").write_text(text)
    (folder / "ripple.sp").write_text(deck(currents).replace("@NETLIST@", "ripple_cells.spice"))
    log = ngspice.run("ripple", folder, "ripple deck done")
    return printed(log, table)


def printed(log, table):
    """The printed values, complex for the AC ones, after checking the operating point."""
    values = {}
    for name, text in re.findall(r"^(\w+) = (\S+)$", log, re.MULTILINE):
        try:
            value = complex(*map(float, text.split(",")))
        except (TypeError, ValueError):
            raise SimulationError(f"'{name} = {text}' is not a number") from None
        if not (math.isfinite(value.real) and math.isfinite(value.imag)):
            raise SimulationError(f"'{name} = {text}' is not a finite number")
        values[name] = value
    expected = ["cm", "g2_pin", "vdd_o1", "vdd_out", "out_o1", "out_out", "o1_o1", "o1_out"]
    expected += [f"dc_{key(device, net)}" for _, device, net in SOURCES]
    expected += [f"ac_{key(device, net)}" for _, device, net in table]
    missing = [name for name in expected if name not in values]
    if missing:
        raise SimulationError(f"the run printed no {', '.join(missing)}")
    cm, g2_pin = values["cm"].real, values["g2_pin"].real
    if abs(cm - 0.9) > 0.05:
        raise SimulationError(f"the output common mode sits at {cm:.3f} V")
    if abs(g2_pin) > 0.05:
        raise SimulationError(f"the g2 pin sits at {g2_pin:.3f} of the supply: the bench probes "
                              f"the gain-1 devices (XM0, XM11, XM12) and runs at gain 1 only")
    return values


# FIGURES
def figures(values):
    terms = {"i_r": values["vdd_o1"], "i_o": values["vdd_out"], "gcm": values["out_o1"],
             "y_o": values["out_out"], "y_1": values["o1_o1"], "g_2": values["o1_out"]}
    transfer = ripple.closed_loop(terms)
    result = [("psrr_cm_db", ripple.rejection_db(transfer)),
              ("i_r_ua", 1e6 * abs(terms["i_r"])),
              ("i_o_ua", 1e6 * abs(terms["i_o"])),
              ("gcm_ms", 1e3 * abs(terms["gcm"]))]

    # SHARES
    def current(terminals):
        return sum(values[f"ac_{key(device, net)}"] for device, net in terminals)

    groups = {name: (port, ripple.common_mode(current(p), current(n)))
              for name, _, port, p, n in GROUPS}
    shares = ripple.shares(groups, terms)
    for name, share in shares.items():
        result += [(f"share_{name}_db", ripple.gain_db(share)),
                   (f"share_{name}_deg", ripple.phase_deg(share))]
    total = ripple.rejection_db(sum(shares.values()))
    result += [("psrr_cm_shares_db", total),
               ("psrr_cm_shares_err_db", abs(total - result[0][1]))]

    # FRACTIONS
    for _, device, net in SOURCES:
        name = key(device, net)
        result += [(f"frac_{device.lower()}_db",
                    ripple.fraction_db(values[f"ac_{name}"], values[f"dc_{name}"]))]
    return result


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    result = figures(simulate(folder))
    for name, value in result:
        print(f"{name} = {value:.6g}")
    error = dict(result)["psrr_cm_shares_err_db"]
    if error > AGREEMENT_DB:
        raise MeasurementError(f"the shares sum to {error:.3f} dB off the two-port's figure "
                               f"(at most {AGREEMENT_DB} dB): a path is not probed")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasurementError) as error:
        print(f"ripple: {error}", file=sys.stderr)
        sys.exit(1)
