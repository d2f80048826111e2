import argparse
import json
import sys

import crosscheck

ORIGIN_X = 105
NMOS_TOP = 1380
PMOS_BOTTOM = 2060
TAP_PCELLS = ("ntap1", "ptap1")


class PlanError(Exception):
    pass


def is_integer(value):
    return type(value) is int


def is_string(value):
    return isinstance(value, str)


def is_object(value):
    return isinstance(value, dict)


def is_list(value):
    return isinstance(value, list)


def is_net_list(value):
    return isinstance(value, list) and all(isinstance(item, str) for item in value)


def is_integer_or_null(value):
    return value is None or is_integer(value)


def field(record, key, check, kind, where):
    if not isinstance(record, dict):
        raise PlanError(f"{where} is not an object")
    if key not in record:
        raise PlanError(f"{where} lacks {key}")
    if not check(record[key]):
        raise PlanError(f"{where}.{key} is not {kind}")
    return record[key]


def read_plan(path):
    try:
        with open(path, encoding="utf-8") as f:
            plan = json.load(f)
    except OSError as e:
        raise PlanError(f"cannot read plan {path}: {e.strerror}")
    except UnicodeDecodeError:
        raise PlanError(f"plan {path} is not UTF-8 text")
    except json.JSONDecodeError as e:
        raise PlanError(f"plan {path} is not valid JSON: {e}")

    # fields the check reads
    where = f"plan {path}"
    read = {
        "cell": field(plan, "cell", is_string, "a string", where),
        "width": field(plan, "width", is_integer, "an integer", where),
    }
    placement = field(plan, "placement", is_object, "an object", where)
    where_placement = f"{where}: placement"
    for key in ("sites", "breaks", "columns", "greedy_sites", "greedy_breaks", "lower_bound_sites"):
        read[key] = field(placement, key, is_integer, "an integer", where_placement)
    read["routed_sites"] = field(placement, "routed_sites", is_integer_or_null, "an integer or null", where_placement)
    rows = field(placement, "rows", is_object, "an object", where_placement)
    read["rows"] = {}
    for row in crosscheck.ROWS:
        entries = field(rows, row, is_list, "a list", f"{where_placement}.rows")
        read["rows"][row] = []
        for index, entry in enumerate(entries):
            where_entry = f"{where_placement}.rows.{row}[{index}]"
            read["rows"][row].append({
                "device": field(entry, "device", is_string, "a string", where_entry),
                "ng": field(entry, "ng", is_integer, "an integer", where_entry),
                "column": field(entry, "column", is_integer, "an integer", where_entry),
                "stripes": field(entry, "stripes", is_net_list, "a list of net names", where_entry),
            })

    devices = field(plan, "devices", is_list, "a list", where)
    read["devices"] = []
    for index, device in enumerate(devices):
        where_device = f"{where}: devices[{index}]"
        entry = {"pcell": field(device, "pcell", is_string, "a string", where_device)}
        if entry["pcell"] in TAP_PCELLS:
            continue
        entry["name"] = field(device, "name", is_string, "a string", where_device)
        entry["model"] = field(device, "model", is_string, "a string", where_device)
        for key in ("w", "l", "ng", "x", "y"):
            entry[key] = field(device, key, is_integer, "an integer", where_device)
        entry["part"] = device.get("part")
        read["devices"].append(entry)
    return read


def check_rows(plan, cell, problems):
    known = {device.name: device for device in cell.devices}
    placed = {}
    last_column = 0
    breaks = 0

    for row in crosscheck.ROWS:
        previous = None
        for entry in plan["rows"][row]:
            name = entry["device"]
            device = known.get(name)

            # device identity
            if device is None:
                problems.append(f"row {row} places {name}, which is not a device of the CDL")
            elif name in placed:
                problems.append(f"{name} is placed twice in the rows")
            elif device.row != row:
                problems.append(f"{name} is a {device.row} device placed in row {row}")
            if name not in placed:
                placed[name] = entry

            # fingers and stripes
            if device is not None:
                if entry["ng"] != device.ng:
                    problems.append(f"{name} has ng {entry['ng']} in row {row}, the folded CDL device has ng {device.ng}")
                patterns = (device.stripes(False), device.stripes(True))
                if len(entry["stripes"]) != entry["ng"] + 1:
                    problems.append(f"{name} has {len(entry['stripes'])} stripes in row {row}, ng {entry['ng']} needs {entry['ng'] + 1}")
                elif entry["ng"] == device.ng and entry["stripes"] not in patterns:
                    problems.append(
                        f"stripes {entry['stripes']} of {name} do not alternate between its drain {device.drain} and source {device.source}"
                    )

            # position in the chain
            column = entry["column"]
            if previous is None:
                if column != 0:
                    problems.append(f"{name} is first in row {row} at column {column}, not at column 0")
            else:
                end = previous["column"] + previous["ng"]
                gap = column - end
                if gap == 0:
                    edge, start = previous["stripes"][-1:], entry["stripes"][:1]
                    if edge and start and edge != start:
                        problems.append(
                            f"{previous['device']} and {name} in row {row} share a diffusion between {edge[0]} and {start[0]}"
                        )
                elif gap == 1:
                    breaks += 1
                elif gap < 0:
                    problems.append(f"{name} at column {column} overlaps {previous['device']}, which ends at column {end}")
                else:
                    problems.append(
                        f"{name} at column {column} leaves a gap of {gap} columns after {previous['device']}, "
                        f"which ends at column {end}, where a break takes 1"
                    )
            last_column = max(last_column, column + entry["ng"])
            previous = entry

    for device in cell.devices:
        if device.name not in placed:
            problems.append(f"{device.name} is not placed in the rows")
    return placed, last_column, breaks


def check_figures(plan, last_column, breaks, problems):
    if plan["breaks"] != breaks:
        problems.append(f"placement.breaks is {plan['breaks']}, the rows have {breaks}")
    if plan["columns"] != last_column + 1:
        problems.append(f"placement.columns is {plan['columns']}, the rows use {last_column + 1}")
    sites = crosscheck.sites_for(last_column)
    if plan["sites"] != sites:
        problems.append(f"placement.sites is {plan['sites']}, the rows need {sites}")

    routed = plan["routed_sites"]
    if routed is None:
        if plan["width"] != plan["sites"] * crosscheck.SITE_WIDTH:
            problems.append(
                f"width is {plan['width']}, placement.sites {plan['sites']} before routing gives {plan['sites'] * crosscheck.SITE_WIDTH}"
            )
    else:
        if routed < plan["sites"]:
            problems.append(f"placement.routed_sites {routed} is below placement.sites {plan['sites']}")
        if plan["width"] != routed * crosscheck.SITE_WIDTH:
            problems.append(f"width is {plan['width']}, placement.routed_sites {routed} gives {routed * crosscheck.SITE_WIDTH}")


def check_devices(plan, cell, placed, problems):
    known = {device.name: device for device in cell.devices}
    listed = set()
    for entry in plan["devices"]:
        name = entry["name"]
        device = known.get(name)
        if device is None:
            problems.append(f"devices lists {name}, which is not a device of the CDL")
            continue
        if name in listed:
            problems.append(f"{name} is listed twice in devices")
            continue
        listed.add(name)
        if entry["part"] is not None:
            problems.append(f"{name} is split into parts in devices, the placement places each device whole")

        # sizes and kind
        for key, expected in (("w", device.w), ("l", device.l), ("ng", device.ng)):
            if entry[key] != expected:
                problems.append(f"{name} has {key} {entry[key]} in devices, the folded CDL device has {expected}")
        if entry["pcell"] != device.row:
            problems.append(f"{name} has pcell {entry['pcell']} in devices, a {device.row} device needs {device.row}")
        if entry["model"] != device.model:
            problems.append(f"{name} has model {entry['model']} in devices, the CDL has {device.model}")

        # origin
        if name in placed:
            x = ORIGIN_X + crosscheck.COLUMN_PITCH * placed[name]["column"]
            if entry["x"] != x:
                problems.append(f"{name} has x {entry['x']} in devices, column {placed[name]['column']} puts it at {x}")
        y = NMOS_TOP - device.w // device.ng if device.row == "nmos" else PMOS_BOTTOM
        if entry["y"] != y:
            problems.append(f"{name} has y {entry['y']} in devices, a {device.row} device of that finger sits at {y}")

    for device in cell.devices:
        if device.name not in listed:
            problems.append(f"{device.name} is missing from devices")


def check_baseline(plan, cell, problems):
    greedy_sites, greedy_breaks = crosscheck.greedy(cell)
    if plan["greedy_sites"] != greedy_sites or plan["greedy_breaks"] != greedy_breaks:
        problems.append(
            f"placement.greedy_sites and greedy_breaks are {plan['greedy_sites']} and {plan['greedy_breaks']}, "
            f"the greedy baseline gives {greedy_sites} and {greedy_breaks}"
        )
    if plan["sites"] > plan["greedy_sites"]:
        problems.append(f"placement.sites {plan['sites']} is larger than placement.greedy_sites {plan['greedy_sites']}")
    lower = crosscheck.lower_bound(cell)
    if plan["lower_bound_sites"] != lower:
        problems.append(f"placement.lower_bound_sites is {plan['lower_bound_sites']}, the densest row gives {lower}")


def check(plan_path, cdl_path, time_limit):
    plan = read_plan(plan_path)
    cell = crosscheck.read_cdl(cdl_path)
    problems = []
    if plan["cell"] != cell.name:
        problems.append(f"cell is {plan['cell']}, the CDL holds {cell.name}")

    placed, last_column, breaks = check_rows(plan, cell, problems)
    check_figures(plan, last_column, breaks, problems)
    check_devices(plan, cell, placed, problems)
    check_baseline(plan, cell, problems)

    # proved optimum
    proof = None
    try:
        proof = crosscheck.solve(cdl_path, time_limit)
    except crosscheck.SolveError as e:
        problems.append(str(e))
    if proof is not None and (plan["sites"], plan["breaks"]) != (proof["sites"], proof["breaks"]):
        problems.append(
            f"placement.sites and breaks are {plan['sites']} and {plan['breaks']}, "
            f"CP-SAT proves {proof['sites']} and {proof['breaks']}"
        )
    return cell.name, problems, proof


def main(argv=None):
    parser = argparse.ArgumentParser(prog="plan_check.py")
    parser.add_argument("--plan", required=True)
    parser.add_argument("--cdl", required=True)
    parser.add_argument("--time", type=float, default=10.0, help="CP-SAT deterministic time limit in seconds")
    options = parser.parse_args(argv)
    if not options.time > 0:
        print("plan check: --time must be positive", file=sys.stderr)
        return 2

    try:
        name, problems, proof = check(options.plan, options.cdl, options.time)
    except (PlanError, crosscheck.CrosscheckError) as e:
        print(f"plan check: {e}", file=sys.stderr)
        return 2

    for problem in problems:
        print(f"plan check {name}: {problem}")
    if problems:
        print(f"plan check {name}: {len(problems)} problem{'s' if len(problems) > 1 else ''}")
        return 1
    print(
        f"plan check {name}: ok (sites {proof['sites']}, breaks {proof['breaks']}, "
        f"CP-SAT {proof['sites']}/{proof['breaks']} in {proof['deterministic_time']:.6f} s deterministic)"
    )
    return 0


if __name__ == "__main__":
    sys.exit(main())
