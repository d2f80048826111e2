import json
import subprocess
import sys
from pathlib import Path

import pytest
from ortools.sat.python import cp_model

import crosscheck

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "gen" / "crosscheck.py"


def case(name):
    return str(CASES / name)


def run_main(capsys, *args):
    code = crosscheck.main([str(arg) for arg in args])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def feasible_with(path, **forced_first):
    placement = crosscheck.Placement(crosscheck.read_cdl(path))
    for name, value in forced_first.items():
        placement.model.add(placement.first[name] == value)
    solver = cp_model.CpSolver()
    solver.parameters.num_workers = 1
    solver.parameters.random_seed = 1
    status = solver.solve(placement.model)
    assert status in (cp_model.OPTIMAL, cp_model.FEASIBLE, cp_model.INFEASIBLE)
    return status != cp_model.INFEASIBLE


def row_order(result, row):
    return [entry["device"] for entry in result["rows"][row]]


# hand-worked optima

def test_inverter():
    # one device of one finger in each row, stripes at columns 0 and 1, so E = 1
    # and ceil(510 * 2 / 480) = ceil(2.125) = 3 sites
    result = crosscheck.solve(case("inverter.cdl"))
    assert (result["sites"], result["breaks"], result["columns"]) == (3, 0, 2)
    assert (result["greedy_sites"], result["greedy_breaks"], result["lower_bound_sites"]) == (3, 0, 3)


def test_nand2():
    # nMOS Y|n1|VSS shares n1 and pMOS VDD|Y|VDD shares Y, so E = 2 and
    # ceil(510 * 3 / 480) = ceil(3.19) = 4 sites with no break.
    # The greedy chain starts MN0 with its source (n1|Y), and MN1 (n1, VSS) has
    # neither net on Y, so it breaks: E = 3, ceil(510 * 4 / 480) = 5 sites.
    result = crosscheck.solve(case("nand2.cdl"))
    assert (result["sites"], result["breaks"], result["columns"]) == (4, 0, 3)
    assert (result["greedy_sites"], result["greedy_breaks"], result["lower_bound_sites"]) == (5, 1, 4)
    assert result["rows"]["nmos"] == [
        {"device": "MN0", "ng": 1, "column": 0, "stripes": ["Y", "n1"]},
        {"device": "MN1", "ng": 1, "column": 1, "stripes": ["n1", "VSS"]},
    ]


def test_no_sharing_needs_a_break_in_each_row(monkeypatch):
    # Each row holds two one-finger devices with four different source and drain
    # nets, so no stripe can be shared: E = 1 + 1 + 1 = 3 and
    # ceil(510 * 4 / 480) = ceil(4.25) = 5 sites, with 2 breaks.
    result = crosscheck.solve(case("no_sharing.cdl"))
    assert (result["sites"], result["breaks"], result["columns"]) == (5, 2, 4)
    assert (result["greedy_sites"], result["greedy_breaks"], result["lower_bound_sites"]) == (5, 2, 4)

    # A placer that lets a shared stripe carry two nets abuts both pairs, so
    # E = 2 and ceil(510 * 3 / 480) = 4 sites, one site narrower and illegal.
    monkeypatch.setattr(crosscheck.Placement, "require_one_net", lambda self, left, right, shared: None)
    dropped = crosscheck.solve(case("no_sharing.cdl"))
    assert (dropped["sites"], dropped["breaks"]) == (4, 0)


def test_creinvn_2():
    # nMOS: MN0 TE|VSS (ng 1), MN2 VSS|n1|VSS (ng 2), MN1 Z|n1|Z (ng 2). Both ends
    # of a two-finger device carry one net, so MN2 can meet MN0 on VSS or MN1 on
    # n1 but never both: one break, E = 5 + 1 = 6. The pMOS row is alike, and
    # ceil(510 * 7 / 480) = ceil(7.44) = 8 sites with 2 breaks.
    result = crosscheck.solve(str(ROOT / "cells" / "creinvn_2" / "creinvn_2.cdl"))
    assert (result["sites"], result["breaks"], result["columns"]) == (8, 2, 7)
    assert (result["greedy_sites"], result["greedy_breaks"], result["lower_bound_sites"]) == (9, 4, 7)


def test_greedy_defeated_by_cdl_order():
    # The stack VSS-n1-n2-n3-n4-n5-n6-Y chains without a break (E = 7,
    # ceil(510 * 8 / 480) = 9 sites), but no two CDL neighbours have a net in
    # common, so the greedy chain breaks six times: E = 13, ceil(510 * 14 / 480) = 15.
    result = crosscheck.solve(case("chain7.cdl"))
    assert (result["sites"], result["breaks"], result["columns"]) == (9, 0, 8)
    assert (result["greedy_sites"], result["greedy_breaks"]) == (15, 6)
    assert row_order(result, "nmos") in (
        ["MN0", "MN4", "MN1", "MN5", "MN2", "MN6", "MN3"],
        ["MN3", "MN6", "MN2", "MN5", "MN1", "MN4", "MN0"],
    )


def test_rows_are_a_legal_chain():
    result = crosscheck.solve(case("chain7.cdl"))
    assert result["columns"] == 1 + max(e["column"] + e["ng"] for entries in result["rows"].values() for e in entries)
    for entries in result["rows"].values():
        assert entries[0]["column"] == 0
        for left, right in zip(entries, entries[1:]):
            gap = right["column"] - left["column"] - left["ng"]
            assert gap in (0, 1)
            if gap == 0:
                assert left["stripes"][-1] == right["stripes"][0]


# command line

def test_command_line_text_and_json():
    text = subprocess.run([sys.executable, str(SCRIPT), case("nand2.cdl")], capture_output=True, text=True)
    assert text.returncode == 0, text.stderr
    assert text.stdout.startswith("nand2 sites=4 breaks=0 columns=3 greedy_sites=5 greedy_breaks=1 lower_bound_sites=4 deterministic_time=")
    assert len(text.stdout.splitlines()) == 1

    figures = subprocess.run([sys.executable, str(SCRIPT), case("nand2.cdl"), "--json"], capture_output=True, text=True)
    assert figures.returncode == 0, figures.stderr
    result = json.loads(figures.stdout)
    assert result.pop("deterministic_time") >= 0
    assert result == {
        "cell": "nand2", "sites": 4, "breaks": 0, "columns": 3, "greedy_sites": 5, "greedy_breaks": 1,
        "lower_bound_sites": 4,
    }


def test_command_line_failure_exit_status():
    failed = subprocess.run([sys.executable, str(SCRIPT), case("cdl_missing_w.cdl")], capture_output=True, text=True)
    assert failed.returncode == 2
    assert "cdl_missing_w.cdl:2:" in failed.stderr
    assert failed.stdout == ""


# CDL reading

def test_continuation_lines_and_units():
    cell = crosscheck.read_cdl(case("cdl_continued.cdl"))
    assert cell.name == "cdl_continued"
    assert cell.ports == ["A", "Y", "VDD", "VSS"]
    assert [(d.name, d.row, d.w, d.l, d.ng) for d in cell.devices] == [
        ("MN0", "nmos", 600, 130, 1), ("mp0", "pmos", 940, 130, 1),
    ]


@pytest.mark.parametrize("name, line, words", [
    ("cdl_garbled.cdl", 3, "MN0 has 4 fields"),
    ("cdl_garbled_value.cdl", 3, "w=0.9.4u is not a length"),
    ("cdl_fraction_nm.cdl", 2, "not a whole number of nm"),
    ("cdl_missing_w.cdl", 2, "MN0 has no w="),
    ("cdl_missing_l.cdl", 3, "MP0 has no l="),
    ("cdl_unknown_model.cdl", 2, "unknown model sg13_hv_nmos"),
    ("cdl_m_parameter.cdl", 4, "parameter m= is not accepted"),
    ("cdl_unconnected_port.cdl", 3, "port B is not connected"),
    ("cdl_finger_off_grid.cdl", 3, "off the 10 nm grid"),
    ("cdl_finger_narrow.cdl", 2, "under 150 nm"),
    ("cdl_no_subckt.cdl", 2, "no .SUBCKT"),
    ("cdl_no_ends.cdl", 1, "has no .ENDS"),
    ("cdl_two_subckts.cdl", 5, "second .SUBCKT"),
    ("cdl_resistor.cdl", 4, "R0 is not a MOS device"),
    ("cdl_no_devices.cdl", 3, "has no devices"),
    ("fold_pmos_1130.cdl", 5, "cannot be folded"),
])
def test_cdl_failures(capsys, name, line, words):
    code, out, err = run_main(capsys, case(name))
    assert code == 2
    assert out == ""
    assert f"{name}:{line}: " in err
    assert words in err


def test_missing_cdl(capsys, tmp_path):
    code, out, err = run_main(capsys, tmp_path / "absent.cdl")
    assert code == 2
    assert out == ""
    assert "cannot read CDL" in err and "absent.cdl" in err


def test_cdl_not_utf8(capsys, tmp_path):
    path = tmp_path / "latin.cdl"
    path.write_bytes(b".SUBCKT latin A Y VDD VSS\n* r\xe9sistance\n.ENDS\n")
    code, out, err = run_main(capsys, path)
    assert code == 2
    assert "latin.cdl:2: not UTF-8" in err


# folding

def test_folding_at_and_past_the_limits():
    # 740 nm is the widest nMOS finger and 1120 nm the widest pMOS finger. Past
    # them ng rises to the least count whose finger is within the limit and on the
    # 10 nm grid: 750 nm needs 3 (250 nm, as 375 nm is off the grid), 760 nm takes
    # 2 (380 nm) and 1140 nm takes 2 (570 nm).
    folded = {d.name: d.ng for d in crosscheck.read_cdl(case("fold.cdl")).devices}
    assert folded == {"MN0": 1, "MN1": 3, "MN2": 2, "MN3": 2, "MP0": 1, "MP1": 2, "MP2": 2}


def test_pmos_1130_cannot_fold():
    # 1130 = 2 * 5 * 113, so the only finger counts on the 10 nm grid are 1 and 113
    with pytest.raises(crosscheck.CdlError, match="fold_pmos_1130.cdl:5: device MP0: w=1130 nm cannot be folded"):
        crosscheck.read_cdl(case("fold_pmos_1130.cdl"))


# proof within the limit

def test_time_limit_too_small_gives_no_width(capsys):
    with pytest.raises(crosscheck.SolveError, match="did not prove"):
        crosscheck.solve(case("chain7.cdl"), time_limit=1e-6)

    code, out, err = run_main(capsys, case("chain7.cdl"), "--time", "1e-6")
    assert code == 2
    assert out == ""
    assert "sites=" not in err and "did not prove" in err


def test_time_limit_not_positive(capsys):
    code, out, err = run_main(capsys, case("nand2.cdl"), "--time", "0")
    assert code == 2
    assert "--time must be positive" in err


# mirror exclusion

def test_mirror_both_orders():
    # MA and MB share n1 in either order, and the pMOS row holds one device, so the
    # nMOS row carries the exclusion. Each listing keeps its own first CDL device on
    # the left, which gives mirror images of one placement.
    forward = crosscheck.solve(case("mirror_ab.cdl"))
    backward = crosscheck.solve(case("mirror_ba.cdl"))
    assert row_order(forward, "nmos") == ["MA", "MB"]
    assert row_order(backward, "nmos") == ["MB", "MA"]
    assert (forward["sites"], forward["breaks"]) == (backward["sites"], backward["breaks"]) == (4, 0)

    assert not feasible_with(case("mirror_ab.cdl"), MB=1)
    assert feasible_with(case("mirror_ab.cdl"), MA=1)
    assert not feasible_with(case("mirror_ba.cdl"), MA=1)
    assert feasible_with(case("mirror_ba.cdl"), MB=1)


def test_mirror_on_the_row_with_more_devices():
    # three pMOS against two nMOS: the pMOS row cannot start with its last CDL
    # device MP1, while the nMOS row may start with either device
    assert not feasible_with(case("mirror_pmos.cdl"), MP1=1)
    assert feasible_with(case("mirror_pmos.cdl"), MP2=1)
    assert feasible_with(case("mirror_pmos.cdl"), MN1=1)
    assert feasible_with(case("mirror_pmos.cdl"), MN0=1)
