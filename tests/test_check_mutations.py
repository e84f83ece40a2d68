# ==============================================================================
# test_check_mutations.py    check-limit cases against deliberate test bugs
# ==============================================================================

import json
import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT      = Path(__file__).resolve().parent.parent
MUTATIONS = ROOT / "tests" / "cases" / "check_mutations"
TABLE     = tomllib.loads((MUTATIONS / "targets.toml").read_text())["mutation"]
MARK      = "OUTCOMES "

# The runner imports jalon before pytest starts, so every test module it collects takes the
# copy from sys.modules and none can reach the package in the work tree.
RUNNER = """
import json
import sys

import jalon
import pytest

root, cases = sys.argv[1], sys.argv[2:]
imported = jalon.__file__


class Outcomes:
    def __init__(self):
        self.found = {}

    def pytest_runtest_logreport(self, report):
        if report.failed:
            self.found[report.nodeid] = "failed" if report.when == "call" else "error in " + report.when
        elif report.when == "call":
            self.found.setdefault(report.nodeid, report.outcome)


outcomes = Outcomes()
code = pytest.main(["-q", "-p", "no:cacheprovider", "--rootdir", root] + [root + "/" + case for case in cases],
                   plugins=[outcomes])
print("OUTCOMES " + json.dumps({"imported": [imported, sys.modules["jalon"].__file__], "code": int(code),
                               "outcomes": outcomes.found}))
"""


def package_copy(folder, patch=None):
    copy = folder / "copy"
    shutil.copytree(ROOT / "jalon", copy / "jalon", ignore=shutil.ignore_patterns("__pycache__"))
    if patch is not None:
        text = (MUTATIONS / patch).read_text()
        assert text.startswith("Deliberate test bug for the check-limit tests"), patch
        targets = [line[len("+++ b/"):] for line in text.splitlines() if line.startswith("+++ ")]
        assert targets and all(t.startswith("jalon/check/") for t in targets), targets
        # The ceiling keeps git from finding a repository above the copy, which would make it
        # skip paths outside the current folder instead of patching them.
        env = dict(os.environ, GIT_CEILING_DIRECTORIES=str(folder))
        applied = subprocess.run(["git", "apply", "-p1", str(MUTATIONS / patch)], cwd=copy, env=env,
                                 capture_output=True, text=True)
        assert applied.returncode == 0, applied.stdout + applied.stderr
        assert all((copy / t).read_text() != (ROOT / t).read_text() for t in targets), targets
    return copy


def run_cases(folder, copy, cases):
    # a fresh interpreter in the scratch folder, with the copy first on the path
    env = dict(os.environ, PYTHONPATH=str(copy), PYTHONDONTWRITEBYTECODE="1")
    env.pop("PYTEST_ADDOPTS", None)
    run = subprocess.run([sys.executable, "-c", RUNNER, str(ROOT), *cases], cwd=folder, env=env,
                         capture_output=True, text=True, timeout=300)
    lines = [line for line in run.stdout.splitlines() if line.startswith(MARK)]
    assert lines, run.stdout + run.stderr
    result = json.loads(lines[-1][len(MARK):])
    package = str(copy / "jalon")
    assert all(path.startswith(package + os.sep) for path in result["imported"]), result["imported"]
    return result, run.stdout


def marks(entry):
    return [pytest.mark.xfail(reason=entry["miss"], strict=True)] if "miss" in entry else []


@pytest.mark.parametrize("entry", [pytest.param(e, marks=marks(e), id=e["patch"].removesuffix(".patch"))
                                   for e in TABLE])
def test_deliberate_bug_is_caught(entry, tmp_path):
    copy = package_copy(tmp_path, entry["patch"])
    result, output = run_cases(tmp_path, copy, entry["cases"])
    expected = {case: "failed" for case in entry["cases"]}
    assert result["outcomes"] == expected, output


def test_named_cases_pass_on_an_unchanged_copy(tmp_path):
    cases = sorted({case for entry in TABLE for case in entry["cases"]})
    copy = package_copy(tmp_path)
    result, output = run_cases(tmp_path, copy, cases)
    assert result["code"] == 0 and result["outcomes"] == {case: "passed" for case in cases}, output


def test_every_patch_is_named_once():
    named = [entry["patch"] for entry in TABLE]
    assert sorted(named) == sorted(path.name for path in MUTATIONS.glob("*.patch"))
    assert len(set(named)) == len(named)
