"""Cells that crgen routes, drawn and run through the kit's KLayout DRC decks, main and maximal."""
import json
import os
import shutil
import subprocess

import klayout.rdb as rdb
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CRGEN = os.path.join(ROOT, "build", "crgen", "crgen")
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KLAYOUT_TECH = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "klayout")
DECKS = {
    "main": (os.path.join(KLAYOUT_TECH, "tech", "drc", "ihp-sg13g2.drc"), ["-rd", "run_mode=flat"]),
    "maximal": (os.path.join(KLAYOUT_TECH, "tech", "drc", "rule_decks", "sg13g2_maximal.drc"), ["-rd", "run_mode=flat"]),
}


def run(command, cwd, env=None):
    result = subprocess.run(command, cwd=cwd, env=env, capture_output=True, encoding="utf-8")
    assert result.returncode == 0, f"{command[0]} failed: {result.stderr[-2000:]}"


def violations(report):
    assert os.path.exists(report), f"no report {report}"
    database = rdb.ReportDatabase("")
    database.load(report)
    assert any(True for _ in database.each_category()), f"{report} has no rule categories; the deck did not run"
    found = []
    for item in database.each_item():
        found.append(database.category_by_id(item.category_id()).name())
    return found


# the plans that `make plans` routed into build/plan/routed (make unit builds them first), drawn and run
# through both decks. facing has two columns where an nMOS gate of A faces a pMOS gate of B, each contacted
# on its own gap track; nand3 is a series stack whose nodes take no contact and which Metal1 crosses;
# tg_pair faces S with SB in one column
CASES = ["inverter", "buffer", "facing", "pass_pair", "nand2", "mirror_ab", "nand3", "aoi21", "tg_pair"]


@pytest.mark.parametrize("case", CASES)
def test_routed_case_is_drc_clean(case, routed_gds, tmp_path):
    assert os.path.exists(CRGEN), "crgen is not built (make crgen)"
    assert shutil.which("klayout"), "klayout is not on PATH"
    gds = routed_gds(case)

    found = {}
    for name, (deck, options) in DECKS.items():
        report = tmp_path / f"{name}.lyrdb"
        run(["klayout", "-b", "-r", deck, "-rd", f"input={gds}", "-rd", f"report={report}", "-rd", f"topcell={case}",
             "-rd", f"top_cell={case}", "-rd", "thr=1", "-rd", "threads=1", "-rd", "log=/dev/null",
             "-rd", "no_recommended=false", *options], str(tmp_path))
        found[name] = violations(str(report))
    assert found == {"main": [], "maximal": []}


def longest_run(plan, y, width):
    """The longest Metal1 run of a plan along a track at y: the Metal1 rects that cover the track's line
    (width / 2 either side of y) and touch or overlap along x make one run. A plan without shapes fails."""
    assert isinstance(plan.get("shapes"), list), "the plan has no shapes"
    spans = sorted((shape["rect"][0], shape["rect"][2]) for shape in plan["shapes"]
                   if shape["layer"] == "Metal1" and shape["rect"][1] <= y - width // 2 and shape["rect"][3] >= y + width // 2)
    runs = []
    for left, right in spans:
        if runs and left <= runs[-1][1]:
            runs[-1][1] = max(runs[-1][1], right)
        else:
            runs.append([left, right])
    return max((right - left for left, right in runs), default=0)


def metal1_rules():
    with open(os.path.join(ROOT, "template", "sg13g2_row.json"), encoding="utf-8") as handle:
        rules = json.load(handle)["rules"]
    return rules["M1.a"]["value"], rules["M1.e"]["run"]


def sides_without_long_run(plans, width, run_length):
    """The rails (VSS, VDD) beside whose outermost track no plan draws Metal1 over more than run_length."""
    missing = []
    for side, index in (("VSS", 0), ("VDD", -1)):
        if not any(longest_run(plan, plan["routing"]["tracks"][index], width) > run_length for plan in plans):
            missing.append(side)
    return missing


# a listed miss since the solved columns (signoff/pending, crimux-brief:route:dr22_outer_track_run): no
# routed case of today draws such a run beside VDD, so the decks see M1.e only beside VSS
@pytest.mark.xfail(strict=True, reason="no deck case draws a run past M1.e on the track beside VDD")
def test_outer_tracks_carry_a_run_past_m1e_in_the_deck_cases():
    """DR-22: a case run through both decks above draws Metal1 along the outermost track beside each rail
    over more than M1.e's run, so the decks see M1.e between that line and the rail."""
    width, run_length = metal1_rules()
    plans = []
    for case in CASES:
        path = os.path.join(ROOT, "build", "plan", "routed", f"{case}.json")
        assert os.path.exists(path), f"no plan {path} (make plans)"
        with open(path, encoding="utf-8") as handle:
            plans.append(json.load(handle))
    assert sides_without_long_run(plans, width, run_length) == []


def line(x0, x1, y0=1040, y1=1200):
    return {"layer": "Metal1", "rect": [x0, y0, x1, y1]}


def test_longest_run_joins_touching_rects_and_takes_the_longest_in_either_order():
    short, long_ = [line(0, 300)], [line(500, 1000), line(1000, 1505)]
    assert longest_run({"shapes": short + long_}, 1120, 160) == 1005
    assert longest_run({"shapes": long_ + short}, 1120, 160) == 1005
    # a rect that does not cover the track's whole line does not count
    assert longest_run({"shapes": [line(0, 1500)]}, 1130, 160) == 0


def test_a_run_just_past_m1e_counts_and_one_at_it_does_not():
    tracks = {"routing": {"tracks": [1120, 2620]}}
    top = line(0, 1005, 2540, 2700)
    assert sides_without_long_run([dict(tracks, shapes=[line(0, 1005), top])], 160, 1000) == []
    assert sides_without_long_run([dict(tracks, shapes=[line(0, 1000), top])], 160, 1000) == ["VSS"]
    # the two sides may come from different plans, in either order
    plans = [dict(tracks, shapes=[line(0, 1005)]), dict(tracks, shapes=[top])]
    assert sides_without_long_run(plans, 160, 1000) == []
    assert sides_without_long_run(plans[::-1], 160, 1000) == []


def test_longest_run_fails_on_a_plan_without_shapes():
    with pytest.raises(AssertionError):
        longest_run({"cell": "garbled"}, 1120, 160)


def pin_row_pads(plan, pin_row):
    """Poly contacts of a plan centred on the pin row: a Cont there over GatPoly."""
    poly = [shape["rect"] for shape in plan["shapes"] if shape["layer"] == "GatPoly"]
    found = 0
    for shape in plan["shapes"]:
        x0, y0, x1, y1 = shape["rect"]
        if shape["layer"] != "Cont" or (y0 + y1) // 2 != pin_row:
            continue
        found += any(p[0] <= x0 and p[1] <= y0 and p[2] >= x1 and p[3] >= y1 for p in poly)
    return found


def test_a_deck_case_has_a_pad_on_the_pin_row():
    """The gap's pin row carries poly contacts over straight gates; at least one case run through both
    decks above draws one there, so the decks see its Gat.b and Cnt.e."""
    cases = []
    for case in CASES:
        path = os.path.join(ROOT, "build", "plan", "routed", f"{case}.json")
        assert os.path.exists(path), f"no plan {path} (make plans)"
        with open(path, encoding="utf-8") as handle:
            plan = json.load(handle)
        tracks = plan["routing"]["tracks"]
        assert len(tracks) == 6, f"{case} has tracks {tracks}, not six with the pin row"
        if pin_row_pads(plan, tracks[2]):
            cases.append(case)
    assert cases, "no deck case has a poly contact on the pin row"


def test_pin_row_pads_counts_a_cont_over_poly_only():
    plan = {"shapes": [{"layer": "GatPoly", "rect": [0, 1530, 300, 1830]}, {"layer": "Cont", "rect": [70, 1600, 230, 1760]},
                       {"layer": "Cont", "rect": [500, 1600, 660, 1760]}]}
    assert pin_row_pads(plan, 1680) == 1
    assert pin_row_pads(plan, 1460) == 0
