import argparse
import sys
from pathlib import Path

# CROSSINGS
# Corners that the specification's ranges allow but the locked five leave out. Slow pairs with
# high resistance and capacitance in the locked corners, so the passives' crossings pair each
# process with the other end.
CROSSINGS = [   # name, process, vdd, temp, res and cap
    ("ss_cold_198", "ss", 1.98, -40, "high"),
    ("ff_hot_162", "ff", 1.62, 125, "low"),
    ("ss_rclow_cold", "ss", 1.62, -40, "low"),
    ("ss_rclow_hot", "ss", 1.62, 125, "low"),
    ("ff_rchigh_cold", "ff", 1.98, -40, "high"),
    ("ff_rchigh_hot", "ff", 1.98, 125, "high"),
]
VCM = 0.9
IREF = 10e-6


def configuration(base):
    lines = [f'include = "{base}"', 'name = "crossings"', ""]
    for name, process, vdd, temp, passives in CROSSINGS:
        lines += [
            "[[corner]]",
            f'name = "{name}"',
            f'process = "{process}"',
            f"vdd = {vdd}",
            f"temp = {temp}",
            f'res = "{passives}"',
            f'cap = "{passives}"',
            f"params = {{vcm = {VCM}, iref = {IREF:g}, en = 1, g2 = 0}}",
            "",
        ]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hush.crossings")
    parser.add_argument("--base", default="signoff/libhush.toml", help="configuration to extend")
    parser.add_argument("--out", required=True, help="configuration to write, outside signoff/")
    args = parser.parse_args(argv)

    out = Path(args.out)
    if out.resolve().parent == Path("signoff").resolve():
        parser.error("a configuration under signoff/ would join every CI run")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(configuration(args.base))
    print(",".join(name for name, *_ in CROSSINGS))
    return 0


if __name__ == "__main__":
    sys.exit(main())
