import argparse
import json
import math
import sys

import klayout.db as db

import crosscheck

ORIGIN_X = 105
NMOS_TOP = 1220
PMOS_BOTTOM = 2180
ROW_SPLIT = (NMOS_TOP + PMOS_BOTTOM) // 2
CONTACT_SIZE = 160
CONTACT_HALF = 80
CONTACT_INSET = 70
CONTACT_SPACE = 180
GRID = 5
GATE_HALF = 65
DIFFUSION_HALF = crosscheck.COLUMN_PITCH // 2 - GATE_HALF
GATE_EXTENSION = 180
CELL_HEIGHT = 3780
RAIL_HALF = 220
PIN_X_PITCH = 480
PIN_Y_PITCH = 420
RAILS = ("VDD", "VSS")
TAP_PCELLS = ("ntap1", "ptap1")
SHAPE_LAYERS = ("Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2")
PIN_LAYERS = ("Metal1", "Metal2")
CUTS = {"Cont": ("GatPoly", "Metal1"), "Via1": ("Metal1", "Metal2")}
DRAWN_LAYERS = ("Activ", "GatPoly", "Cont")


class PlanError(Exception):
    pass


def is_integer(value):
    return type(value) is int


def is_boolean(value):
    return type(value) is bool


def is_string(value):
    return isinstance(value, str)


def is_object(value):
    return isinstance(value, dict)


def is_list(value):
    return isinstance(value, list)


def is_net_list(value):
    return isinstance(value, list) and all(isinstance(item, str) for item in value)


def is_integer_list(value):
    return isinstance(value, list) and all(is_integer(item) for item in value)


def is_integer_or_null(value):
    return value is None or is_integer(value)


def is_layer(value):
    return is_integer_list(value) and len(value) == 2


def is_rect(value):
    return (
        isinstance(value, list) and len(value) == 4 and all(is_integer(item) for item in value)
        and value[0] < value[2] and value[1] < value[3]
    )


def is_rect_list(value):
    return isinstance(value, list) and len(value) > 0 and all(is_rect(item) for item in value)


def is_point(value):
    return isinstance(value, list) and len(value) == 2 and all(is_integer(item) for item in value)


def is_point_list(value):
    return isinstance(value, list) and all(is_point(item) for item in value)


def field(record, key, check, kind, where):
    if not isinstance(record, dict):
        raise PlanError(f"{where} is not an object")
    if key not in record:
        raise PlanError(f"{where} lacks {key}")
    if not check(record[key]):
        raise PlanError(f"{where}.{key} is not {kind}")
    return record[key]


def read_rows(record, where):
    rows = field(record, "rows", is_object, "an object", where)
    read = {}
    for row in crosscheck.ROWS:
        entries = field(rows, row, is_list, "a list", f"{where}.rows")
        read[row] = []
        for index, entry in enumerate(entries):
            where_entry = f"{where}.rows.{row}[{index}]"
            read[row].append({
                "device": field(entry, "device", is_string, "a string", where_entry),
                "ng": field(entry, "ng", is_integer, "an integer", where_entry),
                "column": field(entry, "column", is_integer, "an integer", where_entry),
                "stripes": field(entry, "stripes", is_net_list, "a list of net names", where_entry),
            })
    return read


def read_routing(routing, where):
    read = {
        "generator": field(routing, "generator", is_string, "a string", where),
        "layers": field(routing, "layers", is_net_list, "a list of layer names", where),
        "tracks": field(routing, "tracks", is_integer_list, "a list of integers", where),
        "shortest_on_grid": field(routing, "shortest_on_grid", is_boolean, "true or false", where),
    }
    for key in ("attempts", "rlimit", "rlimit_used", "wire_length", "metal2_segments", "placement"):
        read[key] = field(routing, key, is_integer, "an integer", where)
    read["columns"] = read_columns(routing, where)
    read["rows"] = read_rows(routing, where)
    read["terminals"] = read_terminals(routing, where)
    return read


def read_columns(routing, where):
    read = []
    for index, column in enumerate(field(routing, "columns", is_list, "a list", where)):
        where_column = f"{where}.columns[{index}]"
        read.append({
            "x": field(column, "x", is_integer, "an integer", where_column),
            "half": field(column, "half", is_integer_or_null, "an integer or null", where_column),
        })
    return read


def read_terminals(routing, where):
    read = []
    for index, terminal in enumerate(field(routing, "terminals", is_list, "a list", where)):
        where_terminal = f"{where}.terminals[{index}]"
        row = field(terminal, "row", is_string, "a string", where_terminal)
        if row not in crosscheck.ROWS:
            raise PlanError(f"{where_terminal}.row {row} is not one of {', '.join(crosscheck.ROWS)}")
        read.append({
            "row": row,
            "column": field(terminal, "column", is_integer, "an integer", where_terminal),
            "net": field(terminal, "net", is_string, "a string", where_terminal),
            "positions": field(terminal, "positions", is_integer_list, "a list of integers", where_terminal),
            "contacts": field(terminal, "contacts", is_integer_list, "a list of integers", where_terminal),
            "least": field(terminal, "least", is_integer, "an integer", where_terminal),
        })
    return read


def load_json(path, kind):
    """A plan or a template as JSON, every way of failing to read it a PlanError that names it."""
    try:
        with open(path, encoding="utf-8") as f:
            return json.load(f)
    except OSError as e:
        raise PlanError(f"cannot read {kind} {path}: {e.strerror}")
    except UnicodeDecodeError:
        raise PlanError(f"{kind} {path} is not UTF-8 text")
    except json.JSONDecodeError as e:
        raise PlanError(f"{kind} {path} is not valid JSON: {e}")


def read_plan(path):
    plan = load_json(path, "plan")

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
    read["rows"] = read_rows(placement, where_placement)

    read["routing"] = None
    if "routing" in plan:
        read["routing"] = read_routing(field(plan, "routing", is_object, "an object", where), f"{where}: routing")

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

    # wiring
    shapes = field(plan, "shapes", is_list, "a list", where)
    read["shapes"] = []
    for index, shape in enumerate(shapes):
        where_shape = f"{where}: shapes[{index}]"
        layer = field(shape, "layer", is_string, "a string", where_shape)
        if layer not in SHAPE_LAYERS:
            raise PlanError(f"{where_shape}.layer {layer} is not one of {', '.join(SHAPE_LAYERS)}")
        net = shape.get("net") if layer == "Activ" else field(shape, "net", is_string, "a string", where_shape)
        rect = field(shape, "rect", is_rect, "a rect [x0, y0, x1, y1] of integers with x0 < x1 and y0 < y1", where_shape)
        read["shapes"].append({"layer": layer, "net": net, "rect": tuple(rect)})
    pins = field(plan, "pins", is_list, "a list", where)
    read["pins"] = []
    for index, pin in enumerate(pins):
        where_pin = f"{where}: pins[{index}]"
        layer = field(pin, "layer", is_string, "a string", where_pin)
        if layer not in PIN_LAYERS:
            raise PlanError(f"{where_pin}.layer {layer} is not one of {', '.join(PIN_LAYERS)}")
        read["pins"].append({
            "name": field(pin, "name", is_string, "a string", where_pin),
            "layer": layer,
            "rects": [tuple(rect) for rect in field(pin, "rects", is_rect_list, "a non-empty list of rects", where_pin)],
            "label": tuple(field(pin, "label", is_point, "a point [x, y] of integers", where_pin)),
            "access": [tuple(point) for point in field(pin, "access", is_point_list, "a list of points [x, y]", where_pin)],
        })
    return read


def read_template(path):
    """The rules and Via1 definitions that the column rules and the access and contact recounts need, and
    the layers that a drawing is read on, from the row template."""
    template = load_json(path, "template")
    where = f"template {path}"
    rules = field(template, "rules", is_object, "an object", where)
    read = {}
    for name in ("M1.b", "M1.c1", "M2.b", "V1.b", "Act.b", "Cnt.a", "Cnt.c", "Cnt.f", "Gat.a", "Gat.b", "Gat.d", "pSD.c"):
        rule = field(rules, name, is_object, "an object", f"{where}: rules")
        read[name] = field(rule, "value", is_integer, "an integer", f"{where}: rules.{name}")
    psd = field(template, "psd", is_object, "an object", where)
    read["psd side"] = field(psd, "side", is_integer, "an integer", f"{where}: psd")
    layers = field(template, "layers", is_object, "an object", where)
    read["layers"] = {name: tuple(field(layers, name, is_layer, "a layer [number, datatype]", f"{where}: layers"))
                      for name in DRAWN_LAYERS}
    vias = field(template, "via1", is_object, "an object", where)
    if not vias:
        raise PlanError(f"{where}: via1 is empty")
    read["via1"] = {}
    for name, via in vias.items():
        read["via1"][name] = {layer: tuple(field(via, layer, is_rect, "a rect", f"{where}: via1.{name}"))
                              for layer in ("Metal1", "Via1", "Metal2")}
    return read


def read_outputs(path):
    """Ports that the CDL's *.PININFO line gives direction O. A CDL without the line has none."""
    outputs = set()
    try:
        with open(path, encoding="utf-8") as f:
            lines = f.read().splitlines()
    except (OSError, UnicodeDecodeError) as e:
        raise crosscheck.CdlError(f"cannot read CDL {path}: {getattr(e, 'strerror', None) or e}")
    for number, line in enumerate(lines, start=1):
        words = line.split()
        if not words or words[0].upper() != "*.PININFO":
            continue
        for word in words[1:]:
            name, _, direction = word.rpartition(":")
            if not name or direction.upper() not in ("I", "O", "B"):
                raise crosscheck.CdlError(f"{path}:{number}: *.PININFO entry {word} is not NAME:I, NAME:O or NAME:B")
            if direction.upper() == "O":
                outputs.add(name)
    return outputs


def check_rows(rows, cell, problems):
    known = {device.name: device for device in cell.devices}
    placed = {}
    last_column = 0
    breaks = 0

    for row in crosscheck.ROWS:
        previous = None
        for entry in rows[row]:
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

    # an unrouted plan has no wiring, and wiring is only checked with its routing record
    if plan["routing"] is not None and routed is None:
        problems.append("placement.routed_sites is null, a routed plan records its width in sites there")
    if plan["routing"] is None and (plan["shapes"] or plan["pins"]):
        problems.append("the plan draws shapes or pins but has no routing object, so its wiring cannot be checked")


def column_rules(template):
    """Distances between solved columns, from the PCells' contact pitch and the kit's rules."""
    half = crosscheck.COLUMN_PITCH // 2
    edge = template["Cnt.c"] + template["Cnt.a"] // 2
    reach = half + edge
    return {
        "pitch": crosscheck.COLUMN_PITCH,
        "half": half,
        "edge": edge,
        "reach": reach,
        "contact gate": template["Gat.a"] // 2 + template["Cnt.f"] + template["Cnt.a"] // 2,
        "gates": template["Gat.a"] + template["Gat.b"],
        "end cap": reach + template["Gat.a"] // 2 + template["Gat.d"],
        "break": 2 * edge + template["Act.b"],
        "margin": {
            "nmos": (template["Act.b"] // 2, "half of Act.b"),
            "pmos": (template["pSD.c"] - template["psd side"], "pSD.c less the template's pSD side"),
        },
    }


def column_map(plan):
    """x of each half-column that routing.columns names, the first entry where a half-column repeats."""
    xs = {}
    for column in plan["routing"]["columns"]:
        if column["half"] is not None:
            xs.setdefault(column["half"], column["x"])
    return xs


def used_halves(rows):
    halves = set()
    for row in crosscheck.ROWS:
        for entry in rows[row]:
            first = 2 * entry["column"] + 1
            halves.update(range(first, first + 2 * entry["ng"] + 1))
    return halves


def check_columns(plan, problems):
    """The column list's own order and entries. Gives the x of every half-column, or None when one that the
    routed rows use has no column, since nothing placed can be checked then."""
    columns = plan["routing"]["columns"]
    used = used_halves(plan["routing"]["rows"])
    named = set()
    for index, column in enumerate(columns):
        x, half = column["x"], column["half"]
        name = f"routing.columns[{index}]"
        if x % GRID:
            problems.append(f"{name} is at x {x}, off the {GRID} nm grid")
        if index > 0 and x <= columns[index - 1]["x"]:
            problems.append(f"{name} is at x {x}, not right of routing.columns[{index - 1}] at x {columns[index - 1]['x']}")
        if half is None:
            continue
        if half in named:
            problems.append(f"{name} repeats half-column {half}")
        elif half not in used:
            problems.append(f"{name} names half-column {half}, where the routed rows have neither a stripe nor a gate")
        named.add(half)

    missing = sorted(used - named)
    if missing:
        problems.append(f"routing.columns has no column for half-column{'s' if len(missing) > 1 else ''} "
                        f"{', '.join(str(half) for half in missing)} of the routed rows")
        return None
    return column_map(plan)


def check_span(plan, xs, rules, problems):
    width = plan["width"]
    for index, column in enumerate(plan["routing"]["columns"]):
        if not 0 < column["x"] < width:
            problems.append(f"routing.columns[{index}] is at x {column['x']}, outside the cell's width {width}")
    if xs is None:
        return

    # row ends
    edge = rules["edge"]
    for row in crosscheck.ROWS:
        entries = plan["routing"]["rows"][row]
        if not entries:
            continue
        margin, rule = rules["margin"][row]
        first, last = entries[0], entries[-1]
        stripe = 2 * first["column"] + 1
        space = xs[stripe] - edge
        if space < margin:
            problems.append(f"row {row}: the Activ of {first['device']} starts {space} nm from the left side, at its stripe "
                            f"on half-column {stripe} (x {xs[stripe]}), less than {margin} ({rule})")
        stripe = 2 * (last["column"] + last["ng"]) + 1
        space = width - xs[stripe] - edge
        if space < margin:
            problems.append(f"row {row}: the Activ of {last['device']} ends {space} nm from the right side, at its stripe "
                            f"on half-column {stripe} (x {xs[stripe]}), less than {margin} ({rule})")


def shared_stripe_problems(left, right, stripe, xs, contacted, rules):
    """What breaks the rules at a stripe shared by two devices, each given as (name, finger width)."""
    (left_name, left_finger), (right_name, right_finger) = left, right
    left_gate, right_gate = stripe - 1, stripe + 1
    span = xs[right_gate] - xs[left_gate]
    distances = {left_name: xs[stripe] - xs[left_gate], right_name: xs[right_gate] - xs[stripe]}
    gates = {left_name: left_gate, right_name: right_gate}
    pair = f"{left_name} and {right_name} share the stripe at half-column {stripe}"
    between = f"their gates at half-columns {left_gate} and {right_gate} are {span} nm apart"
    problems = []

    # one Activ
    if span > 2 * rules["reach"]:
        problems.append(f"{pair}, and {between}, more than {2 * rules['reach']}, where the PCells' Activs no longer meet")

    # gates
    if left_finger != right_finger:
        if span < rules["end cap"]:
            problems.append(f"{pair} with fingers of {left_finger} and {right_finger} nm, and {between}, less than "
                            f"{rules['end cap']}, so the narrower gate's end cap comes within Gat.d of the wider Activ")
    elif not contacted and span < rules["gates"]:
        problems.append(f"{pair} without contacts, and {between}, less than {rules['gates']} (Gat.b)")
    if not contacted:
        return problems

    # contacts
    for name in (left_name, right_name):
        if distances[name] < rules["contact gate"]:
            problems.append(f"{pair}, whose contacts lie {distances[name]} nm from the gate of {name} at half-column "
                            f"{gates[name]}, less than {rules['contact gate']} (Cnt.f)")
    half = rules["half"]
    if left_finger == right_finger:
        if half not in distances.values():
            problems.append(f"{pair}, which lies {distances[left_name]} and {distances[right_name]} nm from their gates at "
                            f"half-columns {left_gate} and {right_gate}, so its contacts are on neither PCell's contact column "
                            f"{half} nm from a gate")
    else:
        wider = left_name if left_finger > right_finger else right_name
        if distances[wider] != half:
            problems.append(f"{pair}, which lies {distances[wider]} nm from the gate of the wider {wider} at half-column "
                            f"{gates[wider]}, so its contacts are not on that PCell's contact column {half} nm from the gate")
    return problems


def check_device_columns(plan, cell, xs, rules, problems):
    known = {device.name: device for device in cell.devices}
    contacted = {(record["row"], record["column"]) for record in plan["routing"]["terminals"] if record["contacts"]}
    pitch, half = rules["pitch"], rules["half"]

    for row in crosscheck.ROWS:
        entries = plan["routing"]["rows"][row]

        # neighbours
        shared = set()
        for previous, entry in zip(entries, entries[1:]):
            end = previous["column"] + previous["ng"]
            stripe, start = 2 * end + 1, 2 * entry["column"] + 1
            if start == stripe:
                shared.add(stripe)
                left, right = known.get(previous["device"]), known.get(entry["device"])
                if left is not None and right is not None and stripe - 1 in xs and stripe + 1 in xs:
                    found = shared_stripe_problems((left.name, left.w // left.ng), (right.name, right.w // right.ng),
                                                   stripe, xs, (row, end) in contacted, rules)
                    problems += [f"row {row}: {problem}" for problem in found]
            elif start > stripe and xs[start] - xs[stripe] < rules["break"]:
                problems.append(f"row {row}: {previous['device']} and {entry['device']} have a break between their stripes at "
                                f"half-columns {stripe} and {start}, {xs[start] - xs[stripe]} nm apart, less than "
                                f"{rules['break']} (Act.b between their Activs)")

        # fingers
        for entry in entries:
            name = entry["device"]
            first = 2 * entry["column"] + 1
            last = first + 2 * entry["ng"]
            for gate in range(first + 1, last - 2, 2):
                apart = xs[gate + 2] - xs[gate]
                if apart != pitch:
                    problems.append(f"row {row}: {name} has its gates at half-columns {gate} and {gate + 2} {apart} nm apart, "
                                    f"where its PCell draws them {pitch} apart")
            for stripe in range(first, last + 1, 2):
                if stripe in shared:
                    continue
                for gate in (stripe - 1, stripe + 1):
                    if not first < gate < last:
                        continue
                    distance = xs[gate] - xs[stripe] if gate > stripe else xs[stripe] - xs[gate]
                    if distance != half:
                        problems.append(f"row {row}: {name} has its stripe at half-column {stripe} {distance} nm from its gate "
                                        f"at half-column {gate}, where its PCell draws it {half} away")


def half_nm(value):
    # a box of odd width has its centre half a nanometre off the grid
    halves = round(2 * value)
    return halves // 2 if halves % 2 == 0 else halves / 2


def read_drawing(path, cell_name, layers):
    """Centres (x, y) of the drawn gates, GatPoly over Activ, and of the Cont on the devices' Activ."""
    # open it once first, because KLayout names a missing file by its errno alone
    try:
        with open(path, "rb"):
            pass
    except OSError as e:
        raise PlanError(f"cannot read GDS {path}: {e.strerror}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as e:
        raise PlanError(f"cannot read GDS {path}: {str(e).removesuffix(' in Layout.read')}")
    cell = layout.cell(cell_name)
    if cell is None:
        raise PlanError(f"GDS {path} holds no cell {cell_name}")

    def region(name):
        return db.Region(cell.begin_shapes_rec(layout.layer(*layers[name])))

    def centres(found):
        scale = layout.dbu * 1000
        return [(half_nm(scale * (box.left + box.right) / 2), half_nm(scale * (box.bottom + box.top) / 2))
                for box in (polygon.bbox() for polygon in found.each())]

    # the tap strips carry Cont on Activ as well, but no gate
    activ, poly = region("Activ"), region("GatPoly")
    return {"gates": centres(poly & activ), "contacts": centres(region("Cont").interacting(activ.interacting(poly)))}


def row_at(y):
    return "nmos" if y < ROW_SPLIT else "pmos"


def nearest_halves(drawn, halves, xs):
    """Each drawn x under the half-column whose recorded x is nearest, the left one on a tie."""
    found = {half: [] for half in halves}
    for x in drawn:
        if halves:
            found[min(halves, key=lambda half: (abs(xs[half] - x), half))].append(x)
    return found


def check_drawing(plan, drawing, xs, problems):
    contacted = {(record["row"], record["column"]) for record in plan["routing"]["terminals"] if record["contacts"]}
    for row in crosscheck.ROWS:
        entries = plan["routing"]["rows"][row]
        stripes = sorted({2 * (entry["column"] + s) + 1 for entry in entries for s in range(entry["ng"] + 1)})
        gates = sorted({2 * (entry["column"] + s) + 2 for entry in entries for s in range(entry["ng"])})
        drawn_gates = sorted(x for x, y in drawing["gates"] if row_at(y) == row)
        drawn_contacts = sorted({x for x, y in drawing["contacts"] if row_at(y) == row})

        # gates
        unexplained = []
        for half, drawn in nearest_halves(drawn_gates, gates, xs).items():
            drawn.sort(key=lambda x: abs(x - xs[half]))
            if not drawn:
                problems.append(f"row {row}: the GDS draws no gate for half-column {half}, which routing.columns records "
                                f"at x {xs[half]}")
            elif drawn[0] != xs[half]:
                problems.append(f"row {row}: the GDS draws the gate of half-column {half} at x {drawn[0]}, where "
                                f"routing.columns records x {xs[half]}")
            unexplained += [(x, half) for x in drawn[1:]]
        if not gates:
            unexplained = [(x, None) for x in drawn_gates]
        for x, half in sorted(unexplained):
            nearest = "" if half is None else f", the nearest being half-column {half} at x {xs[half]}"
            problems.append(f"row {row}: the GDS draws a gate at x {x}, which no gate half-column of the row records{nearest}")

        # stripe contacts
        for half, drawn in nearest_halves(drawn_contacts, stripes, xs).items():
            for x in drawn:
                if x != xs[half]:
                    problems.append(f"row {row}: the GDS draws contacts of the stripe on half-column {half} at x {x}, "
                                    f"where routing.columns records x {xs[half]}")
            if not drawn and (row, (half - 1) // 2) in contacted:
                problems.append(f"row {row}: the GDS draws no contact on the stripe of half-column {half}, which "
                                f"routing.terminals contacts and routing.columns records at x {xs[half]}")
        if not stripes:
            problems += [f"row {row}: the GDS draws a contact on Activ at x {x}, in a row without stripes" for x in drawn_contacts]


def placed_origins(placed):
    return {name: (ORIGIN_X + crosscheck.COLUMN_PITCH * entry["column"], f"column {entry['column']} puts")
            for name, entry in placed.items()}


def routed_origins(placed, xs, rules):
    origins = {}
    for name, entry in placed.items():
        gate = 2 * entry["column"] + 2
        if gate in xs:
            origins[name] = (xs[gate] - rules["reach"], f"its first gate at half-column {gate} (x {xs[gate]}) puts")
    return origins


def check_devices(plan, cell, origins, problems):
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
        if name in origins:
            x, cause = origins[name]
            if entry["x"] != x:
                problems.append(f"{name} has x {entry['x']} in devices, {cause} it at {x}")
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


def routed_stripes(plan, cell):
    known = {device.name: device for device in cell.devices}
    xs = column_map(plan)
    for row in crosscheck.ROWS:
        for entry in plan["routing"]["rows"][row]:
            device = known.get(entry["device"])
            if device is None:
                continue
            finger = device.w // device.ng
            bottom = NMOS_TOP - finger if row == "nmos" else PMOS_BOTTOM
            for s, net in enumerate(entry["stripes"]):
                column = entry["column"] + s
                if 2 * column + 1 not in xs:
                    continue
                gate = xs.get(2 * column + 2) if s + 1 < len(entry["stripes"]) else None
                yield device, column, net, xs[2 * column + 1], (bottom, bottom + finger), gate


def device_items(plan, cell):
    # a routed plan carries the diffusion contacts and their Metal1 in its shapes, the PCells draw neither
    items = []
    for device, _, _, _, (bottom, top), gate in routed_stripes(plan, cell):
        if gate is not None:
            items.append(("GatPoly", device.gate, (gate - GATE_HALF, bottom - GATE_EXTENSION, gate + GATE_HALF, top + GATE_EXTENSION)))

    # rails
    items.append(("Metal1", "VSS", (0, -RAIL_HALF, plan["width"], RAIL_HALF)))
    items.append(("Metal1", "VDD", (0, CELL_HEIGHT - RAIL_HALF, plan["width"], CELL_HEIGHT + RAIL_HALF)))
    return items


def touch(a, b):
    return a[0] <= b[2] and b[0] <= a[2] and a[1] <= b[3] and b[1] <= a[3]


def overlap(a, b):
    return a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]


def check_connectivity(plan, cell, problems):
    nets = set(cell.ports) | {net for d in cell.devices for net in (d.drain, d.gate, d.source, d.bulk)}
    for index, shape in enumerate(plan["shapes"]):
        if shape["layer"] != "Activ" and shape["net"] not in nets:
            problems.append(
                f"shapes[{index}] on {shape['layer']} at {list(shape['rect'])} has net {shape['net']}, which is not a net of the CDL"
            )

    items = device_items(plan, cell)
    items += [(s["layer"], s["net"], s["rect"]) for s in plan["shapes"] if s["layer"] != "Activ"]
    by_layer = {}
    for i, item in enumerate(items):
        by_layer.setdefault(item[0], []).append(i)
    for members in by_layer.values():
        members.sort(key=lambda i: items[i][2][0])

    parent = list(range(len(items)))

    def find(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i

    # joins, kept with the corner of their common area
    joins = []

    def join(i, j):
        a, b = items[i][2], items[j][2]
        joins.append((i, j, (max(a[0], b[0]), max(a[1], b[1]))))
        parent[find(i)] = find(j)

    for members in by_layer.values():
        for k, i in enumerate(members):
            for j in members[k + 1:]:
                if items[j][2][0] > items[i][2][2]:
                    break
                if touch(items[i][2], items[j][2]):
                    join(i, j)
    for cut, layers in CUTS.items():
        for i in by_layer.get(cut, []):
            for layer in layers:
                for j in by_layer.get(layer, []):
                    if overlap(items[i][2], items[j][2]):
                        join(i, j)

    # nets that touch
    links = {}
    for i, j, point in joins:
        a, b = sorted((items[i][1], items[j][1]))
        if a != b:
            links.setdefault(find(i), {}).setdefault((a, b), point)
    members = {}
    for i, (_, net, _) in enumerate(items):
        members.setdefault(find(i), set()).add(net)
    for root, found in links.items():
        joined = sorted(members[root])
        for k, a in enumerate(joined):
            for b in joined[k + 1:]:
                if (a, b) in found:
                    x, y = found[a, b]
                    problems.append(f"nets {a} and {b} touch at ({x}, {y})")
                else:
                    path = net_path(found, a, b)
                    problems.append(f"nets {a} and {b} are joined through {' and '.join(path[1:-1])}")

    # nets in pieces
    parts = {}
    for i, (_, net, rect) in enumerate(items):
        parts.setdefault(net, {}).setdefault(find(i), (rect[0], rect[1]))
    for net in sorted(parts):
        if len(parts[net]) > 1:
            corners = ", ".join(f"({x}, {y})" for x, y in parts[net].values())
            problems.append(f"net {net} is split into {len(parts[net])} parts, at {corners}")


def snap(value):
    # the kit's PCells truncate to the grid (GridFix), they do not round
    return GRID * math.floor(value / GRID + 1e-9)


def contact_bottoms(bottom, finger):
    # a finger under 300 nm still gets one centred contact, so a count of 0 is taken as 1
    count = math.floor((finger - 2 * CONTACT_INSET + CONTACT_SPACE) / (CONTACT_SIZE + CONTACT_SPACE) + 1e-6)
    if count <= 1:
        return [bottom + snap((finger - CONTACT_SIZE) / 2)]
    space = (finger - 2 * CONTACT_INSET - CONTACT_SIZE * count) / (count - 1)
    return [bottom + snap(CONTACT_INSET + k * (CONTACT_SIZE + space)) for k in range(count)]


def stripe_terminals(plan, cell):
    """Each diffusion stripe of the routed rows once, by row and column. A stripe that two devices share
    offers the wider finger's contact positions."""
    terminals = {}
    for device, column, net, x, (bottom, top), _ in routed_stripes(plan, cell):
        terminal = terminals.setdefault((device.row, column), {"net": net, "x": x, "bottom": bottom, "top": top})
        if top - bottom > terminal["top"] - terminal["bottom"]:
            terminal.update(bottom=bottom, top=top)
    for terminal in terminals.values():
        x = terminal["x"]
        terminal["spots"] = [(x - CONTACT_HALF, y, x + CONTACT_HALF, y + CONTACT_SIZE)
                             for y in contact_bottoms(terminal["bottom"], terminal["top"] - terminal["bottom"])]
        terminal["positions"] = [y + CONTACT_HALF for _, y, _, _ in terminal["spots"]]
    return terminals


def least_contacts(net, positions, others, ports, outputs):
    if net in RAILS or net in outputs:
        return (positions + 1) // 2
    if net not in ports and others == 0:
        return 0
    return 1


def check_terminals(plan, cell, outputs, problems):
    terminals = stripe_terminals(plan, cell)
    stripes_of = {}
    for terminal in terminals.values():
        stripes_of[terminal["net"]] = stripes_of.get(terminal["net"], 0) + 1
    gates = [device.gate for device in cell.devices]

    # records
    records = {}
    for index, record in enumerate(plan["routing"]["terminals"]):
        key = (record["row"], record["column"])
        name = f"routing.terminals[{index}]"
        if key in records:
            problems.append(f"{name} repeats the {key[0]} terminal at column {key[1]}")
        elif key not in terminals:
            problems.append(f"{name} is a {key[0]} terminal at column {key[1]}, where the routed rows have no stripe")
        else:
            records[key] = (name, record)

    # diffusion contacts
    taken = {key: set() for key in terminals}
    for index, shape in enumerate(plan["shapes"]):
        if shape["layer"] != "Cont":
            continue
        rect = shape["rect"]
        for (row, column), terminal in terminals.items():
            area = (terminal["x"] - DIFFUSION_HALF, terminal["bottom"], terminal["x"] + DIFFUSION_HALF, terminal["top"])
            if not overlap(rect, area):
                continue
            where = f"shapes[{index}] (Cont of net {shape['net']} at {list(rect)})"
            if rect not in terminal["spots"]:
                problems.append(f"{where} lies on the {row} stripe at column {column} but at none of its contact positions, "
                                f"centres y {terminal['positions']}")
            elif shape["net"] != terminal["net"]:
                problems.append(f"{where} lies on the {row} stripe at column {column}, which is net {terminal['net']}")
            else:
                taken[row, column].add(terminal["spots"].index(rect))

    for key in sorted(terminals):
        terminal = terminals[key]
        net = terminal["net"]
        what = f"the {key[0]} terminal at column {key[1]} (net {net})"
        contacts = sorted(taken[key])
        others = stripes_of[net] - 1 + gates.count(net)
        least = least_contacts(net, len(terminal["positions"]), others, cell.ports, outputs)

        # against the record
        if key not in records:
            problems.append(f"routing.terminals has no record of {what}")
        else:
            name, record = records[key]
            for item, value in (("net", net), ("positions", terminal["positions"]), ("contacts", contacts), ("least", least)):
                if record[item] != value:
                    problems.append(f"{name} records {item} {record[item]}, the recount gives {value}")

        # run and count
        if contacts and contacts[-1] - contacts[0] + 1 != len(contacts):
            problems.append(f"{what} takes contacts {contacts}, which are not one unbroken run")
        if not contacts and least > 0:
            reason = "has other terminals" if others else "is a port"
            problems.append(f"{what} takes no contact, though net {net} {reason}")
        elif len(contacts) < least:
            problems.append(f"{what} takes {len(contacts)} of its {len(terminal['positions'])} contact positions, "
                            f"fewer than its least {least}")


def covered(box, rects):
    pieces = [box]
    for rect in rects:
        rest = []
        for piece in pieces:
            if not overlap(piece, rect):
                rest.append(piece)
                continue
            x0, y0, x1, y1 = piece
            if x0 < rect[0]:
                rest.append((x0, y0, rect[0], y1))
                x0 = rect[0]
            if rect[2] < x1:
                rest.append((rect[2], y0, x1, y1))
                x1 = rect[2]
            if y0 < rect[1]:
                rest.append((x0, y0, x1, rect[1]))
            if rect[3] < y1:
                rest.append((x0, rect[3], x1, y1))
        pieces = rest
    return not pieces


def check_contact_metal(plan, template, problems):
    width = plan["width"]
    metal1 = {"VSS": [(0, -RAIL_HALF, width, RAIL_HALF)], "VDD": [(0, CELL_HEIGHT - RAIL_HALF, width, CELL_HEIGHT + RAIL_HALF)]}
    for shape in plan["shapes"]:
        if shape["layer"] == "Metal1":
            metal1.setdefault(shape["net"], []).append(shape["rect"])

    # M1.c1 holds on one pair of opposite sides, M1.c (0) on the other
    reach = template["M1.c1"]
    for index, shape in enumerate(plan["shapes"]):
        if shape["layer"] != "Cont":
            continue
        x0, y0, x1, y1 = shape["rect"]
        rects = metal1.get(shape["net"], [])
        if not (covered((x0 - reach, y0, x1 + reach, y1), rects) or covered((x0, y0 - reach, x1, y1 + reach), rects)):
            problems.append(f"shapes[{index}] (Cont of net {shape['net']} at {list(shape['rect'])}) has no Metal1 of its net "
                            f"over it reaching {reach} nm (M1.c1) past two opposite sides")


def net_path(links, start, goal):
    neighbours = {}
    for a, b in links:
        neighbours.setdefault(a, []).append(b)
        neighbours.setdefault(b, []).append(a)
    previous = {start: None}
    queue = [start]
    for net in queue:
        for other in sorted(neighbours.get(net, [])):
            if other not in previous:
                previous[other] = net
                queue.append(other)
    path = [goal]
    while previous[path[-1]] is not None:
        path.append(previous[path[-1]])
    return path[::-1]


def metal2_lines(shapes):
    """Straight Metal2 lines: rects of one direction and one cross extent that overlap along it are one line."""
    rects = [shape["rect"] for shape in shapes if shape["layer"] == "Metal2"]
    parent = list(range(len(rects)))

    def find(i):
        while parent[i] != i:
            i = parent[i]
        return i

    def along(rect):
        x0, y0, x1, y1 = rect
        return "vertical" if y1 - y0 >= x1 - x0 else "horizontal"

    for i, a in enumerate(rects):
        for j in range(i):
            b = rects[j]
            if along(a) != along(b):
                continue
            same = (a[0], a[2]) == (b[0], b[2]) if along(a) == "vertical" else (a[1], a[3]) == (b[1], b[3])
            if same and overlap(a, b):
                parent[find(i)] = find(j)
    return len({find(i) for i in range(len(rects))})


def check_records(plan, problems):
    routing = plan["routing"]
    length = 0
    for shape in plan["shapes"]:
        x0, y0, x1, y1 = shape["rect"]
        if shape["layer"] == "Metal1":
            length += max(x1 - x0, y1 - y0) - min(x1 - x0, y1 - y0)
    segments = metal2_lines(plan["shapes"])
    if routing["wire_length"] != length:
        problems.append(f"routing.wire_length is {routing['wire_length']}, the Metal1 shapes add up to {length}")
    if routing["metal2_segments"] != segments:
        problems.append(f"routing.metal2_segments is {routing['metal2_segments']}, the plan has {segments} Metal2 lines")


def distance2(a, b):
    dx = max(0, b[0] - a[2], a[0] - b[2])
    dy = max(0, b[1] - a[3], a[1] - b[3])
    return dx * dx + dy * dy


def moved(rect, x, y):
    return (rect[0] + x, rect[1] + y, rect[2] + x, rect[3] + y)


def access_points(plan, net, template):
    """Pin grid points inside the cell that the net's Metal1 covers and where one of the technology LEF's Via1
    fits: its Metal1 landing M1.b from other nets' Metal1 and the rails, its cut V1.b from every Via1 of the
    cell, its Metal2 landing M2.b from other nets' Metal2."""
    width = plan["width"]
    shapes = [(s["layer"], s["net"], s["rect"]) for s in plan["shapes"]]
    shapes += [("Metal1", "VSS", (0, -RAIL_HALF, width, RAIL_HALF)),
               ("Metal1", "VDD", (0, CELL_HEIGHT - RAIL_HALF, width, CELL_HEIGHT + RAIL_HALF))]
    space = {"Metal1": template["M1.b"] ** 2, "Via1": template["V1.b"] ** 2, "Metal2": template["M2.b"] ** 2}
    points = []
    for y in range(PIN_Y_PITCH, CELL_HEIGHT, PIN_Y_PITCH):
        for x in range(PIN_X_PITCH, width, PIN_X_PITCH):
            if not any(layer == "Metal1" and name == net and r[0] <= x <= r[2] and r[1] <= y <= r[3]
                       for layer, name, r in shapes):
                continue
            for via in template["via1"].values():
                landing = {layer: moved(via[layer], x, y) for layer in ("Metal1", "Via1", "Metal2")}
                if all(distance2(r, landing[layer]) >= space[layer] for layer, name, r in shapes
                       if layer in landing and (layer == "Via1" or name != net)):
                    points.append((x, y))
                    break
    return points


def check_access(plan, template, problems):
    for pin in plan["pins"]:
        found = access_points(plan, pin["name"], template)
        if sorted(found) != sorted(pin["access"]):
            problems.append(f"pin {pin['name']} records access points {[list(p) for p in pin['access']]}, "
                            f"the shapes give {[list(p) for p in found]}")
        if len(found) < 2:
            problems.append(f"pin {pin['name']} has {len(found)} access point{'s' if len(found) != 1 else ''}, "
                            f"fewer than two")


def check_pins(plan, cell, problems):
    drawn = {(shape["layer"], shape["net"], shape["rect"]) for shape in plan["shapes"]}
    ports = [port for port in cell.ports if port not in RAILS]
    width = plan["width"]
    pinned = set()
    for index, pin in enumerate(plan["pins"]):
        name = pin["name"]
        if name not in ports:
            problems.append(f"pins[{index}] is named {name}, which is not a signal port of the CDL")
            continue
        if name in pinned:
            problems.append(f"port {name} has more than one pin")
            continue
        pinned.add(name)

        # label on the grid and on the pin
        x, y = pin["label"]
        if x % PIN_X_PITCH != 0 or not 0 < x < width:
            problems.append(f"pin {name} has its label at x {x}, off the {PIN_X_PITCH} nm pin grid strictly inside width {width}")
        if y % PIN_Y_PITCH != 0:
            problems.append(f"pin {name} has its label at y {y}, off the {PIN_Y_PITCH} nm pin grid")
        if not any(x0 <= x <= x1 and y0 <= y <= y1 for x0, y0, x1, y1 in pin["rects"]):
            problems.append(f"pin {name} has its label at ({x}, {y}), on none of its rects")

        for rect in pin["rects"]:
            if (pin["layer"], name, rect) not in drawn:
                problems.append(f"pin {name} has rect {list(rect)}, which is not a {pin['layer']} shape of net {name}")

    for port in ports:
        if port not in pinned:
            problems.append(f"port {port} has no pin")


def check(plan_path, cdl_path, time_limit, template_path, gds_path=None):
    plan = read_plan(plan_path)
    template = read_template(template_path)
    drawing = None if gds_path is None else read_drawing(gds_path, plan["cell"], template["layers"])
    cell = crosscheck.read_cdl(cdl_path)
    outputs = read_outputs(cdl_path)
    problems = []
    if plan["cell"] != cell.name:
        problems.append(f"cell is {plan['cell']}, the CDL holds {cell.name}")

    placed, last_column, breaks = check_rows(plan["rows"], cell, problems)
    check_figures(plan, last_column, breaks, problems)
    check_baseline(plan, cell, problems)
    if plan["routing"] is None:
        check_devices(plan, cell, placed_origins(placed), problems)
        if drawing is not None:
            problems.append("the plan has no routing.columns to compare with the GDS")
    else:
        found = []
        routed, _, _ = check_rows(plan["routing"]["rows"], cell, found)
        problems += [f"routing.rows: {problem}" for problem in found]
        rules = column_rules(template)
        xs = check_columns(plan, problems)
        check_span(plan, xs, rules, problems)
        check_devices(plan, cell, {} if xs is None else routed_origins(routed, xs, rules), problems)
        if xs is not None:
            check_device_columns(plan, cell, xs, rules, problems)
            check_connectivity(plan, cell, problems)
            check_terminals(plan, cell, outputs, problems)
            if drawing is not None:
                check_drawing(plan, drawing, xs, problems)
        check_contact_metal(plan, template, problems)
        check_records(plan, problems)
        check_pins(plan, cell, problems)
        check_access(plan, template, problems)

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
    return plan, cell.name, problems, proof


def main(argv=None):
    parser = argparse.ArgumentParser(prog="plan_check.py")
    parser.add_argument("--plan", required=True)
    parser.add_argument("--cdl", required=True)
    parser.add_argument("--template", required=True, help="the row template, for the rules and Via1 of the recounts")
    parser.add_argument("--time", type=float, default=10.0, help="CP-SAT deterministic time limit in seconds")
    parser.add_argument("--gds", help="a drawing of the plan, whose gates and stripe contacts must lie on the recorded columns")
    options = parser.parse_args(argv)
    if not options.time > 0:
        print("plan check: --time must be positive", file=sys.stderr)
        return 2

    try:
        plan, name, problems, proof = check(options.plan, options.cdl, options.time, options.template, options.gds)
    except (PlanError, crosscheck.CrosscheckError) as e:
        print(f"plan check: {e}", file=sys.stderr)
        return 2

    for problem in problems:
        print(f"plan check {name}: {problem}")
    if problems:
        print(f"plan check {name}: {len(problems)} problem{'s' if len(problems) > 1 else ''}")
        return 1
    routed = ""
    if plan["routing"] is not None:
        routed = f"routed at {plan['routed_sites']} sites, wire length {plan['routing']['wire_length']} nm, "
        if options.gds is not None:
            routed += "columns as drawn, "
    print(
        f"plan check {name}: ok (sites {proof['sites']}, breaks {proof['breaks']}, {routed}"
        f"CP-SAT {proof['sites']}/{proof['breaks']} in {proof['deterministic_time']:.6f} s deterministic)"
    )
    return 0


if __name__ == "__main__":
    sys.exit(main())
