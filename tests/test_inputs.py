import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from arctrim import ROOT

# folders a step reads, copied so that one input can be spoiled at a time
TREE = ("arctrim", "specs", "design", "signoff", "templates", "cells", "layout")
TOOLS = ("ngspice", "signoff", "magic", "netgen")

# steps that read specs/idsm.toml and design/sizing.toml, with their arguments
STEPS = {
    "bench": [],
    "start": [],
    "hand": ["--extracted"],
    "hand-check": [],
    "trim-sweep": [],
    "trim-range": ["--variant", "lvt-2um"],
    "trim-study": [],
    "bench-trim": [],
    "bench-accuracy": [],
    "rest-current": [],
    "window": [],
    "variant": ["p-lvt-p30-n20-2-1"],
}

# each spoiled input with the one line that every step must fail with
CASES = {
    "osr of 0": ("specs/idsm.toml", "osr = 64", "osr = 0",
                 "specs/idsm.toml: key 'clock.osr' must be a whole number of at least 1, not 0"),
    "fs of nan": ("specs/idsm.toml", "fs_hz = 20e6", "fs_hz = nan",
                  "specs/idsm.toml: [clock]: key 'fs_hz' must be a number, not nan"),
    "a nan level": ("specs/idsm.toml", "inputs = [0.10, 0.20,", "inputs = [0.10, nan,",
                    "specs/idsm.toml: [converter]: key 'inputs' must be a list of numbers, not [0.1, nan,"),
    "a MiM under the kit's": ("design/sizing.toml", "unit_w = 2.0", "unit_w = 0.5",
                              "design/sizing.toml: key 'capbank.unit_w' is 0.5 um, under the 2 um that "
                              "cap_mim_m3_1 takes"),
    "no capbank": ("design/sizing.toml", "[capbank]", "[capbank_old]", "design/sizing.toml: no table [capbank]"),
}


@pytest.fixture(scope="module")
def tree(tmp_path_factory):
    root = tmp_path_factory.mktemp("tree")
    for name in TREE:
        shutil.copytree(ROOT / name, root / name, ignore=shutil.ignore_patterns("__pycache__"))

    # Every tool that simulates, draws or signs off marks that it ran, so a step that reads an input
    # late shows up even where it fails with the right words.
    tools = root / "tools"
    tools.mkdir()
    for tool in TOOLS:
        path = tools / tool
        path.write_text(f"#!/bin/sh\ntouch '{root}/ran-{tool}'\nexit 1\n")
        path.chmod(0o755)
    return root


# One process runs every step, to pay for the imports once. It reports each step's exit, what it
# wrote to stderr and whether a tool ran.
DRIVER = """
import contextlib, io, json, pathlib, sys
from arctrim import cli
found = {}
for name, arguments in json.loads(sys.argv[1]):
    error = io.StringIO()
    with contextlib.redirect_stderr(error), contextlib.redirect_stdout(io.StringIO()):
        code = cli.main([name, *arguments])
    ran = sorted(path.name for path in pathlib.Path.cwd().glob("ran-*"))
    found[name] = (code, error.getvalue(), ran)
print(json.dumps(found))
"""


def steps(root, called):
    """{step: (exit code, stderr, tools that ran)} for each (step, arguments) in turn."""
    environment = dict(os.environ, PATH=f"{root / 'tools'}{os.pathsep}{os.environ['PATH']}")
    done = subprocess.run([sys.executable, "-c", DRIVER, json.dumps(called)], cwd=root, env=environment,
                          capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stderr
    return json.loads(done.stdout)


@pytest.fixture(params=list(CASES))
def spoiled(request, tree):
    path, old, new, words = CASES[request.param]
    original = (tree / path).read_text()
    assert old in original
    (tree / path).write_text(original.replace(old, new, 1))
    yield tree, words
    (tree / path).write_text(original)
    for mark in tree.glob("ran-*"):
        mark.unlink()


def test_bad_input_fails_every_step_before_any_run(spoiled):
    root, words = spoiled
    found = steps(root, list(STEPS.items()))
    assert list(found) == list(STEPS)
    for name, (code, error, ran) in found.items():
        assert code == 1, (name, error)
        assert error.splitlines() == [error.strip()], (name, error)
        assert error.startswith(f"arctrim {name}: {words}"), (name, error)
        assert not ran, f"{name} ran {ran} before it read its inputs"
    assert not (root / "build/runs").exists() or not any((root / "build/runs").iterdir())


def test_a_name_that_leaves_its_folder_fails(tree):
    called = [("hand", ["--run", "../../escape"]), ("trim-sweep", ["--run", "sub/run"]),
              ("bench-trim", ["--run", ".."]), ("start", ["--run", "a..b"]),
              ("variant", ["../sizing"])]
    found = steps(tree, called)
    for name, (code, error, ran) in found.items():
        assert code == 1, (name, error)
        assert error.startswith(f"arctrim {name}: a "), (name, error)
        assert "name is one path element" in error, (name, error)
        assert not ran
    assert not (tree.parent / "escape").exists()


def test_a_candidate_that_leaves_its_folder_fails(tree):
    code, error, ran = steps(tree, [("hand", ["--candidate", "../sizing"])])["hand"]
    assert (code, ran) == (1, [])
    assert error == "arctrim hand: a variant name is one path element of letters, digits, '.', '_' and '-', " \
                    "not '../sizing'\n"
