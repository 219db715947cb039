# ==============================================================================
# test_rules.py : LU.b and wide-metal spacing on small GDS cases
# ==============================================================================

import importlib.util
import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "rules.py"

# klayout.db is imported here as well, so an interpreter without it fails the
# tests instead of skipping them.
import klayout.db  # noqa: E402,F401

spec = importlib.util.spec_from_file_location("rule_cases", ROOT / "tests" / "cases" / "rule_cases.py")
rule_cases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rule_cases)


def run(path):
    done = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)
    return done.returncode, done.stdout, done.stderr


def figures(text):
    """rule: (worst, limit, violations) from the script's lines."""
    table = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 10 and words[1] == "worst_um":
            table[words[0]] = (words[3], float(words[6]), int(words[9]))
    return table


# ------------------------------------------------------------------------------
# Cases at the edges of each bound
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", sorted(rule_cases.CASES))
def test_case(tmp_path, name):
    _, rule, violations, worst = rule_cases.CASES[name]
    code, out, err = run(rule_cases.write(tmp_path, name))
    table = figures(out)
    assert len(table) == 12, out + err
    assert table[rule][2] == violations
    assert sum(entry[2] for entry in table.values()) == violations
    assert code == (1 if violations else 0)
    assert f"violations = {violations}" in out.splitlines()[-1]
    if worst is None:
        assert table[rule][0] == "none"
    elif worst == "inf":
        assert table[rule][0] == "inf"
    else:
        assert float(table[rule][0]) == pytest.approx(worst, abs=0.003)


def test_every_line_has_its_limit(tmp_path):
    _, out, _ = run(rule_cases.write(tmp_path, "lu_line_19p9"))
    limits = {rule: entry[1] for rule, entry in figures(out).items()}
    assert limits == {"LU.b": 20.0, "M1.e": 0.22, "M1.f": 0.6, "M2.e": 0.24, "M2.f": 0.6, "M3.e": 0.24,
                      "M3.f": 0.6, "M4.e": 0.24, "M4.f": 0.6, "M5.e": 0.24, "M5.f": 0.6, "TM2.bR": 5.0}


def test_diagonal_distance_is_euclidean(tmp_path):
    _, out, _ = run(rule_cases.write(tmp_path, "lu_diagonal_14p3"))
    worst = float(figures(out)["LU.b"][0])
    assert worst == pytest.approx(14.3 * math.sqrt(2), abs=0.003)


# ------------------------------------------------------------------------------
# Inputs that cannot be judged
# ------------------------------------------------------------------------------

def test_missing_gds_fails(tmp_path):
    code, out, err = run(tmp_path / "absent.gds")
    assert code == 2
    assert "cannot read" in err
    assert "violations" not in out


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x00\x07" + b"\x5a" * 40)
    code, out, err = run(path)
    assert code == 2
    assert "violations" not in out


def test_text_file_fails(tmp_path):
    path = tmp_path / "notes.gds"
    path.write_text("not a layout\n")
    code, _, _ = run(path)
    assert code == 2


def test_layout_without_judged_layers_fails(tmp_path):
    code, out, err = run(rule_cases.write_empty(tmp_path))
    assert code == 2
    assert "nothing to judge" in err


def test_no_argument_fails():
    done = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True)
    assert done.returncode == 2
