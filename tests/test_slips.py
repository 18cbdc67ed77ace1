import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

# Each slip with the known-answer tests that must catch it
SLIPS = {
    "impedance_error_signed.patch": ("test_zqbench.py", "row_figures"),
    "settle_on_rising_edge.patch": ("test_serialiser.py", "stage_margins"),
}


def run_tests(folder, test_file, selection):
    environment = {**os.environ, "PYTHONDONTWRITEBYTECODE": "1"}
    environment.pop("PYTHONPATH", None)
    return subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", "-k", selection,
                           f"tests/{test_file}"], cwd=folder, env=environment, capture_output=True, text=True)


@pytest.mark.parametrize("slip", sorted(SLIPS))
def test_known_answer_tests_catch_the_slip(slip, tmp_path):
    test_file, selection = SLIPS[slip]
    shutil.copytree(ROOT / "mobstak", tmp_path / "mobstak", ignore=shutil.ignore_patterns("__pycache__"))
    (tmp_path / "tests").mkdir()
    shutil.copy(ROOT / "tests" / test_file, tmp_path / "tests")

    clean = run_tests(tmp_path, test_file, selection)
    assert clean.returncode == 0, clean.stdout + clean.stderr
    assert " passed" in clean.stdout and " deselected" in clean.stdout

    patched = subprocess.run(["patch", "-p1", "-d", str(tmp_path), "-i", str(ROOT / "tests/slips" / slip)],
                             capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr

    # exit code 1 means tests ran and failed, where a copy that no longer imports would give 2
    slipped = run_tests(tmp_path, test_file, selection)
    assert slipped.returncode == 1, slipped.stdout + slipped.stderr
    assert " failed" in slipped.stdout
