import json
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "study", "solver"))
import table

LEF = """MACRO sg13g2_inv_1
  CLASS CORE ;
  SIZE 1.44 BY 3.78 ;
END sg13g2_inv_1
MACRO sg13g2_mux2_1
  SIZE 4.8 BY 3.78 ;
END sg13g2_mux2_1
MACRO sg13g2_odd_1
  SIZE 1.5 BY 3.78 ;
END sg13g2_odd_1
"""


@pytest.fixture
def lef(tmp_path):
    path = tmp_path / "kit.lef"
    path.write_text(LEF, encoding="utf-8")
    return str(path)


def test_kit_sites_add_up(lef):
    assert table.kit_sites(lef, ["sg13g2_inv_1"]) == 3
    assert table.kit_sites(lef, ["sg13g2_inv_1", "sg13g2_mux2_1", "sg13g2_inv_1"]) == 16


def test_kit_sites_refuse(lef, tmp_path):
    with pytest.raises(table.TableError, match="no SIZE for sg13g2_nokit_1"):
        table.kit_sites(lef, ["sg13g2_nokit_1"])
    with pytest.raises(table.TableError, match="not a whole number of sites"):
        table.kit_sites(lef, ["sg13g2_odd_1"])
    with pytest.raises(table.TableError, match="cannot read the kit LEF"):
        table.kit_sites(str(tmp_path / "absent.lef"), ["sg13g2_inv_1"])


def test_row_needs_a_placement(lef, tmp_path):
    plan = tmp_path / "plan.json"
    plan.write_text(json.dumps({"cell": "x"}), encoding="utf-8")
    with pytest.raises(table.TableError, match="cannot read the placement"):
        table.row("crmux2_pt_1", str(plan), "tests/cases/nand2.cdl", lef, 5.0)
    plan.write_text("{ garbled", encoding="utf-8")
    with pytest.raises(table.TableError, match="cannot read the placement"):
        table.row("crmux2_pt_1", str(plan), "tests/cases/nand2.cdl", lef, 5.0)


def test_row_takes_cpsat_and_kit(lef):
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    plan = os.path.join(root, "tests", "cases", "nand2.plan.json")
    cdl = os.path.join(root, "tests", "cases", "nand2.cdl")
    result = table.row("crmux2_pt_1", plan, cdl, lef, 5.0)
    assert (result["z3"], result["cpsat"], result["kit"], result["devices"], result["fingers"]) == (4, 4, 10, 4, 4)
    assert "| crmux2_pt_1 | 4 (4) | 4 |" in table.markdown([result])
