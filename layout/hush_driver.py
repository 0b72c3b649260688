import math

import gdstk

import hush_bias
import hush_core
import hush_fbnet
from place import MET1, MET2, MET3, MET4, VIA1, VIA2, VIA3, WIRE, Layout, grid, label, rect, save

# FLOORPLAN
# The bias sits above the core and the feedback network below it, all three on one axis. The
# network is turned half a turn, so its taps face the core, and its P string's tap t1p and
# output come out on the core's P side. Every macro wire runs on met3 across and met4 or met2
# along the height, in two channels: the lower one between network and core, the upper one
# between core and bias. Signal pins leave at the bottom edge, the supplies as straps.
FB_BOTTOM = 1.0
LANE = 1.2
STRAP = 1.2
LINE = 0.4          # met3 and met4 width of the macro's wires
STRAPS = ("vss", "shield", "vdd", "edge")

# Lower channel, from the network up: voutp/voutn, t1, the two lanes of the t2 crossing, vss
LOWER = ["out", "t1", "t2a", "t2b", "vss"]

# Upper channel, from the core up. Each lane holds one net or a left and a right net that do
# not overlap. Ripple coupled into vbn or a tail line reaches the output CM, so the quiet lines
# lie below a second vss strap and the lines that follow VDD above it. The bias's own met3 wires
# to its capacitors run along its lower edge, vbn's among them, so a third vss strap lies next
# to that edge and the vdd strap below it.
UPPER = ["vss", "tail", "vbnc pd", "vbic", "vbn", "iref", "shield", "en", "vbpc", "vbp", "g2", "vdd",
         "edge"]

# Where the macro's wires meet the core, in the core's frame: the inputs come in from the sides
# above the Miller capacitors, the tail lines just above them, and vbn between its spine and
# the capacitor column. vbnc, pd, vbic, en and vcm have a track and no spine, so the track is
# carried on its own lane out to a via stack beside the spines.
CORE_ENTRY_Y = {"inp1": 118.0, "inp2": 124.0, "vbt1": 128.0, "vbn": 60.0}
CORE_STACK_X = {"vbnc": -58.3, "pd": 59.2, "vbic": -60.0, "en": 61.0, "vcm": -59.2}
CORE_LINE_X = {"vbt1": -75.0, "vbn": 58.0}
INPUT_X = {"inp1": -90.0, "inp2": -91.2}
SIDE_X = {"iref": -97.0, "en": 97.0, "g2": 98.2}
VSS_JOIN_X = 110.0


def via(cell, layer, x, y):
    x, y = grid(x), grid(y)
    rect(cell, layer, x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def stack(cell, x, y, low, high):
    """Cuts and landing pads from metal `low` up to metal `high` (1 to 4) at one spot."""
    x, y = grid(x), grid(y)
    pads = {1: (MET1, 0.23), 2: (MET2, 0.2), 3: (MET3, 0.25), 4: (MET4, 0.3)}
    for level in range(low, high + 1):
        layer, half = pads[level]
        rect(cell, layer, x - half, y - half, x + half, y + half)
    for level in range(low, high):
        if level == 1:
            rect(cell, VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        else:
            via(cell, VIA2 if level == 2 else VIA3, x, y)


def vline(cell, layer, x, y0, y1, width=LINE):
    rect(cell, layer, x - width / 2, min(y0, y1) - width / 2, x + width / 2, max(y0, y1) + width / 2)


def hline(cell, layer, y, x0, x1, width=LINE):
    rect(cell, layer, min(x0, x1) - width / 2, y - width / 2, max(x0, x1) + width / 2, y + width / 2)


def build():
    layout = Layout("hush_driver")
    top = layout.top

    # The blocks are built here by their own scripts, the same as their GDS, so the places of
    # their spines and tracks that the wiring uses always belong to the cells placed.
    core_layout, core = hush_core.build()
    bias_layout, bias = hush_bias.build()
    fb_layout = hush_fbnet.build()
    cells = {}
    for block in (core_layout, bias_layout, fb_layout):
        for cell in block.library.cells:
            layout.library.add(cell)
            cells[cell.name] = cell
    (core_x0, core_y0), (core_x1, core_y1) = cells["hush_core"].bounding_box()
    (bias_x0, bias_y0), (bias_x1, bias_y1) = cells["hush_bias"].bounding_box()
    (fb_x0, fb_y0), (fb_x1, fb_y1) = cells["hush_fbnet"].bounding_box()
    fb_half = (fb_x1 - fb_x0) / 2
    half = grid(max(-bias_x0, bias_x1))

    # HEIGHTS
    fb_top = grid(FB_BOTTOM + fb_y1 - fb_y0)
    y_stack = grid(fb_top + 0.8)
    lower = {name: grid(fb_top + 2.0 + k * LANE) for k, name in enumerate(LOWER)}
    lower["vss"] = grid(lower["vss"] + 0.3)
    dy_core = grid(lower["vss"] + STRAP / 2 + 1.0 - core_y0)
    core_top = dy_core + core_y1
    upper = {}
    y = core_top + 1.2
    for k, names in enumerate(UPPER):
        if k > 0:
            y += LANE + (0.3 if UPPER[k - 1] in STRAPS or names in STRAPS else 0)
        for name in names.split():
            upper[name] = grid(y)
    dy_bias = grid(upper["edge"] + STRAP / 2 + 1.0 - bias_y0)

    top.add(gdstk.Reference(cells["hush_fbnet"], (0, fb_top), rotation=math.pi))
    top.add(gdstk.Reference(cells["hush_core"], (0, dy_core)))
    top.add(gdstk.Reference(cells["hush_bias"], (0, dy_bias)))

    def core_at(net, side=None):
        key = next(k for k in core["spines"] if k[0] == net and (side is None or k[1] == side))
        return core["spines"][key], core["spans"][key]

    def bias_at(net, side=None):
        key = next(k for k in bias["spines"] if k[0] == net and (side is None or k[1] == side))
        return bias["spines"][key], bias["spans"][key]

    def core_track(net):
        key = next(k for k in core["tracks"] if k[0] == net)
        return core["tracks"][key] + dy_core, core["wires"][key]

    # FEEDBACK NETWORK PORTS
    # Half a turn maps a port at x on the network's bottom edge to -x on its top edge.
    fb_labels = {l.text: l.origin for l in cells["hush_fbnet"].labels}
    fb_ports = {net: -grid(fb_labels[net][0]) for net in hush_fbnet.PORTS}

    def fb_stub(net, y):
        x = fb_ports[net]
        vline(top, MET2, x, fb_top - 0.2, y, WIRE)
        return x

    # inputs: straight down over the network to the pins
    for net, pad in (("vinp", "inp_pad"), ("vinn", "inn_pad")):
        x = fb_stub(pad, y_stack)
        stack(top, x, y_stack, 2, 4)
        vline(top, MET4, x, 0.2, y_stack)
        label(top, net, x, 0.3, MET4)

    # outputs: the core's output and sense spines and the network's end on one lane, and the
    # pin beside the network's end
    y = lower["out"]
    for out, sense, fb, net in (("outp", "sensep", "outp", "voutp"), ("outn", "sensen", "outn", "voutn")):
        xs = []
        for spine in (out, sense):
            x, (s0, _) = core_at(spine)
            vline(top, MET2, x, y, s0 + dy_core + 0.2, WIRE)
            stack(top, x, y, 2, 3)
            xs.append(x)
        x = fb_stub(fb, y)
        stack(top, x, y, 2, 4)
        xs.append(x)
        vline(top, MET4, x, 0.2, y)
        label(top, net, x, 0.3, MET4)
        hline(top, MET3, y, min(xs), max(xs))

    def line_to_spine(x_line, y_lane, y_in, x_spine):
        """met4 from a lane to the entry height, then met3 in over the spines to a cut on one."""
        stack(top, x_line, y_lane, 3, 4)
        vline(top, MET4, x_line, y_lane, y_in)
        stack(top, x_line, y_in, 3, 4)
        hline(top, MET3, y_in, x_line, x_spine)
        stack(top, x_spine, y_in, 2, 3)

    # t1: up the side of the core and in over the spines
    def to_core_input(net, x_side, y_lane):
        x_spine, _ = core_at(net)
        line_to_spine(x_side, y_lane, CORE_ENTRY_Y[net.replace("inn", "inp")] + dy_core, x_spine)

    for sign, (tap, core_net) in ((-1, ("t1p", "inp1")), (1, ("t1n", "inn1"))):
        x = fb_stub(tap, lower["t1"])
        stack(top, x, lower["t1"], 2, 3)
        x_side = sign * -INPUT_X["inp1"]
        hline(top, MET3, lower["t1"], x, x_side)
        to_core_input(core_net, x_side, lower["t1"])

    # t2 crosses the axis: each net runs on lane b on its own side and on lane a on the other.
    # P steps down at the axis on met3; N passes over that step on met4.
    ya, yb = lower["t2a"], lower["t2b"]
    x = fb_stub("t2p", yb)
    stack(top, x, yb, 2, 3)
    hline(top, MET3, yb, x, 0)
    vline(top, MET3, 0, ya, yb)
    x_side = INPUT_X["inp2"]
    hline(top, MET3, ya, 0, x_side)
    to_core_input("inp2", x_side, ya)
    x = fb_stub("t2n", yb)
    stack(top, x, yb, 2, 3)
    hline(top, MET3, yb, x, -0.8)
    stack(top, -0.8, yb, 3, 4)
    vline(top, MET4, -0.8, ya, yb)
    hline(top, MET4, ya, -0.8, 0.8)
    stack(top, 0.8, ya, 3, 4)
    hline(top, MET3, ya, 0.8, -x_side)
    to_core_input("inn2", -x_side, ya)

    # LOWER VSS STRAP
    y = lower["vss"]
    hline(top, MET3, y, -half, half, STRAP)
    for sign in (-1, 1):
        x, (s0, _) = core_at("vss", "left" if sign < 0 else "right")
        vline(top, MET2, x, y, s0 + dy_core + 0.2, WIRE)
        stack(top, x, y, 2, 3)
        x_ring = sign * (fb_half - 0.6)
        y_ring = grid(fb_top - fb_labels["vss"][1])
        stack(top, x_ring, y_ring, 1, 2)
        vline(top, MET2, x_ring, y_ring, y, WIRE)
        stack(top, x_ring, y, 2, 3)

    # CORE ENTRIES FROM THE UPPER CHANNEL
    # spines that reach up: vbp, vbpc and vdd
    for net, lane in (("vbp", "vbp"), ("vbpc", "vbpc")):
        x, (_, s1) = core_at(net)
        vline(top, MET2, x, s1 + dy_core - 0.2, upper[lane], WIRE)
        stack(top, x, upper[lane], 2, 3)
    core_x = {"vbp": core_at("vbp")[0], "vbpc": core_at("vbpc")[0]}
    for side in ("left", "right"):
        x, (_, s1) = core_at("vdd", side)
        vline(top, MET2, x, s1 + dy_core - 0.2, upper["vdd"], WIRE)
        stack(top, x, upper["vdd"], 2, 3)

    # tail lines: down beside the core and in over the spines
    for sign, net in ((-1, "vbt1"), (1, "vbt2")):
        x_line = sign * -CORE_LINE_X["vbt1"]
        line_to_spine(x_line, upper["tail"], CORE_ENTRY_Y["vbt1"] + dy_core, core_at(net)[0])
        core_x[net] = x_line

    # vbn: down between the spines and the capacitor column
    x_line = CORE_LINE_X["vbn"]
    line_to_spine(x_line, upper["vbn"], CORE_ENTRY_Y["vbn"] + dy_core, core_at("vbn")[0])
    core_x["vbn"] = x_line

    # track-only nets: the track carried out on met1, a stack, met4 up (vcm goes down to its pin)
    for net, x_stack in CORE_STACK_X.items():
        y, xs = core_track(net)
        reach = min(xs) if x_stack < 0 else max(xs)
        hline(top, MET1, y, reach, x_stack, WIRE)
        stack(top, x_stack, y, 1, 4)
        if net == "vcm":
            vline(top, MET4, x_stack, 0.2, y)
            label(top, net, x_stack, 0.3, MET4)
            continue
        stack(top, x_stack, upper[net], 3, 4)
        vline(top, MET4, x_stack, y, upper[net])
        core_x[net] = x_stack

    # BIAS EXITS
    # Each line's spine is carried down on met2 out of the bias to its lane. iref has a track
    # only, which is carried out past the rows first.
    bias_x = {}
    for net in ("vbn", "vbnc", "vbic", "vbt1", "vbt2", "pd", "en", "g2", "vbp", "vbpc", "vdd"):
        x, (s0, _) = bias_at(net)
        lane = {"vbt1": "tail", "vbt2": "tail"}.get(net, net)
        vline(top, MET2, x, upper[lane], s0 + dy_bias + 0.2, WIRE)
        stack(top, x, upper[lane], 2, 3)
        bias_x[net] = x
    for side in ("left", "right"):
        x, (s0, _) = bias_at("vss", side)
        vline(top, MET2, x, upper["shield"], s0 + dy_bias + 0.2, WIRE)
        stack(top, x, upper["shield"], 2, 3)
    key = next(k for k in bias["tracks"] if k[0] == "iref")
    y_iref = bias["tracks"][key] + dy_bias
    x_iref = grid(-bias["half"] - 0.84)
    hline(top, MET1, y_iref, min(bias["wires"][key]), x_iref, WIRE)
    stack(top, x_iref, y_iref, 1, 2)
    vline(top, MET2, x_iref, upper["iref"], y_iref, WIRE)
    stack(top, x_iref, upper["iref"], 2, 3)
    bias_x["iref"] = x_iref

    # UPPER LANES
    for net, x_core in core_x.items():
        if net in ("vbt1", "vbt2"):
            lane = "tail"
        else:
            lane = net
        hline(top, MET3, upper[lane], bias_x[net], x_core)

    # control pins: down the sides to the bottom edge
    for net, x_side in SIDE_X.items():
        stack(top, x_side, upper[net], 3, 4)
        vline(top, MET4, x_side, 0.2, upper[net])
        hline(top, MET3, upper[net], bias_x[net], x_side)
        label(top, net, x_side, 0.3, MET4)

    # SUPPLY STRAPS
    for strap in STRAPS:
        hline(top, MET3, upper[strap], -half, half, STRAP)
    for sign in (-1, 1):
        x = sign * VSS_JOIN_X
        vline(top, MET4, x, lower["vss"], upper["edge"], 1.0)
        for y in (lower["vss"], upper["vss"], upper["shield"], upper["edge"]):
            stack(top, x, y, 3, 4)
    label(top, "vdd", -half + 0.3, upper["vdd"], MET3)
    label(top, "vss", -half + 0.3, upper["vss"], MET3)
    return layout


if __name__ == "__main__":
    save(build(), hush_core.CELLS + ["hush_bias", "hush_fbnet", "hush_driver"])
