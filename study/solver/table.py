import argparse
import json
import math
import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))), "gen"))
import crosscheck

COUNTERPARTS = {
    "creinvn_2": ["sg13g2_einvn_2"],
    "crmux2_cmos_1": ["sg13g2_mux2_1"],
    "crmux2_tg_1": ["sg13g2_mux2_1"],
    "crmux2_pt_1": ["sg13g2_mux2_1"],
    "crfa14_1": ["sg13g2_xor2_1", "sg13g2_xor2_1", "sg13g2_mux2_1"],
}
SITE_WIDTH = 0.48


class TableError(Exception):
    pass


def kit_sites(lef_path, names):
    try:
        with open(lef_path, encoding="utf-8") as handle:
            text = handle.read()
    except OSError as error:
        raise TableError(f"cannot read the kit LEF {lef_path}: {error.strerror}")
    total = 0
    for name in names:
        match = re.search(rf"^MACRO {name}\n.*?^\s*SIZE ([0-9.]+) BY ([0-9.]+) ;", text, re.M | re.S)
        if not match:
            raise TableError(f"{lef_path}: no SIZE for {name}")
        sites = float(match.group(1)) / SITE_WIDTH
        if abs(sites - round(sites)) > 1e-6:
            raise TableError(f"{name} is {match.group(1)} um wide, not a whole number of sites")
        total += round(sites)
    return total


def row(cell, plan_path, cdl_path, lef_path, time_limit):
    try:
        with open(plan_path, encoding="utf-8") as handle:
            placement = json.load(handle)["placement"]
    except (OSError, ValueError, KeyError) as error:
        raise TableError(f"cannot read the placement of {plan_path}: {error}")
    check = crosscheck.solve(cdl_path, time_limit)
    rows = placement["rows"]
    entries = rows["nmos"] + rows["pmos"]
    return {
        "cell": cell,
        "devices": len(entries),
        "fingers": sum(entry["ng"] for entry in entries),
        "z3": placement["sites"],
        "breaks": placement["breaks"],
        "greedy": placement["greedy_sites"],
        "cpsat": check["sites"],
        "cpsat_breaks": check["breaks"],
        "kit": kit_sites(lef_path, COUNTERPARTS[cell]),
        "rlimit": placement["rlimit_used"],
        "time": check["deterministic_time"],
    }


def markdown(rows):
    lines = [
        "| cell | devices (fingers) | z3 (sites) | greedy (sites) | CP-SAT (sites) | kit counterpart (sites) "
        "| breaks, z3 / CP-SAT | rlimit used | CP-SAT deterministic time (s) |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for r in rows:
        lines.append(f"| {r['cell']} | {r['devices']} ({r['fingers']}) | {r['z3']} | {r['greedy']} | {r['cpsat']} | {r['kit']} "
                     f"| {r['breaks']} / {r['cpsat_breaks']} | {r['rlimit']} | {r['time']:.4f} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--plans", default="build/plan")
    parser.add_argument("--time", type=float, default=20.0)
    parser.add_argument("--lef", default=os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref",
                                                      "sg13g2_stdcell", "lef", "sg13g2_stdcell.lef"))
    options = parser.parse_args(argv)
    try:
        rows = []
        for cell in options.cells:
            if cell not in COUNTERPARTS:
                raise TableError(f"no kit counterpart is listed for {cell}")
            rows.append(row(cell, os.path.join(options.plans, f"{cell}.json"), f"cells/{cell}/{cell}.cdl", options.lef, options.time))
    except (TableError, crosscheck.CrosscheckError) as error:
        print(f"solver table: {error}", file=sys.stderr)
        return 2
    print(markdown(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
