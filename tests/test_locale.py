import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
# a written plan of crmux2_pt_1 (crgen's, from before pin access), drawn and abstracted under the bare C
# locale and under a UTF-8 one, which must give the same LEF
PLAN = ROOT / "tests" / "cases" / "crmux2_pt_1.plan.json"
TEMPLATE = ROOT / "template" / "sg13g2_row.json"
CELL = ROOT / "cells" / "crmux2_pt_1"


def locale_environment(utf8, folder):
    # utf8 False: the POSIX locale of a bare container, no LANG, no LC_*, no UTF-8 mode
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith("LC_") and key not in ("LANG", "LANGUAGE", "PYTHONUTF8", "PYTHONIOENCODING")}
    environment["LC_ALL"] = "C.UTF-8" if utf8 else "C"
    environment["PYTHONUTF8"] = "1" if utf8 else "0"
    environment["KLAYOUT_PATH"] = str(Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout")
    # the kit's PCell library writes a fixed name in the temporary folder (review F-21)
    environment["TMPDIR"] = str(folder)
    return environment


def draw_and_write(folder, utf8):
    folder.mkdir()
    gds = folder / "crmux2_pt_1.gds"
    lef = folder / "crmux2_pt_1.lef"
    environment = locale_environment(utf8, folder)
    draw = subprocess.run(["klayout", "-zz", "-r", str(ROOT / "gen" / "draw_cell.py"),
                           "-rd", f"plan={PLAN}", "-rd", f"template={TEMPLATE}", "-rd", f"out={gds}"],
                          capture_output=True, encoding="utf-8", errors="replace", env=environment)
    assert draw.returncode == 0, draw.stderr
    assert gds.exists()
    write = subprocess.run([sys.executable, str(ROOT / "gen" / "write_lef.py"), "--gds", str(gds),
                            "--cdl", str(CELL / "crmux2_pt_1.cdl"), "--verilog", str(CELL / "crmux2_pt_1.v"),
                            "--template", str(TEMPLATE), "-o", str(lef)],
                           capture_output=True, encoding="utf-8", errors="replace", env=environment)
    assert write.returncode == 0, write.stderr
    return lef.read_bytes()


def test_template_carries_non_ascii_text():
    assert any(byte > 127 for byte in TEMPLATE.read_bytes())


def test_draw_and_lef_under_c_locale(tmp_path):
    bare = draw_and_write(tmp_path / "c", utf8=False)
    assert b"MACRO crmux2_pt_1" in bare
    assert bare == draw_and_write(tmp_path / "utf8", utf8=True)
