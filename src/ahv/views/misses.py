"""Listed misses of the test suite"""

import json
import subprocess
import sys
import tempfile
from pathlib import Path

PREFIX = "listed miss:"

# Collection imports every test module, which takes a few seconds
TIMEOUT = 300


class MissError(Exception):
    """A test suite whose listed misses can't be read."""


# Plugin, loaded by the collection run below
def pytest_addoption(parser):
    parser.addoption("--listed-misses", help="JSON file to write the strict xfail cases to")


def pytest_collection_modifyitems(session, config, items):
    path = config.getoption("listed_misses")
    if not path:
        return
    found = []
    loose = []
    for item in items:
        for mark in item.iter_markers("xfail"):
            reason = mark.kwargs.get("reason", "")
            if mark.kwargs.get("strict") is not True:
                loose.append(item.nodeid)
                continue
            if reason.startswith(PREFIX):
                reason = reason[len(PREFIX):].strip()
            found.append({"test": item.nodeid, "reason": reason})
    Path(path).write_text(json.dumps({"misses": found, "loose": loose}, indent=1) + "\n")


def listed_misses(tests):
    """Return every strict xfail case of a test folder as (node id, reason), in collection order."""
    tests = Path(tests)
    if not tests.is_dir():
        raise MissError(f"no test folder {tests}")
    with tempfile.TemporaryDirectory() as folder:
        out = Path(folder) / "misses.json"
        command = [sys.executable, "-m", "pytest", "--collect-only", "-q", "-p", "no:cacheprovider",
                   "-p", "ahv.views.misses", "--listed-misses", str(out), str(tests)]
        try:
            result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT)
        except subprocess.TimeoutExpired:
            raise MissError(f"collecting {tests} took over {TIMEOUT} s") from None
        if result.returncode != 0 or not out.is_file():
            tail = "\n".join((result.stdout + result.stderr).strip().splitlines()[-15:])
            raise MissError(f"collecting {tests} exited {result.returncode}:\n{tail}")
        found = json.loads(out.read_text())
    if found["loose"]:
        raise MissError(f"xfail without strict=True, which would pass unseen: {', '.join(found['loose'])}")
    return [(entry["test"], entry["reason"]) for entry in found["misses"]]
