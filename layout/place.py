import itertools
import pathlib

import gdstk

DEVICES = pathlib.Path("build/layout/devices")
OUT = pathlib.Path("build/layout")

# SKY130 LAYERS
NWELL = (64, 20)
TAP = (65, 44)
NSDM = (93, 44)
PSDM = (94, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
DIFF = (65, 20)
LABEL = {MET1: (68, 5), LI: (67, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}
PIN = {MET1: (68, 16), LI: (67, 16), MET2: (69, 16), MET3: (70, 16), MET4: (71, 16)}

# PITCHES
WIRE = 0.32         # track, riser, bus and spine width
PITCH = 0.6         # track and spine pitch
UNIT_GAP = 0.6      # between units of one group
RES_GAP = 1.0       # between resistor segments, for the rpm spacing
GROUP_GAP = 2.0     # between groups of one row
TAP_GAP = 0.7       # device box to tap strip
TAP_W = 0.41        # tap strip height
JOG = 0.6           # lane change of a crossing pair, via to via
PAIR_LANES = 3      # a crossing pair's lanes, the middle one left empty


class Unit:
    def __init__(self, device, nets="", flip=False):
        self.device = device
        self.nets = nets.split()
        self.flip = flip


# UNITS
# MOS nets are drain, gate, source; resistor nets are bottom head, top head. A unit with
# no nets is a dummy, every terminal on the row's bulk. Drains rise to the channel above
# and sources drop to the one below; flip swaps them.
def abba(dummy, a, b, nets_a, nets_b, **options):
    return [Unit(dummy), Unit(a, nets_a, **options), Unit(b, nets_b, **options),
            Unit(b, nets_b, **options), Unit(a, nets_a, **options), Unit(dummy)]


def interleave(dummy, device, nets, **options):
    # outside-in order of one half; the other half repeats it in reverse
    return ([Unit(dummy)] + [Unit(device, n, **options) for n in nets]
            + [Unit(device, n, **options) for n in reversed(nets)] + [Unit(dummy)])


def grid(value):
    return round(value / 0.005) * 0.005


def rect(cell, layer, x0, y0, x1, y1):
    x0, y0, x1, y1 = (grid(v) for v in (x0, y0, x1, y1))
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=layer[0], datatype=layer[1]))


def boxes(cell, layer):
    found = []
    for polygon in cell.get_polygons(layer=layer[0], datatype=layer[1]):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        found.append((x0, y0, x1, y1))
    return sorted(found)


CUTS = set()


def via1(cell, x, y):
    # two risers of one net can land on one spot, and overlapping cuts break the via rules
    x, y = grid(x), grid(y)
    if (cell.name, x, y) in CUTS:
        return
    CUTS.add((cell.name, x, y))
    rect(cell, VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)


def via2(cell, x, y):
    x, y = grid(x), grid(y)
    rect(cell, VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    rect(cell, MET3, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def via3(cell, x, y):
    x, y = grid(x), grid(y)
    rect(cell, VIA3, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    rect(cell, MET3, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    rect(cell, MET4, x - 0.3, y - 0.3, x + 0.3, y + 0.3)


# DEVICES
class Device:
    def __init__(self, name, layout):
        source = gdstk.read_gds(str(DEVICES / f"{name}.gds"))
        for cell in source.cells:
            if cell.name not in layout.names:
                layout.library.add(cell)
                layout.names.add(cell.name)
        self.cell = next(c for c in source.cells if c.name == name)
        (self.x0, self.y0), (self.x1, self.y1) = self.cell.bounding_box()
        self.width = self.x1 - self.x0
        self.height = self.y1 - self.y0
        metal1 = boxes(self.cell, MET1)
        self.kind = "mim" if not metal1 else "res" if len(metal1) == 2 else "mos"
        if self.kind == "mos":
            diff = boxes(self.cell, DIFF)[0]
            self.strips = [b for b in metal1 if diff[1] < (b[1] + b[3]) / 2 < diff[3]]
            self.pads = [b for b in metal1 if b[1] > diff[3]]
            # too short for two buses across the strips
            self.small = self.strips[0][3] - self.strips[0][1] < 1.0
        elif self.kind == "res":
            self.heads = sorted(metal1, key=lambda b: b[1])
        else:
            plates = boxes(self.cell, MET4)
            self.plate = max(plates, key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
            self.strip = min(plates, key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))


class Layout:
    def __init__(self, name):
        self.name = name
        self.library = gdstk.Library(name)
        self.names = {name}
        self.top = gdstk.Cell(name)
        self.library.add(self.top)
        self.devices = {}

    def device(self, name):
        if name not in self.devices:
            self.devices[name] = Device(name, self)
        return self.devices[name]


class Placement:
    """One unit in its row; units right of the axis are mirrored."""

    def __init__(self, unit, device, x, mirrored):
        self.unit, self.device, self.x, self.mirrored = unit, device, grid(x), mirrored

    def at(self, u):
        if self.mirrored:
            return self.x + self.device.x1 - u
        return self.x - self.device.x0 + u

    def span(self, u0, u1):
        return sorted((self.at(u0), self.at(u1)))


def place_rows(layout, rows):
    # Groups are listed from the outside in. Each is split about the cell's axis, so every
    # row mirrors about x = 0 and an ABBA group keeps its common centroid when it is nested.
    placed = []
    for bulk, groups in rows:
        left, right, centre = [], [], []
        for index, group in enumerate(groups):
            half = len(group) // 2
            left += [(unit, index) for unit in group[:half]]
            if len(group) % 2:
                centre = [(group[half], index)]
            right = [(unit, index) for unit in group[len(group) - half:]] + right
        order = left + centre + right
        items, x, previous = [], 0.0, None
        for k, (unit, index) in enumerate(order):
            device = layout.device(unit.device)
            if previous is not None:
                x += GROUP_GAP if index != previous else RES_GAP if device.kind == "res" else UNIT_GAP
            items.append((unit, device, x, k >= len(left) + len(centre)))
            x += device.width
            previous = index
        width = x
        items = [Placement(unit, device, x - width / 2, mirrored) for unit, device, x, mirrored in items]
        height = max(item.device.height for item in items)
        placed.append({"bulk": bulk, "items": items, "width": width, "height": height,
                       "pmos": bulk == "vdd"})
    return placed


def centre(box):
    return (box[0] + box[2]) / 2


def terminals(item, bulk):
    """Terminals as (net, x, direction, part)."""
    unit, device = item.unit, item.device
    nets = unit.nets or [bulk] * (3 if device.kind == "mos" else 2)
    if device.kind == "res":
        x = item.at(centre(device.heads[0]))
        return [(nets[0], x, -1, "bottom"), (nets[1], x, +1, "top")]
    drain, gate, source = nets
    up, down = (source, drain) if unit.flip else (drain, source)
    if device.small:
        left, right = (item.at(centre(strip)) for strip in device.strips)
        return [(gate, left, +1, "gate"), (up, right, +1, "upper"), (down, left, -1, "lower")]
    first = item.at(centre(device.pads[0]))
    last = item.at(centre(device.pads[-1]))
    return [(gate, first, +1, "gate"), (up, last, +1, "upper"), (down, first, -1, "lower")]


def draw_unit(layout, item, y):
    top, unit, device = layout.top, item.unit, item.device
    dy = grid(y - device.y0)
    if item.mirrored:
        top.add(gdstk.Reference(device.cell, (item.at(0), dy), rotation=3.141592653589793, x_reflection=True))
    else:
        top.add(gdstk.Reference(device.cell, (item.at(0), dy)))
    starts = {}
    if device.kind == "res":
        for part, head in zip(("bottom", "top"), device.heads):
            cy = dy + (head[1] + head[3]) / 2
            via1(top, item.at(centre(head)), cy)
            starts[part] = cy
        return starts

    if device.small:
        return draw_small(top, item, dy)

    # gate bar over the top contacts
    pad0, pad1 = device.pads[0], device.pads[-1]
    y_bar = dy + pad0[1]
    x0, x1 = item.span(pad0[0], pad1[2])
    rect(top, MET1, x0, y_bar, x1, y_bar + 0.33)
    via1(top, item.at(centre(pad0)), y_bar + 0.165)
    starts["gate"] = y_bar + 0.165

    # source and drain buses
    strips = [(*item.span(s[0], s[2]), dy + s[1], dy + s[3]) for s in device.strips]
    low, high = strips[0][2], strips[0][3]
    bus_y = {"upper": grid(low + 0.65 * (high - low)), "lower": grid(low + 0.35 * (high - low))}
    odd = "upper" if not unit.flip else "lower"      # drains
    even = "lower" if not unit.flip else "upper"     # sources
    x_min = min(strip[0] for strip in strips)
    x_max = max(strip[1] for strip in strips)
    for part, y_bus in bus_y.items():
        rect(top, MET2, x_min - 0.1, y_bus - WIRE / 2, x_max + 0.1, y_bus + WIRE / 2)
        starts[part] = y_bus
    for k, strip in enumerate(strips):
        part = odd if k % 2 else even
        cx = (strip[0] + strip[1]) / 2
        rect(top, MET1, cx - 0.145, bus_y[part] - 0.175, cx + 0.145, bus_y[part] + 0.175)
        via1(top, cx, bus_y[part])
    return starts


def draw_small(top, item, dy):
    # A single short finger has no room for buses. The strips take their cuts directly, and
    # the gate bar reaches back over the left strip, so that the gate rises clear of the
    # right strip's riser and the left strip's riser drops clear of the gate's.
    device = item.device
    pad = device.pads[0]
    strips = device.strips
    starts = {}
    for part, strip in zip(("lower", "upper"), strips):
        cx, cy = item.at(centre(strip)), dy + (strip[1] + strip[3]) / 2
        rect(top, MET1, cx - 0.145, cy - 0.175, cx + 0.145, cy + 0.175)
        via1(top, cx, cy)
        starts[part] = cy
    y_bar = dy + pad[1]
    x0, x1 = item.span(centre(strips[0]) - 0.16, pad[2])
    rect(top, MET1, x0, y_bar, x1, y_bar + 0.33)
    via1(top, item.at(centre(strips[0])), y_bar + 0.165)
    starts["gate"] = y_bar + 0.165
    return starts


def lane_blocks(nets, halves):
    # A net and its partner of the other half make one block of lanes, the P net below
    partner = {**halves, **{n: p for p, n in halves.items()}}
    blocks, taken = [], set()
    for net in nets:
        if net in taken:
            continue
        other = partner.get(net)
        if other in nets and other not in taken:
            block = (net, other) if net in halves else (other, net)
        else:
            block = (net,)
        blocks.append(block)
        taken.update(block)
    return blocks


def crosses(block, reach):
    """Whether a pair's tracks run across the axis, not each on its own side of it."""
    if len(block) < 2:
        return False
    net_p, net_n = block
    return not (max(reach.get(net_p, []), default=-1) <= -0.5
                and min(reach.get(net_n, []), default=1) >= 0.5)


def lane_offset(block, net, x, crossing):
    # P takes the lower lane left of the axis and the upper one right of it, N the reverse
    if not crossing:
        return 0
    k = block.index(net)
    return (PAIR_LANES - 1) * (k if x < 0 else 1 - k)


def shared_order(c, blocks, risers, crossing):
    # Between two shared tracks the risers that drop to the lower one pass those that rise to
    # the upper one, so an order is kept only if no two of them come within the met2 spacing
    # (with margin). A net that fits no order keeps a track in each group.
    def clashes(order):
        rising, dropping, lane = [], [], 0
        for block in order:
            for net in block:
                for group, found in (("lower", rising), ("upper", dropping)):
                    for x in risers[(net, c, group)]:
                        found.append((x, lane + lane_offset(block, net, x, crossing(block)), block))
            lane += PAIR_LANES if crossing(block) else 1
        return {(a, b) for x_a, lane_a, a in dropping for x_b, lane_b, b in rising
                if lane_a < lane_b and abs(x_a - x_b) < WIRE + 0.2}

    blocks = list(blocks)
    while blocks:
        for order in itertools.permutations(blocks):
            if not clashes(order):
                return list(order)
        worst = clashes(blocks)
        blocks.remove(max(blocks, key=lambda b: sum(b in pair for pair in worst)))
    return []


def ranked(lower, shared, upper, edges, rank):
    """The channel's order of (group, block), quiet tracks apart from noisy ones.

    Each group is laid in rising or falling rank, whichever puts the fewest quiet tracks beside
    noisy ones, and a quiet track keeps an empty lane from a noisy neighbour. The tap strips at
    the channel's edges count as their bulk.
    """
    def level(block):
        return min(rank.get(net, 0) for net in block) if block else 0

    def cost(order):
        levels = [rank.get(edges[0], 0)] + [level(b) for b in order] + [rank.get(edges[1], 0)]
        return sum(max(0, -min(a, b)) * max(0, max(a, b)) for a, b in zip(levels, levels[1:]))

    options = []
    for low in (sorted(lower, key=level), sorted(lower, key=level, reverse=True)):
        for high in (sorted(upper, key=level), sorted(upper, key=level, reverse=True)):
            options.append((cost(low + shared + high), low, high))
    _, low, high = min(options, key=lambda option: option[0])

    order = [("lower", block) for block in low + shared] + [("upper", block) for block in high]
    spaced, previous = [], rank.get(edges[0], 0)
    for group, block in order:
        if previous * level(block) < 0:
            spaced.append((group, ()))
        spaced.append((group, block))
        previous = level(block)
    if spaced and previous * rank.get(edges[1], 0) < 0:
        spaced.append((spaced[-1][0], ()))
    return spaced


def jog_at(blocked):
    """The x nearest the axis where a pair can swap lanes clear of every riser in blocked."""
    clear = JOG + 0.51
    for step in range(400):
        for x in ((0.0,) if step == 0 else (step * 0.1, -step * 0.1)):
            if all(abs(x - b) >= clear for b in blocked):
                return grid(x)
    raise ValueError("no room to swap lanes")


def cross_lanes(cell, reach_p, reach_n, y_a, y_b, jog):
    # Each net reaches as far on one side as its partner does on the other, so the pair
    # mirrors about the axis but for the jog. N crosses P's jog on met2.
    h = WIRE / 2
    outer = max([-x for x in reach_p if x < jog] + [x for x in reach_n if x >= jog] + [abs(jog) + JOG])
    inner = max([x for x in reach_p if x >= jog] + [-x for x in reach_n if x < jog] + [abs(jog) + JOG])
    rect(cell, MET1, -outer - 0.3, y_a - h, jog + h, y_a + h)
    rect(cell, MET1, jog - h, y_a - h, jog + h, y_b + h)
    rect(cell, MET1, jog - h, y_b - h, inner + 0.3, y_b + h)
    rect(cell, MET1, -inner - 0.3, y_b - h, jog - JOG + h, y_b + h)
    rect(cell, MET1, jog + JOG - h, y_a - h, outer + 0.3, y_a + h)
    via1(cell, jog - JOG, y_b)
    via1(cell, jog + JOG, y_a)
    rect(cell, MET2, jog - JOG - h, y_a - h, jog - JOG + h, y_b + h)
    rect(cell, MET2, jog - JOG - h, y_a - h, jog + JOG + h, y_a + h)


def draw(layout, table, caps, halves, ports, rank=None):
    """Places the rows of table, wires them and the capacitor columns, and labels the ports.

    rank, by net, sets apart the tracks of quiet nets (below 0) from those of nets that follow
    the supply (above 0); unlisted nets rank 0.
    """
    rank = rank or {}
    top = layout.top
    rows = place_rows(layout, table)
    partner = {**halves, **{n: p for p, n in halves.items()}}

    # TERMINALS AND CHANNELS
    # Channel c lies under row c. Its lower tracks take what rises from row c-1, its upper
    # tracks what drops from row c, so risers from the two rows never overlap. A net reached
    # from both rows gets one track between the two groups where its risers allow it.
    channels = [{"lower": [], "upper": []} for _ in range(len(rows) + 1)]
    risers = {}    # (net, channel, group) -> [x...]
    for r, row in enumerate(rows):
        row["terminals"] = []
        for item in row["items"]:
            for net, tx, direction, part in terminals(item, row["bulk"]):
                row["terminals"].append((net, tx, direction, part, item))
                if net == row["bulk"]:
                    continue
                c, group = (r + 1, "lower") if direction > 0 else (r, "upper")
                if net not in channels[c][group]:
                    channels[c][group].append(net)
                risers.setdefault((net, c, group), []).append(tx)

    # A P net and its N partner in one group are a pair. A pair whose nets reach both sides
    # takes two lanes with an empty one between, and the nets swap lanes at the axis, so each
    # meets the same neighbours. Otherwise the pair shares one lane, P left.
    alias = {}     # upper key -> lower key of a net with one track in the channel
    for c, channel in enumerate(channels):
        reach = {}
        for (net, k, group), found in risers.items():
            if k == c:
                reach.setdefault(net, []).extend(found)

        def spans_axis(block):
            return crosses(block, reach)

        shared = shared_order(c, lane_blocks([n for n in channel["lower"] if n in channel["upper"]], halves),
                              risers, spans_axis)
        taken = {net for block in shared for net in block}
        lower = lane_blocks([n for n in channel["lower"] if n not in taken], halves)
        upper = lane_blocks([n for n in channel["upper"] if n not in taken], halves)
        if rank:
            edges = (rows[c - 1]["bulk"] if c > 0 else None, rows[c]["bulk"] if c < len(rows) else None)
            channel["order"] = ranked(lower, shared, upper, edges, rank)
        else:
            channel["order"] = ([("lower", b) for b in lower] + [("lower", b) for b in shared]
                                + [("upper", b) for b in upper])
        channel["order"] = [(group, block, spans_axis(block)) for group, block in channel["order"]]
        channel["lanes"] = sum(PAIR_LANES if cross else 1 for _, _, cross in channel["order"])
        alias.update({(n, c, "upper"): (n, c, "lower") for n in taken})

    # ROW AND CHANNEL HEIGHTS
    y = 0.0
    for r, row in enumerate(rows):
        count = channels[r]["lanes"]
        height = 0.9 + max(count - 1, 0) * PITCH
        if r > 0 and rows[r - 1]["bulk"] != row["bulk"]:
            height = max(height, 3.0)
        channels[r]["y"] = y
        y += height
        y = grid(y)
        row["y"] = y
        row["device_y"] = y + TAP_W + TAP_GAP
        y = row["device_y"] + row["height"] + TAP_GAP + TAP_W
        row["top"] = y
    channels[-1]["y"] = y

    tracks = {}    # (net, where) -> y
    crossing = {}  # key -> (P key, N key) of a pair that swaps lanes
    mirrored = {}  # key -> (P key, N key) of a pair on one lane
    beside = set() # keys of single tracks next to a pair's lane
    for c, channel in enumerate(channels):
        lanes = []
        for group, block, cross in channel["order"]:
            keys = tuple((net, c, group) for net in block)
            for k, key in enumerate(keys):
                lane = len(lanes) + ((PAIR_LANES - 1) * k if cross else 0)
                tracks[key] = channel["y"] + 0.45 + lane * PITCH
            if len(keys) == 2:
                (crossing if cross else mirrored).update({key: keys for key in keys})
            lanes += [keys] * (PAIR_LANES if cross else 1)
        for i, keys in enumerate(lanes):
            if len(keys) == 1 and any(len(other) == 2 for other in lanes[max(i - 1, 0):i + 2]):
                beside.add(keys[0])
    symmetric = bool(crossing or mirrored)

    # LANE CHANGES
    # A pair swaps lanes at the free spot nearest the axis. A riser that passes either lane
    # there would meet the jog, and a riser onto a pair is taken to reach its farther lane.
    landings = {}  # channel -> [(x, direction, y)...]
    for (net, c, group), found in risers.items():
        key = (net, c, "lower") if group == "lower" else alias.get((net, c, group), (net, c, group))
        direction = 1 if group == "lower" else -1
        ys = [tracks[k] for k in crossing.get(key, (key,))]
        y_land = max(ys) if direction > 0 else min(ys)
        landings.setdefault(c, []).extend((x, direction, y_land) for x in found)
    jogs = {}
    for key, (key_p, key_n) in crossing.items():
        if key == key_p:
            y_a, y_b = tracks[key_p], tracks[key_n]
            blocked = [x for x, direction, y_land in landings[key[1]]
                       if (y_land > y_a - 0.01 if direction > 0 else y_land < y_b + 0.01)]
            jogs[key_p] = jogs[key_n] = jog_at(blocked)

    def lane_y(key, x):
        if key in crossing:
            key_p, key_n = crossing[key]
            return tracks[key_p] if (key == key_p) == (x < jogs[key]) else tracks[key_n]
        return tracks[key]

    # DEVICES AND RISERS
    half = grid(max(row["width"] for row in rows) / 2)
    wires = {}     # track key -> [x...]
    arrivals = {}  # (shared track key, y) -> [(x, direction)...]
    for r, row in enumerate(rows):
        starts = {id(item): draw_unit(layout, item, row["device_y"]) for item in row["items"]}
        for net, tx, direction, part, item in row["terminals"]:
            y0 = starts[id(item)][part]
            if net == row["bulk"]:
                key = (net, r, "tap top" if direction > 0 else "tap bottom")
                y1 = row["top"] - TAP_W / 2 if direction > 0 else row["y"] + TAP_W / 2
            elif direction > 0:
                key = (net, r + 1, "lower")
                y1 = lane_y(key, tx)
            else:
                key = alias.get((net, r, "upper"), (net, r, "upper"))
                y1 = lane_y(key, tx)
            wires.setdefault(key, []).append(tx)
            riser(top, tx, y0, y1)
            if key in alias.values():
                arrivals.setdefault((key, y1), []).append((tx, direction))

    # A riser from above and one from below that meet on a shared track side by side would
    # leave a met2 notch, so the gap between them is filled.
    for (key, y_track), found in arrivals.items():
        rising = [x for x, direction in found if direction > 0]
        dropping = [x for x, direction in found if direction < 0]
        for x_rise, x_drop in itertools.product(rising, dropping):
            if 0 < abs(x_rise - x_drop) < WIRE + 0.14:
                x0, x1 = sorted((x_rise, x_drop))
                rect(top, MET2, x0 - WIRE / 2, y_track - 0.15, x1 + WIRE / 2, y_track + 0.15)

    # TAP RINGS
    # Each row sits in a ring of taps to its bulk. Only the top and bottom strips carry met1,
    # which serves as the bulk's track.
    for r, row in enumerate(rows):
        x0, x1 = grid(-row["width"] / 2 - 0.7 - TAP_W), grid(row["width"] / 2 + 0.7 + TAP_W)
        tap_ring(top, x0, row["y"], x1, row["top"], row["pmos"])
        for where, y0 in (("tap bottom", row["y"]), ("tap top", row["top"] - TAP_W)):
            tracks[(row["bulk"], r, where)] = y0 + TAP_W / 2
            wires.setdefault((row["bulk"], r, where), []).extend([x0, x1])
    pmos = [row for row in rows if row["pmos"]]
    wide = max(row["width"] for row in pmos) / 2 + 1.6
    rect(top, NWELL, -wide, pmos[0]["y"] - 0.6, wide, pmos[-1]["top"] + 0.6)

    # SPINES
    # A net whose tracks lie in more than one channel, or which meets a capacitor, gets a
    # spine. The P half's nets go left and their N partners right at the same distance.
    keys_by_net = {}
    for key in tracks:
        keys_by_net.setdefault(key[0], []).append(key)
    cap_sides = {}
    for side, groups in caps.items():
        for _, _, top_net, bottom_net in groups:
            cap_sides.setdefault(top_net, set()).add(side)
            cap_sides.setdefault(bottom_net, set()).add(side)
    wanted = {}
    for net, keys in keys_by_net.items():
        if net in cap_sides:
            wanted[net] = cap_sides[net]
        elif len(keys) > 1:
            wanted[net] = {"left" if net in halves else "right" if net in halves.values() else None}
    spines = {}    # (net, side) -> x
    count = {"left": 0, "right": 0}

    def spine(net, side):
        sign = -1 if side == "left" else 1
        spines[(net, side)] = sign * (half + 2.0 + count[side] * PITCH)
        count[side] += 1

    for net_p, net_n in halves.items():
        level = max(count.values())
        count = {"left": level, "right": level}
        for net in (net_p, net_n):
            for side in sorted(wanted.pop(net, ())):
                spine(net, side)
    if symmetric:
        # The row bulks run the whole height, so a spine of each on both sides, next to the
        # pairs, gives the outermost pair the same neighbour on either side.
        bulks = {row["bulk"] for row in rows}
        for net in sorted(n for n in wanted if n in bulks and n not in partner):
            level = max(count.values())
            count = {"left": level, "right": level}
            wanted[net] = {"left", "right"}
            for side in sorted(wanted.pop(net)):
                spine(net, side)
    for net in sorted(wanted, key=lambda n: (rank.get(n, 0), n)):
        for side in sorted(wanted[net]):
            spine(net, side or min(count, key=count.get))

    # TRACKS
    # A net of neither half that runs beside a pair reaches as far on each side of the axis.
    spans = {}
    reach = {}
    for key in tracks:
        net = key[0]
        reach[key] = list(wires.get(key, []))
        for side in ("left", "right"):
            if (net, side) in spines:
                x = spines[(net, side)]
                reach[key].append(x)
                via1(top, x, lane_y(key, x))
                spans.setdefault((net, side), []).append(lane_y(key, x))
    for key, y_track in tracks.items():
        net, xs = key[0], reach[key]
        width = TAP_W if key[2].startswith("tap") else WIRE
        if key in crossing:
            key_p, key_n = crossing[key]
            if key == key_p:
                cross_lanes(top, reach[key_p], reach[key_n], tracks[key_p], tracks[key_n], jogs[key_p])
        elif key in mirrored:
            key_p, key_n = mirrored[key]
            if key == key_p:
                near = min(-max(reach[key_p]), min(reach[key_n]))
                far = max(-min(reach[key_p]), max(reach[key_n]))
                for sign in (-1, 1):
                    rect(top, MET1, sign * (near - 0.3), y_track - width / 2, sign * (far + 0.3), y_track + width / 2)
        else:
            x0, x1 = min(xs), max(xs)
            if key in beside and net not in partner:
                x1 = max(-x0, x1)
                x0 = -x1
            track(top, y_track, x0, x1, width)

    # CAPACITORS
    # The columns mirror each other: top-plate bar outside, bottom-plate strip toward the spines
    edge = half + 2.0 + max(count.values()) * PITCH + 2.0
    for side, groups in caps.items():
        y_cap = 3.0
        for name, units, top_net, bottom_net in groups:
            device = layout.device(name)
            x0 = -edge - device.width - 1.5 if side == "left" else edge + 1.5
            item = Placement(Unit(name), device, x0, side == "right")
            plate, strip = device.plate, device.strip
            bar_x = item.at(device.x0 - 0.9)
            wire_top, wire_bottom = y_cap - 1.5, y_cap - 2.5
            for k in range(units):
                dy = grid(y_cap - device.y0)
                if item.mirrored:
                    top.add(gdstk.Reference(device.cell, (item.at(0), dy), rotation=3.141592653589793, x_reflection=True))
                else:
                    top.add(gdstk.Reference(device.cell, (item.at(0), dy)))
                middle = dy + (plate[1] + plate[3]) / 2
                rect(top, MET4, bar_x, middle - 1.0, item.at(plate[0] + 1.0), middle + 1.0)
                last_top, last_strip = middle + 1.0, dy + strip[3]
                y_cap += device.height + 1.5
            rect(top, MET4, bar_x - 0.3, wire_top - 0.3, bar_x + 0.3, last_top)
            strip_x0, strip_x1 = item.span(strip[0], strip[2])
            rect(top, MET4, strip_x0, wire_bottom - 0.3, strip_x1, last_strip)
            for net, x_from, y_wire in ((top_net, bar_x, wire_top), (bottom_net, (strip_x0 + strip_x1) / 2, wire_bottom)):
                x_to = spines[(net, side)]
                via3(top, x_from, y_wire)
                rect(top, MET3, x_from, y_wire - 0.2, x_to, y_wire + 0.2)
                via2(top, x_to, y_wire)
                spans.setdefault((net, side), []).append(y_wire)
            y_cap += 4.0

    spine_spans = {}
    for (net, side), ys in spans.items():
        x = spines[(net, side)]
        spine_spans[(net, side)] = (min(ys) - 0.25, max(ys) + 0.25)
        rect(top, MET2, x - WIRE / 2, min(ys) - 0.25, x + WIRE / 2, max(ys) + 0.25)

    # PORT LABELS
    for net in ports:
        key = next(k for k in tracks if k[0] == net)
        if key in crossing or key in mirrored:
            x = reach[key][0]
            label(top, net, x, lane_y(key, x))
            continue
        xs = wires.get(key) or [spines.get((net, "left"), spines.get((net, "right")))]
        label(top, net, sum(xs) / len(xs), tracks[key])

    return {"tracks": tracks, "wires": wires, "spines": spines, "spans": spine_spans,
            "crossing": crossing, "jogs": jogs, "half": half, "edge": edge}


def save(layout, cells):
    """Writes the layout's GDS and its LVS schematic, the cells' files in order, and its size."""
    OUT.mkdir(parents=True, exist_ok=True)
    layout.library.write_gds(str(OUT / f"{layout.name}.gds"))
    text = f"* {layout.name} with every cell it uses, written by layout/{layout.name}.py for LVS\n"
    for cell in cells:
        text += "\n" + pathlib.Path(f"cells/{cell}.spice").read_text()
    (OUT / f"{layout.name}.spice").write_text(text)
    (x0, y0), (x1, y1) = layout.top.bounding_box()
    print(f"{layout.name} {x1 - x0:.1f} x {y1 - y0:.1f} um, {(x1 - x0) * (y1 - y0):.0f} um2")


def riser(cell, x, y0, y1):
    """A met2 riser from a cut at y0 to the track at y1, with the track's cut."""
    direction = 1 if y1 > y0 else -1
    rect(cell, MET2, x - WIRE / 2, y0 - direction * 0.15, x + WIRE / 2, y1 + direction * 0.15)
    via1(cell, x, y1)


def track(cell, y, x0, x1, width=WIRE):
    rect(cell, MET1, x0 - 0.3, y - width / 2, x1 + 0.3, y + width / 2)


def tap_ring(cell, x0, y0, x1, y1, nwell):
    # only the bottom and top strips carry met1
    for y in (y0, y1 - TAP_W):
        tap(cell, x0, y, x1, y + TAP_W, nwell)
    for x in (x0, x1 - TAP_W):
        tap(cell, x, y0 + TAP_W, x + TAP_W, y1 - TAP_W, nwell, metal=False)


def label(cell, net, x, y, layer=MET1):
    rect(cell, PIN[layer], x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    cell.add(gdstk.Label(net, (grid(x), grid(y)), layer=LABEL[layer][0], texttype=LABEL[layer][1]))


def tap(cell, x0, y0, x1, y1, nwell, metal=True):
    rect(cell, TAP, x0, y0, x1, y1)
    rect(cell, NSDM if nwell else PSDM, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    rect(cell, LI, x0, y0, x1, y1)
    along = x1 - x0 > y1 - y0
    start, end = (x0, x1) if along else (y0, y1)
    cuts = [(LICON, 0.34)] + ([(MCON, 0.36)] if metal else [])
    if metal:
        rect(cell, MET1, x0, y0, x1, y1)
    for layer, pitch in cuts:
        u = start + 0.12
        while u + 0.17 <= end - 0.12:
            if along:
                rect(cell, layer, u, y0 + 0.12, u + 0.17, y0 + 0.29)
            else:
                rect(cell, layer, x0 + 0.12, u, x0 + 0.29, u + 0.17)
            u += pitch
