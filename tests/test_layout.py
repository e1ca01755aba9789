"""The kit's wide-line space rules on the drawn core, unshielded (see tests/wide_space.py).

The kit's deck, which signoff's DRC runs, does not report a 0.22 um space between two 0.4 um
Metal4 lines (M4.e asks 0.24 um). This test runs those rules on the core that `make layout`
draws, and on a copy with that space planted, which it must find.
"""
import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "klayout"
RULES = KIT / "tech" / "drc" / "rule_decks" / "sg13g2_tech_default.json"
CHECKED = [f"M{metal}.{rule}" for metal in range(1, 6) for rule in "ef"]


def klayout(*args, cwd):
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set")
    if shutil.which("klayout") is None:
        pytest.fail("klayout is not on PATH")
    run = subprocess.run(["klayout", "-zz", *args], cwd=cwd, capture_output=True, text=True,
                         env=os.environ | {"KLAYOUT_PATH": str(KIT)}, timeout=600)
    assert run.returncode == 0, run.stdout + run.stderr
    return run.stdout


def wide_space(script, folder):
    """{rule: [centre of each pair]} for the layout that `script` draws, every rule read."""
    gds = folder / "ronhold_core.gds"
    klayout("-r", str(script), "-rd", f"output={gds}", cwd=folder)
    if not RULES.is_file():
        pytest.fail(f"the kit's rule values are not at {RULES}")
    text = klayout("-r", str(ROOT / "tests" / "wide_space.py"), "-rd", f"gds={gds}", "-rd", f"rules={RULES}",
                   cwd=folder)
    found = {}
    for line in text.splitlines():
        rule, count, *where = line.split()
        assert rule in CHECKED and rule not in found and int(count) == len(where), f"unread line: {line}"
        found[rule] = where
    assert sorted(found) == sorted(CHECKED), f"rules not reported: {set(CHECKED) - set(found)}"
    return found


def test_drawn_core_keeps_the_wide_line_spaces(tmp_path):
    found = wide_space(ROOT / "layout" / "ronhold_core.py", tmp_path)
    assert {rule: where for rule, where in found.items() if where} == {}


def test_a_planted_narrow_space_is_found(tmp_path):
    copy = tmp_path / "layout"
    copy.mkdir()
    shutil.copy(ROOT / "layout" / "ronhold_core.py", copy)
    patch = ROOT / "tests" / "cases" / "layout" / "narrow_crossing_space.patch"
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=tmp_path, check=True)
    found = wide_space(copy / "ronhold_core.py", tmp_path)
    assert {rule: where for rule, where in found.items() if where} == {"M4.e": ["2.25,25.51"]}
