# =============================================================================
# test_layout_rules.py   layout/rules.py on small drawn cases
# =============================================================================

import importlib.util
import pathlib
import re
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


rules = load("layout_rules", ROOT / "layout" / "rules.py")
cases = load("layout_rules_cases", ROOT / "tests" / "cases" / "layout_rules_cases.py")


def run(path):
    return subprocess.run([sys.executable, str(ROOT / "layout" / "rules.py"), str(path)],
                          capture_output=True, text=True, timeout=120)


# -----------------------------------------------------------------------------
# Clean layouts
# -----------------------------------------------------------------------------
def test_clean_case_passes(tmp_path):
    path = cases.clean(tmp_path / "clean.gds")
    assert rules.check(path) == []
    result = run(path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "clean" in result.stdout


# -----------------------------------------------------------------------------
# Each rule broken by a small margin
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("rule", ["LU.b", "M1.e", "M3.e", "M2.f", "TM2.bR"])
def test_broken_rule_fails(tmp_path, rule):
    path = cases.broken(tmp_path / "broken.gds", rule)
    violations = rules.check(path)
    assert [v.rule for v in violations] == [rule]
    (x0, y0), _ = violations[0].box
    expected = cases.broken_place(rule)
    assert x0 == pytest.approx(expected[0], abs=0.01)
    assert y0 == pytest.approx(expected[1], abs=0.01)

    result = run(path)
    assert result.returncode == 1
    line = next(text for text in result.stdout.splitlines() if text.startswith(rule + ":"))
    numbers = [float(n) for n in re.findall(r"-?\d+\.\d+", line)[:2]]
    assert numbers == pytest.approx(list(expected), abs=0.01)
    assert " um" in line


# -----------------------------------------------------------------------------
# Files that can't be checked
# -----------------------------------------------------------------------------
def test_missing_layout_fails(tmp_path):
    result = run(tmp_path / "absent.gds")
    assert result.returncode != 0
    assert "cannot read" in result.stderr


def test_unreadable_layout_fails(tmp_path):
    path = tmp_path / "garbage.gds"
    path.write_bytes(b"this is no GDS stream\n" * 20)
    result = run(path)
    assert result.returncode != 0
    assert "rules:" in result.stderr


def test_empty_layout_fails(tmp_path):
    path = cases.write(tmp_path / "empty.gds", [])
    result = run(path)
    assert result.returncode != 0
    assert "no shape" in result.stderr
