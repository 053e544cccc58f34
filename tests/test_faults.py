import os
import shutil
import subprocess
import sys
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]
FAULT = REPO / "tests" / "faults" / "setup_at_max_tdq.patch"


def run_copy(copy):
    environment = dict(os.environ, PYTHONPATH=str(copy), OMP_NUM_THREADS="1", MPLBACKEND="Agg")
    environment.pop("PYTEST_ADDOPTS", None)
    return subprocess.run(
        [sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", "tests/test_flopbench.py"],
        cwd=copy, env=environment, capture_output=True, text=True, timeout=600,
    )


def test_setup_at_max_tdq_is_caught(tmp_path):
    assert FAULT.read_text().startswith("Deliberate test bug:")
    assert shutil.which("patch"), "the patch tool is needed to plant the fault"

    # product copy
    copy = tmp_path / "copy"
    shutil.copytree(REPO / "ocflop", copy / "ocflop", ignore=shutil.ignore_patterns("__pycache__"))
    (copy / "tests").mkdir()
    shutil.copy2(REPO / "tests" / "test_flopbench.py", copy / "tests")
    if (REPO / "tests" / "conftest.py").exists():
        shutil.copy2(REPO / "tests" / "conftest.py", copy / "tests")

    # The clean copy must pass first, so a failure below can only come from
    # the planted bug and not from a copy that cannot import.
    clean = run_copy(copy)
    assert clean.returncode == 0, clean.stdout + clean.stderr

    planted = subprocess.run(
        ["patch", "-p1", "--batch", "--forward"], input=FAULT.read_text(), cwd=copy,
        capture_output=True, text=True, timeout=60,
    )
    assert planted.returncode == 0, planted.stdout + planted.stderr
    assert "argmax(tdq)" in (copy / "ocflop" / "measure" / "flopbench.py").read_text()

    # pytest exits with 1 when tests ran and some failed
    faulty = run_copy(copy)
    assert faulty.returncode == 1, faulty.stdout + faulty.stderr
    assert "test_setup_paper_finds_least_tdq" in faulty.stdout
