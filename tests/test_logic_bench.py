# ============================================================================
# test_logic_bench.py     tests of the state machine benches
# ============================================================================

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "logic_cases.txt"


def run(tmp_path, *arguments):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env["SIGNOFF_DIR"] = str(tmp_path / "work")
    return subprocess.run([sys.executable, "tb/run_bench.py", *map(str, arguments)],
                          capture_output=True, text=True, env=env, cwd=ROOT)


def figures(output):
    return {name.strip(): int(value) for name, value in (line.split("=") for line in output.splitlines())}


def edited_cases(tmp_path, edit):
    lines = CASES.read_text().splitlines()
    path = tmp_path / "cases.txt"
    path.write_text("\n".join(edit(lines)) + "\n")
    return path


def first_case(lines, keyword="case"):
    return next(index for index, line in enumerate(lines) if line.startswith(keyword))


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_cases_from_the_equation_pass(tmp_path):
    result = run(tmp_path, "logic", CASES)
    assert result.returncode == 0, result.stderr

    found = figures(result.stdout)
    lines = CASES.read_text().splitlines()
    cases = sum(line.startswith("case") for line in lines)
    tracks = [line.split() for line in lines if line.startswith("track")]
    # Every fifth case calibrates twice, with en dropped after done, and so
    # does each tracking case that drops en.
    drops = sum(int(fields[6]) >= 0 for fields in tracks)
    assert drops > 0
    assert found["calibrations"] == cases + cases // 5 + drops
    assert found["track_cases"] == len(tracks)
    assert found["failures"] == 0


@pytest.mark.parametrize("keyword, field, figure", [
    ("case", 3, "code_failures"),
    ("step", 2, "track_failures"),
    ("step", 1, "track_failures"),
], ids=["magnitude", "step code", "step edge"])
def test_one_wrong_expectation_is_one_failure(tmp_path, keyword, field, figure):
    def edit(lines):
        index = first_case(lines, keyword)
        fields = lines[index].split()
        fields[field] = str(int(fields[field]) - 1)
        lines[index] = " ".join(fields)
        return lines

    result = run(tmp_path, "logic", edited_cases(tmp_path, edit))

    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found[figure] == 1
    assert found["failures"] == 1


def test_missing_step_in_a_tracking_case_is_one_failure(tmp_path):
    def edit(lines):
        del lines[first_case(lines, "step")]
        return lines

    result = run(tmp_path, "logic", edited_cases(tmp_path, edit))

    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["track_failures"] == 1


def test_reset_bench_is_clean(tmp_path):
    result = run(tmp_path, "reset")

    assert result.returncode == 0, result.stderr
    # Two orders of release, each with track low and with track high
    assert figures(result.stdout) == {"releases": 4, "unknown_outputs": 0,
                                      "unknown_registers": 0, "done_timing_failures": 0}


# ----------------------------------------------------------------------------
# Missing and garbled case files
# ----------------------------------------------------------------------------

def test_missing_case_file_fails(tmp_path):
    result = run(tmp_path, "logic", tmp_path / "absent.txt")

    assert result.returncode != 0
    assert "failures" not in result.stdout


@pytest.mark.parametrize("line", ["case 1.2e-06 1", "case 1.2e-06 1 4 7", "case 1.2e-06 one 4",
                                  "case 1.2e-06 2 4", "case 1.2e-06 1 64", "gain 3",
                                  "bit 6 1e-6", "zt", "track 1e-06 0 100 -1 0 -1 1",
                                  "track 1e-06 0 100 -1 0 -1 2 4", "track 1e-06 0 100 -1 0 100 1 4",
                                  "step 10", "step 10 64"])
def test_garbled_line_fails(tmp_path, line):
    result = run(tmp_path, "logic", edited_cases(tmp_path, lambda lines: lines + [line]))

    assert result.returncode != 0
    assert "failures" not in result.stdout


def test_step_before_any_tracking_case_fails(tmp_path):
    def edit(lines):
        return lines[:first_case(lines, "track")] + ["step 10 1"] + lines[first_case(lines, "track"):]

    result = run(tmp_path, "logic", edited_cases(tmp_path, edit))

    assert result.returncode != 0
    assert "failures" not in result.stdout


@pytest.mark.parametrize("dropped", ["case", "track", "bit 3", "zt"])
def test_incomplete_case_file_fails(tmp_path, dropped):
    def edit(lines):
        return [line for line in lines if not line.startswith(dropped)]

    result = run(tmp_path, "logic", edited_cases(tmp_path, edit))

    assert result.returncode != 0
    assert "failures" not in result.stdout
