import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
MUTATIONS = sorted((ROOT / "tests" / "mutations").glob("*.patch"))
MODEL_TESTS = ["tests/test_model.py", "tests/test_model_bench.py", "tests/test_records.py"]
RUN_LIMIT_S = 300
WORKERS = 4


def copy_tree(folder):
    for part in ("model", "tools"):
        shutil.copytree(ROOT / part, folder / part, ignore=shutil.ignore_patterns("__pycache__"))
    return folder


def model_tests(tree, stop_at_first=False):
    """pytest of the model's tests with their imports taken from tree; returns its exit status and output."""
    command = [sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", *MODEL_TESTS]
    if stop_at_first:
        command.insert(4, "-x")
    env = dict(os.environ, MODEL_UNDER_TEST=str(tree), PYTHONDONTWRITEBYTECODE="1")
    result = subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True, timeout=RUN_LIMIT_S)
    return result.returncode, result.stdout + result.stderr


def mutated(patch, folder):
    tree = copy_tree(folder / patch.stem)
    applied = subprocess.run(["patch", "-p1", "--batch", "--forward", "-d", str(tree), "-i", str(patch)],
                             capture_output=True, text=True)
    if applied.returncode != 0:
        return patch.stem, None, applied.stdout + applied.stderr
    return (patch.stem, *model_tests(tree, stop_at_first=True))


def test_every_mutation_begins_by_saying_it_is_a_test_bug():
    assert len(MUTATIONS) >= 6
    for patch in MUTATIONS:
        assert patch.read_text().startswith("Deliberate test bug: "), patch.name


def test_unpatched_copy_passes(tmp_path):
    status, output = model_tests(copy_tree(tmp_path))
    assert status == 0, output[-2000:]


def test_every_mutation_is_caught(tmp_path):
    # Exit status 1 is a failed test; 2 and above would be an error of collection or of pytest itself.
    with ThreadPoolExecutor(WORKERS) as pool:
        results = list(pool.map(lambda patch: mutated(patch, tmp_path), MUTATIONS))
    for name, status, output in results:
        assert status is not None, f"{name} does not apply: {output}"
        assert status == 1, f"{name} was not caught (pytest exit {status}):\n{output[-2000:]}"


def test_a_patch_that_does_not_apply_fails(tmp_path):
    stale = tmp_path / "stale.patch"
    stale.write_text("Deliberate test bug: a context that is not in the file.\n\n"
                     "--- a/model/receiver.py\n+++ b/model/receiver.py\n@@ -1,1 +1,1 @@\n-no such line\n+still none\n")
    name, status, _ = mutated(stale, tmp_path)
    assert status is None


@pytest.mark.parametrize("patch", MUTATIONS, ids=[patch.stem for patch in MUTATIONS])
def test_mutation_touches_only_the_model(patch):
    targets = [line[6:] for line in patch.read_text().splitlines() if line.startswith("+++ b/")]
    assert targets and all(target.startswith("model/") for target in targets)
