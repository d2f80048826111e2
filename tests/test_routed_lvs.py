"""Routed cases against their CDL in the kit's KLayout LVS deck."""
import os
import shutil
import subprocess

import klayout.db as db
import pytest

from test_routed_drc import CASES

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KLAYOUT_TECH = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
DECK = os.path.join(KLAYOUT_TECH, "tech", "lvs", "sg13g2.lvs")
# the deck's switches at the values that the kit's run_lvs.py passes by default
SWITCHES = ["no_net_names=false", "spice_comments=false", "net_only=false", "top_lvl_pins=false",
            "no_simplify=false", "no_series_res=false", "no_parallel_res=false", "combine_devices=false",
            "purge=false", "purge_nets=false", "ignore_top_ports_mismatch=false", "implicit_nets=\"\""]
# the deck's closing lines for each outcome of the comparison
MATCH = "INFO : Congratulations! Netlists match."
MISMATCH = "ERROR : Netlists don't match"


def mismatches(report):
    """The circuit pairs of an LVS database that do not match, by name; a database with no
    cross-reference fails, because the comparison did not run."""
    assert os.path.exists(report), f"no LVS database {report}"
    lvs = db.LayoutVsSchematic()
    lvs.read(str(report))
    xref = lvs.xref()
    assert xref is not None, f"{report} holds no cross-reference"
    pairs = list(xref.each_circuit_pair())
    assert pairs, f"{report} compares no circuit"
    bad = []
    for pair in pairs:
        if pair.status() != db.NetlistCrossReference.Match:
            names = [circuit.name if circuit else "(none)" for circuit in (pair.first(), pair.second())]
            bad.append("/".join(names))
    return bad


def netlists_match(log):
    """The deck's verdict from its log, True on its match line and False on its mismatch line; a log with
    neither fails, because the comparison did not run."""
    assert os.path.exists(log), f"no LVS log {log}"
    with open(log, encoding="utf-8") as handle:
        lines = [line.rstrip() for line in handle]
    if any(line.endswith(MISMATCH) for line in lines):
        return False
    assert any(line.endswith(MATCH) for line in lines), f"{log} holds no verdict"
    return True


def run_lvs(gds, schematic, top, folder):
    report = folder / f"{top}.lvsdb"
    log = folder / "lvs.log"
    command = ["klayout", "-b", "-r", DECK, "-rd", "run_mode=flat", "-rd", f"topcell={top}", "-rd", f"input={gds}",
               "-rd", f"schematic={schematic}", "-rd", f"report={report}", "-rd", f"log={log}",
               "-rd", f"target_netlist={folder / 'extracted.cir'}"]
    for switch in SWITCHES:
        command += ["-rd", switch]

    # the deck's logger appends to an existing log, so a verdict left by an earlier run must go first
    for path in (report, log):
        if os.path.exists(path):
            os.remove(path)

    result = subprocess.run(command, cwd=str(folder), capture_output=True, encoding="utf-8")
    assert result.returncode == 0, f"the LVS deck failed on {top}: {result.stdout[-2000:]}{result.stderr[-2000:]}"
    bad = mismatches(report)
    if not netlists_match(log):
        bad.append(f"{top} (LVS log)")
    return bad


@pytest.mark.parametrize("case", CASES)
def test_routed_case_matches_its_cdl(case, routed_gds, tmp_path):
    assert shutil.which("klayout"), "klayout is not on PATH"
    gds = routed_gds(case)
    assert run_lvs(gds, os.path.join(ROOT, "tests", "cases", f"{case}.cdl"), case, tmp_path) == []


def test_wrong_schematic_mismatches(routed_gds, tmp_path):
    # nand3 drawn from its plan against a schematic whose middle nMOS takes A where the layout has B; a
    # swap of B and C alone would not do, since the two inputs are alike and LVS matches by topology
    with open(os.path.join(ROOT, "tests", "cases", "nand3.cdl"), encoding="utf-8") as handle:
        lines = handle.read().splitlines()
    middle = [i for i, line in enumerate(lines) if line.startswith("MN1 ")]
    assert len(middle) == 1 and lines[middle[0]].split()[2] == "B", "nand3.cdl's MN1 takes B"
    words = lines[middle[0]].split()
    words[2] = "A"
    lines[middle[0]] = " ".join(words)
    schematic = tmp_path / "nand3_wrong.cdl"
    schematic.write_text("\n".join(lines) + "\n", encoding="utf-8")
    assert run_lvs(routed_gds("nand3"), str(schematic), "nand3", tmp_path) != []


def test_label_off_metal1_mismatches(routed_gds, tmp_path):
    # inverter with its A label 1 um to the right of the pin, so that A drops from the extracted ports; the
    # circuit pairs of the database still read as a match here, and only the deck's verdict tells
    layout = db.Layout()
    layout.read(str(routed_gds("inverter")))
    top = layout.top_cell()
    metal1 = list(db.Region(top.begin_shapes_rec(layout.layer(8, 0))).merged().each())
    labels = [shape for shape in top.shapes(layout.layer(8, 25)).each() if shape.text_string == "A"]
    assert len(labels) == 1, "inverter has one A label on Metal1 pin text"
    label = labels[0]
    assert any(polygon.inside(label.text_pos) for polygon in metal1), "the A label sits on Metal1"

    label.transform(db.Trans(db.Vector(int(round(1.0 / layout.dbu)), 0)))
    assert not any(polygon.inside(label.text_pos) for polygon in metal1), "the moved A label is clear of Metal1"
    gds = tmp_path / "inverter_label_off.gds"
    layout.write(str(gds))
    assert run_lvs(gds, os.path.join(ROOT, "tests", "cases", "inverter.cdl"), "inverter", tmp_path) != []


def test_log_verdict(tmp_path):
    log = tmp_path / "lvs.log"
    prefix = "Memory Usage (408460K) : "
    log.write_text(f"{prefix}Starting SG13G2 LVS Comparison\n{prefix}{MATCH}\n", encoding="utf-8")
    assert netlists_match(log)

    log.write_text(f"{prefix}Starting SG13G2 LVS Comparison\n{prefix}{MISMATCH}\n", encoding="utf-8")
    assert not netlists_match(log)

    log.write_text(f"{prefix}Starting SG13G2 LVS Comparison\n", encoding="utf-8")
    with pytest.raises(AssertionError, match="holds no verdict"):
        netlists_match(log)

    with pytest.raises(AssertionError, match="no LVS log"):
        netlists_match(tmp_path / "none.log")


def test_missing_database_fails(tmp_path):
    with pytest.raises(AssertionError, match="no LVS database"):
        mismatches(tmp_path / "none.lvsdb")


def test_garbled_database_fails(tmp_path):
    report = tmp_path / "garbled.lvsdb"
    report.write_text("#%lvsdb-klayout\nnot a database (\n", encoding="utf-8")
    with pytest.raises(Exception):
        mismatches(report)
