import argparse
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
import spice

CORNERS = {"tt": ("mos_tt", 1.2, 25), "ss": ("mos_ss", 1.08, 125)}
MUX_DECK = "benches/mux2_truth.sp"
MUX_CELL = "crmux2_cmos_1"


def mux(select, data1, data0):
    return data1 if select else data0


CELLS = {
    "crfa14_1": {
        "deck": "benches/fa14_truth.sp",
        "inputs": ("A", "B", "CIN"),
        "outputs": {"SUM": lambda a, b, cin: a ^ b ^ cin,
                    "COUT": lambda a, b, cin: (a & b) | (cin & (a ^ b))},
        "probes": {"H": lambda a, b, cin: a ^ b},
    },
}
for cell in ("crmux2_cmos_1", "crmux2_tg_1"):
    CELLS[cell] = {"deck": MUX_DECK, "inputs": ("S", "D1", "D0"), "outputs": {"Y": mux}, "probes": {}}
CELLS["crmux2_pt_1"] = {
    "deck": "benches/mux2_pt_truth.sp",
    "inputs": ("S", "D1", "D0"),
    "outputs": {"Y": mux},
    "probes": {"X": mux, "XB": lambda select, data1, data0: 1 - mux(select, data1, data0)},
}

LINE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)$")
# float rounding of 0.1 * vdd only, far below the resolution that ngspice prints
TOLERANCE = 1e-9


class StudyError(Exception):
    pass


def corner_deck(deck, corner, cell):
    section, vdd, temp = CORNERS[corner]
    text = deck.replace("mos_tt", section)
    if CELLS[cell]["deck"] == MUX_DECK:
        text = text.replace(MUX_CELL, cell)
    text = re.sub(r"^\.param vdd = .*$", f".param vdd = {vdd}", text, flags=re.M)
    return re.sub(r"^\.temp .*$", f".temp {temp}", text, flags=re.M)


def spice_from_cdl(cdl):
    return re.sub(r"^(M\w*\s)", r"X\1", cdl, flags=re.M)


def signals(cell):
    spec = CELLS[cell]
    return list(spec["inputs"]) + list(spec["outputs"]) + list(spec["probes"])


def parse(log, cell):
    names = signals(cell)
    pattern = re.compile(r"^(steps|(" + "|".join(name.lower() for name in names) + r")_\d+)$")
    values = {}
    for line in log.splitlines():
        if re.search(r"error|failed", line, re.I):
            raise StudyError(f"ngspice: {line.strip()}")
        name = line.split("=")[0].strip()
        if pattern.match(name):
            match = LINE.match(line.strip())
            try:
                value = float(match.group(2))
            except (AttributeError, ValueError):
                raise StudyError(f"cannot read level line: {line.strip()}") from None
            if name in values:
                raise StudyError(f"{name} is printed twice; did the deck run twice?")
            values[name] = value
    if "steps" not in values or values["steps"] != int(values["steps"]):
        raise StudyError("the log does not say how many steps were run")
    steps = []
    missing = []
    for step in range(int(values["steps"])):
        levels = {}
        for name in names:
            key = f"{name.lower()}_{step}"
            if key in values:
                levels[name] = values[key]
            else:
                missing.append(key)
        steps.append(levels)
    if missing:
        raise StudyError(f"levels missing from the log: {', '.join(missing)}")
    return steps


def logic(level, vdd, where):
    if abs(level) <= 0.1 * vdd + TOLERANCE:
        return 0
    if abs(level - vdd) <= 0.1 * vdd + TOLERANCE:
        return 1
    raise StudyError(f"{where} is {level:.3f} V, not at a rail")


def judge(steps, cell, vdd):
    spec = CELLS[cell]
    rows = []
    for step, levels in enumerate(steps):
        inputs = tuple(logic(levels[name], vdd, f"input {name} of step {step}") for name in spec["inputs"])
        vector = sum(bit << index for index, bit in enumerate(reversed(inputs)))
        passed = all(abs(levels[name] - vdd * function(*inputs)) <= 0.1 * vdd + TOLERANCE
                     for name, function in spec["outputs"].items())
        rows.append((step, vector, inputs, levels, passed))
    return rows


def summary(rows, cell, vdd):
    spec = CELLS[cell]
    functions = dict(spec["outputs"], **spec["probes"])
    vectors = []
    for vector in range(2 ** len(spec["inputs"])):
        arrivals = [row for row in rows if row[1] == vector]
        if not arrivals:
            raise StudyError(f"vector {vector} was never applied")
        inputs = arrivals[0][2]
        worst = {}
        for name, function in functions.items():
            rail = vdd * function(*inputs)
            worst[name] = max((row[3][name] for row in arrivals), key=lambda level: abs(level - rail))
        vectors.append((vector, inputs, len(arrivals), worst, all(row[4] for row in arrivals)))
    return vectors


def run(cell, corner, folder, pdk_root):
    deck_path = CELLS[cell]["deck"]
    with open(deck_path, encoding="utf-8") as handle:
        deck = corner_deck(handle.read(), corner, cell)
    spice.prepare(folder, pdk_root)

    # cell netlist beside the deck
    include = re.search(r"^\.include\s+(\S+\.cdl)\s*$", deck, flags=re.M)
    if not include:
        raise StudyError(f"{deck_path} includes no CDL")
    with open(include.group(1), encoding="utf-8") as handle:
        netlist = spice_from_cdl(handle.read())
    with open(os.path.join(folder, f"{cell}.spice"), "w", encoding="utf-8") as handle:
        handle.write(netlist)
    deck = deck.replace(include.group(0), f".include {cell}.spice")
    with open(os.path.join(folder, "deck.sp"), "w", encoding="utf-8") as handle:
        handle.write(deck)

    try:
        log = spice.run_deck(folder, pdk_root)
    except spice.SpiceError as error:
        raise StudyError(str(error))
    return parse(log, cell)


def print_table(cell, corner, vectors):
    spec = CELLS[cell]
    columns = list(spec["outputs"]) + list(spec["probes"])
    print(f"{'corner':<8}{' '.join(spec['inputs']):<10}{'arrivals':>9}"
          + "".join(f"{name + ' (V)':>10}" for name in columns) + "  result")
    for vector, inputs, arrivals, worst, passed in vectors:
        print(f"{corner:<8}{' '.join(str(bit) for bit in inputs):<10}{arrivals:>9}"
              + "".join(f"{worst[name]:>10.3f}" for name in columns)
              + ("  pass" if passed else "  FAIL"))


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--cell", choices=sorted(CELLS), default="crfa14_1")
    parser.add_argument("--out", default="build/truth")
    parser.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT", "/opt/pdk"))
    args = parser.parse_args(argv)
    failed = False
    try:
        for corner in CORNERS:
            folder = os.path.join(args.out, f"{args.cell}_{corner}")
            vdd = CORNERS[corner][1]
            rows = judge(run(args.cell, corner, folder, args.pdk_root), args.cell, vdd)
            vectors = summary(rows, args.cell, vdd)
            print_table(args.cell, corner, vectors)
            for step, vector, inputs, levels, passed in rows:
                if not passed:
                    print(f"truth: {corner} step {step}, vector {vector}: "
                          + ", ".join(f"{name} {levels[name]:.3f} V" for name in CELLS[args.cell]["outputs"]),
                          file=sys.stderr)
            failed = failed or not all(vector[4] for vector in vectors)
    except (StudyError, OSError) as error:
        print(f"truth: {error}", file=sys.stderr)
        return 1
    if failed:
        print(f"truth: {args.cell} misses a rail by more than 10 % of VDD", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
