"""Known-answer tests of layout/rules.py on the GDS cases of tests/cases/make_rule_cases.py."""

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "rules.py"
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import make_rule_cases as truth  # noqa: E402

RULE_LINE = re.compile(r"^(LU\.b|M1\.[ef]|Mn\.[ef]|TM2\.bR) (\S+) ")
FIGURE = re.compile(r"(?:largest distance to a tie|smallest space over such a run): (\d+\.\d{3}) um")
TOLERANCE = 0.002

# every rule line that a run on a readable layout must print
RULE_KEYS = {"LU.b N+Activ", "M1.e Metal1", "M1.f Metal1", "TM2.bR TopMetal2"}
RULE_KEYS |= {f"Mn.{kind} Metal{n}" for kind in "ef" for n in range(2, 6)}


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rule_cases")
    subprocess.run([sys.executable, str(ROOT / "tests" / "cases" / "make_rule_cases.py"), str(folder)],
                   check=True)
    return folder


def run(path, *options):
    result = subprocess.run([sys.executable, str(SCRIPT), str(path), *options],
                            capture_output=True, text=True, timeout=600)
    return result


def parse(output):
    """Rule lines by their first two words: figure (None if none), verdict, violation count."""
    rules = {}
    current = None
    for line in output.splitlines():
        match = RULE_LINE.match(line)
        if match:
            current = f"{match.group(1)} {match.group(2)}"
            assert current not in rules, line
            figure = FIGURE.search(line)
            verdict = line.rsplit("; ", 1)[-1]
            rules[current] = {"figure": float(figure.group(1)) if figure else None,
                              "verdict": verdict, "violations": 0, "line": line}
        elif line.startswith("  violation: "):
            assert current is not None, line
            assert re.search(r"\(-?\d+\.\d{3}, -?\d+\.\d{3}\) to \(-?\d+\.\d{3}, -?\d+\.\d{3}\) um", line), line
            rules[current]["violations"] += 1
    return rules


# each generated case against its truth table
@pytest.mark.parametrize("name", sorted(truth.CASES))
def test_case(cases, name):
    case = truth.CASES[name]
    result = run(cases / f"{name}.gds")
    assert result.returncode == case["status"], result.stdout + result.stderr
    last = result.stdout.strip().splitlines()[-1]
    assert last.startswith({0: "result: pass", 1: "result: FAIL", 2: "result: cannot run"}[case["status"]])
    if case["status"] == 2:
        assert "cannot run" in result.stderr
        return

    rules = parse(result.stdout)
    assert set(rules) == RULE_KEYS, result.stdout
    for key, expected in case["figures"].items():
        figure = rules[key]["figure"]
        if expected is None:
            assert figure is None, rules[key]["line"]
        else:
            assert figure == pytest.approx(expected, abs=TOLERANCE), rules[key]["line"]

    violations = case.get("violations", {})
    for key, rule in rules.items():
        assert rule["violations"] == violations.get(key, 0), result.stdout
        assert rule["verdict"] == ("FAIL" if key in violations else "pass"), rule["line"]


# LU.b details
def test_no_tie_is_a_violation(cases):
    result = run(cases / "lub_no_tie.gds")
    assert result.returncode == 1
    line = parse(result.stdout)["LU.b N+Activ"]["line"]
    assert "no substrate tie" in line and line.endswith("FAIL")


def test_violation_names_the_part_beyond(cases):
    result = run(cases / "lub_axis_fail.gds")
    violation = [line for line in result.stdout.splitlines() if line.startswith("  violation")]
    assert violation == ["  violation: N+ area at (3.000, 0.000) to (22.000, 10.000) um reaches 21.000 um "
                         "from the nearest tie; the part beyond 20.000 um lies in "
                         "(21.000, 0.000) to (22.000, 10.000) um"]


def test_unused_metal_is_said_plainly(cases):
    result = run(cases / "lub_axis_pass.gds")
    rules = parse(result.stdout)
    assert "not used" in rules["Mn.e Metal3"]["line"]
    assert "not used" not in rules["LU.b N+Activ"]["line"]


# files and cells
def test_missing_file(tmp_path):
    result = run(tmp_path / "absent.gds")
    assert result.returncode == 2
    assert "no such file" in result.stderr


def test_empty_file(cases):
    result = run(cases / f"{truth.EMPTY_FILE}.gds")
    assert result.returncode == 2
    assert "cannot read" in result.stderr


def test_two_tops_need_a_cell(cases):
    result = run(cases / "two_tops.gds")
    assert result.returncode == 2
    assert "2 top cells" in result.stderr

    named = run(cases / "two_tops.gds", "--cell", "top")
    assert named.returncode == 0, named.stdout + named.stderr
    assert parse(named.stdout)["LU.b N+Activ"]["figure"] == pytest.approx(19.0, abs=TOLERANCE)

    other = run(cases / "two_tops.gds", "--cell", "other")
    assert other.returncode == 1
    assert "no substrate tie" in other.stdout


def test_unknown_cell(cases):
    result = run(cases / "lub_axis_pass.gds", "--cell", "nosuchcell")
    assert result.returncode == 2
    assert "no cell named nosuchcell" in result.stderr
