from place import Layout, Unit, abba, draw, interleave, save

# P half -> N half, spines from the inside out. The CMFB's sense and reference sides (cmc and
# cmr, src_s and src_r) are not halves, since both serve the P and N halves alike.
HALVES = {"fp": "fn", "o1p": "o1n", "czp": "czn", "outp": "outn", "inp1": "inn1", "inp2": "inn2",
          "sensep": "sensen", "dp": "dn", "sp": "sn", "rsp1": "rsn1", "rsp2": "rsn2",
          "rsp3": "rsn3"}

PORTS = ("inp1 inn1 inp2 inn2 outp outn sensep sensen o1p o1n vcm vbn vbnc vbic vbp vbpc vbt1 vbt2 "
         "en pd vdd vss").split()

ROWS = [
    ("vss", [
        [Unit("rsense"),
         Unit("rsense", "sensep rsp1"), Unit("rsense", "sensen rsn1"),
         Unit("rsense", "rsp2 rsp1"), Unit("rsense", "rsn2 rsn1"),
         Unit("rsense", "rsp2 rsp3"), Unit("rsense", "rsn2 rsn3"),
         Unit("rsense", "vs rsp3"), Unit("rsense", "vs rsn3"),
         Unit("rsense")],
    ]),
    ("vss", [
        abba("cmt_dum", "cmt", "cmt", "src_s vbn vss", "src_r vbn vss", flip=True),
        abba("cmp_dum", "cmp", "cmp", "cmc vs src_s", "cmr vcm src_r"),
        [Unit("rdg", "src_s src_r")],
    ]),
    ("vss", [
        [Unit("rz", "o1n czp"), Unit("rz", "o1p czn")],
        abba("cs_dum", "cs", "cs", "outp o1n vss", "outn o1p vss"),
        abba("sink_dum", "sink", "sink", "sp vbn vss", "sn vbn vss"),
        abba("scas_dum", "scas", "scas", "o1p vbnc sp", "o1n vbnc sn", flip=True),
        [Unit("clampn", "o1p pd vss"), Unit("clampn", "o1n pd vss")],
    ]),
    ("vss", [
        interleave("tail_dum", "tail", ["tail1 vbt1 vss", "tail2 vbt2 vss"]),
    ]),
    ("vss", [
        interleave("pair_dum", "pair", ["dp inp1 tail1", "dp inp2 tail2", "dn inn1 tail1",
                                        "dn inn2 tail2"]),
    ]),
    ("vss", [
        interleave("ftail_dum", "ftail", ["ftail1 vbt1 vss", "ftail2 vbt2 vss"], flip=True),
        interleave("gmf_dum", "gmf", ["outn inp1 ftail1", "outn inp2 ftail2", "outp inn1 ftail1",
                                      "outp inn2 ftail2"]),
        # XM2N outside: the outer sources face the dummies, and dp sees more of vss elsewhere
        abba("pair_dum", "pair", "pair", "fp vbic dn", "fn vbic dp"),
    ]),
    ("vdd", [
        abba("top_dum", "top", "top", "fp vbp vdd", "fn vbp vdd", flip=True),
        abba("pcas_dum", "pcas", "pcas", "o1p vbpc fp", "o1n vbpc fn"),
    ]),
    ("vdd", [
        [Unit("share_dum"),
         Unit("share", "fp cmc vdd", flip=True), Unit("share", "fn cmc vdd", flip=True),
         Unit("share", "cmc_source cmc vdd"), Unit("share", "cmc_source cmc vdd"),
         Unit("share", "fn cmc vdd", flip=True), Unit("share", "fp cmc vdd", flip=True),
         Unit("share_dum")],
        [Unit("clampp", "cmc en vdd")],
    ]),
    ("vdd", [
        [Unit("dcas_dum"),
         Unit("dcas", "cmc vbpc cmc_source"), Unit("share", "cmr cmr vdd"),
         Unit("share", "cmr cmr vdd"), Unit("dcas", "cmc vbpc cmc_source"),
         Unit("dcas_dum")],
    ]),
    ("vdd", [
        abba("load_dum", "load", "load", "outp vbp vdd", "outn vbp vdd"),
    ]),
]

# Miller units first, then the bypass capacitor; top plate net, bottom plate net
CAPS = {
    "left": [("cc", 4, "outp", "czp"), ("cbyp", 1, "vs", "sensep")],
    "right": [("cc", 4, "outn", "czn"), ("cbyp", 1, "vs", "sensen")],
}


CELLS = ["hush_ota1", "hush_ota2", "hush_cmfb", "hush_core"]


def build():
    layout = Layout("hush_core")
    return layout, draw(layout, ROWS, CAPS, HALVES, PORTS)


if __name__ == "__main__":
    save(build()[0], CELLS)
