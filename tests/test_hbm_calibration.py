import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "hbm_calibration.sp"

# Usual HBM waveform limits at 2 kV into a short
PEAK_A = (1.2, 1.48)
RISE_NS = (2.0, 10.0)
DECAY_NS = (130.0, 170.0)


def run_calibration(tmp_path, kv):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    deck = tmp_path / "calibration.sp"
    text = DECK.read_text().replace(".param kv=2", f".param kv={kv}")
    text = text.replace("benches/hbm_source.spice", str(ROOT / "benches" / "hbm_source.spice"))
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path,
                            capture_output=True, text=True, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"\s*(ipeak_a|rise_ns|decay_ns) = (\S+)\s*", line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    missing = {"ipeak_a", "rise_ns", "decay_ns"} - figures.keys()
    assert not missing, f"calibration deck printed no {sorted(missing)}:\n{result.stdout}\n{result.stderr}"
    return figures


def within(value, bounds):
    return bounds[0] <= value <= bounds[1]


def test_source_meets_hbm_waveform_limits(tmp_path):
    figures = run_calibration(tmp_path, kv=2)
    assert within(figures["ipeak_a"], PEAK_A), figures
    assert within(figures["rise_ns"], RISE_NS), figures
    assert within(figures["decay_ns"], DECAY_NS), figures


def test_half_charge_falls_outside_peak_limits(tmp_path):
    figures = run_calibration(tmp_path, kv=1)
    assert not within(figures["ipeak_a"], PEAK_A), figures
