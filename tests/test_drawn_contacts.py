import glob
import json
import os

import klayout.db as db
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TEMPLATE = os.path.join(ROOT, "template", "sg13g2_row.json")
PLANS = sorted(glob.glob(os.path.join(ROOT, "build", "plan", "routed", "*.json")))

with open(TEMPLATE, encoding="utf-8") as handle:
    LAYERS = json.load(handle)["layers"]


def uncovered_contacts(layout, cell):
    contacts = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["Cont"])))
    metal1 = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["Metal1"])))
    return sorted(str(polygon.bbox()) for polygon in contacts.interacting(contacts - metal1).each())


def test_routed_plans_exist():
    assert PLANS, "no routed plans in build/plan/routed (make plans)"


@pytest.mark.parametrize("plan", PLANS, ids=lambda path: os.path.basename(path)[:-len(".json")])
def test_every_contact_is_covered(plan, routed_gds):
    gds = routed_gds(os.path.basename(plan)[:-len(".json")])
    layout = db.Layout()
    layout.read(str(gds))
    assert uncovered_contacts(layout, layout.top_cell()) == []


def test_uncovered_contact_is_found():
    # the left contact lies under Metal1 and the right one sticks out of it by 10 nm
    layout = db.Layout()
    cell = layout.create_cell("contacts")
    for x in (0, 500):
        cell.shapes(layout.layer(*LAYERS["Cont"])).insert(db.Box(x, 0, x + 160, 160))
    cell.shapes(layout.layer(*LAYERS["Metal1"])).insert(db.Box(0, -50, 650, 210))
    assert uncovered_contacts(layout, cell) == ["(500,0;660,160)"]
