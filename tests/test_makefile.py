"""Every klayout run that make starts has a temporary folder of its own (review F-21)."""
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def recipe_lines(*targets):
    # -n prints the recipes without running them, -B prints them even where the targets are up to date
    result = subprocess.run(["make", "-n", "-B", "--no-print-directory", *targets], cwd=ROOT,
                            capture_output=True, encoding="utf-8")
    assert result.returncode == 0, result.stderr
    return result.stdout.splitlines()


def own_folders(lines, tool):
    folders = []
    for line in lines:
        if tool not in line:
            continue
        found = re.search(r"TMPDIR=(\S+)", line)
        assert found, f"a {tool} run without TMPDIR: {line}"
        folders.append(found.group(1))
    return folders


def test_draws_have_their_own_temporary_folders():
    lines = recipe_lines("build/gds/creinvn_2.gds", "build/gds/crmux2_pt_1.gds")
    folders = own_folders(lines, "draw_cell.py")
    assert len(folders) == 2
    assert folders[0] != folders[1]


def test_extractions_have_their_own_temporary_folders():
    lines = recipe_lines("build/extracted/creinvn_2.spice", "build/extracted/sg13g2_einvn_2.spice")
    folders = own_folders(lines, " extract ")
    assert len(folders) == 2
    assert folders[0] != folders[1]


def test_a_run_without_a_folder_fails():
    try:
        own_folders(["klayout -zz -r gen/draw_cell.py -rd plan=p"], "draw_cell.py")
    except AssertionError as error:
        assert "without TMPDIR" in str(error)
    else:
        raise AssertionError("a draw without TMPDIR passed")
