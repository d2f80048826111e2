import argparse
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
import spice

CORNERS = {"tt": ("mos_tt", 1.2, 25), "ss": ("mos_ss", 1.08, 125)}
FIGURES = ("cr_fall", "cr_rise", "cr_slew_fall", "cr_slew_rise",
           "kit_fall", "kit_rise", "kit_slew_fall", "kit_slew_rise")
LINE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)(\s+targ=.*)?$")


class StudyError(Exception):
    pass


def corner_deck(deck, corner):
    section, vdd, temp = CORNERS[corner]
    text = deck.replace("mos_tt", section)
    text = re.sub(r"^\.param vdd = .*$", f".param vdd = {vdd}", text, flags=re.M)
    return re.sub(r"^\.temp .*$", f".temp {temp}", text, flags=re.M)


def parse(log):
    values = {}
    for line in log.splitlines():
        if re.search(r"error|failed", line, re.I):
            raise StudyError(f"ngspice: {line.strip()}")
        name = line.split("=")[0].strip()
        if name in FIGURES:
            match = LINE.match(line.strip())
            if not match:
                raise StudyError(f"cannot read measure line: {line.strip()}")
            values[name] = float(match.group(2))
    missing = [name for name in FIGURES if name not in values]
    if missing:
        raise StudyError(f"measures missing from the log: {', '.join(missing)}")
    for name, value in values.items():
        if not 0 < value < 1e-9:
            raise StudyError(f"{name} = {value:g} s is outside 0 to 1 ns")
    return values


def run(deck_path, corner, folder, pdk_root):
    with open(deck_path, encoding="utf-8") as handle:
        deck = handle.read()
    spice.prepare(folder, pdk_root)
    with open(os.path.join(folder, "deck.sp"), "w", encoding="utf-8") as handle:
        handle.write(corner_deck(deck, corner))
    try:
        log = spice.run_deck(folder, pdk_root)
    except spice.SpiceError as error:
        raise StudyError(str(error))
    return parse(log)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--deck", default="benches/cmp_einvn_2.sp")
    parser.add_argument("--out", default="build/study")
    parser.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT", "/opt/pdk"))
    args = parser.parse_args(argv)
    try:
        for corner in CORNERS:
            values = run(args.deck, corner, os.path.join(args.out, f"einvn_{corner}"), args.pdk_root)
            for name in FIGURES:
                print(f"{corner} {name:<14} {values[name] * 1e12:6.1f} ps")
    except (StudyError, OSError) as error:
        print(f"einvn: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
