"""Cells that crgen routes, drawn and run through the kit's KLayout DRC decks, main and maximal."""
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
