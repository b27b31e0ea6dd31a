# Makefile checks that stop before any tool runs

import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def progress(text):
    print(f"test_makefile: {text}", flush=True)


def run_make(targets, pdk_root):
    """Run make in the project with PDK_ROOT unset (None) or set, outside any calling make."""
    environment = {key: value for key, value in os.environ.items()
                   if key not in ("PDK_ROOT", "MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    if pdk_root is not None:
        environment["PDK_ROOT"] = pdk_root
    progress(f"make {' '.join(targets) or '(default)'} with PDK_ROOT {pdk_root!r}")
    return subprocess.run(["make", "-C", str(ROOT), *targets], env=environment, capture_output=True,
                          text=True, timeout=60)


@pytest.mark.parametrize("targets", [[], ["layout"], ["sim"], ["received"]])
@pytest.mark.parametrize("pdk_root, message", [
    (None, "make: PDK_ROOT is not set; set it to the folder that holds sky130A"),
    ("", "make: PDK_ROOT is not set; set it to the folder that holds sky130A"),
    ("/nonexistent", "make: PDK_ROOT is /nonexistent, which holds no sky130A"),
])
def test_make_stops_without_the_kit(targets, pdk_root, message):
    done = run_make(targets, pdk_root)
    progress(done.stderr.strip())
    assert done.returncode != 0
    assert message in done.stderr
    assert "pdk] Error 1" in done.stderr

    # Nothing ran before the check
    assert "== layout" not in done.stdout and "creating build/venv" not in done.stdout
    assert "signoff" not in done.stdout
