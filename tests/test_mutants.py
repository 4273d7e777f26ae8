"""Deliberate bugs in the measurement code"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MUTANTS = sorted((ROOT / "tests" / "mutants").glob("*.patch"))

# Tests that run with ngspice alone, without the PDK
SUITE = ["tests/test_measure.py", "tests/test_post.py"]


def make_copy(folder):
    """Copy the package, the decks that post.py reads its timing from, and the tests, into folder."""
    ignore = shutil.ignore_patterns("__pycache__", "*.pyc")
    shutil.copytree(ROOT / "guest_rail", folder / "guest_rail", ignore=ignore)
    shutil.copytree(ROOT / "benches", folder / "benches", ignore=ignore)
    shutil.copytree(ROOT / "tests" / "cases", folder / "tests" / "cases", ignore=ignore)
    for test in SUITE:
        shutil.copy2(ROOT / test, folder / test)
    return folder


def environment(folder):
    env = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    env.update(PYTHONPATH=str(folder), PYTHONDONTWRITEBYTECODE="1", OMP_NUM_THREADS="1", OPENBLAS_NUM_THREADS="1")
    return env


def run_suite(folder):
    """Run the suite on a copy; returns (exit status, failed test ids, errored test ids, output)."""
    result = subprocess.run(
        [sys.executable, "-m", "pytest", "-q", "-rfE", "-p", "no:cacheprovider", *SUITE],
        cwd=folder, env=environment(folder), capture_output=True, text=True, timeout=300)
    output = result.stdout + result.stderr
    failed = re.findall(r"^FAILED (\S+)", output, re.MULTILINE)
    errors = re.findall(r"^ERROR (\S+)", output, re.MULTILINE)
    return result.returncode, failed, errors, output


def check_patch(patch):
    """Fail unless a patch says what it is and changes exactly one line of one file."""
    text = patch.read_text()
    assert text.startswith("Deliberate test bug"), f"{patch.name} does not begin by saying it is a deliberate test bug"
    files = re.findall(r"^\+\+\+ b/(\S+)", text, re.MULTILINE)
    removed = [line for line in text.splitlines() if line.startswith("-") and not line.startswith("---")]
    added = [line for line in text.splitlines() if line.startswith("+") and not line.startswith("+++")]
    assert len(files) == 1 and files[0].startswith("guest_rail/"), f"{patch.name} must patch one file of guest_rail"
    assert len(removed) == 1 and len(added) == 1, f"{patch.name} must change exactly one line"


def test_mutants_caught(tmp_path):
    assert MUTANTS, "tests/mutants holds no patches"
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert shutil.which("patch"), "patch is not on PATH"

    # Check that the copy, not the work tree, is what the suite imports, and that it passes as is
    clean = make_copy(tmp_path / "clean")
    found = subprocess.run([sys.executable, "-c", "import guest_rail; print(guest_rail.__file__)"],
                           cwd=tmp_path, env=environment(clean), capture_output=True, text=True)
    assert Path(found.stdout.strip()).resolve() == (clean / "guest_rail" / "__init__.py").resolve(), found.stdout + found.stderr
    status, failed, errors, output = run_suite(clean)
    assert status == 0, f"the suite fails without any mutant:\n{output}"
    print(f"unmutated copy passes: {output.strip().splitlines()[-1]}")

    # Apply each patch to its own copy and run the suite
    survivors = []
    for patch in MUTANTS:
        check_patch(patch)
        copy = make_copy(tmp_path / patch.stem)
        applied = subprocess.run(["patch", "-p1", "--batch", "--forward", "--fuzz=0", "--no-backup-if-mismatch",
                                  "-i", str(patch)], cwd=copy, capture_output=True, text=True)
        assert applied.returncode == 0, f"{patch.name} does not apply:\n{applied.stdout}{applied.stderr}"
        status, failed, errors, output = run_suite(copy)

        # Only failing tests count; a collection error or a crash outside a test does not
        if status == 1 and failed and not errors:
            print(f"caught {patch.stem}: {', '.join(test.split('::', 1)[1] for test in failed)}")
        else:
            print(f"SURVIVED {patch.stem}: exit status {status}, {len(failed)} failed, {len(errors)} errors")
            survivors.append(patch.stem)

    print(f"mutants caught: {len(MUTANTS) - len(survivors)} of {len(MUTANTS)}")
    assert not survivors, f"mutants not caught: {', '.join(survivors)}"
