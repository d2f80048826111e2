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


def run_lvs(gds, schematic, top, folder):
    report = folder / f"{top}.lvsdb"
    command = ["klayout", "-b", "-r", DECK, "-rd", "run_mode=flat", "-rd", f"topcell={top}", "-rd", f"input={gds}",
               "-rd", f"schematic={schematic}", "-rd", f"report={report}", "-rd", f"log={folder / 'lvs.log'}",
               "-rd", f"target_netlist={folder / 'extracted.cir'}"]
    for switch in SWITCHES:
        command += ["-rd", switch]
    result = subprocess.run(command, cwd=str(folder), capture_output=True, encoding="utf-8")
    assert result.returncode == 0, f"the LVS deck failed on {top}: {result.stdout[-2000:]}{result.stderr[-2000:]}"
    return mismatches(report)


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


def test_missing_database_fails(tmp_path):
    with pytest.raises(AssertionError, match="no LVS database"):
        mismatches(tmp_path / "none.lvsdb")


def test_garbled_database_fails(tmp_path):
    report = tmp_path / "garbled.lvsdb"
    report.write_text("#%lvsdb-klayout\nnot a database (\n", encoding="utf-8")
    with pytest.raises(Exception):
        mismatches(report)
