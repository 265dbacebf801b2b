import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PATCH = ROOT / "tests" / "faults" / "stage3_on_sense_lines.patch"
FEED = re.compile(r"stage 3's (VDD3|VSS3) feed ([0-9.]+) Ohm")
SENSE = re.compile(r"(VDD|VSS) sense line to (the latch|stages 1 and 2) ([0-9.]+) Ohm")


def copy_project(folder):
    for name in ("layout", "cells"):
        shutil.copytree(ROOT / name, folder / name, ignore=shutil.ignore_patterns("__pycache__"))


def run_layout(folder):
    # The layout script needs a Python with klayout, which the test's own may lack.
    python = os.environ.get("PYTHON_EXE") or shutil.which("python3")
    assert python, "no Python to run the layout script"
    return subprocess.run([python, "layout/cenzap.py", str(folder / "gds")], cwd=folder, capture_output=True,
                          text=True)


def test_layout_prints_the_feeds_within_their_limit(tmp_path):
    copy_project(tmp_path)
    run = run_layout(tmp_path)
    assert run.returncode == 0, run.stdout + run.stderr

    feeds = dict(FEED.findall(run.stdout))
    assert sorted(feeds) == ["VDD3", "VSS3"], run.stdout
    for net, ohm in feeds.items():
        assert float(ohm) <= 1.0, f"{net} {ohm} Ohm"
    lines = {(net, end) for net, end, _ in SENSE.findall(run.stdout)}
    assert lines == {(net, end) for net in ("VDD", "VSS") for end in ("the latch", "stages 1 and 2")}, run.stdout


def test_layout_refuses_stage3_on_the_sense_lines(tmp_path):
    copy_project(tmp_path)
    applied = subprocess.run(["patch", "-p1", "--batch", "--forward", "--fuzz=0", "-i", str(PATCH)], cwd=tmp_path,
                             capture_output=True, text=True)
    assert applied.returncode == 0, f"{PATCH.name} no longer applies:\n{applied.stdout}{applied.stderr}"

    run = run_layout(tmp_path)
    assert run.returncode != 0, run.stdout
    assert "stage 3's VDD3 feed" in run.stderr, run.stderr
