import copy
import json
import os
import subprocess

import pytest

import draw_cell

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PLAN = os.path.join(ROOT, "tests", "cases", "creinvn_2.plan.json")
ROUTED = os.path.join(ROOT, "tests", "cases", "inverter.routed.json")
TEMPLATE = os.path.join(ROOT, "template", "sg13g2_row.json")

# the routed inverter's diffusion contacts at the PCells' positions, all but the upper one of Y over MP0
CONTACTS = [("Y", 415, 920), ("VSS", 925, 920), ("Y", 415, 2330), ("VDD", 925, 2330), ("VDD", 925, 2970)]


@pytest.fixture
def plan():
    with open(PLAN, encoding="utf-8") as handle:
        return json.load(handle)


@pytest.fixture
def routed():
    with open(ROUTED, encoding="utf-8") as handle:
        plan = json.load(handle)
    for net, x, y in CONTACTS:
        plan["shapes"].append({"layer": "Cont", "net": net, "rect": [x, y - 80, x + 160, y + 80]})
    return plan


def write(tmp_path, plan):
    path = tmp_path / "plan.json"
    path.write_text(json.dumps(plan), encoding="utf-8")
    return str(path)


def rejects(tmp_path, plan, words):
    with pytest.raises(draw_cell.PlanError, match=words):
        draw_cell.read_plan(write(tmp_path, plan))


def test_committed_plan_reads(plan, tmp_path):
    assert draw_cell.read_plan(write(tmp_path, plan))["cell"] == "creinvn_2"


def test_missing_and_garbled_files(tmp_path):
    with pytest.raises(draw_cell.PlanError, match="cannot read"):
        draw_cell.read_plan(str(tmp_path / "absent.json"))
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"format": "crimux-plan-1", "cell": ', encoding="utf-8")
    with pytest.raises(draw_cell.PlanError, match="not JSON"):
        draw_cell.read_plan(str(garbled))
    rejects(tmp_path, [1, 2], "must be a JSON object")


@pytest.mark.parametrize("field", ["format", "cell", "width", "devices", "shapes", "pins"])
def test_missing_top_field(plan, tmp_path, field):
    del plan[field]
    rejects(tmp_path, plan, f"missing field '{field}'")


@pytest.mark.parametrize("field", ["name", "pcell", "model", "w", "l", "ng", "x", "y"])
def test_missing_device_field(plan, tmp_path, field):
    del plan["devices"][2][field]
    rejects(tmp_path, plan, f"missing field '{field}'")


def test_unknown_fields_and_kinds(plan, tmp_path):
    bad = copy.deepcopy(plan)
    bad["devices"][0]["width"] = 600
    rejects(tmp_path, bad, "unknown field")
    bad = copy.deepcopy(plan)
    bad["devices"][0]["pcell"] = "rppd"
    rejects(tmp_path, bad, "unknown PCell 'rppd'")
    bad = copy.deepcopy(plan)
    bad["devices"][0]["model"] = "sg13_lv_pmos"
    rejects(tmp_path, bad, "takes model sg13_lv_nmos")
    bad = copy.deepcopy(plan)
    bad["devices"][0]["w"] = "0.6u"
    rejects(tmp_path, bad, "must be int")
    bad = copy.deepcopy(plan)
    bad["shapes"][0]["layer"] = "Metal9"
    rejects(tmp_path, bad, "layer 'Metal9'")
    bad = copy.deepcopy(plan)
    bad["format"] = "crimux-plan-0"
    rejects(tmp_path, bad, "not crimux-plan-1")


def test_rect_limits(plan, tmp_path):
    bad = copy.deepcopy(plan)
    bad["shapes"][0]["rect"] = [660, 1560, 660, 1880]
    rejects(tmp_path, bad, "empty or reversed")
    bad = copy.deepcopy(plan)
    bad["shapes"][0]["rect"] = [661, 1560, 990, 1880]
    rejects(tmp_path, bad, "off the 5 nm grid")
    good = copy.deepcopy(plan)
    good["shapes"][0]["rect"] = [665, 1560, 990, 1880]
    draw_cell.read_plan(write(tmp_path, good))


def test_finger_limits(plan, tmp_path):
    device = plan["devices"][2]
    device.update(w=300, ng=2)
    draw_cell.read_plan(write(tmp_path, plan))
    device.update(w=290, ng=2)
    rejects(tmp_path, plan, "finger width 145")
    device.update(w=610, ng=2)
    rejects(tmp_path, plan, "finger width 305")
    device.update(w=600, ng=0)
    rejects(tmp_path, plan, "ng must be at least 1")
    device.update(ng=2, l=125)
    rejects(tmp_path, plan, "l = 125")


def test_pin_label_limits(plan, tmp_path):
    pin = plan["pins"][0]
    x0, y0, x1, y1 = pin["rects"][0]
    pin["label"] = [x1, y1]
    draw_cell.read_plan(write(tmp_path, plan))
    pin["label"] = [x1 + 1, y1]
    rejects(tmp_path, plan, "label of A is not on its rects")
    pin["label"] = [x0, y0 - 1]
    rejects(tmp_path, plan, "label of A is not on its rects")
    pin["label"] = [x0, y0]
    plan["pins"][1]["name"] = "A"
    rejects(tmp_path, plan, "repeated")


def test_width_limits(plan):
    template = draw_cell.read_template(TEMPLATE)
    plan["width"] = 3361
    with pytest.raises(draw_cell.PlanError, match="whole number"):
        draw_cell.draw(plan, template)
    plan["width"] = 0
    with pytest.raises(draw_cell.PlanError, match="whole number"):
        draw_cell.draw(plan, template)


def run_drawer(tmp_path, plan_path):
    out = tmp_path / "cell.gds"
    environment = dict(os.environ)
    environment["KLAYOUT_PATH"] = os.path.join(environment.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
    # the kit's PCell library writes a fixed name in the temporary folder (review F-21)
    environment["TMPDIR"] = str(tmp_path)
    result = subprocess.run(["klayout", "-zz", "-r", os.path.join(ROOT, "gen", "draw_cell.py"),
                             "-rd", f"plan={plan_path}", "-rd", f"template={TEMPLATE}", "-rd", f"out={out}"],
                            capture_output=True, encoding="utf-8", env=environment)
    return result, out


def test_drawer_writes_cell(tmp_path):
    import klayout.db as db

    result, out = run_drawer(tmp_path, PLAN)
    assert result.returncode == 0, result.stderr
    layout = db.Layout()
    layout.read(str(out))
    top = layout.top_cell()
    assert top.name == "creinvn_2"
    assert top.bbox_per_layer(layout.layer(189, 4)) == db.Box(0, 0, 3360, 3780)
    labels = sorted(shape.text.string for shape in top.shapes(layout.layer(8, 25)).each() if shape.is_text())
    assert labels == ["A", "TE_B", "VDD", "VSS", "Z"]
    assert top.child_cells() == 0

    with open(PLAN, encoding="utf-8") as handle:
        plan = json.load(handle)
    expected = db.Region()
    for pin in plan["pins"]:
        for rect in pin["rects"]:
            expected.insert(db.Box(*rect))
    expected.insert(db.Box(0, -220, 3360, 220))
    expected.insert(db.Box(0, 3560, 3360, 4000))
    pins = db.Region(top.shapes(layout.layer(8, 2)))
    assert (pins ^ expected).is_empty()
    assert db.Region(top.shapes(layout.layer(5, 2))).is_empty()
    assert top.shapes(layout.layer(63, 0)).is_empty()


def test_drawer_refuses_and_writes_nothing(plan, tmp_path):
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{ devices", encoding="utf-8")
    result, out = run_drawer(tmp_path, str(garbled))
    assert result.returncode == 2 and "not JSON" in result.stderr
    assert not out.exists()

    plan["devices"][0]["pcell"] = "nokit_nmos"
    result, out = run_drawer(tmp_path, write(tmp_path, plan))
    assert result.returncode == 2 and "unknown PCell" in result.stderr
    assert not out.exists()


def test_drawer_refuses_contact_off_the_pcells(routed, tmp_path):
    rect = routed["shapes"][-1]["rect"]
    rect[1] += 10
    rect[3] += 10
    result, out = run_drawer(tmp_path, write(tmp_path, routed))
    assert result.returncode == 2
    assert f"shapes[{len(routed['shapes']) - 1}]: Cont [925, 2900, 1085, 3060] of net VDD lies on Activ" in result.stderr
    assert not out.exists()


def test_routed_drawing_holds_only_the_plans_contacts(routed, tmp_path):
    import klayout.db as db

    result, out = run_drawer(tmp_path, write(tmp_path, routed))
    assert result.returncode == 0, result.stderr
    layout = db.Layout()
    layout.read(str(out))
    top = layout.top_cell()

    # the devices' own Activ, apart from the taps under the rails
    devices = db.Region()
    for device in routed["devices"]:
        finger = device["w"] // device["ng"]
        devices.insert(db.Box(device["x"], device["y"], device["x"] + 510 * device["ng"] + 300, device["y"] + finger))
    drawn = db.Region(top.shapes(layout.layer(6, 0))).overlapping(devices)
    planned = db.Region([db.Box(*s["rect"]) for s in routed["shapes"] if s["layer"] == "Cont"]).overlapping(devices)
    assert drawn.count() == len(CONTACTS)
    assert (drawn ^ planned).is_empty()
