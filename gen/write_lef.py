import argparse
import json
import os
import re
import sys
import tempfile
from decimal import Decimal, InvalidOperation

import klayout.db as db

PIN_LAYERS = ("Metal1", "Metal2")
ABSTRACT_LAYERS = ("Metal1", "Via1", "Metal2")
DIRECTIONS = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}
RAIL_USES = {"VDD": "POWER", "VSS": "GROUND"}
GDS_HEADER = b"\x00\x06\x00\x02"
TRISTATE_GATES = ("bufif0", "bufif1", "notif0", "notif1")


class AbstractError(Exception):
    pass


def load_template(path):
    try:
        with open(path, encoding="utf-8") as f:
            template = json.load(f)
    except OSError as e:
        raise AbstractError(f"cannot read template {path}: {e.strerror}")
    except json.JSONDecodeError as e:
        raise AbstractError(f"template {path} is not valid JSON: {e}")

    try:
        names = list(ABSTRACT_LAYERS) + [f"{layer}.text" for layer in PIN_LAYERS]
        layers = {name: template["layers"][name] for name in names}
        layers["boundary"] = template["layers"][template["boundary"]["layer"]]
        site = template["site"]
        site = (site["name"], site["width"], site["height"])
    except (KeyError, TypeError) as e:
        raise AbstractError(f"template {path} has no entry {e}")

    for name, spec in layers.items():
        if not (isinstance(spec, list) and len(spec) == 2 and all(type(n) is int for n in spec)):
            raise AbstractError(f"template {path}: layer {name} is not [layer, datatype]")
    if not (isinstance(site[0], str) and type(site[1]) is int and type(site[2]) is int and site[1] > 0 and site[2] > 0):
        raise AbstractError(f"template {path}: site is not a name with a positive integer width and height")
    return {"layers": {name: tuple(spec) for name, spec in layers.items()}, "site": site}


def read_layout(path):
    try:
        with open(path, "rb") as f:
            head = f.read(4)
    except OSError as e:
        raise AbstractError(f"cannot read GDS {path}: {e.strerror}")
    if head != GDS_HEADER:
        raise AbstractError(f"{path} is not a GDS stream (no HEADER record at the start)")

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as e:
        raise AbstractError(f"cannot read GDS {path}: {str(e).split(' in Layout.read')[0]}")

    if abs(layout.dbu - 0.001) > 1e-12:
        raise AbstractError(f"{path}: database unit is {layout.dbu} um, expected 0.001")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise AbstractError(f"{path}: expected one top cell, found {len(tops)}")
    cell = tops[0]
    if cell.child_instances():
        raise AbstractError(f"{path}: cell {cell.name} is not flat")
    return layout, cell


def layer_region(layout, cell, spec):
    index = layout.find_layer(db.LayerInfo(*spec))
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def layer_labels(layout, cell, spec):
    index = layout.find_layer(db.LayerInfo(*spec))
    if index is None:
        return []
    labels = []
    for shape in cell.shapes(index).each():
        if shape.is_text():
            labels.append((shape.text_string, db.Point(shape.text.x, shape.text.y)))
    return sorted(labels, key=lambda label: (label[0], label[1].x, label[1].y))


def cell_outline(layout, cell, template):
    spec = template["layers"]["boundary"]
    region = layer_region(layout, cell, spec).merged()
    layer = f"{spec[0]}/{spec[1]}"
    if region.is_empty():
        raise AbstractError(f"cell {cell.name} has no prBoundary on {layer}")
    if region.count() != 1 or not region.is_box():
        raise AbstractError(f"cell {cell.name}: prBoundary on {layer} is not one rectangle")

    box = region.bbox()
    site_name, site_width, site_height = template["site"]
    if box.left != 0 or box.bottom != 0:
        raise AbstractError(f"cell {cell.name}: prBoundary starts at ({um(box.left)}, {um(box.bottom)}), not (0, 0)")
    if box.height() != site_height:
        raise AbstractError(f"cell {cell.name}: height {um(box.height())} is not the {site_name} height {um(site_height)}")
    if box.width() % site_width:
        raise AbstractError(f"cell {cell.name}: width {um(box.width())} is not a multiple of the {site_name} width {um(site_width)}")
    return box


def read_pininfo(path, cell_name):
    try:
        with open(path, encoding="utf-8") as f:
            text = f.read()
    except (OSError, UnicodeDecodeError) as e:
        raise AbstractError(f"cannot read CDL {path}: {getattr(e, 'strerror', None) or e}")

    # join "+" continuation lines
    statements = []
    for line in text.splitlines():
        if line.startswith("+") and statements:
            statements[-1] += " " + line[1:]
        else:
            statements.append(line)

    ports = None
    pininfo = []
    for statement in statements:
        words = statement.split()
        if not words:
            continue
        keyword = words[0].upper()
        if ports is None:
            if keyword == ".SUBCKT" and len(words) > 1 and words[1] == cell_name:
                ports = [word for word in words[2:] if "=" not in word]
        elif keyword == ".ENDS":
            break
        elif keyword == "*.PININFO":
            pininfo.extend(words[1:])

    if ports is None:
        raise AbstractError(f"CDL {path} has no .SUBCKT {cell_name}")
    if not pininfo:
        raise AbstractError(f"CDL {path}: .SUBCKT {cell_name} has no *.PININFO line")

    pins = {}
    for token in pininfo:
        match = re.fullmatch(r"([^:\s]+):([IOB])", token)
        if not match:
            raise AbstractError(f"CDL {path}: cannot parse *.PININFO entry '{token}' (expected NAME:I, NAME:O or NAME:B)")
        name, direction = match.groups()
        if name in pins:
            raise AbstractError(f"CDL {path}: pin {name} appears twice in *.PININFO")
        pins[name] = DIRECTIONS[direction]

    if sorted(pins) != sorted(ports):
        raise AbstractError(
            f"CDL {path}: *.PININFO pins {' '.join(pins)} differ from the .SUBCKT {cell_name} ports {' '.join(ports)}"
        )
    return pins


def read_tristate(path, cell_name, pininfo):
    try:
        with open(path, encoding="utf-8") as f:
            text = f.read()
    except (OSError, UnicodeDecodeError) as e:
        raise AbstractError(f"cannot read Verilog {path}: {getattr(e, 'strerror', None) or e}")

    text = re.sub(r"//[^\n]*|/\*.*?\*/", " ", text, flags=re.S)
    match = re.search(rf"\bmodule\s+{re.escape(cell_name)}\b(.*?)\bendmodule\b", text, re.S)
    if not match:
        raise AbstractError(f"Verilog {path} has no module {cell_name} ... endmodule")
    body = match.group(1)

    outputs = set()
    for declaration in re.findall(r"\boutput\b([^;]*);", body):
        for item in declaration.split(","):
            words = [word for word in item.split() if word not in ("wire", "reg", "tri")]
            if len(words) != 1 or not re.fullmatch(r"[A-Za-z_]\w*", words[0]):
                raise AbstractError(f"Verilog {path}: cannot read the output declaration '{item.strip()}' of {cell_name}")
            outputs.add(words[0])
    expected = {name for name, direction in pininfo.items() if direction == "OUTPUT"}
    if outputs != expected:
        raise AbstractError(
            f"Verilog {path}: module {cell_name} outputs {' '.join(sorted(outputs)) or 'none'} "
            f"differ from the CDL outputs {' '.join(sorted(expected)) or 'none'}")

    # an output is three-state when a tri-state primitive or a 'bz assignment drives it
    tristate = set()
    for gate, target in re.findall(rf"\b({'|'.join(TRISTATE_GATES)})\b\s*(?:\w+\s*)?\(\s*(\w+)", body):
        tristate.add(target)
    for target, expression in re.findall(r"\bassign\s+(\w+)\s*=([^;]*);", body):
        if re.search(r"'b[zZ]", expression):
            tristate.add(target)
    return tristate & outputs


def find_pins(layout, cell, template, pininfo):
    pins = {name: {layer: db.Region() for layer in PIN_LAYERS} for name in pininfo}
    rest = {}

    for layer in PIN_LAYERS:
        polygons = list(layer_region(layout, cell, template["layers"][layer]).merged().each())
        owners = {}
        text_layer = "{}/{}".format(*template["layers"][f"{layer}.text"])

        for name, point in layer_labels(layout, cell, template["layers"][f"{layer}.text"]):
            where = f"label {name} on {text_layer} at ({um(point.x)}, {um(point.y)})"
            hits = [i for i, polygon in enumerate(polygons) if polygon.inside(point)]
            if not hits:
                raise AbstractError(f"cell {cell.name}: {where} is not on {layer}")
            if name not in pininfo:
                raise AbstractError(f"cell {cell.name}: {where} has no entry in the CDL *.PININFO line")
            for i in hits:
                if owners.setdefault(i, name) != name:
                    raise AbstractError(f"cell {cell.name}: labels {owners[i]} and {name} are on one {layer} polygon")

        rest[layer] = db.Region()
        for i, polygon in enumerate(polygons):
            if i in owners:
                pins[owners[i]][layer].insert(polygon)
            else:
                rest[layer].insert(polygon)

    unlabelled = [name for name in pininfo if all(region.is_empty() for region in pins[name].values())]
    if unlabelled:
        raise AbstractError(f"cell {cell.name}: no label on metal for *.PININFO pin(s) {' '.join(unlabelled)}")
    return pins, rest


def rectangles(region, layer):
    merged = region.merged()
    if merged.is_empty():
        return []

    heights = set()
    for edge in merged.edges().each():
        if edge.dx() != 0 and edge.dy() != 0:
            raise AbstractError(f"{layer} has a non-Manhattan edge at ({um(edge.p1.x)}, {um(edge.p1.y)})")
        heights.update((edge.p1.y, edge.p2.y))
    heights = sorted(heights)
    frame = merged.bbox()

    # horizontal slabs, then stack equal spans
    done = []
    runs = {}
    for y0, y1 in zip(heights, heights[1:]):
        slab = merged & db.Region(db.Box(frame.left, y0, frame.right, y1))
        current = {}
        for polygon in slab.merged().each():
            box = polygon.bbox()
            span = (box.left, box.right)
            current[span] = runs.pop(span, y0)
        done.extend((x0, bottom, x1, y0) for (x0, x1), bottom in runs.items())
        runs = current
    done.extend((x0, bottom, x1, heights[-1]) for (x0, x1), bottom in runs.items())
    return sorted(done, key=lambda r: (r[1], r[0], r[3], r[2]))


def um(value):
    sign = "-" if value < 0 else ""
    whole, fraction = divmod(abs(value), 1000)
    if fraction:
        return f"{sign}{whole}.{fraction:03d}".rstrip("0")
    return f"{sign}{whole}"


def nm(word):
    try:
        value = Decimal(word) * 1000
    except InvalidOperation:
        raise AbstractError(f"'{word}' is not a number")
    if value != value.to_integral_value():
        raise AbstractError(f"{word} is not on the 1 nm grid")
    return int(value)


def geometry_lines(shapes, indent):
    lines = []
    for layer in ABSTRACT_LAYERS:
        if shapes.get(layer):
            lines.append(f"{indent}LAYER {layer} ;")
            for x0, y0, x1, y1 in shapes[layer]:
                lines.append(f"{indent}  RECT {um(x0)} {um(y0)} {um(x1)} {um(y1)} ;")
    return lines


def build_abstract(gds_path, cdl_path, verilog_path, template):
    layout, cell = read_layout(gds_path)
    outline = cell_outline(layout, cell, template)
    pininfo = read_pininfo(cdl_path, cell.name)
    for name in read_tristate(verilog_path, cell.name, pininfo):
        pininfo[name] = "OUTPUT TRISTATE"
    pins, rest = find_pins(layout, cell, template, pininfo)
    rest["Via1"] = layer_region(layout, cell, template["layers"]["Via1"])
    site_name = template["site"][0]

    lines = [
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        "UNITS",
        "  DATABASE MICRONS 1000 ;",
        "END UNITS",
        "",
        f"MACRO {cell.name}",
        "  CLASS CORE ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {cell.name} 0 0 ;",
        f"  SIZE {um(outline.width())} BY {um(outline.height())} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {site_name} ;",
    ]

    for name, direction in pininfo.items():
        lines += [f"  PIN {name}", f"    DIRECTION {direction} ;", f"    USE {RAIL_USES.get(name, 'SIGNAL')} ;"]
        if name in RAIL_USES:
            lines.append("    SHAPE ABUTMENT ;")
        shapes = {layer: rectangles(region, layer) for layer, region in pins[name].items()}
        lines += ["    PORT", *geometry_lines(shapes, "      "), "    END", f"  END {name}"]

    obstructions = {layer: rectangles(region, layer) for layer, region in rest.items()}
    if any(obstructions.values()):
        lines += ["  OBS", *geometry_lines(obstructions, "    "), "  END"]

    lines += [f"END {cell.name}", "", "END LIBRARY"]
    return "\n".join(lines) + "\n"


def parse_abstract(text):
    macro = None
    size = None
    shapes = {}
    layer = None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        keyword = words[0]
        where = f"LEF line {number}"
        if keyword == "MACRO" and len(words) == 2:
            if macro is not None:
                raise AbstractError(f"{where}: second MACRO {words[1]}")
            macro = words[1]
        elif keyword == "SIZE":
            if len(words) != 5 or words[2] != "BY" or words[4] != ";":
                raise AbstractError(f"{where}: cannot parse '{line.strip()}'")
            size = (nm(words[1]), nm(words[3]))
        elif keyword == "LAYER":
            if len(words) != 3 or words[2] != ";":
                raise AbstractError(f"{where}: cannot parse '{line.strip()}'")
            layer = words[1]
        elif keyword == "RECT":
            if layer is None or len(words) != 6 or words[5] != ";":
                raise AbstractError(f"{where}: cannot parse '{line.strip()}'")
            shapes.setdefault(layer, []).append(tuple(nm(word) for word in words[1:5]))
        elif keyword in ("POLYGON", "PATH", "VIA", "WIDTH"):
            raise AbstractError(f"{where}: {keyword} geometry is not checked, only RECT")
        elif keyword in ("PIN", "PORT", "OBS", "END"):
            layer = None
    if macro is None or size is None:
        raise AbstractError("LEF has no MACRO with a SIZE")
    return macro, size, shapes


def check_abstract(gds_path, lef_text, template):
    """Return the differences between the abstract's PIN and OBS rectangles and the layout's metal."""
    layout, cell = read_layout(gds_path)
    outline = cell_outline(layout, cell, template)
    macro, size, shapes = parse_abstract(lef_text)

    problems = []
    if macro != cell.name:
        problems.append(f"LEF macro {macro} is not the GDS cell {cell.name}")
    if size != (outline.width(), outline.height()):
        problems.append(f"LEF SIZE {um(size[0])} BY {um(size[1])} is not the prBoundary size")
    for layer in sorted(set(shapes) - set(ABSTRACT_LAYERS)):
        problems.append(f"LEF has rectangles on {layer}, which the layout check does not cover")

    for layer in ABSTRACT_LAYERS:
        metal = layer_region(layout, cell, template["layers"][layer]).merged()
        abstract = db.Region()
        for x0, y0, x1, y1 in shapes.get(layer, []):
            abstract.insert(db.Box(x0, y0, x1, y1))
        abstract.merge()
        for difference, text in ((metal - abstract, "not covered by the LEF"), (abstract - metal, "in the LEF but not in the layout")):
            for polygon in difference.each():
                box = polygon.bbox()
                problems.append(
                    f"{layer} {text}: {um(box.left)} {um(box.bottom)} {um(box.right)} {um(box.top)}"
                )
    return problems


def write_atomically(path, text):
    directory = os.path.dirname(os.path.abspath(path))
    os.makedirs(directory, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=directory, prefix=".write_lef.")
    try:
        with os.fdopen(handle, "w", encoding="ascii", newline="\n") as f:
            f.write(text)
        os.replace(temporary, path)
    except BaseException:
        os.unlink(temporary)
        raise


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the LEF abstract of one flat row cell.")
    parser.add_argument("--gds", required=True)
    parser.add_argument("--template", required=True)
    parser.add_argument("--cdl")
    parser.add_argument("--verilog", help="the cell's Verilog model, which tells three-state outputs")
    parser.add_argument("-o", "--output")
    parser.add_argument("--check", metavar="LEF", help="only compare an existing LEF with the GDS metal")
    args = parser.parse_args(argv)
    if args.check is None and None in (args.cdl, args.verilog, args.output):
        parser.error("--cdl, --verilog and -o are required unless --check is given")

    try:
        template = load_template(args.template)
        if args.check:
            try:
                with open(args.check, encoding="utf-8") as f:
                    text = f.read()
            except (OSError, UnicodeDecodeError) as e:
                raise AbstractError(f"cannot read LEF {args.check}: {getattr(e, 'strerror', None) or e}")
        else:
            text = build_abstract(args.gds, args.cdl, args.verilog, template)
            try:
                text.encode("ascii")
            except UnicodeEncodeError:
                raise AbstractError("pin or cell names are not ASCII")

        problems = check_abstract(args.gds, text, template)
        if problems:
            raise AbstractError("abstract does not match the layout metal:\n  " + "\n  ".join(problems))

        if args.check:
            print(f"{args.check}: PIN and OBS rectangles equal the metal of {args.gds}")
        else:
            write_atomically(args.output, text)
    except AbstractError as e:
        print(f"write_lef: error: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
