import gdstk

from place import (MET1, MET2, PITCH, RES_GAP, TAP_GAP, TAP_W, WIRE, Layout, grid, label, rect, riser, save,
                   tap_ring, track, via1)

UNIT = "fbunit"

# SLOTS
# Slot s is centred at s unit pitches from the axis, s = -10..10. Each string is chained pad to
# crossed output: Ra, Rb, Rb, then Rf six times. The slots of each piece were chosen so that
#   - Ra + Rb of each side have their centroid on the axis (P -1 -2 +3, N +1 +2 -3, mirror images),
#   - Rf of each side has its centroid on the axis (P +4 +7 +9 -9 -6 -5, N -4 -7 -8 +8 +6 +5),
# so both strings, and both gain ratios at gain 1, see a linear gradient alike. Nine units a side
# can only sum to zero about the axis with an odd count of slots, hence the dummy on the axis.
# The Rf chains run mirror images but for the units at +-9 (P) and +-8 (N), so the taps, the
# pads and the crossed outputs (outn at -5, outp at +5) are drawn as mirror images.
# From the left the row reads D P N N P P N N P P D N N P P N N P N P D.
CHAIN = {
    "p": ([-1, -2, 3, 4, 7, 9, -9, -6, -5],
          "inp_pad t2p rbp t1p rfp1 rfp2 rfp3 rfp4 rfp5 outn".split()),
    "n": ([1, 2, -3, -4, -7, -8, 8, 6, 5],
          "inn_pad t2n rbn t1n rfn1 rfn2 rfn3 rfn4 rfn5 outp".split()),
}
DUMMIES = [-10, 0, 10]

# Chain nodes alternate heads: the pad and every second inner node on the top heads, the taps,
# the other inner nodes and the output on the bottom heads. The pad is brought down in the gap
# beside its Ra unit, next to the axis, so every port leaves on the bottom edge.
# Top channel, from the array up: the P side's long rf3 link across the axis, one track for
# each side's short links, then the N side's rf3 link. The two long links lie apart, so they
# couple to their own side's links (3 fF) and not to each other (10 fF when adjacent).
# Bottom channel: the P side's track above the N side's.
TOP_TRACKS = [["rfp3"], ["rfp5", "rbp", "rfp1"], ["rfn1", "rbn", "rfn5"], ["rfn3"]]
BOTTOM_TRACKS = [["rfn2", "t1n", "t2n", "outp", "rfn4"], ["rfp4", "outn", "t2p", "t1p", "rfp2"]]

# Each port drops to the bottom edge in a gap between units (in half slots), beside its unit.
PORT_GAPS = {"inp_pad": -0.5, "inn_pad": 0.5, "t2p": -1.5, "t2n": 1.5, "t1p": 3.5, "t1n": -3.5,
             "outn": -4.5, "outp": 4.5}
PORTS = "inp_pad inn_pad t1p t1n t2p t2n outp outn vss".split()

PIN_Y = 0.25        # port pins on met2 along the bottom edge


def build():
    layout = Layout("hush_fbnet")
    top = layout.top
    device = layout.device(UNIT)
    pitch = grid(device.width + RES_GAP)
    x_of = lambda s: grid(s * pitch)
    count = len(DUMMIES) + sum(len(slots) for slots, _ in CHAIN.values())
    half = grid((count * device.width + (count - 1) * RES_GAP) / 2)

    # every piece of each string (Ra + Rb, Rf) has its centroid on the axis
    for slots, _ in CHAIN.values():
        assert sum(slots[:3]) == 0 and sum(slots[3:]) == 0

    # units: slot -> (bottom net, top net); dummies have both heads on vss
    units = {s: ("vss", "vss") for s in DUMMIES}
    for slots, nodes in CHAIN.values():
        for k, s in enumerate(slots):
            a, b = nodes[k], nodes[k + 1]
            units[s] = (a, b) if k % 2 else (b, a)
    assert sorted(units) == list(range(-(count // 2), count // 2 + 1))

    # HEIGHTS, from the bottom edge up
    y_tracks_bottom = [grid(1.0 + i * PITCH) for i in range(len(BOTTOM_TRACKS))]
    y_ring0 = grid(y_tracks_bottom[-1] + 0.45)
    y_device = grid(y_ring0 + TAP_W + TAP_GAP)
    y_ring1 = grid(y_device + device.height + TAP_GAP)
    y_tracks_top = [grid(y_ring1 + TAP_W + 0.45 + i * PITCH) for i in range(len(TOP_TRACKS))]
    track_y = {}
    for y, nets in zip(y_tracks_bottom, BOTTOM_TRACKS):
        track_y.update({net: y for net in nets})
    for y, nets in zip(y_tracks_top, TOP_TRACKS):
        track_y.update({net: y for net in nets})

    # UNITS AND RISERS
    # Every head takes a via1 at its centre and rises on met2 to its track (or its tap strip).
    dy = grid(y_device - device.y0)
    heads = [dy + (h[1] + h[3]) / 2 for h in device.heads]   # bottom, top
    spans = {}
    for s, nets in units.items():
        xc = x_of(s)
        top.add(gdstk.Reference(device.cell, (grid(xc - (device.x0 + device.x1) / 2), dy)))
        for side, net in zip((0, 1), nets):
            y0 = heads[side]
            if net == "vss":
                y1 = y_ring0 + TAP_W / 2 if side == 0 else y_ring1 + TAP_W / 2
            elif net in PORT_GAPS and net.endswith("pad"):
                # the pad: a met1 stub on the head to the gap next to the axis, then down
                xg = grid(PORT_GAPS[net] * pitch)
                rect(top, MET1, min(xc, xg) - 0.2, y0 - 0.2, max(xc, xg) + 0.2, y0 + 0.2)
                via1(top, xg, y0)
                rect(top, MET2, xg - WIRE / 2, 0, xg + WIRE / 2, y0 + 0.15)
                continue
            else:
                y1 = track_y[net]
                spans.setdefault(net, []).append(xc)
            via1(top, xc, y0)
            riser(top, xc, y0, y1)

    # PORTS OF THE TAPS AND OUTPUTS
    # Each drops from its track on met2 to the bottom edge in the gap beside its unit.
    for net, gap in PORT_GAPS.items():
        if net.endswith("pad"):
            continue
        xg = grid(gap * pitch)
        spans[net].append(xg)
        via1(top, xg, track_y[net])
        rect(top, MET2, xg - WIRE / 2, 0, xg + WIRE / 2, track_y[net] + 0.15)

    # TRACKS
    for net, xs in spans.items():
        track(top, track_y[net], min(xs), max(xs))

    # TAP RING (vss), the substrate's only net
    x0, x1 = grid(-half - TAP_GAP - TAP_W), grid(half + TAP_GAP + TAP_W)
    tap_ring(top, x0, y_ring0, x1, y_ring1 + TAP_W, nwell=False)

    # LABELS: the ports on their met2 drops at the bottom edge, vss on the bottom tap strip
    for net in PORTS:
        if net == "vss":
            label(top, net, 0, y_ring0 + TAP_W / 2, MET1)
        else:
            label(top, net, grid(PORT_GAPS[net] * pitch), PIN_Y, MET2)
    return layout


if __name__ == "__main__":
    save(build(), ["hush_fbnet"])
