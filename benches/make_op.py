"""Types out benches/op.sp, the operating-point bench: one save, margin and current per device."""

from pathlib import Path

# one device of each matched pair; diodes cannot leave saturation and are left out, but the
# cascoded sense diode of the CMFB (xm15s under xm16s) can. The mode is the g2 level in which a
# device conducts: pair A and its tails at gain 1, pair B and its tails at gain 2.
DEVICES = [   # path, model, mode
    ("xbias.xmb2c", "nfet_01v8_lvt", None), ("xbias.xmb2", "nfet_01v8_lvt", None),
    ("xbias.xmb6", "pfet_01v8", None), ("xbias.xmb9c", "nfet_01v8_lvt", None),
    ("xbias.xmb9", "nfet_01v8_lvt", None), ("xbias.xmbt", "pfet_01v8", None),
    ("xbias.xmbtc", "pfet_01v8_lvt", None),
    ("xcore.xota1.xm0", "nfet_01v8_lvt", 1), ("xcore.xota1.xm1p", "nfet_01v8_lvt", 1),
    ("xcore.xota1.xm0b", "nfet_01v8_lvt", 2), ("xcore.xota1.xm1bp", "nfet_01v8_lvt", 2),
    ("xcore.xota1.xm2p", "nfet_01v8_lvt", None), ("xcore.xota1.xm3p", "pfet_01v8", None),
    ("xcore.xota1.xm4p", "pfet_01v8", None), ("xcore.xota1.xm5p", "pfet_01v8_lvt", None),
    ("xcore.xota1.xm8p", "nfet_01v8_lvt", None), ("xcore.xota1.xm9p", "nfet_01v8_lvt", None),
    ("xcore.xota2.xm6p", "nfet_01v8", None), ("xcore.xota2.xm10p", "pfet_01v8", None),
    ("xcore.xota2.xm11p", "nfet_01v8_lvt", 1), ("xcore.xota2.xm12", "nfet_01v8_lvt", 1),
    ("xcore.xota2.xm11bp", "nfet_01v8_lvt", 2), ("xcore.xota2.xm12b", "nfet_01v8_lvt", 2),
    ("xcore.xcmfb.xm13s", "nfet_01v8_lvt", None), ("xcore.xcmfb.xm13r", "nfet_01v8_lvt", None),
    ("xcore.xcmfb.xm14s", "nfet_01v8_lvt", None), ("xcore.xcmfb.xm14r", "nfet_01v8_lvt", None),
    ("xcore.xcmfb.xm15s", "pfet_01v8", None), ("xcore.xcmfb.xm16s", "pfet_01v8_lvt", None),
]
STACK = [("xcore.xcmfb.xm15s", "pfet_01v8"), ("xcore.xcmfb.xm16s", "pfet_01v8_lvt")]   # sense diode under its cascode

# Switches carry no bias current and are listed with their state, not judged for saturation.
# An NMOS is on with its gate high, a PMOS with its gate low.
SWITCHES = [   # path, model, gate net
    ("xbias.xien_n", "nfet_01v8", "en"), ("xbias.xien_p", "pfet_01v8", "en"),
    ("xbias.xig2_n", "nfet_01v8", "g2"), ("xbias.xig2_p", "pfet_01v8", "g2"),
    ("xbias.xst1_n", "nfet_01v8", "xdut.xbias.g2b"), ("xbias.xst1_p", "pfet_01v8", "g2"),
    ("xbias.xst1_g", "nfet_01v8", "g2"),
    ("xbias.xst2_n", "nfet_01v8", "g2"), ("xbias.xst2_p", "pfet_01v8", "xdut.xbias.g2b"),
    ("xbias.xst2_g", "nfet_01v8", "xdut.xbias.g2b"),
    ("xbias.xsn", "nfet_01v8", "xdut.pd"), ("xbias.xsnc", "nfet_01v8", "xdut.pd"),
    ("xbias.xsic", "nfet_01v8", "xdut.pd"), ("xbias.xsbt", "nfet_01v8", "xdut.pd"),
    ("xbias.xsp", "pfet_01v8", "en"),
    ("xbias.xspc", "pfet_01v8", "en"),
    ("xcore.xmqp", "nfet_01v8", "xdut.pd"), ("xcore.xmqn", "nfet_01v8", "xdut.pd"),
    ("xcore.xmqc", "pfet_01v8", "en"),
]
LINES = ["vbn", "vbnc", "xbias.ncas_low", "xbias.ncas_vbp", "vbic", "vbp", "vbpc", "xbias.vbtail",
         "vbt1", "vbt2",
         "xcore.xota1.fp", "o1p"]

HEAD = """libhush op: operating point of the driver, saturation margin and current of each device
* Typed out by benches/make_op.py; edit that script, not this deck.

.include cells/hush_core.spice
.include cells/hush_driver.spice
.include benches/lib/sampler.spice
.include benches/lib/sources.spice

* SUPPLY AND REFERENCES
vsup vdd 0 {vdd}
xrefs vcm iref 0 hush_refs

* MODE PINS
ben ensrc 0 v = {en} * v(vdd)
ren ensrc en 50
bg2 g2src 0 v = {g2} * v(vdd)
rg2 g2src g2 50

* DRIVER AND SAMPLER IN TRACK
vsigp sigp 0 {vcm}
vsign sign 0 {vcm}
rsourcep sigp vinp 1k
rsourcen sign vinn 1k
xdut vinp vinn outp outn vcm iref en g2 vdd 0 hush_driver
xsampler outp outn capp capn vdd 0 vdd 0 hush_sampler

.nodeset v(outp)=0.9 v(outn)=0.9

.control
set num_threads=1
"""

TAIL_OP = """op

* OUTPUT CM AND SUPPLY CURRENT
let cm = (v(outp) + v(outn)) / 2
echo "op_cm_v = $&cm"
let isup_ma = -i(vsup) * 1e3
echo "isup_ma = $&isup_ma"
"""

TAIL_MARGIN = """
* VDS - VDSAT AND DRAIN CURRENT
* Each pair's devices count only in the mode in which the pair conducts.
let gain2 = v(g2) / v(vdd) gt 0.5
let worst_margin_mv = 1e6
set worst_device = none
"""

MODE_TEST = {1: "if gain2 = 0", 2: "if gain2 = 1"}


def deck():
    saves, lines = [], []
    for node in LINES:
        name = node.split(".")[-1]
        lines += [f"let line_{name}_v = v(xdut.{node})", f'echo "line_{name}_v = $&line_{name}_v"']

    lines += TAIL_MARGIN.strip("\n").splitlines()
    for path, model, mode in DEVICES:
        device = f"@m.xdut.{path}.msky130_fd_pr__{model}"
        name = path.split(".")[-1][1:]
        saves += [f"{device}[vds]", f"{device}[vdsat]", f"{device}[id]"]
        block = [
            f"let margin_{name}_mv = (abs({device}[vds]) - abs({device}[vdsat])) * 1e3",
            f'echo "margin_{name}_mv = $&margin_{name}_mv"',
            f"let id_{name}_ua = abs({device}[id]) * 1e6",
            f'echo "id_{name}_ua = $&id_{name}_ua"',
            f"if margin_{name}_mv < worst_margin_mv",
            f"  let worst_margin_mv = margin_{name}_mv",
            f"  set worst_device = {name}",
            "end",
        ]
        if mode:
            block = [MODE_TEST[mode]] + ["  " + line for line in block] + ["end"]
        lines += block

    # VSG of the sense diode less both VDSAT: what the diode leaves its cascode stack
    diode, cascode = (f"@m.xdut.{path}.msky130_fd_pr__{model}" for path, model in STACK)
    saves.append(f"{diode}[vgs]")
    lines += [
        f"let sense_stack_room_mv = (abs({diode}[vgs]) - abs({diode}[vdsat]) - abs({cascode}[vdsat])) * 1e3",
        'echo "sense_stack_room_mv = $&sense_stack_room_mv"',
    ]

    # the device's name goes on a line of its own, without '=', so it is read as no figure
    lines += ['echo "worst_margin_mv = $&worst_margin_mv"', 'echo "worst margin at $worst_device"']

    # switch state (1 on, 0 off) from its gate level, and its current
    lines += ["", "* SWITCHES"]
    for path, model, gate in SWITCHES:
        device = f"@m.xdut.{path}.msky130_fd_pr__{model}"
        name = path.split(".")[-1][1:]
        test = "gt" if model.startswith("n") else "lt"
        saves.append(f"{device}[id]")
        lines += [
            f"let switch_{name}_on = v({gate}) / v(vdd) {test} 0.5",
            f'echo "switch_{name}_on = $&switch_{name}_on"',
            f"let switch_{name}_na = abs({device}[id]) * 1e9",
            f'echo "switch_{name}_na = $&switch_{name}_na"',
        ]
    return HEAD + "save all " + " ".join(saves) + "\n" + TAIL_OP + "\n".join(lines) + "\n.endc\n\n.end\n"


if __name__ == "__main__":
    Path(__file__).with_name("op.sp").write_text(deck())
