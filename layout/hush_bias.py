from place import MET1, Layout, Unit, boxes, draw, rect, save

PORTS = "iref en g2 vbn vbnc vbic vbp vbpc vbt1 vbt2 pd vdd vss".split()

# Single-finger units have one gate contact over the channel, where the drain riser would
# meet the gate's. They are wired as the clamps are, each strip taking its own riser.
SINGLE = ["bias_unit", "bias_ncas_low", "bias_pdiode", "bias_gate_n", "bias_gate_p", "bias_inv_n",
          "bias_inv_p", "bias_off_n", "bias_off_p", "bias_pull"]

# At L=0.15 the two strips are 0.44 um apart, too close for the gate's riser beside the drain's.
# The source's cut moves 70 nm out along its strip and takes the gate's riser with it. The lower
# gate contact, which nothing else covers, is under the metal1 minimum area and gets a taller pad.
SHORT = ["bias_gate_n", "bias_gate_p", "bias_inv_n", "bias_inv_p"]


def open_short(device):
    x0, y0, x1, y1 = device.strips[0]
    device.strips[0] = (x0 - 0.07, y0, x1 - 0.07, y1)
    pad = min(boxes(device.cell, MET1), key=lambda box: box[1])
    rect(device.cell, MET1, pad[0], pad[3] - 0.35, pad[2], pad[3])


def chain(device, a, b, count, inner, start="bottom"):
    """Equal segments in series from a to b, joined head to head, a at the bottom or top."""
    nets = [a] + [f"{inner}{k}" for k in range(1, count)] + [b]
    units = []
    for k in range(count):
        low, high = nets[k], nets[k + 1]
        if (k % 2 == 0) != (start == "bottom"):
            low, high = high, low
        units.append(Unit(device, f"{low} {high}"))
    return units


def pair(a, b):
    return [Unit(*a), Unit(*b)]


# VBN ARRAY
# One finger of lvt w=6 l=2 for every NMOS unit on the reference: XMB1 (R) on the axis, XMB2
# (M) 5 + 5, XMBTD (T) 2 + 2, XMB9 (L) and XMB7 (I) beside the axis, a dummy at each end.
VBN_UNITS = {"R": "ndiode ndiode vss", "M": "mb2_drain vbn vss", "T": "vbtail vbtail vss",
             "L": "mb9_drain vbn vss", "I": "ic_diode ic_diode vss", "D": ""}
VBN_ORDER = "D M T M M T M M L R I M M T M M T M D"

# VBP ARRAY
# Two fingers of pfet w=13 l=3 a unit, all in one row with XMB6 (C) on the axis, XMB3 (A) 5 + 5
# and XMBT (T) 2 + 2 about it, and a dummy at each end. With one PMOS row no channel lies
# between two n-well rows, where the tail line ran between vdd's tap strips.
VBP_UNITS = {"A": "vbp vbp vdd", "T": "bt_c vbp vdd", "C": "vbic vbp vdd"}
VBP_ROW = "A A T A A T A C A T A A T A A"

# TAIL-LINE SWITCHES
# line, gate of the NMOS pass device, gate of the PMOS pass device and of the pull-down
TAIL_LINES = [
    ("vbt1", "g2b", "g2"),   # on at gain 1
    ("vbt2", "g2", "g2b"),   # on at gain 2
]
(LINE1, N1, P1), (LINE2, N2, P2) = TAIL_LINES


def vbp_row(order):
    units = [Unit("bias_top", VBP_UNITS[key]) for key in order.split()]
    return [Unit("bias_top_dum")] + units + [Unit("bias_top_dum")]


# The small NMOS switches have a row of their own: in the resistors' row their gate and drain
# risers ran side by side for the resistors' whole height.
ROWS = [
    ("vss", [
        chain("bias_r34", "vbic", "ic_diode", 4, "ric", start="top")
        + chain("bias_r35", "vbnc", "iref", 3, "rbnc", start="top")
        + [Unit("bias_r31", "iref ncas_low"), Unit("bias_r15", "ncas_low ncas_vbp"),
           Unit("bias_r27", "ndiode ncas_vbp")]
        + chain("bias_r35", "ndiode", "vbn", 3, "rbn", start="top"),
    ]),
    ("vss", [
        pair(("bias_pull", f"{LINE1} {P1} vss"), ("bias_pull", f"{LINE2} {P2} vss")),
        pair(("bias_gate_n", f"vbtail {N1} {LINE1}"), ("bias_gate_n", f"vbtail {N2} {LINE2}")),
        pair(("bias_off_n", "vbic pd vss"), ("bias_off_n", "vbtail pd vss")),
        pair(("bias_off_n", "vbnc pd vss"), ("bias_off_n", "vbn pd vss")),
        pair(("bias_inv_n", "pd en vss"), ("bias_inv_n", "g2b g2 vss")),
    ]),
    ("vss", [
        pair(("bias_ncas", "vbp ncas_vbp mb2_drain", True),
             ("bias_ncas_low", "vbpc ncas_low mb9_drain", True)),
        [Unit("bias_unit", VBN_UNITS[key]) for key in VBN_ORDER.split()],
    ]),
    ("vdd", [
        pair(("bias_inv_p", "pd en vdd"), ("bias_inv_p", "g2b g2 vdd")),
        pair(("bias_off_p", "vbp en vdd"), ("bias_off_p", "vbpc en vdd")),
        pair(("bias_pcas", "vbtail vbpc bt_c"), ("bias_pdiode", "vbpc vbpc vdd")),
        pair(("bias_gate_p", f"vbtail {P1} {LINE1}"), ("bias_gate_p", f"vbtail {P2} {LINE2}")),
        vbp_row(VBP_ROW),
    ]),
]

# TRACK AND SPINE ORDER
# The tail lines set the pair's tail current, so VDD ripple coupled onto them reaches the output
# CM at full weight: 7.7 fF from vbt1 to g2b alone cost 7 dB of psrr at 1 MHz (ss_cold). Their
# tracks and spines keep away from the nets that follow VDD, which take the outer spines. g2 and
# g2b count as such, because one of them is high in either gain.
RANK = {"vbt1": -2, "vbt2": -2, "vbtail": -2, "pd": 1, "g2": 2,
        "en": 2, "g2b": 2, "vbp": 2, "vbpc": 2, "bt_c": 2, "vdd": 2}

# unit, count, top plate (the line), bottom plate
CAPS = {
    "left": [
        ("bias_cap22", 1, "vbn", "vss"),
        ("bias_cap22", 1, "vbnc", "vss"),
        ("bias_cap22", 1, "vbic", "vss"),
        ("bias_cap15", 1, "ncas_low", "vss"),
    ],
    "right": [
        ("bias_cap22", 1, "vbp", "vdd"),
        ("bias_cap22", 1, "vbpc", "vdd"),
        ("bias_cap15", 1, "ncas_vbp", "vss"),
    ],
}


def build():
    layout = Layout("hush_bias")
    for name in SINGLE:
        layout.device(name).small = True
    for name in SHORT:
        open_short(layout.device(name))
    return layout, draw(layout, ROWS, CAPS, {}, PORTS, RANK)


if __name__ == "__main__":
    save(build()[0], ["hush_bias"])
