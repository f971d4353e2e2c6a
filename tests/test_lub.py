# Substrate tie reach check

import os
import re
import subprocess
from pathlib import Path

import pytest

from conftest import ROOT, TESTS

LUB_CASES = TESTS / "cases" / "lub"
SCRIPT = ROOT / "scripts" / "check_lub.py"
EXPECTED = {"strip_far": False, "island_40": False, "strip_near": True, "nwell_far": True, "tie_without_contact": False}


@pytest.fixture(scope="module")
def written_cases():
    """{path: must pass} of the layouts that make_cases.py writes, run with the Python that has klayout."""
    python = os.environ.get("PYTHON_EXE")
    assert python, "PYTHON_EXE must name a Python with the klayout module"
    print(f"writing the test layouts with {python}")
    done = subprocess.run([python, str(LUB_CASES / "make_cases.py"), str(LUB_CASES)],
                          capture_output=True, text=True, check=True)
    print(done.stdout)
    cases = {Path(path): verdict == "pass" for path, verdict in re.findall(r"wrote (\S+), must (pass|fail)", done.stdout)}
    assert {path.stem: verdict for path, verdict in cases.items()} == EXPECTED
    return python, cases


@pytest.fixture(scope="module")
def klayout_python(written_cases):
    return written_cases[0]


def run_check(python, path):
    done = subprocess.run([python, str(SCRIPT), str(path)], capture_output=True, text=True, timeout=120)
    print(done.stdout + done.stderr)
    return done


@pytest.mark.parametrize("name", EXPECTED, ids=list(EXPECTED))
def test_case_passes_or_fails_as_drawn(written_cases, name):
    """strip_far is the N+ strip from 5 to 60 um beside a tie at 0, which a rule on whole areas passes."""
    python, cases = written_cases
    must_pass = cases[LUB_CASES / f"{name}.gds"]
    done = run_check(python, LUB_CASES / f"{name}.gds")
    count = int(re.search(r"(?m)^lub_violations = (\d+)$", done.stdout)[1])
    assert done.returncode == (0 if must_pass else 1)
    assert (count == 0) == must_pass


def test_far_strip_reports_the_part_beyond_reach(klayout_python):
    """Only the strip's part from 22 um on, 20 um beyond the tie's edge at 2 um, is reported."""
    done = run_check(klayout_python, LUB_CASES / "strip_far.gds")
    box = re.search(r"violation: \(([-\d.]+), ([-\d.]+)\) to \(([-\d.]+), ([-\d.]+)\) um", done.stdout)
    left, bottom, right, top = (float(value) for value in box.groups())
    assert left == pytest.approx(22.0, abs=0.05) and right == pytest.approx(60.0)
    assert (bottom, top) == (0.0, 1.0)


def test_missing_layout_fails(klayout_python, tmp_path):
    done = run_check(klayout_python, tmp_path / "absent.gds")
    assert done.returncode == 2 and "missing" in done.stderr


def test_layout_without_active_fails(klayout_python, tmp_path):
    """A layout with no Activ at all cannot be judged, so it is not a pass."""
    path = tmp_path / "empty.gds"
    subprocess.run([klayout_python, "-c", "import klayout.db as db, sys; layout = db.Layout(); "
                    "cell = layout.create_cell('empty'); cell.shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 100, 100)); "
                    f"layout.write({str(path)!r})"], check=True)
    done = run_check(klayout_python, path)
    assert done.returncode == 2 and "no Activ" in done.stderr


def test_make_lub_fails_without_the_array(klayout_python, tmp_path):
    done = subprocess.run(["make", "lub", f"LUB_GDS={tmp_path / 'sibra_array.gds'}"], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)
    print(done.stdout + done.stderr)
    assert done.returncode != 0 and "missing" in done.stderr
