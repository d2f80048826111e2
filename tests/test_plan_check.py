import copy
import json
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

import plan_check

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
TEMPLATE = str(ROOT / "template" / "sg13g2_row.json")
SCRIPT = ROOT / "gen" / "plan_check.py"


def load(name):
    with open(CASES / name, encoding="utf-8") as f:
        return json.load(f)


def check(capsys, tmp_path, plan, cdl="nand2.cdl"):
    path = tmp_path / "plan.json"
    with open(path, "w", encoding="utf-8") as f:
        json.dump(plan, f)
    code = plan_check.main(["--template", TEMPLATE, "--plan", str(path), "--cdl", str(CASES / cdl)])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def entry(plan, row, device):
    return next(e for e in plan["placement"]["rows"][row] if e["device"] == device)


def device(plan, name):
    return next(d for d in plan["devices"] if d["name"] == name)


# edits that break one rule each

def shared_two_nets(plan):
    entry(plan, "nmos", "MN1")["stripes"] = ["VSS", "n1"]


def overlap(plan):
    entry(plan, "nmos", "MN1")["column"] = 0
    device(plan, "MN1")["x"] = 105


def gap_of_two(plan):
    entry(plan, "nmos", "MN1")["column"] = 3
    device(plan, "MN1")["x"] = 105 + 3 * 510


def wrong_breaks(plan):
    plan["placement"]["breaks"] = 1


def wrong_sites(plan):
    plan["placement"]["sites"] = 5
    plan["width"] = 5 * 480


def wrong_columns(plan):
    plan["placement"]["columns"] = 4


def width_not_sites(plan):
    plan["width"] = 2000


def routed_below_sites(plan):
    plan["placement"]["routed_sites"] = 3
    plan["width"] = 3 * 480


def routed_width_wrong(plan):
    plan["placement"]["routed_sites"] = 5


def device_missing(plan):
    plan["placement"]["rows"]["nmos"].pop()
    plan["devices"] = [d for d in plan["devices"] if d["name"] != "MN1"]


def device_twice(plan):
    plan["placement"]["rows"]["pmos"].append({"device": "MP1", "ng": 1, "column": 2, "stripes": ["VDD", "Y"]})


def device_listed_twice(plan):
    plan["devices"].append(copy.deepcopy(device(plan, "MP1")))


def wrong_row(plan):
    rows = plan["placement"]["rows"]
    rows["nmos"][1], rows["pmos"][1] = rows["pmos"][1], rows["nmos"][1]


def wrong_ng(plan):
    entry(plan, "nmos", "MN0")["ng"] = 2
    entry(plan, "nmos", "MN0")["stripes"] = ["Y", "n1", "Y"]


def wrong_device_ng(plan):
    device(plan, "MP0")["ng"] = 2


def stripes_not_alternating(plan):
    entry(plan, "pmos", "MP1")["stripes"] = ["Y", "Y"]


def first_not_at_zero(plan):
    for e in plan["placement"]["rows"]["pmos"]:
        e["column"] += 1
        device(plan, e["device"])["x"] += 510


def wrong_x(plan):
    device(plan, "MN1")["x"] = 600


def wrong_y(plan):
    device(plan, "MN0")["y"] = 620


def wrong_w(plan):
    device(plan, "MN0")["w"] = 740
    device(plan, "MN0")["y"] = 480


def wrong_pcell(plan):
    device(plan, "MP0")["pcell"] = "nmos"


def split_into_parts(plan):
    device(plan, "MP0")["part"] = "a"


def unknown_device(plan):
    plan["devices"].append({"name": "MX9", "pcell": "nmos", "model": "sg13_lv_nmos", "w": 640, "l": 130, "ng": 1, "x": 105, "y": 580})


def greedy_sites_wrong(plan):
    plan["placement"]["greedy_sites"] = 4


def greedy_breaks_wrong(plan):
    plan["placement"]["greedy_breaks"] = 0


def lower_bound_wrong(plan):
    plan["placement"]["lower_bound_sites"] = 3


def wrong_cell(plan):
    plan["cell"] = "nand3"


@pytest.mark.parametrize("edit, words", [
    (shared_two_nets, "MN0 and MN1 in row nmos share a diffusion between n1 and VSS"),
    (overlap, "MN1 at column 0 overlaps MN0, which ends at column 1"),
    (gap_of_two, "MN1 at column 3 leaves a gap of 2 columns after MN0"),
    (wrong_breaks, "placement.breaks is 1, the rows have 0"),
    (wrong_sites, "placement.sites is 5, the rows need 4"),
    (wrong_columns, "placement.columns is 4, the rows use 3"),
    (width_not_sites, "width is 2000, placement.sites 4 before routing gives 1920"),
    (routed_below_sites, "placement.routed_sites 3 is below placement.sites 4"),
    (routed_width_wrong, "width is 1920, placement.routed_sites 5 gives 2400"),
    (device_missing, "MN1 is not placed in the rows"),
    (device_missing, "MN1 is missing from devices"),
    (device_twice, "MP1 is placed twice in the rows"),
    (device_listed_twice, "MP1 is listed twice in devices"),
    (wrong_row, "MN1 is a nmos device placed in row pmos"),
    (wrong_ng, "MN0 has ng 2 in row nmos, the folded CDL device has ng 1"),
    (wrong_device_ng, "MP0 has ng 2 in devices, the folded CDL device has 1"),
    (stripes_not_alternating, "do not alternate between its drain Y and source VDD"),
    (first_not_at_zero, "MP0 is first in row pmos at column 1, not at column 0"),
    (wrong_x, "MN1 has x 600 in devices, column 1 puts it at 615"),
    (wrong_y, "MN0 has y 620 in devices, a nmos device of that finger sits at 580"),
    (wrong_w, "MN0 has w 740 in devices, the folded CDL device has 640"),
    (wrong_pcell, "MP0 has pcell nmos in devices, a pmos device needs pmos"),
    (split_into_parts, "MP0 is split into parts"),
    (unknown_device, "devices lists MX9, which is not a device of the CDL"),
    (greedy_sites_wrong, "greedy_sites and greedy_breaks are 4 and 1, the greedy baseline gives 5 and 1"),
    (greedy_breaks_wrong, "greedy_sites and greedy_breaks are 5 and 0, the greedy baseline gives 5 and 1"),
    (lower_bound_wrong, "placement.lower_bound_sites is 3, the densest row gives 4"),
    (wrong_cell, "cell is nand3, the CDL holds nand2"),
])
def test_broken_rule(capsys, tmp_path, edit, words):
    plan = load("nand2.plan.json")
    edit(plan)
    code, out, err = check(capsys, tmp_path, plan)
    assert code == 1, err
    assert words in out
    assert "ok" not in out.splitlines()[-1]


def test_correct_plans_pass(capsys):
    for name in ("nand2", "no_sharing"):
        code = plan_check.main(["--template", TEMPLATE, "--plan", str(CASES / f"{name}.plan.json"), "--cdl", str(CASES / f"{name}.cdl")])
        out = capsys.readouterr().out
        assert code == 0, out
        assert out.startswith(f"plan check {name}: ok (sites ")


def test_command_line():
    result = subprocess.run(
        [sys.executable, str(SCRIPT), "--template", TEMPLATE, "--plan", str(CASES / "nand2.plan.json"), "--cdl", str(CASES / "nand2.cdl")],
        capture_output=True, text=True,
    )
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.startswith("plan check nand2: ok (sites 4, breaks 0, CP-SAT 4/0 in ")
    assert result.stdout.rstrip().endswith(" s deterministic)")


def test_routed_plan_passes(capsys, tmp_path):
    plan = load("nand2.plan.json")
    plan["placement"]["routed_sites"] = 5
    plan["width"] = 5 * 480
    code, out, err = check(capsys, tmp_path, plan)
    assert code == 0, out


def test_dropped_sharing_constraint(capsys, tmp_path):
    # the plan a placer without the one-net rule writes for no_sharing: both
    # pairs abut, 4 sites and no break, where the legal optimum is 5 sites and 2 breaks
    plan = load("no_sharing.plan.json")
    for row in plan["placement"]["rows"].values():
        row[1]["column"] = 1
    for name in ("MN1", "MP1"):
        device(plan, name)["x"] = 615
    plan["placement"].update(sites=4, breaks=0, columns=3)
    plan["width"] = 4 * 480
    code, out, err = check(capsys, tmp_path, plan, cdl="no_sharing.cdl")
    assert code == 1
    assert "MN0 and MN1 in row nmos share a diffusion between Y and N" in out
    assert "MP0 and MP1 in row pmos share a diffusion between Y and P" in out
    assert "placement.sites and breaks are 4 and 0, CP-SAT proves 5 and 2" in out


def test_legal_but_not_optimal(capsys, tmp_path):
    # the greedy chain of nand2: MN0 n1|Y, a break, MN1 VSS|n1, so 5 sites and 1 break
    plan = load("nand2.plan.json")
    rows = plan["placement"]["rows"]
    rows["nmos"][0]["stripes"] = ["n1", "Y"]
    rows["nmos"][1].update(column=2, stripes=["VSS", "n1"])
    device(plan, "MN1")["x"] = 105 + 2 * 510
    plan["placement"].update(sites=5, breaks=1, columns=4)
    plan["width"] = 5 * 480
    code, out, err = check(capsys, tmp_path, plan)
    assert code == 1
    assert out.splitlines() == [
        "plan check nand2: placement.sites and breaks are 5 and 1, CP-SAT proves 4 and 0",
        "plan check nand2: 1 problem",
    ]


def test_sites_above_greedy(capsys, tmp_path):
    plan = load("nand2.plan.json")
    plan["placement"]["greedy_sites"] = 3
    code, out, err = check(capsys, tmp_path, plan)
    assert code == 1
    assert "placement.sites 4 is larger than placement.greedy_sites 3" in out


def test_solver_failure_fails_the_check(capsys):
    code = plan_check.main([
        "--template", TEMPLATE, "--plan", str(CASES / "nand2.plan.json"), "--cdl", str(CASES / "nand2.cdl"), "--time", "1e-7",
    ])
    out = capsys.readouterr().out
    assert code == 1
    assert "CP-SAT did not prove the least width" in out


# unreadable inputs

def test_missing_plan(capsys, tmp_path):
    code = plan_check.main(["--template", TEMPLATE, "--plan", str(tmp_path / "absent.json"), "--cdl", str(CASES / "nand2.cdl")])
    err = capsys.readouterr().err
    assert code == 2
    assert "cannot read plan" in err and "absent.json" in err


def test_garbled_plan(capsys, tmp_path):
    path = tmp_path / "plan.json"
    path.write_text('{"format": "crimux-plan-1", "cell": "nand2",', encoding="utf-8")
    code = plan_check.main(["--template", TEMPLATE, "--plan", str(path), "--cdl", str(CASES / "nand2.cdl")])
    err = capsys.readouterr().err
    assert code == 2
    assert "is not valid JSON" in err


@pytest.mark.parametrize("content, words", [
    (None, "cannot read template"),
    (b'{"rules": {', "is not valid JSON"),
    (b'{"rules": {}}\xff', "is not UTF-8 text"),
])
def test_unreadable_template(capsys, tmp_path, content, words):
    path = tmp_path / "template.json"
    if content is not None:
        path.write_bytes(content)
    code = plan_check.main(["--template", str(path), "--plan", routed_path(tmp_path), "--cdl", str(CASES / "inverter.cdl")])
    err = capsys.readouterr().err
    assert code == 2
    assert words in err and "template.json" in err


def test_plan_lacks_placement(capsys, tmp_path):
    plan = load("nand2.plan.json")
    del plan["placement"]
    code, out, err = check(capsys, tmp_path, plan)
    assert code == 2
    assert "lacks placement" in err


def test_row_entry_lacks_stripes(capsys, tmp_path):
    plan = load("nand2.plan.json")
    del entry(plan, "pmos", "MP1")["stripes"]
    code, out, err = check(capsys, tmp_path, plan)
    assert code == 2
    assert "placement.rows.pmos[1] lacks stripes" in err


def test_field_of_wrong_type(capsys, tmp_path):
    plan = load("nand2.plan.json")
    entry(plan, "nmos", "MN1")["column"] = "1"
    code, out, err = check(capsys, tmp_path, plan)
    assert code == 2
    assert "placement.rows.nmos[1].column is not an integer" in err


def test_missing_cdl(capsys, tmp_path):
    code = plan_check.main(["--template", TEMPLATE, "--plan", str(CASES / "nand2.plan.json"), "--cdl", str(tmp_path / "absent.cdl")])
    err = capsys.readouterr().err
    assert code == 2
    assert "cannot read CDL" in err


def test_row_heights_follow_the_template():
    with open(ROOT / "template" / "sg13g2_row.json", encoding="utf-8") as f:
        template = json.load(f)
    rails = template["rails"]
    bands = template["psd"]["bands"]
    rules = {name: rule["value"] for name, rule in template["rules"].items()}
    limits = plan_check.crosscheck.FINGER_LIMITS
    nmos_top = max(rails["VSS_y"] + rails["width"] // 2 + rules["M1.b"], bands[0][1] + rules["pSD.j"]) + limits["nmos"]
    pmos_bottom = min(rails["VDD_y"] - rails["width"] // 2 - rules["M1.b"], bands[1][1] - rules["pSD.i"]) - limits["pmos"]
    assert (plan_check.NMOS_TOP, plan_check.PMOS_BOTTOM) == (nmos_top, pmos_bottom)


# routed plans

# contact centres of the inverter's fingers, 600 nm in the nMOS row and 940 nm in the pMOS row
INVERTER_TERMINALS = [("nmos", 0, "Y", [920]), ("nmos", 1, "VSS", [920]), ("pmos", 0, "Y", [2330, 2970]), ("pmos", 1, "VDD", [2330, 2970])]
PMOS_1120 = [2330, 2740, 3150]


def column_x(plan, half):
    return only(column["x"] for column in plan["routing"]["columns"] if column["half"] == half)


def contact(plan, row, column, net, positions, contacts, least=1):
    x = column_x(plan, 2 * column + 1) - 80
    for index in contacts:
        plan["shapes"].append({"layer": "Cont", "net": net, "rect": [x, positions[index] - 80, x + 160, positions[index] + 80]})
    plan["routing"]["terminals"].append(
        {"row": row, "column": column, "net": net, "positions": positions, "contacts": list(contacts), "least": least}
    )


def routed_inverter():
    # the crgen inverter with every position contacted under its stripes' Metal1
    plan = load("inverter.columns.json")
    plan["routing"]["terminals"] = []
    for row, column, net, positions in INVERTER_TERMINALS:
        contact(plan, row, column, net, positions, range(len(positions)))
    return plan


def routed_path(tmp_path):
    path = tmp_path / "routed.json"
    path.write_text(json.dumps(routed_inverter()), encoding="utf-8")
    return str(path)


def routed_check(capsys, tmp_path, edit):
    plan = routed_inverter()
    edit(plan)
    return check(capsys, tmp_path, plan, cdl="inverter.cdl")


def only(found):
    found = list(found)
    assert len(found) == 1, found
    return found[0]


def on_tracks(plan, layer, net, *indices):
    # the one shape of the net whose y range reaches exactly these tracks
    tracks = plan["routing"]["tracks"]
    wanted = [tracks[i] for i in indices]
    return only(
        s for s in plan["shapes"]
        if s["layer"] == layer and s["net"] == net and [t for t in tracks if s["rect"][1] <= t <= s["rect"][3]] == wanted
    )


def left_of_a(plan):
    # left edge of the Metal1 of A on the middle track
    track = plan["routing"]["tracks"][1]
    return min(s["rect"][0] for s in plan["shapes"] if s["layer"] == "Metal1" and s["net"] == "A" and s["rect"][1] <= track <= s["rect"][3])


def y_run_right(plan, x):
    # a Metal1 of Y along the middle track from the pad of Y right to x
    pad = on_tracks(plan, "Metal1", "Y", 1)["rect"]
    rect = [pad[0], pad[1], x, pad[3]]
    plan["shapes"].append({"layer": "Metal1", "net": "Y", "rect": rect})
    return rect


def metal1_length(plan):
    return sum(
        max(x1 - x0, y1 - y0) - min(x1 - x0, y1 - y0) for x0, y0, x1, y1 in (s["rect"] for s in plan["shapes"] if s["layer"] == "Metal1")
    )


def vss_stripe(plan):
    # the stripe Metal1 of VSS, run down to the rail
    return only(s for s in plan["shapes"] if s["layer"] == "Metal1" and s["net"] == "VSS" and s["rect"][1] <= 0)


def pin(plan, name):
    return next(p for p in plan["pins"] if p["name"] == name)


# edits of the crgen inverter that break one rule each, returning the words of the problem

def y_link_deleted(plan):
    plan["shapes"].remove(on_tracks(plan, "Metal1", "Y", 0, 1))
    return "net Y is split into 2 parts"


def a_poly_moved(plan):
    # the poly bar between the gates ends 10 nm above the gate of MN0
    bar = only(
        s for s in plan["shapes"]
        if s["layer"] == "GatPoly" and s["net"] == "A" and s["rect"][1] <= plan_check.NMOS_TOP and s["rect"][3] >= plan_check.PMOS_BOTTOM
    )
    bar["rect"][1] = plan_check.NMOS_TOP + plan_check.GATE_EXTENSION + 10
    return "net A is split into 2 parts"


def y_onto_a(plan):
    left = left_of_a(plan)
    rect = y_run_right(plan, left + 80)
    return f"nets A and Y touch at ({left}, {rect[1]})"


def y_abuts_a(plan):
    left = left_of_a(plan)
    rect = y_run_right(plan, left)
    return f"nets A and Y touch at ({left}, {rect[1]})"


def wire_length_high(plan):
    length = plan["routing"]["wire_length"]
    plan["routing"]["wire_length"] += 1
    return f"routing.wire_length is {length + 1}, the Metal1 shapes add up to {length}"


def wire_length_low(plan):
    length = plan["routing"]["wire_length"]
    plan["routing"]["wire_length"] -= 1
    return f"routing.wire_length is {length - 1}, the Metal1 shapes add up to {length}"


def metal2_wrong(plan):
    lines = plan["routing"]["metal2_segments"]
    plan["routing"]["metal2_segments"] = lines + 1
    return f"routing.metal2_segments is {lines + 1}, the plan has {lines} Metal2 lines"


def label_off_x(plan):
    label = pin(plan, "Y")["label"]
    label[0] += 5
    return f"pin Y has its label at x {label[0]}, off the 480 nm pin grid"


def label_off_y(plan):
    label = pin(plan, "Y")["label"]
    label[1] += 5
    return f"pin Y has its label at y {label[1]}, off the 420 nm pin grid"


def pin_missing(plan):
    plan["pins"].remove(pin(plan, "A"))
    return "port A has no pin"


def routed_sites_wrong(plan):
    plan["placement"]["routed_sites"] += 1
    sites = plan["placement"]["routed_sites"]
    return f"width is {plan['width']}, placement.routed_sites {sites} gives {sites * 480}"


def routed_sites_null(plan):
    plan["placement"]["routed_sites"] = None
    return "placement.routed_sites is null, a routed plan records"


def routed_rows_share(plan):
    rows = plan["routing"]["rows"]
    rows["nmos"].append(dict(rows["pmos"].pop(), column=1))
    return "routing.rows: MN0 and MP0 in row nmos share a diffusion between VSS and Y"


def placement_rows_share(plan):
    # the optimum's rows are still checked when routing fell back to wider ones
    assert plan["placement"]["routed_sites"] > plan["placement"]["sites"]
    rows = plan["placement"]["rows"]
    rows["nmos"].append(dict(rows["pmos"].pop(), column=1))
    return "plan check inverter: MN0 and MP0 in row nmos share a diffusion between Y and VDD"


def gate_column_moved(plan):
    plan["routing"]["columns"][1]["x"] += 5
    return "row nmos: MN0 has its stripe at half-column 1 260 nm from its gate at half-column 2, where its PCell draws it 255 away"


def gate_column_moved_origin(plan):
    plan["routing"]["columns"][1]["x"] += 5
    return "MP0 has x 345 in devices, its first gate at half-column 2 (x 755) puts it at 350"


def stripe_column_moved(plan):
    plan["routing"]["columns"][2]["x"] -= 5
    return "row pmos: MP0 has its stripe at half-column 3 250 nm from its gate at half-column 2, where its PCell draws it 255 away"


def device_moved(plan):
    device(plan, "MN0")["x"] += 5
    return "MN0 has x 350 in devices, its first gate at half-column 2 (x 750) puts it at 345"


def half_repeated(plan):
    plan["routing"]["columns"][3]["half"] = 1
    return "routing.columns[3] repeats half-column 1"


def half_unused(plan):
    plan["routing"]["columns"][3]["half"] = 4
    return "routing.columns[3] names half-column 4, where the routed rows have neither a stripe nor a gate"


def half_missing(plan):
    del plan["routing"]["columns"][2]
    return "routing.columns has no column for half-column 3 of the routed rows"


def columns_out_of_order(plan):
    plan["routing"]["columns"][3]["x"] = 1520
    return "routing.columns[4] is at x 1515, not right of routing.columns[3] at x 1520"


def column_off_grid(plan):
    plan["routing"]["columns"][4]["x"] = 1517
    return "routing.columns[4] is at x 1517, off the 5 nm grid"


def column_past_width(plan):
    plan["routing"]["columns"].append({"x": plan["width"], "half": None})
    return f"routing.columns[5] is at x {plan['width']}, outside the cell's width {plan['width']}"


def shape_of_unknown_net(plan):
    on_tracks(plan, "Metal1", "Y", 1)["net"] = "Z"
    return "has net Z, which is not a net of the CDL"


VSS_UNCOVERED = "(Cont of net VSS at [925, 840, 1085, 1000]) has no Metal1 of its net over it reaching 50 nm (M1.c1)"


def stripe_deleted(plan):
    plan["shapes"].remove(vss_stripe(plan))
    return VSS_UNCOVERED


def stripe_narrow(plan):
    # 5 nm short of the contact on the right
    vss_stripe(plan)["rect"][2] -= 5
    return VSS_UNCOVERED


def stripe_short(plan):
    # 45 nm past the contact's top
    vss_stripe(plan)["rect"][3] = 1045
    return VSS_UNCOVERED


def contact_shape(plan, net, centre, column):
    x = column_x(plan, 2 * column + 1) - 80
    return only(s for s in plan["shapes"] if s["layer"] == "Cont" and s["net"] == net and s["rect"][:2] == [x, centre - 80])


def y_without_contact(plan):
    plan["shapes"].remove(contact_shape(plan, "Y", 920, 0))
    plan["routing"]["terminals"][0]["contacts"] = []
    return "the nmos terminal at column 0 (net Y) takes no contact, though net Y has other terminals"


def contact_off_position(plan):
    rect = contact_shape(plan, "Y", 920, 0)["rect"]
    rect[1] += 5
    rect[3] += 5
    return "(Cont of net Y at [415, 845, 575, 1005]) lies on the nmos stripe at column 0 but at none of its contact positions, centres y [920]"


def contact_of_another_net(plan):
    contact_shape(plan, "VDD", 2970, 1)["net"] = "Y"
    return "(Cont of net Y at [925, 2890, 1085, 3050]) lies on the pmos stripe at column 1, which is net VDD"


def least_recorded_wrong(plan):
    plan["routing"]["terminals"][1]["least"] = 0
    return "routing.terminals[1] records least 0, the recount gives 1"


def contacts_recorded_wrong(plan):
    plan["routing"]["terminals"][2]["contacts"] = [0]
    return "routing.terminals[2] records contacts [0], the recount gives [0, 1]"


def positions_recorded_wrong(plan):
    plan["routing"]["terminals"][3]["positions"] = [2330, 2980]
    return "routing.terminals[3] records positions [2330, 2980], the recount gives [2330, 2970]"


def terminal_record_dropped(plan):
    plan["routing"]["terminals"].pop()
    return "routing.terminals has no record of the pmos terminal at column 1 (net VDD)"


def terminal_record_repeated(plan):
    plan["routing"]["terminals"].append(copy.deepcopy(plan["routing"]["terminals"][0]))
    return "routing.terminals[4] repeats the nmos terminal at column 0"


@pytest.mark.parametrize("edit", [
    y_link_deleted, a_poly_moved, y_onto_a, y_abuts_a, wire_length_high, wire_length_low, metal2_wrong,
    label_off_x, label_off_y, pin_missing, routed_sites_wrong, routed_sites_null, routed_rows_share, placement_rows_share,
    gate_column_moved, gate_column_moved_origin, stripe_column_moved, device_moved, half_repeated, half_unused,
    half_missing, columns_out_of_order, column_off_grid, column_past_width, shape_of_unknown_net, stripe_deleted, stripe_narrow, stripe_short,
    y_without_contact, contact_off_position, contact_of_another_net, least_recorded_wrong, contacts_recorded_wrong,
    positions_recorded_wrong, terminal_record_dropped, terminal_record_repeated,
])
def test_broken_routing(capsys, tmp_path, edit):
    plan = routed_inverter()
    words = edit(plan)
    code, out, err = check(capsys, tmp_path, plan, cdl="inverter.cdl")
    assert code == 1, err
    assert words in out, out


def test_routed_plan_from_crgen_passes(capsys, tmp_path):
    code, out, err = routed_check(capsys, tmp_path, lambda plan: None)
    assert code == 0, out + err
    assert out.startswith("plan check inverter: ok (sites 3, breaks 0, routed at 4 sites, wire length 5250 nm, ")


def test_limits_just_inside(capsys, tmp_path):
    def edit(plan):
        # 5 nm clear of A; the VSS Metal1 exactly as wide as its contact and 50 nm (M1.c1) past its top
        y_run_right(plan, left_of_a(plan) - 5)
        rect = vss_stripe(plan)["rect"]
        assert rect[2] - rect[0] == 160
        rect[3] = 1050

        # the run takes A's access point at (960, 1680), so A drops to a second one at (1440, 1260)
        drop = [1360, 1180, 1520, 1760]
        plan["shapes"].append({"layer": "Metal1", "net": "A", "rect": drop})
        pin(plan, "A")["rects"].append(drop)
        pin(plan, "A")["access"] = [[1440, 1260], [1440, 1680]]
        plan["routing"]["wire_length"] = metal1_length(plan)
    code, out, err = routed_check(capsys, tmp_path, edit)
    assert code == 0, out + err


@pytest.mark.parametrize("place, taken", [("inside", True), ("limit", False), ("clear", False)])
def test_metal2_beside_access_point(capsys, tmp_path, place, taken):
    # a vertical Metal2 of Y left of A's access point at (960, 1680). The point counts while one Via1 keeps
    # its Metal2 landing M2.b away, and at "clear" every landing does, the 720 nm one of Via1_XX_s too.
    template = plan_check.read_template(TEMPLATE)
    lefts = [via["Metal2"][0] for via in template["via1"].values()]
    right = {
        "inside": 960 + max(lefts) - template["M2.b"] + 1,
        "limit": 960 + max(lefts) - template["M2.b"],
        "clear": 960 + min(lefts) - template["M2.b"],
    }[place]

    def edit(plan):
        assert right < left_of_a(plan)
        plan["shapes"].append({"layer": "Metal2", "net": "Y", "rect": [right - 200, 1260, right, 2100]})
    code, out, err = routed_check(capsys, tmp_path, edit)
    assert code == 1, err
    if taken:
        assert "pin A records access points [[960, 1680], [1440, 1680]], the shapes give [[1440, 1680]]" in out, out
    else:
        assert "pin A records access points" not in out, out


def test_pin_with_one_access_point(capsys, tmp_path):
    # A's run on the middle track stops short of x 1440, so it covers the pin grid at (960, 1680) only
    def edit(plan):
        a = pin(plan, "A")
        for shape in [s for s in plan["shapes"] if s["layer"] == "Metal1" and s["net"] == "A" and s["rect"][2] >= 1440]:
            plan["shapes"].remove(shape)
            a["rects"].remove(shape["rect"])
        a["access"] = [[960, 1680]]
        plan["routing"]["wire_length"] = metal1_length(plan)
    code, out, err = routed_check(capsys, tmp_path, edit)
    assert code == 1, err
    assert out.splitlines() == [
        "plan check inverter: pin A has 1 access point, fewer than two",
        "plan check inverter: 1 problem",
    ]


@pytest.mark.parametrize("order", [1, -1])
def test_access_count_names_its_pin(order):
    # A covers the pin grid at x 480 and 960 on the middle track, B only at x 1440
    plan = {
        "width": 1920,
        "shapes": [
            {"layer": "Metal1", "net": "A", "rect": (400, 1600, 1000, 1760)},
            {"layer": "Metal1", "net": "B", "rect": (1360, 1600, 1520, 1760)},
        ],
        "pins": [
            {"name": "A", "access": [(480, 1680), (960, 1680)]},
            {"name": "B", "access": [(1440, 1680)]},
        ][::order],
    }
    problems = []
    plan_check.check_access(plan, plan_check.read_template(TEMPLATE), problems)
    assert problems == ["pin B has 1 access point, fewer than two"]


@pytest.mark.parametrize("rects, lines", [
    # along y, one x extent
    ([(0, 0, 200, 1000), (0, 800, 200, 2000)], 1),
    # along x, one y extent
    ([(0, 0, 1000, 200), (800, 0, 2000, 200)], 1),
    # along y, x extents differ
    ([(0, 0, 200, 1000), (0, 800, 300, 2000)], 2),
    # a horizontal across a vertical
    ([(0, 0, 200, 1000), (0, 800, 1000, 1000)], 2),
    # collinear with a gap
    ([(0, 0, 200, 1000), (0, 1200, 200, 2000)], 2),
])
@pytest.mark.parametrize("order", [1, -1])
def test_metal2_lines(rects, lines, order):
    shapes = [{"layer": "Metal2", "net": "Y", "rect": rect} for rect in rects[::order]]
    assert plan_check.metal2_lines(shapes) == lines


WIDE_INVERTER = """.SUBCKT inverter A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
MP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ENDS
"""


def wide_check(capsys, tmp_path, y_contacts, vdd_contacts):
    # a 1120 nm pMOS offers three positions, of which the output Y and the rail VDD each take at least two
    cdl = tmp_path / "inverter.cdl"
    cdl.write_text(WIDE_INVERTER, encoding="utf-8")
    plan = load("inverter.columns.json")
    device(plan, "MP0")["w"] = 1120
    plan["routing"]["terminals"] = []
    contact(plan, "nmos", 0, "Y", [920], [0])
    contact(plan, "nmos", 1, "VSS", [920], [0])
    contact(plan, "pmos", 0, "Y", PMOS_1120, y_contacts, least=2)
    contact(plan, "pmos", 1, "VDD", PMOS_1120, vdd_contacts, least=2)
    return check(capsys, tmp_path, plan, cdl=str(cdl))


def test_output_at_half_its_positions(capsys, tmp_path):
    code, out, err = wide_check(capsys, tmp_path, [0, 1], [0, 1, 2])
    assert code == 0, out + err


def test_output_below_half_its_positions(capsys, tmp_path):
    code, out, err = wide_check(capsys, tmp_path, [1], [1, 2])
    assert code == 1, err
    assert "the pmos terminal at column 0 (net Y) takes 1 of its 3 contact positions, fewer than its least 2" in out
    assert "pmos terminal at column 1" not in out


def test_broken_run(capsys, tmp_path):
    code, out, err = wide_check(capsys, tmp_path, [0, 1], [0, 2])
    assert code == 1, err
    assert out.splitlines() == [
        "plan check inverter: the pmos terminal at column 1 (net VDD) takes contacts [0, 2], which are not one unbroken run",
        "plan check inverter: 1 problem",
    ]


@pytest.mark.parametrize("finger, bottoms", [
    (740, [70, 510]), (1120, [70, 480, 890]), (550, [195]), (640, [70, 410]), (1000, [70, 420, 770]),
])
def test_contact_positions(finger, bottoms):
    assert plan_check.contact_bottoms(1000, finger) == [1000 + b for b in bottoms]


@pytest.mark.parametrize("net, positions, others, least", [
    ("VSS", 3, 4, 2), ("Y", 3, 1, 2), ("Y", 2, 1, 1), ("A", 3, 2, 1), ("n1", 2, 1, 1), ("n1", 2, 0, 0),
])
def test_least_contacts(net, positions, others, least):
    assert plan_check.least_contacts(net, positions, others, ["A", "Y", "VDD", "VSS"], {"Y"}) == least


def test_wiring_columns_at_the_sides(capsys, tmp_path):
    def edit(plan):
        columns = plan["routing"]["columns"]
        columns.insert(0, {"x": 5, "half": None})
        columns.append({"x": plan["width"] - 5, "half": None})
    code, out, err = routed_check(capsys, tmp_path, edit)
    assert code == 0, out + err


def test_wiring_without_routing_fails(capsys, tmp_path):
    plan = load("nand2.plan.json")
    plan["shapes"].append({"layer": "Metal1", "net": "Y", "rect": [0, 1600, 160, 1800]})
    code, out, err = check(capsys, tmp_path, plan)
    assert code == 1
    assert "the plan draws shapes or pins but has no routing object" in out


@pytest.mark.parametrize("edit, words", [
    (lambda plan: plan["routing"].pop("wire_length"), "routing lacks wire_length"),
    (lambda plan: plan["routing"].pop("columns"), "routing lacks columns"),
    (lambda plan: plan["routing"].update(columns={}), "routing.columns is not a list"),
    (lambda plan: plan["routing"]["columns"].__setitem__(1, 750), "routing.columns[1] is not an object"),
    (lambda plan: plan["routing"]["columns"][1].update(x="750"), "routing.columns[1].x is not an integer"),
    (lambda plan: plan["routing"]["columns"][1].pop("half"), "routing.columns[1] lacks half"),
    (lambda plan: plan["routing"]["columns"][1].update(half=2.0), "routing.columns[1].half is not an integer or null"),
    (lambda plan: plan["routing"]["rows"].pop("pmos"), "routing.rows lacks pmos"),
    (lambda plan: plan["shapes"][0].pop("net"), "shapes[0] lacks net"),
    (lambda plan: plan["shapes"][0].update(rect=[410, 0, 250, 620]), "shapes[0].rect is not a rect"),
    (lambda plan: plan["pins"][0].update(label=[480]), "pins[0].label is not a point"),
    (lambda plan: plan["pins"][0].pop("access"), "pins[0] lacks access"),
    (lambda plan: plan["pins"][0].update(access=[[960]]), "pins[0].access is not a list of points"),
    (lambda plan: plan["routing"].pop("terminals"), "routing lacks terminals"),
    (lambda plan: plan["routing"].update(terminals={}), "routing.terminals is not a list"),
    (lambda plan: plan["routing"]["terminals"][0].update(positions="920"), "routing.terminals[0].positions is not a list of integers"),
    (lambda plan: plan["routing"]["terminals"][0].update(row="both"), "routing.terminals[0].row both is not one of nmos, pmos"),
])
def test_unreadable_routing(capsys, tmp_path, edit, words):
    code, out, err = routed_check(capsys, tmp_path, edit)
    assert code == 2
    assert words in err


@pytest.mark.parametrize("edit, words", [
    (lambda template: template.pop("via1"), "lacks via1"),
    (lambda template: template["via1"]["Via1_XX"].update(Metal2=[-145, -100, 145]), "via1.Via1_XX.Metal2 is not a rect"),
    (lambda template: template.update(via1={}), "via1 is empty"),
])
def test_template_without_via1(capsys, tmp_path, edit, words):
    with open(TEMPLATE, encoding="utf-8") as f:
        template = json.load(f)
    edit(template)
    path = tmp_path / "template.json"
    with open(path, "w", encoding="utf-8") as f:
        json.dump(template, f)
    code = plan_check.main(["--template", str(path), "--plan", routed_path(tmp_path), "--cdl", str(CASES / "inverter.cdl")])
    captured = capsys.readouterr()
    assert code == 2
    assert words in captured.err
    assert captured.out == ""


# device rules between solved columns

PAIR = """.SUBCKT pair A B Y VDD VSS
MN0 Y A n1 VSS sg13_lv_nmos w={left}n l=130n ng={fingers}
MN1 n1 B VSS VSS sg13_lv_nmos w={right}n l=130n ng=1
MP0 Y A VDD VDD sg13_lv_pmos w=840n l=130n ng=1
MP1 Y B VDD VDD sg13_lv_pmos w=840n l=130n ng=1
.ENDS
"""


def at(name, column, ng=1):
    return {"device": name, "ng": ng, "column": column}


def column_problems(tmp_path, nmos, pmos, xs, contacted=(), width=2400, left=640, right=640, fingers=1):
    cdl = tmp_path / "pair.cdl"
    cdl.write_text(PAIR.format(left=left * fingers, right=right, fingers=fingers), encoding="utf-8")
    cell = plan_check.crosscheck.read_cdl(str(cdl))
    plan = {"width": width, "routing": {
        "rows": {"nmos": nmos, "pmos": pmos},
        "columns": [{"x": x, "half": half} for half, x in sorted(xs.items(), key=lambda item: item[1])],
        "terminals": [{"row": row, "column": column, "contacts": [0]} for row, column in contacted],
    }}
    rules = plan_check.column_rules(plan_check.read_template(TEMPLATE))
    problems = []
    found = plan_check.check_columns(plan, problems)
    plan_check.check_span(plan, found, rules, problems)
    plan_check.check_device_columns(plan, cell, found, rules, problems)
    return problems


def expect(problems, words):
    if words is None:
        assert problems == []
    else:
        assert len(problems) == 1 and words in problems[0], problems


def test_column_rules_follow_the_template():
    rules = plan_check.column_rules(plan_check.read_template(TEMPLATE))
    assert (rules["pitch"], rules["half"], rules["edge"], rules["reach"]) == (510, 255, 150, 405)
    assert (rules["contact gate"], rules["gates"], rules["end cap"], rules["break"]) == (255, 310, 540, 510)
    assert {row: margin for row, (margin, _) in rules["margin"].items()} == {"nmos": 105, "pmos": 110}


SPAN = "row nmos: MN0 and MN1 share the stripe at half-column 3, and their gates at half-columns 2 and 4 are 815 nm apart, more than 810"
END_CAP = "their gates at half-columns 2 and 4 are 535 nm apart, less than 540, so the narrower gate's end cap"


@pytest.mark.parametrize("left, right, contacted, to_left, to_right, words", [
    # one Activ
    (640, 640, True, 255, 555, None),
    (640, 640, True, 255, 560, SPAN),
    (640, 640, True, 555, 255, None),
    (640, 640, True, 560, 255, SPAN),
    (740, 640, True, 255, 555, None),
    (740, 640, True, 255, 560, SPAN),
    (640, 740, True, 555, 255, None),
    (640, 740, True, 560, 255, SPAN),
    (640, 640, False, 405, 405, None),
    (640, 640, False, 405, 410, SPAN),
    # contacts Cnt.f from both gates
    (640, 640, True, 255, 255, None),
    (640, 640, True, 255, 250, "whose contacts lie 250 nm from the gate of MN1 at half-column 4, less than 255 (Cnt.f)"),
    (640, 640, True, 250, 255, "whose contacts lie 250 nm from the gate of MN0 at half-column 2, less than 255 (Cnt.f)"),
    # equal fingers: one gate on the PCell's contact column
    (640, 640, True, 255, 260, None),
    (640, 640, True, 260, 255, None),
    (640, 640, True, 260, 260, "which lies 260 and 260 nm from their gates at half-columns 2 and 4, so its contacts are on neither"),
    # unequal fingers: the wider gate on it, and the narrower gate's end cap Gat.d from the wider Activ
    (740, 640, True, 255, 285, None),
    (740, 640, True, 260, 285, "which lies 260 nm from the gate of the wider MN0 at half-column 2"),
    (740, 640, True, 255, 280, END_CAP),
    (640, 740, True, 285, 255, None),
    (640, 740, True, 285, 260, "which lies 260 nm from the gate of the wider MN1 at half-column 4"),
    (640, 740, True, 280, 255, END_CAP),
    # no contacts: Gat.b between equal gates, the end cap between unequal ones
    (640, 640, False, 155, 155, None),
    (640, 640, False, 150, 155, "without contacts, and their gates at half-columns 2 and 4 are 305 nm apart, less than 310 (Gat.b)"),
    (740, 640, False, 270, 270, None),
    (740, 640, False, 270, 265, END_CAP),
    (640, 740, False, 270, 270, None),
    (640, 740, False, 265, 270, END_CAP),
])
def test_shared_stripe(tmp_path, left, right, contacted, to_left, to_right, words):
    stripe = 600 + to_left
    xs = {1: 345, 2: 600, 3: stripe, 4: stripe + to_right, 5: stripe + to_right + 255}
    problems = column_problems(tmp_path, [at("MN0", 0), at("MN1", 1)], [], xs,
                               contacted=[("nmos", 1)] if contacted else [], left=left, right=right)
    expect(problems, words)


@pytest.mark.parametrize("moved, words", [
    ({}, None),
    ({4: 5, 5: 5}, "row nmos: MN0 has its gates at half-columns 2 and 4 515 nm apart, where its PCell draws them 510 apart"),
    ({4: -5, 5: -5}, "row nmos: MN0 has its gates at half-columns 2 and 4 505 nm apart"),
    ({3: 5}, "row nmos: MN0 has its stripe at half-column 3 260 nm from its gate at half-column 2"),
    ({3: 5}, "row nmos: MN0 has its stripe at half-column 3 250 nm from its gate at half-column 4"),
    ({1: -5}, "row nmos: MN0 has its stripe at half-column 1 260 nm from its gate at half-column 2"),
    ({5: 5}, "row nmos: MN0 has its stripe at half-column 5 260 nm from its gate at half-column 4"),
])
def test_device_fingers(tmp_path, moved, words):
    xs = {half: 345 + 255 * (half - 1) + moved.get(half, 0) for half in range(1, 6)}
    problems = column_problems(tmp_path, [at("MN0", 0, ng=2)], [], xs, fingers=2)
    if words is None:
        assert problems == []
    else:
        assert any(words in problem for problem in problems), problems


@pytest.mark.parametrize("to_right, words", [
    (0, None),
    (5, "row nmos: MN1 has its stripe at half-column 5 260 nm from its gate at half-column 4, where its PCell draws it 255 away"),
    (-5, "row nmos: MN1 has its stripe at half-column 5 250 nm from its gate at half-column 4"),
])
def test_outer_stripe_beside_a_shared_one(tmp_path, to_right, words):
    xs = {1: 345, 2: 600, 3: 855, 4: 1110, 5: 1365 + to_right}
    expect(column_problems(tmp_path, [at("MN0", 0), at("MN1", 1)], [], xs, contacted=[("nmos", 1)]), words)


@pytest.mark.parametrize("space, words", [
    (510, None),
    (505, "row nmos: MN0 and MN1 have a break between their stripes at half-columns 3 and 5, 505 nm apart, "
          "less than 510 (Act.b between their Activs)"),
])
def test_break(tmp_path, space, words):
    start = 855 + space
    xs = {1: 345, 2: 600, 3: 855, 5: start, 6: start + 255, 7: start + 510}
    expect(column_problems(tmp_path, [at("MN0", 0), at("MN1", 2)], [], xs), words)


@pytest.mark.parametrize("row, side, space, words", [
    ("nmos", "left", 105, None),
    ("nmos", "left", 100, "row nmos: the Activ of MN0 starts 100 nm from the left side, at its stripe on half-column 1 (x 250), "
                          "less than 105 (half of Act.b)"),
    ("nmos", "right", 105, None),
    ("nmos", "right", 100, "row nmos: the Activ of MN0 ends 100 nm from the right side, at its stripe on half-column 3 (x 2150), "
                           "less than 105 (half of Act.b)"),
    ("pmos", "left", 110, None),
    ("pmos", "left", 105, "row pmos: the Activ of MP0 starts 105 nm from the left side, at its stripe on half-column 1 (x 255), "
                          "less than 110 (pSD.c less the template's pSD side)"),
    ("pmos", "right", 110, None),
    ("pmos", "right", 105, "row pmos: the Activ of MP0 ends 105 nm from the right side, at its stripe on half-column 3 (x 2145), "
                           "less than 110 (pSD.c less the template's pSD side)"),
])
def test_row_ends(tmp_path, row, side, space, words):
    width = 2400
    first = 150 + space if side == "left" else width - 150 - space - 510
    xs = {1: first, 2: first + 255, 3: first + 510}
    device = at("MN0" if row == "nmos" else "MP0", 0)
    rows = ([device], []) if row == "nmos" else ([], [device])
    expect(column_problems(tmp_path, *rows, xs, width=width), words)


# recorded columns against the drawing

DRAWN = {"facing": CASES / "facing.cdl", "creinvn_2": ROOT / "cells" / "creinvn_2" / "creinvn_2.cdl"}


def routed_plan(name):
    return ROOT / "build" / "plan" / "routed" / f"{name}.json"


def drawn_check(capsys, plan, cdl, gds):
    code = plan_check.main(["--template", TEMPLATE, "--plan", str(plan), "--cdl", str(cdl), "--gds", str(gds)])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


@pytest.mark.parametrize("name", DRAWN)
def test_columns_as_drawn(capsys, routed_gds, name):
    code, out, err = drawn_check(capsys, routed_plan(name), DRAWN[name], routed_gds(name))
    assert code == 0, out + err
    assert "columns as drawn" in out


@pytest.mark.parametrize("name", DRAWN)
def test_folded_gate_column_moved(capsys, tmp_path, routed_gds, name):
    # the GDS is drawn from the plan as routed, and the copy checked against it has one gate column 5 nm right
    plan = json.loads(routed_plan(name).read_text(encoding="utf-8"))
    row, folded = next((row, entry) for row, entries in plan["routing"]["rows"].items() for entry in entries if entry["ng"] > 1)
    half = 2 * folded["column"] + 2
    x = column_x(plan, half)
    only(column for column in plan["routing"]["columns"] if column["half"] == half)["x"] += 5
    path = tmp_path / f"{name}.json"
    path.write_text(json.dumps(plan), encoding="utf-8")
    code, out, err = drawn_check(capsys, path, DRAWN[name], routed_gds(name))
    assert code == 1, err
    assert f"row {row}: the GDS draws the gate of half-column {half} at x {x}, where routing.columns records x {x + 5}" in out


def inverter_drawing():
    # gates and contact centres where the columns of the routed inverter put them
    return {"gates": [(750, 920), (750, 2650)], "contacts": [(495, 920), (1005, 920), (495, 2330), (495, 2970), (1005, 2330), (1005, 2970)]}


@pytest.mark.parametrize("edit, words", [
    (lambda drawing: None, None),
    (lambda drawing: drawing["gates"].append((1260, 920)),
     "row nmos: the GDS draws a gate at x 1260, which no gate half-column of the row records, the nearest being half-column 2 at x 750"),
    (lambda drawing: drawing["gates"].pop(1), "row pmos: the GDS draws no gate for half-column 2, which routing.columns records at x 750"),
    (lambda drawing: drawing["gates"].__setitem__(0, (745, 920)),
     "row nmos: the GDS draws the gate of half-column 2 at x 745, where routing.columns records x 750"),
    (lambda drawing: drawing["contacts"].__setitem__(1, (1010, 920)),
     "row nmos: the GDS draws contacts of the stripe on half-column 3 at x 1010, where routing.columns records x 1005"),
    (lambda drawing: drawing["contacts"].__setitem__(2, (497.5, 2330)),
     "row pmos: the GDS draws contacts of the stripe on half-column 1 at x 497.5, where routing.columns records x 495"),
    (lambda drawing: drawing["contacts"].remove((495, 920)),
     "row nmos: the GDS draws no contact on the stripe of half-column 1, which routing.terminals contacts and routing.columns "
     "records at x 495"),
])
def test_drawing_against_columns(edit, words):
    plan = routed_inverter()
    drawing = inverter_drawing()
    edit(drawing)
    problems = []
    plan_check.check_drawing(plan, drawing, plan_check.column_map(plan), problems)
    expect(problems, words)


def write_gds(path, cell):
    layout = db.Layout()
    layout.create_cell(cell)
    layout.write(str(path))


@pytest.mark.parametrize("gds, words", [
    (None, "No such file or directory"),
    (b"not a stream", "Stream has unknown format"),
    ("other", "holds no cell inverter"),
])
def test_unreadable_gds(capsys, tmp_path, gds, words):
    path = tmp_path / "inverter.gds"
    if isinstance(gds, bytes):
        path.write_bytes(gds)
    elif gds is not None:
        write_gds(path, gds)
    code, out, err = drawn_check(capsys, routed_path(tmp_path), CASES / "inverter.cdl", path)
    assert code == 2
    assert str(path) in err and words in err
    assert out == ""


def test_unrouted_plan_has_no_columns_to_draw(capsys, tmp_path):
    path = tmp_path / "nand2.gds"
    write_gds(path, "nand2")
    code, out, err = drawn_check(capsys, CASES / "nand2.plan.json", CASES / "nand2.cdl", path)
    assert code == 1, err
    assert "the plan has no routing.columns to compare with the GDS" in out
