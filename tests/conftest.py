import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
for folder in ("gen", "template"):
    sys.path.insert(0, os.path.join(ROOT, folder))

import subprocess

import pytest

TEMPLATE = os.path.join(ROOT, "template", "sg13g2_row.json")
KLAYOUT_TECH = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")


@pytest.fixture(scope="session")
def routed_gds(tmp_path_factory):
    """Draws a routed plan of build/plan/routed once a session and gives its GDS, for the tests that read
    the drawings of routed plans (contacts, both DRC decks, LVS)."""
    drawn = {}

    def draw(name):
        if name not in drawn:
            plan = os.path.join(ROOT, "build", "plan", "routed", f"{name}.json")
            assert os.path.exists(plan), f"no plan {plan} (make plans)"
            folder = tmp_path_factory.mktemp(name)
            gds = folder / f"{name}.gds"
            # the kit's PCell library writes a fixed name in the temporary folder (review F-21)
            environment = dict(os.environ, KLAYOUT_PATH=KLAYOUT_TECH, TMPDIR=str(folder))
            result = subprocess.run(["klayout", "-zz", "-r", os.path.join(ROOT, "gen", "draw_cell.py"), "-rd",
                                     f"plan={plan}", "-rd", f"template={TEMPLATE}", "-rd", f"out={gds}"],
                                    cwd=ROOT, env=environment, capture_output=True, encoding="utf-8")
            assert result.returncode == 0, f"draw_cell.py failed on {name}: {result.stderr[-2000:]}"
            drawn[name] = gds
        return drawn[name]

    return draw
