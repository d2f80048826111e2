import argparse
import json
import math
import re
import sys
from decimal import Decimal, InvalidOperation

from ortools.sat.python import cp_model

ROWS = ("nmos", "pmos")
MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
FINGER_LIMITS = {"nmos": 740, "pmos": 1120}
FINGER_MIN = 150
FINGER_GRID = 10
COLUMN_PITCH = 510
SITE_WIDTH = 480
SEED = 1

NUMBER = re.compile(r"^([0-9]+(?:\.[0-9]*)?|\.[0-9]+)(?:[eE]([+-]?[0-9]+))?([unUN]?)$")
SCALES = {"": Decimal(10) ** 9, "u": Decimal(1000), "n": Decimal(1)}


class CrosscheckError(Exception):
    pass


class CdlError(CrosscheckError):
    pass


class SolveError(CrosscheckError):
    pass


class Device:
    def __init__(self, name, drain, gate, source, bulk, model, w, l, ng, line):
        self.name = name
        self.drain = drain
        self.gate = gate
        self.source = source
        self.bulk = bulk
        self.model = model
        self.row = MODELS[model]
        self.w = w
        self.l = l
        self.cdl_ng = ng
        self.ng = ng
        self.line = line

    def stripes(self, drain_first):
        first, second = (self.drain, self.source) if drain_first else (self.source, self.drain)
        return [first if k % 2 == 0 else second for k in range(self.ng + 1)]


class Cell:
    def __init__(self, name, ports, devices, path):
        self.name = name
        self.ports = ports
        self.devices = devices
        self.path = path
        self.rows = {row: [d for d in devices if d.row == row] for row in ROWS}


def sites_for(last_column):
    return math.ceil(COLUMN_PITCH * (last_column + 1) / SITE_WIDTH)


def read_statements(path):
    try:
        with open(path, "rb") as f:
            data = f.read()
    except OSError as e:
        raise CdlError(f"cannot read CDL {path}: {e.strerror}")
    try:
        text = data.decode("utf-8")
    except UnicodeDecodeError as e:
        line = data[:e.start].count(b"\n") + 1
        raise CdlError(f"{path}:{line}: not UTF-8 text")

    # each statement is a list of (token, line) so that an error in a continuation names its own line
    statements = []
    for number, raw in enumerate(text.splitlines(), start=1):
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not statements:
                raise CdlError(f"{path}:{number}: continuation line with nothing to continue")
            statements[-1].extend((token, number) for token in stripped[1:].split())
            continue
        statements.append([(token, number) for token in stripped.split()])
    return statements


def parse_length(path, line, name, key, text):
    where = f"{path}:{line}: device {name}: {key}={text}"
    match = NUMBER.match(text)
    if not match:
        raise CdlError(f"{where} is not a length")
    mantissa, exponent, suffix = match.groups()
    try:
        value = Decimal(mantissa + (f"e{exponent}" if exponent else "")) * SCALES[suffix.lower()]
    except InvalidOperation:
        raise CdlError(f"{where} is not a length")
    if value != value.to_integral_value():
        raise CdlError(f"{where} is not a whole number of nm")
    if value <= 0:
        raise CdlError(f"{where} is not positive")
    return int(value)


def parse_device(path, tokens):
    line = tokens[0][1]
    name = tokens[0][0]
    if len(tokens) < 6:
        raise CdlError(f"{path}:{line}: device {name} has {len(tokens)} fields, a MOS line needs at least 6")
    drain, gate, source, bulk = (token for token, _ in tokens[1:5])
    model = tokens[5][0]
    if model not in MODELS:
        raise CdlError(f"{path}:{line}: device {name} has unknown model {model}")

    values = {}
    for token, number in tokens[6:]:
        key, equals, value = token.partition("=")
        key = key.lower()
        if not equals or not key or not value:
            raise CdlError(f"{path}:{number}: device {name}: garbled parameter {token}")
        if key not in ("w", "l", "ng"):
            raise CdlError(f"{path}:{number}: device {name}: parameter {key}= is not accepted (only w, l and ng)")
        if key in values:
            raise CdlError(f"{path}:{number}: device {name}: parameter {key}= given twice")
        values[key] = (value, number)

    for key in ("w", "l"):
        if key not in values:
            raise CdlError(f"{path}:{line}: device {name} has no {key}=")
    w = parse_length(path, values["w"][1], name, "w", values["w"][0])
    l = parse_length(path, values["l"][1], name, "l", values["l"][0])
    ng = 1
    if "ng" in values:
        text, number = values["ng"]
        if not re.fullmatch(r"[0-9]+", text) or int(text) < 1:
            raise CdlError(f"{path}:{number}: device {name}: ng={text} is not a positive whole number")
        ng = int(text)
    return Device(name, drain, gate, source, bulk, model, w, l, ng, line)


def fold(path, device):
    if device.w % (FINGER_GRID * device.ng) != 0:
        raise CdlError(f"{path}:{device.line}: device {device.name}: finger w/ng = {device.w}/{device.ng} nm is off the {FINGER_GRID} nm grid")
    if device.w // device.ng < FINGER_MIN:
        raise CdlError(f"{path}:{device.line}: device {device.name}: finger w/ng = {device.w // device.ng} nm is under {FINGER_MIN} nm")

    limit = FINGER_LIMITS[device.row]
    ng = device.ng
    while device.w // ng > limit or device.w % (FINGER_GRID * ng) != 0:
        ng += 1
        if device.w // ng < FINGER_MIN:
            raise CdlError(
                f"{path}:{device.line}: device {device.name}: w={device.w} nm cannot be folded into "
                f"fingers of {FINGER_MIN} to {limit} nm on the {FINGER_GRID} nm grid"
            )
    device.ng = ng


def read_cdl(path):
    statements = read_statements(path)

    # subcircuit frame
    if not any(tokens[0][0].lower() == ".subckt" for tokens in statements):
        raise CdlError(f"{path}:{statements[0][0][1] if statements else 1}: no .SUBCKT in the file")
    header = None
    devices = []
    end_line = None
    for tokens in statements:
        first, line = tokens[0]
        keyword = first.lower()
        if keyword == ".subckt":
            if header is not None:
                raise CdlError(f"{path}:{line}: second .SUBCKT, a cell file holds exactly one")
            if len(tokens) < 2:
                raise CdlError(f"{path}:{line}: .SUBCKT without a name")
            header = tokens
        elif keyword == ".ends":
            if header is None or end_line is not None:
                raise CdlError(f"{path}:{line}: .ENDS without its .SUBCKT")
            if len(tokens) > 2 or (len(tokens) == 2 and tokens[1][0].lower() != header[1][0].lower()):
                raise CdlError(f"{path}:{line}: .ENDS does not close {header[1][0]}")
            end_line = line
        elif header is None or end_line is not None:
            raise CdlError(f"{path}:{line}: {first} outside the .SUBCKT")
        elif first[0] in "Mm":
            devices.append(parse_device(path, tokens))
        elif first.startswith("."):
            raise CdlError(f"{path}:{line}: {first} is not accepted inside the .SUBCKT")
        else:
            raise CdlError(f"{path}:{line}: {first} is not a MOS device (only M lines are accepted)")
    if end_line is None:
        raise CdlError(f"{path}:{header[0][1]}: .SUBCKT {header[1][0]} has no .ENDS")

    # ports and devices
    name = header[1][0]
    subckt_line = header[0][1]
    ports = []
    for port, line in header[2:]:
        if "=" in port:
            raise CdlError(f"{path}:{line}: .SUBCKT parameter {port} is not accepted")
        if port in ports:
            raise CdlError(f"{path}:{line}: port {port} is listed twice")
        ports.append(port)
    if not devices:
        raise CdlError(f"{path}:{subckt_line}: .SUBCKT {name} has no devices")
    seen = {}
    for device in devices:
        if device.name.lower() in seen:
            raise CdlError(f"{path}:{device.line}: device {device.name} is also on line {seen[device.name.lower()]}")
        seen[device.name.lower()] = device.line
    terminals = {net for d in devices for net in (d.drain, d.gate, d.source, d.bulk)}
    for port in ports:
        if port not in terminals:
            raise CdlError(f"{path}:{subckt_line}: port {port} is not connected")

    for device in devices:
        fold(path, device)
    return Cell(name, ports, devices, path)


def greedy(cell):
    last_column = 0
    breaks = 0
    for devices in cell.rows.values():
        column = 0
        edge = None
        for index, device in enumerate(devices):
            if index == 0:
                stripes = device.stripes(drain_first=False)
            elif device.source == edge:
                column += previous.ng
                stripes = device.stripes(drain_first=False)
            elif device.drain == edge:
                column += previous.ng
                stripes = device.stripes(drain_first=True)
            else:
                column += previous.ng + 1
                breaks += 1
                stripes = device.stripes(drain_first=False)
            edge = stripes[-1]
            previous = device
        if devices:
            last_column = max(last_column, column + devices[-1].ng)
    return sites_for(last_column), breaks


def lower_bound(cell):
    return sites_for(max(sum(d.ng for d in devices) for devices in cell.rows.values()))


class Placement:
    def __init__(self, cell):
        self.cell = cell
        self.model = cp_model.CpModel()
        model = self.model
        total = sum(d.ng + 1 for d in cell.devices)

        self.last_column = model.new_int_var(0, total, "last_column")
        self.sites = model.new_int_var(0, sites_for(total), "sites")
        model.add(SITE_WIDTH * self.sites >= COLUMN_PITCH * (self.last_column + 1))
        model.add(SITE_WIDTH * self.sites < COLUMN_PITCH * (self.last_column + 1) + SITE_WIDTH)

        self.columns = {}
        self.drain_first = {}
        self.first = {}
        self.last = {}
        self.next = {}
        self.share = {}
        shares = []
        ends = []
        pairs = 0
        for row, devices in cell.rows.items():
            if not devices:
                continue
            count = len(devices)
            pairs += count - 1
            depot = count
            arcs = []

            # device variables
            for i, device in enumerate(devices):
                self.columns[device.name] = model.new_int_var(0, total, f"column_{device.name}")
                self.drain_first[device.name] = model.new_bool_var(f"drain_first_{device.name}")
                self.first[device.name] = model.new_bool_var(f"first_{device.name}")
                self.last[device.name] = model.new_bool_var(f"last_{device.name}")
                arcs.append((depot, i, self.first[device.name]))
                arcs.append((i, depot, self.last[device.name]))
                model.add(self.columns[device.name] == 0).only_enforce_if(self.first[device.name])
                ends.append(self.columns[device.name] + device.ng)

            # successors
            for i, left in enumerate(devices):
                for j, right in enumerate(devices):
                    if i == j:
                        continue
                    follows = model.new_bool_var(f"next_{left.name}_{right.name}")
                    shared = model.new_bool_var(f"share_{left.name}_{right.name}")
                    self.next[left.name, right.name] = follows
                    self.share[left.name, right.name] = shared
                    arcs.append((i, j, follows))
                    shares.append(shared)
                    model.add_implication(shared, follows)
                    self.require_one_net(left, right, shared)
                    model.add(self.columns[right.name] == self.columns[left.name] + left.ng).only_enforce_if(follows, shared)
                    model.add(self.columns[right.name] == self.columns[left.name] + left.ng + 1).only_enforce_if(
                        follows, shared.Not()
                    )
            model.add_circuit(arcs)

            # a chain ends at its fingers plus its breaks; stated again to give the solver a tight bound
            row_shares = [self.share[a.name, b.name] for a in devices for b in devices if a is not b]
            model.add(self.last_column >= sum(d.ng for d in devices) + count - 1 - sum(row_shares))

        model.add_max_equality(self.last_column, ends)

        # mirror exclusion
        counts = {row: len(devices) for row, devices in cell.rows.items()}
        row = "nmos" if counts["nmos"] >= counts["pmos"] else "pmos"
        devices = cell.rows[row]
        if len(devices) >= 2:
            model.add(
                sum(i * self.first[d.name] for i, d in enumerate(devices))
                < sum(i * self.last[d.name] for i, d in enumerate(devices))
            )

        self.breaks = model.new_int_var(0, pairs, "breaks")
        model.add(self.breaks == pairs - sum(shares))

    def require_one_net(self, left, right, shared):
        for left_drain_first in (False, True):
            for right_drain_first in (False, True):
                edge = left.stripes(left_drain_first)[-1]
                start = right.stripes(right_drain_first)[0]
                if edge == start:
                    continue
                left_literal = self.drain_first[left.name]
                right_literal = self.drain_first[right.name]
                self.model.add_bool_or([
                    shared.Not(),
                    left_literal.Not() if left_drain_first else left_literal,
                    right_literal.Not() if right_drain_first else right_literal,
                ])

    def rows(self, solver):
        placed = {}
        for row, devices in self.cell.rows.items():
            entries = []
            for device in devices:
                entries.append({
                    "device": device.name,
                    "ng": device.ng,
                    "column": solver.value(self.columns[device.name]),
                    "stripes": device.stripes(solver.boolean_value(self.drain_first[device.name])),
                })
            placed[row] = sorted(entries, key=lambda entry: entry["column"])
        return placed


def run_solver(placement, budget, stage):
    solver = cp_model.CpSolver()
    solver.parameters.num_workers = 1
    solver.parameters.random_seed = SEED
    solver.parameters.max_deterministic_time = budget
    status = solver.solve(placement.model)
    if status != cp_model.OPTIMAL:
        raise SolveError(
            f"{placement.cell.path}: CP-SAT did not prove the least {stage} "
            f"(status {solver.status_name(status)} after {solver.deterministic_time:.6f} s deterministic)"
        )
    return solver


def solve(cdl_path, time_limit=10.0):
    cell = read_cdl(cdl_path)
    greedy_sites, greedy_breaks = greedy(cell)
    placement = Placement(cell)

    # least width
    placement.model.minimize(placement.sites)
    first = run_solver(placement, time_limit, "width")
    sites = int(first.objective_value)
    used = first.deterministic_time

    # fewest breaks at that width
    placement.model.add(placement.sites == sites)
    placement.model.clear_hints()
    groups = (placement.columns, placement.drain_first, placement.first, placement.last, placement.next, placement.share)
    for variable in (variable for group in groups for variable in group.values()):
        placement.model.add_hint(variable, first.value(variable))
    placement.model.minimize(placement.breaks)
    if time_limit - used <= 0:
        raise SolveError(f"{cdl_path}: CP-SAT used the whole {time_limit} s deterministic on the width")
    second = run_solver(placement, time_limit - used, "breaks")
    used += second.deterministic_time

    return {
        "cell": cell.name,
        "sites": sites,
        "breaks": int(second.objective_value),
        "columns": second.value(placement.last_column) + 1,
        "greedy_sites": greedy_sites,
        "greedy_breaks": greedy_breaks,
        "lower_bound_sites": lower_bound(cell),
        "deterministic_time": used,
        "rows": placement.rows(second),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="crosscheck.py")
    parser.add_argument("cdl")
    parser.add_argument("--time", type=float, default=10.0, help="deterministic time limit in seconds")
    parser.add_argument("--json", action="store_true")
    options = parser.parse_args(argv)
    if not options.time > 0:
        print("crosscheck: --time must be positive", file=sys.stderr)
        return 2

    try:
        result = solve(options.cdl, options.time)
    except CrosscheckError as e:
        print(f"crosscheck: {e}", file=sys.stderr)
        return 2

    figures = {key: value for key, value in result.items() if key != "rows"}
    if options.json:
        print(json.dumps(figures))
    else:
        keys = ("sites", "breaks", "columns", "greedy_sites", "greedy_breaks", "lower_bound_sites")
        text = " ".join(f"{key}={result[key]}" for key in keys)
        print(f"{result['cell']} {text} deterministic_time={result['deterministic_time']:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
