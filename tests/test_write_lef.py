import json
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "gen" / "write_lef.py"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"

TEMPLATE = {
    "layers": {
        "Metal1": [8, 0], "Metal1.pin": [8, 2], "Metal1.text": [8, 25],
        "Via1": [19, 0],
        "Metal2": [10, 0], "Metal2.pin": [10, 2], "Metal2.text": [10, 25],
        "prBoundary": [189, 4],
    },
    "site": {"name": "CoreSite", "width": 480, "height": 3780},
    "boundary": {"layer": "prBoundary"},
}

CDL = """.SUBCKT tcell A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
.ENDS
"""

VERILOG = """module tcell (A, B, Y);
  input A, B;
  output Y;

  and (Y, A, B);
endmodule
"""

METAL1 = [
    (0, -220, 960, 220), (200, 220, 360, 900),
    (0, 3560, 960, 4000),
    (120, 1500, 400, 1900),
    (600, 700, 840, 3000), (400, 2600, 600, 3000),
    (120, 2150, 380, 2450),
]
METAL2 = [(100, 2200, 900, 2400)]
VIA1 = [(160, 2205, 350, 2395)]
LABELS1 = [("VSS", 480, 0), ("VDD", 480, 3780), ("A", 260, 1700), ("Y", 720, 1800)]
LABELS2 = [("B", 500, 2300)]

EXPECTED = """VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO tcell
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN tcell 0 0 ;
  SIZE 0.96 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.12 1.5 0.4 1.9 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.1 2.2 0.9 2.4 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.6 0.7 0.84 2.6 ;
        RECT 0.4 2.6 0.84 3 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 0.96 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 0.96 0.22 ;
        RECT 0.2 0.22 0.36 0.9 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.12 2.15 0.38 2.45 ;
    LAYER Via1 ;
      RECT 0.16 2.205 0.35 2.395 ;
  END
END tcell

END LIBRARY
"""


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, encoding="utf-8")


def draw(path, boundary=True, labels1=LABELS1, labels2=LABELS2):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("tcell")
    if boundary:
        cell.shapes(layout.layer(189, 4)).insert(db.Box(0, 0, 960, 3780))
    for spec, boxes in (((8, 0), METAL1), ((10, 0), METAL2), ((19, 0), VIA1)):
        for box in boxes:
            cell.shapes(layout.layer(*spec)).insert(db.Box(*box))
    for spec, labels in (((8, 25), labels1), ((10, 25), labels2)):
        for text, x, y in labels:
            cell.shapes(layout.layer(*spec)).insert(db.Text(text, x, y))
    layout.write(str(path))
    return path


def lef_geometry(text):
    size = None
    pins = {}
    obstructions = {}
    target = None
    layer = None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["SIZE"]:
            size = (words[1], words[3])
        elif words[:1] == ["PIN"]:
            target = pins.setdefault(words[1], {})
        elif words[:1] == ["OBS"]:
            target = obstructions
        elif words[:1] == ["LAYER"] and len(words) == 3:
            layer = words[1]
        elif words[:1] == ["RECT"]:
            box = db.Box(*(round(float(word) * 1000) for word in words[1:5]))
            target.setdefault(layer, db.Region()).insert(box)
    return size, pins, obstructions


def kit_macro(name):
    text = (KIT / "lef" / "sg13g2_stdcell.lef").read_text(encoding="utf-8")
    match = re.search(rf"^MACRO {name}\n.*?^END {name}\n", text, re.M | re.S)
    assert match, f"no MACRO {name} in the kit LEF"
    return match.group(0)


@pytest.fixture
def template(tmp_path):
    path = tmp_path / "template.json"
    path.write_text(json.dumps(TEMPLATE), encoding="utf-8")
    return path


@pytest.fixture(scope="module")
def kit_layout():
    layout = db.Layout()
    layout.read(str(KIT / "gds" / "sg13g2_stdcell.gds"))
    return layout


@pytest.fixture
def kit_cell(kit_layout, tmp_path):
    def copy(name):
        layout = db.Layout()
        layout.dbu = kit_layout.dbu
        layout.create_cell(name).copy_tree(kit_layout.cell(name))
        layout.flatten(layout.top_cell().cell_index(), -1, True)
        gds = tmp_path / f"{name}.gds"
        layout.write(str(gds))

        netlist = (KIT / "cdl" / "sg13g2_stdcell.cdl").read_text(encoding="utf-8")
        match = re.search(rf"^\.SUBCKT {name} .*?^\.ENDS.*?$", netlist, re.M | re.S | re.I)
        assert match, f"no .SUBCKT {name} in the kit CDL"
        cdl = tmp_path / f"{name}.cdl"
        cdl.write_text(match.group(0) + "\n", encoding="utf-8")
        return gds, cdl, KIT / "verilog" / "sg13g2_stdcell.v"

    return copy


# kit cells
@pytest.mark.parametrize("name", ["sg13g2_inv_1", "sg13g2_einvn_2"])
def test_kit_cell_matches_kit_lef(name, kit_cell, template, tmp_path):
    gds, cdl, verilog = kit_cell(name)
    out = tmp_path / f"{name}.lef"
    result = run("--gds", gds, "--cdl", cdl, "--verilog", verilog, "--template", template, "-o", out)
    assert result.returncode == 0, result.stderr

    size, pins, obstructions = lef_geometry(out.read_text(encoding="utf-8"))
    kit_size, kit_pins, _ = lef_geometry(kit_macro(name))
    assert size == kit_size
    pininfo = re.search(r"^\*\.PININFO (.*)$", cdl.read_text(encoding="utf-8"), re.M).group(1).split()
    assert list(pins) == [token.split(":")[0] for token in pininfo]
    for pin, layers in kit_pins.items():
        assert set(pins[pin]) == set(layers), pin
        for layer, region in layers.items():
            assert (pins[pin][layer] ^ region).is_empty(), f"{pin} on {layer}"

    layout = db.Layout()
    layout.read(str(gds))
    metal1 = db.Region(layout.top_cell().begin_shapes_rec(layout.find_layer(8, 0)))
    abstract = obstructions.get("Metal1", db.Region())
    for layers in pins.values():
        abstract += layers.get("Metal1", db.Region())
    assert (metal1 - abstract).is_empty()


def test_repeat_run_is_identical(kit_cell, template, tmp_path):
    gds, cdl, verilog = kit_cell("sg13g2_einvn_2")
    first, second = tmp_path / "first.lef", tmp_path / "second.lef"
    for out in (first, second):
        result = run("--gds", gds, "--cdl", cdl, "--verilog", verilog, "--template", template, "-o", out)
        assert result.returncode == 0, result.stderr
    assert first.read_bytes() == second.read_bytes()


# drawn cell
def write_cell(tmp_path, verilog=VERILOG):
    gds = draw(tmp_path / "tcell.gds")
    cdl = tmp_path / "tcell.cdl"
    cdl.write_text(CDL, encoding="utf-8")
    model = tmp_path / "tcell.v"
    model.write_text(verilog, encoding="utf-8")
    return gds, cdl, model


def test_drawn_cell_text(template, tmp_path):
    gds, cdl, verilog = write_cell(tmp_path)
    out = tmp_path / "out" / "tcell.lef"
    result = run("--gds", gds, "--cdl", cdl, "--verilog", verilog, "--template", template, "-o", out)
    assert result.returncode == 0, result.stderr
    assert out.read_text(encoding="utf-8") == EXPECTED
    assert sorted(path.name for path in out.parent.iterdir()) == ["tcell.lef"]


@pytest.mark.parametrize("function, direction", [
    ("and (Y, A, B);", "OUTPUT"),
    ("assign Y = A & B;", "OUTPUT"),
    ("bufif0 (Y, A, B);", "OUTPUT TRISTATE"),
    ("notif0 (Y, A, B);", "OUTPUT TRISTATE"),
    ("bufif1 driver (Y, A, B);", "OUTPUT TRISTATE"),
    ("assign Y = B ? 1'bz : A;", "OUTPUT TRISTATE"),
    ("wire n;\n  bufif0 (n, A, B);\n  buf (Y, n);", "OUTPUT"),
    ("and (Y, A, B); // bufif0 (Y, A, B);", "OUTPUT"),
    ("/* notif0 (Y, A, B); */ and (Y, A, B);", "OUTPUT"),
])
def test_output_direction(function, direction, template, tmp_path):
    gds, cdl, verilog = write_cell(tmp_path, VERILOG.replace("and (Y, A, B);", function))
    out = tmp_path / "tcell.lef"
    result = run("--gds", gds, "--cdl", cdl, "--verilog", verilog, "--template", template, "-o", out)
    assert result.returncode == 0, result.stderr
    assert out.read_text(encoding="utf-8") == EXPECTED.replace(
        "  PIN Y\n    DIRECTION OUTPUT ;", f"  PIN Y\n    DIRECTION {direction} ;")


def test_check_finds_missing_rectangle(template, tmp_path):
    gds = draw(tmp_path / "tcell.gds")
    good = tmp_path / "good.lef"
    good.write_text(EXPECTED, encoding="utf-8")
    result = run("--gds", gds, "--template", template, "--check", good)
    assert result.returncode == 0, result.stderr

    bad = tmp_path / "bad.lef"
    bad.write_text(EXPECTED.replace("      RECT 0.12 2.15 0.38 2.45 ;\n", ""), encoding="utf-8")
    result = run("--gds", gds, "--template", template, "--check", bad)
    assert result.returncode == 1
    assert "Metal1 not covered by the LEF: 0.12 2.15 0.38 2.45" in result.stderr


# failures
def missing_gds(tmp_path):
    return tmp_path / "absent.gds", CDL


def garbled_gds(tmp_path):
    gds = draw(tmp_path / "tcell.gds")
    gds.write_bytes(gds.read_bytes()[:120])
    return gds, CDL


def missing_cdl(tmp_path):
    return draw(tmp_path / "tcell.gds"), None


def no_pininfo(tmp_path):
    return draw(tmp_path / "tcell.gds"), ".SUBCKT tcell A B Y VDD VSS\n.ENDS\n"


def pin_without_label(tmp_path):
    cdl = ".SUBCKT tcell A B C Y VDD VSS\n*.PININFO A:I B:I C:I Y:O VDD:B VSS:B\n.ENDS\n"
    return draw(tmp_path / "tcell.gds"), cdl


def label_off_metal(tmp_path):
    return draw(tmp_path / "tcell.gds", labels1=LABELS1 + [("A", 500, 1200)]), CDL


def label_without_pininfo(tmp_path):
    return draw(tmp_path / "tcell.gds", labels1=LABELS1 + [("C", 250, 2300)]), CDL


def two_labels_one_polygon(tmp_path):
    return draw(tmp_path / "tcell.gds", labels1=LABELS1 + [("Y", 200, 1600)]), CDL


def no_prboundary(tmp_path):
    return draw(tmp_path / "tcell.gds", boundary=False), CDL


def missing_verilog(tmp_path):
    return draw(tmp_path / "tcell.gds"), CDL, None


def garbled_verilog(tmp_path):
    return draw(tmp_path / "tcell.gds"), CDL, "module tcell (A, B, Y);\n  output Y\n"


def other_verilog_module(tmp_path):
    return draw(tmp_path / "tcell.gds"), CDL, VERILOG.replace("module tcell", "module nokit_cell")


def verilog_output_not_in_cdl(tmp_path):
    return draw(tmp_path / "tcell.gds"), CDL, VERILOG.replace("output Y;", "output Y, Q;")


def cdl_output_not_in_verilog(tmp_path):
    return draw(tmp_path / "tcell.gds"), CDL, VERILOG.replace("output Y;", "input Y;")


def unreadable_output_declaration(tmp_path):
    return draw(tmp_path / "tcell.gds"), CDL, VERILOG.replace("output Y;", "output [1:0] Y;")


@pytest.mark.parametrize("case, message", [
    (missing_gds, "cannot read GDS"),
    (garbled_gds, "cannot read GDS"),
    (missing_cdl, "cannot read CDL"),
    (no_pininfo, "has no *.PININFO line"),
    (pin_without_label, "no label on metal for *.PININFO pin(s) C"),
    (label_off_metal, "label A on 8/25 at (0.5, 1.2) is not on Metal1"),
    (label_without_pininfo, "label C on 8/25 at (0.25, 2.3) has no entry"),
    (two_labels_one_polygon, "labels A and Y are on one Metal1 polygon"),
    (no_prboundary, "has no prBoundary"),
    (missing_verilog, "cannot read Verilog"),
    (garbled_verilog, "has no module tcell ... endmodule"),
    (other_verilog_module, "has no module tcell ... endmodule"),
    (verilog_output_not_in_cdl, "outputs Q Y differ from the CDL outputs Y"),
    (cdl_output_not_in_verilog, "outputs none differ from the CDL outputs Y"),
    (unreadable_output_declaration, "cannot read the output declaration '[1:0] Y'"),
])
def test_failure_writes_nothing(case, message, template, tmp_path):
    gds, netlist, *rest = case(tmp_path)
    verilog_text = rest[0] if rest else VERILOG
    cdl = tmp_path / "tcell.cdl"
    if netlist is not None:
        cdl.write_text(netlist, encoding="utf-8")
    verilog = tmp_path / "tcell.v"
    if verilog_text is not None:
        verilog.write_text(verilog_text, encoding="utf-8")
    out = tmp_path / "out" / "tcell.lef"
    result = run("--gds", gds, "--cdl", cdl, "--verilog", verilog, "--template", template, "-o", out)
    assert result.returncode == 1
    assert message in result.stderr
    assert not out.parent.exists()
