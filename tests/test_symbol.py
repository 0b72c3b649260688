import os
import re
import shutil
import subprocess

from conftest import ROOT

SYMBOLS = ROOT / "symbols"
TESTBENCH = "hush_driver_tb.sch"
LIMIT = 120  # s, a hung xschem fails the test

# The testbench ties the driver's vss to ground, as the benches do.
GROUND = {"0": "vss"}


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subcircuit_ports(path, name):
    for line in logical_lines(path.read_text()):
        tokens = line.split()
        if len(tokens) > 2 and tokens[0].lower() == ".subckt" and tokens[1] == name:
            ports = []
            for token in tokens[2:]:
                if token.lower() == "params:" or "=" in token:
                    break
                ports.append(token)
            return ports
    raise AssertionError(f"no .subckt {name} line with ports in {path}")


def port_order_problems(netlist, ports):
    """Compare the nets of the one hush_driver instance with `ports`, in order.

    Returns the differences, an empty list when the instance matches. A netlist without exactly
    one hush_driver instance is an assertion error, never a match or a mismatch.
    """
    instances = [tokens for tokens in map(str.split, logical_lines(netlist))
                 if tokens and tokens[0][0] in "xX" and "hush_driver" in tokens[1:]]
    assert len(instances) == 1, f"expected one hush_driver instance, found {len(instances)}"

    tokens = instances[0]
    nets = [GROUND.get(net, net) for net in tokens[1:tokens.index("hush_driver")]]
    problems = []
    if len(nets) != len(ports):
        problems.append(f"{len(nets)} nets for {len(ports)} ports")
    for position, (net, port) in enumerate(zip(nets, ports)):
        if net != port:
            problems.append(f"position {position}: net {net} on port {port}")
    return problems


def netlist_testbench(symbols, folder):
    """Netlist the testbench in `symbols` with that folder's own rc file and return the text."""
    assert shutil.which("xschem"), "xschem is not on PATH"
    home = folder / "home"
    output = folder / "netlist"
    home.mkdir()
    output.mkdir()

    # An empty HOME keeps a user's ~/.xschem out of the run.
    command = ["xschem", "-n", "-s", "-q", "-x", "-r", "--rcfile", str(symbols / "xschemrc"),
               "-o", str(output), "-N", "hush_driver_tb.spice", str(symbols / TESTBENCH)]
    done = subprocess.run(command, cwd=folder, env=dict(os.environ, HOME=str(home)),
                          stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=LIMIT)
    assert done.returncode == 0, f"xschem exited with {done.returncode}: {done.stderr}"

    path = output / "hush_driver_tb.spice"
    assert path.is_file(), f"xschem wrote no netlist: {done.stderr}"
    text = path.read_text()
    assert text.strip(), "xschem wrote an empty netlist"
    return text


def driver_ports():
    ports = subcircuit_ports(ROOT / "cells" / "hush_driver.spice", "hush_driver")
    assert ports
    return ports


def mutated_symbols(folder, edit):
    """Copy symbols/ into `folder` and rewrite the copy of the driver symbol with `edit`."""
    copy = folder / "symbols"
    shutil.copytree(SYMBOLS, copy)
    symbol = copy / "hush_driver.sym"
    original = symbol.read_text().splitlines()
    changed = edit(original)
    assert changed != original
    symbol.write_text("\n".join(changed) + "\n")
    return copy


def pin_index(lines, name):
    matches = [index for index, line in enumerate(lines)
               if line.startswith("B 5 ") and re.search(rf"\bname={name}\b", line)]
    assert len(matches) == 1, f"expected one pin {name}, found {len(matches)}"
    return matches[0]


# SYMBOL AGAINST THE SUBCIRCUIT

def test_driver_instance_follows_subcircuit_ports(tmp_path):
    netlist = netlist_testbench(SYMBOLS, tmp_path)
    assert port_order_problems(netlist, driver_ports()) == []


def test_netlist_defines_no_subcircuit(tmp_path):
    # The bodies come from the .spice files. An empty definition in the netlist would clash with them.
    netlist = netlist_testbench(SYMBOLS, tmp_path)
    for name in ["hush_driver", "hush_refs", "hush_sampler"]:
        assert not re.search(rf"^\s*\.subckt\s+{name}\b", netlist, re.IGNORECASE | re.MULTILINE)


# BROKEN SYMBOL COPIES

def test_check_catches_swapped_pins(tmp_path):
    # Exchanging the pin records changes the order of @pinlist. Exchanging only the names would
    # not, because nets attach to a pin by its position.
    def swap(lines):
        lines = list(lines)
        first, second = pin_index(lines, "vinp"), pin_index(lines, "vinn")
        lines[first], lines[second] = lines[second], lines[first]
        return lines

    netlist = netlist_testbench(mutated_symbols(tmp_path, swap), tmp_path)
    assert port_order_problems(netlist, driver_ports())


def test_check_catches_missing_pin(tmp_path):
    def drop(lines):
        index = pin_index(lines, "g2")
        return lines[:index] + lines[index + 1:]

    netlist = netlist_testbench(mutated_symbols(tmp_path, drop), tmp_path)
    assert port_order_problems(netlist, driver_ports())
