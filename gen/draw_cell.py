import json
import os
import sys

import klayout.db as db

PCELLS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos", "ntap1": None, "ptap1": None}
ORIENTS = {"R0": db.Trans.R0, "R180": db.Trans.R180, "MX": db.Trans.M0, "MY": db.Trans.M90}
GRID = 5
FINGER_MIN = 150
LENGTH_MIN = 130
DRAWN_LAYERS = ("Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2")
PIN_LAYERS = ("Metal1", "Metal2")

# annotation left by the kit's pcells: pin boxes on every diffusion stripe and device names
PCELL_ANNOTATION = ((8, 2), (5, 2), (63, 0))


class PlanError(Exception):
    pass


def need(record, key, kind, where):
    if key not in record:
        raise PlanError(f"{where}: missing field '{key}'")
    value = record[key]
    if kind is int and isinstance(value, bool):
        raise PlanError(f"{where}: field '{key}' must be an integer")
    if not isinstance(value, kind):
        raise PlanError(f"{where}: field '{key}' must be {kind.__name__}, not {type(value).__name__}")
    return value


def only(record, keys, where):
    extra = sorted(set(record) - set(keys))
    if extra:
        raise PlanError(f"{where}: unknown field(s) {', '.join(extra)}")


def check_rect(rect, where):
    if not isinstance(rect, list) or len(rect) != 4 or not all(isinstance(v, int) and not isinstance(v, bool) for v in rect):
        raise PlanError(f"{where}: a rect is four integers [x0, y0, x1, y1] in nm")
    if rect[0] >= rect[2] or rect[1] >= rect[3]:
        raise PlanError(f"{where}: rect {rect} is empty or reversed")
    if any(v % GRID for v in rect):
        raise PlanError(f"{where}: rect {rect} is off the {GRID} nm grid")
    return rect


def read_plan(path):
    try:
        with open(path, encoding="utf-8") as handle:
            plan = json.load(handle)
    except OSError as error:
        raise PlanError(f"cannot read plan {path}: {error.strerror}")
    except json.JSONDecodeError as error:
        raise PlanError(f"{path}: not JSON (line {error.lineno}: {error.msg})")
    if not isinstance(plan, dict):
        raise PlanError(f"{path}: the plan must be a JSON object")

    only(plan, ("format", "cell", "width", "source", "devices", "shapes", "pins", "notes", "placement", "routing"), path)
    if need(plan, "format", str, path) != "crimux-plan-1":
        raise PlanError(f"{path}: format '{plan['format']}' is not crimux-plan-1")
    need(plan, "cell", str, path)
    need(plan, "width", int, path)
    if "routing" in plan:
        need(plan, "routing", dict, path)

    for index, device in enumerate(need(plan, "devices", list, path)):
        where = f"{path}: devices[{index}]"
        if not isinstance(device, dict):
            raise PlanError(f"{where}: must be an object")
        only(device, ("name", "part", "pcell", "model", "w", "l", "ng", "x", "y", "orient"), where)
        need(device, "name", str, where)
        pcell = need(device, "pcell", str, where)
        if pcell not in PCELLS:
            raise PlanError(f"{where}: unknown PCell '{pcell}' (known: {', '.join(sorted(PCELLS))})")
        if PCELLS[pcell] is not None and need(device, "model", str, where) != PCELLS[pcell]:
            raise PlanError(f"{where}: PCell {pcell} takes model {PCELLS[pcell]}, not {device['model']}")
        for key in ("w", "l", "x", "y"):
            if need(device, key, int, where) % GRID:
                raise PlanError(f"{where}: {key} = {device[key]} is off the {GRID} nm grid")
        if PCELLS[pcell] is not None:
            fingers = need(device, "ng", int, where)
            if fingers < 1:
                raise PlanError(f"{where}: ng must be at least 1")
            # the kit's pcells leave a finger without contacts when its width is off the 10 nm grid
            finger = device["w"] / fingers
            if finger < FINGER_MIN or finger % 10:
                raise PlanError(f"{where}: finger width {finger:g} nm is under {FINGER_MIN} nm or off the 10 nm grid")
            if device["l"] < LENGTH_MIN:
                raise PlanError(f"{where}: l = {device['l']} nm is under {LENGTH_MIN} nm")
        if device.get("orient", "R0") not in ORIENTS:
            raise PlanError(f"{where}: orient must be one of {', '.join(ORIENTS)}")

    for index, shape in enumerate(need(plan, "shapes", list, path)):
        where = f"{path}: shapes[{index}]"
        if not isinstance(shape, dict):
            raise PlanError(f"{where}: must be an object")
        only(shape, ("layer", "net", "rect"), where)
        if need(shape, "layer", str, where) not in DRAWN_LAYERS:
            raise PlanError(f"{where}: layer '{shape['layer']}' is not one of {', '.join(DRAWN_LAYERS)}")
        check_rect(need(shape, "rect", list, where), where)

    names = set()
    for index, pin in enumerate(need(plan, "pins", list, path)):
        where = f"{path}: pins[{index}]"
        if not isinstance(pin, dict):
            raise PlanError(f"{where}: must be an object")
        only(pin, ("name", "layer", "rects", "label", "access"), where)
        name = need(pin, "name", str, where)
        if name in names or name in ("VDD", "VSS"):
            raise PlanError(f"{where}: pin {name} is repeated or is a rail")
        names.add(name)
        if need(pin, "layer", str, where) not in PIN_LAYERS:
            raise PlanError(f"{where}: pin layer must be one of {', '.join(PIN_LAYERS)}")
        rects = [check_rect(rect, where) for rect in need(pin, "rects", list, where)]
        if not rects:
            raise PlanError(f"{where}: pin {name} has no rects")
        label = need(pin, "label", list, where)
        if len(label) != 2 or not all(isinstance(v, int) and not isinstance(v, bool) for v in label):
            raise PlanError(f"{where}: label is [x, y] in nm")
        if not any(r[0] <= label[0] <= r[2] and r[1] <= label[1] <= r[3] for r in rects):
            raise PlanError(f"{where}: label of {name} is not on its rects")
    return plan


def read_template(path):
    try:
        with open(path, encoding="utf-8") as handle:
            template = json.load(handle)
        for key in ("layers", "site", "rails", "taps", "nwell", "psd", "boundary"):
            template[key]
    except (OSError, json.JSONDecodeError, KeyError, TypeError) as error:
        raise PlanError(f"cannot use template {path}: {error}")
    return template


def box(rect):
    return db.Box(rect[0], rect[1], rect[2], rect[3])


def replace_contacts(plan, top, layer):
    activ = db.Region(top.shapes(layer["Activ"]))
    shapes = top.shapes(layer["Cont"])
    contacts = db.Region(shapes)
    # contacts of two fingers on a shared stripe can overlap, so they are compared unmerged
    contacts.merged_semantics = False
    own = {(p.bbox().left, p.bbox().bottom, p.bbox().right, p.bbox().top) for p in contacts.overlapping(activ).each()}

    for index, shape in enumerate(plan["shapes"]):
        if shape["layer"] != "Cont" or db.Region(box(shape["rect"])).overlapping(activ).is_empty():
            continue
        if tuple(shape["rect"]) not in own:
            raise PlanError(f"shapes[{index}]: Cont {shape['rect']} of net {shape.get('net')} lies on Activ "
                            "but at none of the PCells' contact positions")

    kept = contacts.not_overlapping(activ)
    shapes.clear()
    shapes.insert(kept)


def draw(plan, template):
    site = template["site"]
    width = plan["width"]
    height = site["height"]
    if width <= 0 or width % site["width"]:
        raise PlanError(f"width {width} is not a whole number of {site['width']} nm sites")

    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell(plan["cell"])
    layer = {name: layout.layer(*pair) for name, pair in template["layers"].items()}

    # devices
    for device in plan["devices"]:
        params = {"w": f"{device['w'] / 1000:g}u", "l": f"{device['l'] / 1000:g}u"}
        if PCELLS[device["pcell"]] is not None:
            params.update(model=device["model"], ng=str(device["ng"]))
        cell = layout.create_cell(device["pcell"], "SG13_dev", params)
        if cell is None:
            raise PlanError(f"PCell {device['pcell']} not found in library SG13_dev (is KLAYOUT_PATH the kit's?)")
        trans = db.Trans(ORIENTS[device.get("orient", "R0")], device["x"], device["y"])
        top.insert(db.CellInstArray(cell.cell_index(), trans))

    top.flatten(-1, True)
    for pair in PCELL_ANNOTATION:
        index = layout.find_layer(*pair)
        if index is not None:
            top.shapes(index).clear()

    # a routed plan carries the diffusion contacts it chose and their Metal1 in place of the PCells' own
    if "routing" in plan:
        replace_contacts(plan, top, layer)
        top.shapes(layer["Metal1"]).clear()

    # rails and taps
    rails = template["rails"]
    taps = template["taps"]
    for y in (rails["VSS_y"], rails["VDD_y"]):
        top.shapes(layer[rails["layer"]]).insert(db.Box(0, y - rails["width"] // 2, width, y + rails["width"] // 2))
        top.shapes(layer["Activ"]).insert(db.Box(0, y - taps["height"] // 2, width, y + taps["height"] // 2))
        size = taps["cont_size"]
        x = taps["cont_offset"]
        while x + size <= width:
            top.shapes(layer["Cont"]).insert(db.Box(x, y - size // 2, x + size, y + size // 2))
            x += taps["cont_pitch"]

    # wells and implant
    nwell = template["nwell"]
    top.shapes(layer["NWell"]).insert(db.Box(-nwell["side"], nwell["y0"], width + nwell["side"], nwell["y1"]))
    psd = template["psd"]
    for y0, y1 in psd["bands"]:
        top.shapes(layer["pSD"]).insert(db.Box(-psd["side"], y0, width + psd["side"], y1))
    top.shapes(layer[template["boundary"]["layer"]]).insert(db.Box(0, 0, width, height))

    # planned shapes
    for shape in plan["shapes"]:
        top.shapes(layer[shape["layer"]]).insert(box(shape["rect"]))

    # pins
    for pin in plan["pins"]:
        for rect in pin["rects"]:
            top.shapes(layer[pin["layer"]]).insert(box(rect))
            top.shapes(layer[pin["layer"] + ".pin"]).insert(box(rect))
        top.shapes(layer[pin["layer"] + ".text"]).insert(db.Text(pin["name"], pin["label"][0], pin["label"][1]))
    for name, y in (("VSS", rails["VSS_y"]), ("VDD", rails["VDD_y"])):
        top.shapes(layer[rails["layer"] + ".pin"]).insert(db.Box(0, y - rails["width"] // 2, width, y + rails["width"] // 2))
        top.shapes(layer[rails["layer"] + ".text"]).insert(db.Text(name, width // 2, y))

    for name in DRAWN_LAYERS + ("NWell", "pSD"):
        merged = db.Region(top.shapes(layer[name])).merged()
        top.shapes(layer[name]).clear()
        top.shapes(layer[name]).insert(merged)
    return layout


def main():
    names = globals()
    missing = [key for key in ("plan", "template", "out") if key not in names]
    if missing:
        raise PlanError("run as: klayout -zz -r gen/draw_cell.py -rd plan=P -rd template=T -rd out=GDS "
                        f"(missing {', '.join(missing)})")
    plan = read_plan(names["plan"])
    layout = draw(plan, read_template(names["template"]))

    out = names["out"]
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    partial = out + ".part"
    layout.write(partial, options)
    os.replace(partial, out)


if __name__ == "__main__":
    try:
        main()
    except PlanError as error:
        print(f"draw_cell: {error}", file=sys.stderr)
        sys.exit(2)
