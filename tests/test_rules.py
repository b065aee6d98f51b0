# =============================================================================
# test_rules.py  LU.b and wide-metal counts on planted GDS cases
# =============================================================================
import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RULES = ROOT / "layout" / "rules.py"
CASES = ROOT / "tests" / "cases" / "rules_cases.py"

RULE_NAMES = ["LU.b", "M1.e", "M1.f", "M2.e", "M2.f", "M3.e", "M3.f", "M4.e", "M4.f", "M5.e", "M5.f", "TM2.bR"]


def load_cases():
    spec = importlib.util.spec_from_file_location("rules_cases", CASES)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


cases = load_cases()


def run_rules(*args):
    return subprocess.run([sys.executable, str(RULES), *map(str, args)], capture_output=True, text=True)


def counts(stdout):
    found = {}
    for line in stdout.splitlines():
        fields = line.split()
        if len(fields) >= 3 and fields[1] in RULE_NAMES:
            found[(fields[0], fields[1])] = int(fields[2])
    return found


@pytest.fixture(scope="module")
def case_files(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rules_cases")
    return {path.stem: path for path in cases.write_all(folder)}


# ---- planted cases ----

@pytest.mark.parametrize("name", sorted(cases.EXPECTED))
def test_case_counts(case_files, name):
    result = run_rules(case_files[name])
    expected = cases.EXPECTED[name]
    assert result.returncode == (1 if expected else 0), result.stderr
    found = counts(result.stdout)
    assert {rule for cell, rule in found} == set(RULE_NAMES)
    for rule in RULE_NAMES:
        assert found[(name, rule)] == expected.get(rule, 0), f"{name} {rule}"


def test_every_rule_is_planted_to_fail():
    planted = {rule for expected in cases.EXPECTED.values() for rule in expected}
    assert planted == set(RULE_NAMES)


def test_violation_is_placed(case_files):
    result = run_rules(case_files["rules_lub_far"])
    assert "at (22.000, 0.500; 22.100, 1.500) um" in result.stdout


def test_several_files_report_each(case_files):
    result = run_rules(case_files["rules_lub_near"], case_files["rules_tm2_br"])
    assert result.returncode == 1
    found = counts(result.stdout)
    assert found[("rules_lub_near", "LU.b")] == 0
    assert found[("rules_tm2_br", "TM2.bR")] == 1


# ---- input that can't be measured ----

def test_missing_file_fails(tmp_path):
    result = run_rules(tmp_path / "no_such_cell.gds")
    assert result.returncode == 2
    assert "no_such_cell.gds" in result.stderr


def test_missing_cell_fails(case_files):
    result = run_rules(case_files["rules_lub_near"], "--cell", "vref_other")
    assert result.returncode == 2
    assert "no cell vref_other" in result.stderr


def test_cell_named_after_file(case_files, tmp_path):
    renamed = tmp_path / "vref_other.gds"
    renamed.write_bytes(case_files["rules_lub_near"].read_bytes())
    result = run_rules(renamed)
    assert result.returncode == 2
    assert "top cells: rules_lub_near" in result.stderr


def test_missing_activ_fails(tmp_path):
    case = cases.Case("metal_only")
    case.box(cases.METAL1, 0, 0, 2, 2)
    result = run_rules(case.write(tmp_path))
    assert result.returncode == 2
    assert "LU.b needs Activ" in result.stderr


def test_missing_metal_fails(tmp_path):
    case = cases.Case("activ_only")
    case.box(cases.ACTIV, 0, 0, 2, 2)
    result = run_rules(case.write(tmp_path))
    assert result.returncode == 2
    assert "wide-metal rules need" in result.stderr


def test_error_outranks_violation(case_files, tmp_path):
    result = run_rules(case_files["rules_lub_far"], tmp_path / "absent.gds")
    assert result.returncode == 2
    assert counts(result.stdout)[("rules_lub_far", "LU.b")] == 1
