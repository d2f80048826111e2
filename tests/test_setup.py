"""The tests run in the virtual environment of make setup, with the versions requirements.txt pins."""
import sys
from importlib import metadata
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def pins():
    pinned = {}
    for line in (ROOT / "requirements.txt").read_text(encoding="utf-8").splitlines():
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        name, sep, version = line.partition("==")
        assert sep, f"requirements.txt: not pinned with ==: {line}"
        pinned[name.strip()] = version.strip()
    return pinned


def test_interpreter_is_the_environment():
    assert sys.prefix != sys.base_prefix, "tests run outside a virtual environment"
    assert Path(sys.prefix).resolve() == (ROOT / "build" / "venv").resolve()


def test_installed_versions_are_the_pins():
    pinned = pins()
    assert {"klayout", "pytest", "z3-solver", "ortools"} <= set(pinned)
    for name, version in pinned.items():
        assert metadata.version(name) == version, name
