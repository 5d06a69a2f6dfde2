"""A test deck run in ngspice from a folder of its own, with benches/ beside it, so that its
.control block includes a bench's .ctl file by the same relative path as the benches do."""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parents[1] / "benches"


def set_params(deck, deck_name, params):
    """The deck with each '.param NAME=VALUE' line of params written anew; every name must be there."""
    for name, value in params.items():
        line = re.search(rf"^\.param {name}=\S+$", deck, re.M)
        assert line, f"{deck_name} sets no {name}"
        deck = deck.replace(line.group(0), f".param {name}={value}")
    return deck


def run(folder, file_name, deck, timeout_s):
    """Runs the deck in batch mode on one thread; a missing ngspice or a time-out fails the test."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    (folder / file_name).write_text(deck)
    (folder / "benches").symlink_to(BENCHES)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    try:
        return subprocess.run(["ngspice", "-b", file_name], cwd=folder, capture_output=True, text=True,
                              timeout=timeout_s)
    except subprocess.TimeoutExpired:
        pytest.fail(f"ngspice did not finish in {timeout_s} s")
