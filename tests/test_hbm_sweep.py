import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "hbm_sweep.py"
CASES = ROOT / "tests" / "cases" / "hbm_sweep"
sys.path.insert(0, str(SCRIPT.parent))

import hbm_sweep  # noqa: E402

NS = 1e-9
LEVELS = [0.5, 1.0, 2.0, 3.0, 4.0]
CORNERS = ["tt", "ss_cold"]
CASE_MODEL = {
    "tt": {0.5: (2.25, 4), 1.0: (2.42, 5), 2.0: (2.61, 7), 3.0: (3.08, 6), 4.0: (3.52, 7)},
    "ss_cold": {0.5: (2.31, 3), 1.0: (2.47, 5), 2.0: (2.70, 6), 3.0: (3.21, 7), 4.0: (3.83, 8)},
}
EXTRACTED_CELLS = "".join(f"* {cell}, extracted by Magic\n.ends\n" for cell in hbm_sweep.EXTRACTED)


# TRANSISTOR RUNS

def piecewise(time, knots):
    instants, values = zip(*knots)
    return np.interp(time, np.array(instants) * NS, values)


def hbm_table(first_peak, later_peak, released=True, polarity=1):
    """Rail with a first peak at 5 ns and a later one at 30 ns. HOLD is set from
    the start, falls at 15 and 40 ns and sets again at 25 ns."""
    time = np.arange(0, 100 * NS + 0.05 * NS, 0.1 * NS)
    rail = piecewise(time, [(0, 0.0), (1, 0.0), (5, first_peak), (20, 1.0), (30, later_peak),
                            (60, 0.5), (100, 0.0)])
    pin = 0.98 * rail
    ratio = piecewise(time, [(0, 0.6), (2.9, 0.6), (3.1, 0.95), (14.9, 0.95), (15.1, 0.2),
                             (24.9, 0.2), (25.1, 0.95), (39.9, 0.95), (40.1, 0.2), (100, 0.2)])
    if not released:
        ratio = piecewise(time, [(0, 0.6), (2.9, 0.6), (3.1, 0.95), (100, 0.95)])
    gate = piecewise(time, [(0, 0.5), (3.9, 0.5), (4.1, 1.0), (100, 1.0)]) * pin

    # static-set supply: forced set at 20 ns, dropped at 30 ns, set again at 80 ns
    set_vdd = piecewise(time, [(0, 0.0), (10, 1.0), (50, 1.0), (100, 3.2)])
    set_hold = set_vdd * piecewise(time, [(0, 0.2), (19.9, 0.2), (20.1, 0.9), (29.9, 0.9), (30.1, 0.2),
                                          (79.9, 0.2), (80.1, 0.9), (100, 0.9)])
    if polarity < 0:
        rail, pin, gate = -rail, -pin, -gate
    columns = [time, rail, pin, 0.4 * rail, ratio * pin, gate, set_vdd, set_hold]
    lines = [" time rail pin iclamp hold gate set_vdd set_hold"]
    lines += [" " + " ".join(f"{value:.10e}" for value in row) for row in np.column_stack(columns)]
    return "\n".join(lines) + "\n"


def transistor_peaks(corner, level):
    """Unequal peaks that rise with level, the first one highest at 4 kV only."""
    offset = 0.1 if corner == "ss_cold" else 0.0
    first = 1.2 + 0.5 * level + offset
    later = 2.2 + 0.25 * level + offset
    return first, later


def hbm_sweep_folder(tmp_path, corners=CORNERS, levels=LEVELS):
    folder = tmp_path / "hbm"
    lines = []
    for corner in corners:
        for level in levels:
            run = folder / "spec" / "hbm" / f"{corner}_kv_{level:.1f}"
            run.mkdir(parents=True)
            (run / "cells.spice").write_text(EXTRACTED_CELLS + "* cenzap_clamp\n.ends\n")
            (run / "hbm.txt").write_text(hbm_table(*transistor_peaks(corner, level)))
            lines.append(f"hbm {corner} kv={level:.1f}: vpeak=3, releases=2, vend=0")
    lines += ["row hbm_peak, missed: 4.2 V (at most 4) at ss_cold kv=4.0", "Not a sign-off."]
    log = tmp_path / "hbm.log"
    log.write_text("\n".join(lines) + "\n")
    return folder, log


def test_transistor_negative_zap(tmp_path):
    folder, log = hbm_sweep_folder(tmp_path, corners=["tt"], levels=[2.0])
    run = folder / "spec" / "hbm" / "tt_kv_-2.0"
    run.mkdir(parents=True)
    (run / "cells.spice").write_text(EXTRACTED_CELLS)
    (run / "hbm.txt").write_text(hbm_table(1.1, 0.9, polarity=-1))
    log.write_text(log.read_text() + "hbm tt kv=-2.0: vpeak_abs=1.1\n")
    point = hbm_sweep.transistor_points(folder, log, ["tt"], [-2.0])[("tt", -2.0)]
    assert point.failure == ""
    assert point.peak == pytest.approx(1.1, abs=1e-9)
    assert point.releases is None


def collect(tmp_path, corners=CORNERS):
    folder, log = hbm_sweep_folder(tmp_path)
    return hbm_sweep.transistor_points(folder, log, corners, LEVELS)


def test_transistor_figures(tmp_path):
    points = collect(tmp_path)
    for corner in CORNERS:
        for level in LEVELS:
            first, later = transistor_peaks(corner, level)
            point = points[(corner, level)]
            assert point.failure == ""
            assert point.peak == pytest.approx(max(first, later), abs=1e-9)
            assert point.first == pytest.approx(first, abs=1e-9)
            assert point.releases == 2


def test_transistor_without_release(tmp_path):
    folder, log = hbm_sweep_folder(tmp_path, corners=["tt"], levels=[2.0])
    (folder / "spec" / "hbm" / "tt_kv_2.0" / "hbm.txt").write_text(hbm_table(2.9, 2.4, released=False))
    point = hbm_sweep.transistor_points(folder, log, ["tt"], [2.0])[("tt", 2.0)]
    assert point.failure == ""
    assert point.releases == 0
    assert point.peak == pytest.approx(2.9, abs=1e-9)
    assert point.first == pytest.approx(2.9, abs=1e-9)


def test_run_failed_in_signoff(tmp_path):
    folder, log = hbm_sweep_folder(tmp_path)
    reason = "ngspice: doAnalyses: TRAN: Timestep too small; see build/run.log"
    text = log.read_text().replace("hbm ss_cold kv=3.0: vpeak=3, releases=2, vend=0",
                                   f"hbm ss_cold kv=3.0: {reason}")
    log.write_text(text)
    points = hbm_sweep.transistor_points(folder, log, CORNERS, LEVELS)
    assert points[("ss_cold", 3.0)].failure == f"signoff sim: {reason}"
    assert points[("ss_cold", 3.0)].peak is None
    assert all(point.failure == "" for key, point in points.items() if key != ("ss_cold", 3.0))


@pytest.mark.parametrize("damage, words", [
    ("no folder", "no run folder"),
    ("no line", "printed no line"),
    ("garbled table", "is not a number"),
    ("no table", "cannot read"),
    ("schematic latch", "cenzap_latch is not the extracted layout"),
    ("never set", "never happens"),
])
def test_bad_transistor_run_fails(tmp_path, damage, words):
    folder, log = hbm_sweep_folder(tmp_path)
    run = folder / "spec" / "hbm" / "tt_kv_1.0"
    if damage == "no folder":
        shutil.rmtree(run)
    elif damage == "no line":
        log.write_text(log.read_text().replace("hbm tt kv=1.0:", "hbm tt kv=1.5:"))
    elif damage == "garbled table":
        lines = (run / "hbm.txt").read_text().splitlines()
        lines[40] = lines[40].replace("e-", "x-", 1)
        (run / "hbm.txt").write_text("\n".join(lines) + "\n")
    elif damage == "no table":
        (run / "hbm.txt").unlink()
    elif damage == "schematic latch":
        (run / "cells.spice").write_text(EXTRACTED_CELLS.replace("cenzap_latch, extracted by Magic", "cenzap_latch"))
    elif damage == "never set":
        text = (run / "hbm.txt").read_text().splitlines()
        table = np.loadtxt(text[1:])
        table[:, 4] = 0.0
        (run / "hbm.txt").write_text(text[0] + "\n" + "\n".join(" ".join(f"{value:.10e}" for value in row) for row in table) + "\n")

    points = hbm_sweep.transistor_points(folder, log, CORNERS, LEVELS)
    assert words in points[("tt", 1.0)].failure
    assert points[("tt", 1.0)].peak is None
    assert sum(bool(point.failure) for point in points.values()) == 1


def test_missing_log_fails_every_run(tmp_path):
    folder, log = hbm_sweep_folder(tmp_path)
    log.unlink()
    points = hbm_sweep.transistor_points(folder, log, CORNERS, LEVELS)
    assert all("cannot read the log" in point.failure for point in points.values())


# MODEL CURVES

def test_model_case_read_by_level():
    for corner, expected in CASE_MODEL.items():
        path = CASES / "model" / "spec" / "model" / corner / "model_curve.csv"
        assert hbm_sweep.read_model_curve(path, LEVELS) == expected


def test_model_points_from_case():
    points = hbm_sweep.model_points(CASES / "model", CASES / "model.log", CORNERS, LEVELS)
    for corner in CORNERS:
        for level in LEVELS:
            point = points[(corner, level)]
            assert point.failure == ""
            assert (point.peak, point.releases) == CASE_MODEL[corner][level]


GOOD = "kv,vpeak_v,releases\n0.5,2.25,4\n1,2.42,5\n2,2.61,7\n3,3.08,6\n4,3.52,7\n"


@pytest.mark.parametrize("text, words", [
    (None, "cannot read"),
    ("", "is empty"),
    ("\n\n", "is empty"),
    ("kv,vpeak,releases\n" + GOOD.split("\n", 1)[1], "header is"),
    ("vpeak_v,kv,releases\n" + GOOD.split("\n", 1)[1], "header is"),
    ("kv,vpeak_v,releases\n", "no row for 0.5, 1, 2, 3, 4 kV"),
    (GOOD.replace("3,3.08,6\n", ""), "no row for 3 kV"),
    (GOOD.replace("3,3.08,6\n", "3,3.08\n"), "2 values for 3 columns"),
    (GOOD.replace("3,3.08,6\n", "3,3.08,6,1\n"), "4 values for 3 columns"),
    (GOOD.replace("3.08", "3.0.8"), "is not three numbers"),
    (GOOD.replace("3.08", "nan"), "not finite"),
    (GOOD.replace("3.08", "-3.08"), "must be positive"),
    (GOOD.replace(",6\n", ",-1\n"), "not a count"),
    (GOOD.replace(",6\n", ",6.5\n"), "not a count"),
    (GOOD.replace("3,3.08", "2,3.08"), "a second row for 2 kV"),
    (GOOD + "5,3.9,7\n", "5 kV is not a level"),
    (b"kv,vpeak_v,releases\n0.5,\xff\xfe,4\n", "is not a CSV file"),
], ids=["missing", "empty", "blank", "header name", "header order", "no rows", "level missing",
        "short row", "long row", "garbled", "nan", "negative peak", "negative count",
        "fractional count", "level twice", "extra level", "not text"])
def test_bad_model_curve_fails(tmp_path, text, words):
    path = tmp_path / "model_curve.csv"
    if isinstance(text, bytes):
        path.write_bytes(text)
    elif text is not None:
        path.write_text(text)
    with pytest.raises(hbm_sweep.SweepError) as caught:
        hbm_sweep.read_model_curve(path, LEVELS)
    assert words in str(caught.value)
    assert str(path) in str(caught.value)


def test_model_without_bench_fails_every_corner(tmp_path):
    log = tmp_path / "model.log"
    log.write_text("SIGNOFF ERROR: there is no bench model; there are: hbm, hold\n")
    points = hbm_sweep.model_points(tmp_path / "model", log, CORNERS, LEVELS)
    assert {point.failure for point in points.values()} == {"SIGNOFF ERROR: there is no bench model; there are: hbm, hold"}


def test_model_failed_in_signoff_is_not_read(tmp_path):
    log = tmp_path / "model.log"
    log.write_text("model tt: peak_error_pct=0.42\nmodel ss_cold: the bench exited with 1; see run.log\n")
    points = hbm_sweep.model_points(CASES / "model", log, CORNERS, LEVELS)
    assert points[("ss_cold", 2.0)].failure == "signoff sim: the bench exited with 1; see run.log"
    assert points[("ss_cold", 2.0)].peak is None
    assert points[("tt", 2.0)].peak == 2.61


# DOCUMENT

LAYOUT_LOG = ("cenzap_clamp: zap path metal 0.050 Ohm (VDD 0.020, VSS 0.030)\n"
              "cenzap: reverse path metal 0.190 Ohm (VDD 0.080, VSS 0.110)\ncenzap: 80.00 x 188.51 um\n")


def run_script(tmp_path, model_log=CASES / "model.log"):
    folder, log = hbm_sweep_folder(tmp_path)
    layout_log = tmp_path / "layout.log"
    layout_log.write_text(LAYOUT_LOG)
    command = [sys.executable, str(SCRIPT), "--corners", ",".join(CORNERS), "--levels", "4,0.5,1,2,3",
               "--hbm", str(folder), "--hbm-log", str(log), "--layout-log", str(layout_log),
               "--model", str(CASES / "model"), "--model-log", str(model_log),
               "--rst", str(tmp_path / "doc" / "hbm_sweep.rst"), "--png", str(tmp_path / "doc" / "hbm_sweep.png"),
               "--ran", "signoff sim hbm -j 2", "--seconds", "125"]
    result = subprocess.run(command, capture_output=True, text=True)
    return result, (tmp_path / "doc" / "hbm_sweep.rst"), (tmp_path / "doc" / "hbm_sweep.png")


def table_rows(text):
    rows = []
    for line in text.splitlines():
        if line.startswith("   * - "):
            rows.append([line[7:]])
        elif line.startswith("     -") and rows:
            rows[-1].append(line[6:].strip())
    return rows


def test_document_and_picture(tmp_path):
    result, rst, png = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"

    text = rst.read_text()
    assert text.startswith("HBM sweep\n=========\n")
    assert "``signoff sim hbm -j 2``" in text
    assert "2 min 5 s" in text
    assert ".. image:: hbm_sweep.png" in text
    assert "Every run finished and was measured." in text

    rows = {(row[0], row[1]): row[2:] for row in table_rows(text)}
    for corner in CORNERS:
        for level in LEVELS:
            first, later = transistor_peaks(corner, level)
            model_peak, model_releases = CASE_MODEL[corner][level]
            error = 100 * (model_peak - max(first, later)) / max(first, later)
            peak = max(first, later)
            assert rows[(corner, f"{level:g}")] == [f"{peak:.3f}", f"{0.4 * peak:.3f}", f"{peak * 1.02:.3f}",
                                                   f"{first:.3f}", "2",
                                                   f"{model_peak:.3f}", str(model_releases), f"{error:+.1f} %"]
    order = [key for key in rows if key[0] != "Corner"]
    assert order == [(corner, f"{level:g}") for corner in CORNERS for level in LEVELS]


def test_failures_written_then_nonzero(tmp_path):
    log = tmp_path / "model.log"
    log.write_text("SIGNOFF ERROR: there is no bench model; there are: hbm, hold\n")
    result, rst, png = run_script(tmp_path, model_log=log)
    assert result.returncode == 1
    assert png.exists()
    assert "10 of 20 points failed" in result.stdout
    assert result.stderr.count("there is no bench model") == 10

    text = rst.read_text()
    rows = table_rows(text)
    assert rows[-1] == ["tt, ss_cold", "0.5, 1, 2, 3, 4", "model",
                        "SIGNOFF ERROR: there is no bench model; there are: hbm, hold"]
    assert [row[7] for row in rows[1:11]] == ["failed"] * 10
    assert "exits non-zero" in text


@pytest.mark.parametrize("argv", [
    ["--levels", "0.5,x"],
    ["--levels", "1,1"],
    ["--corners", ""],
])
def test_bad_arguments_fail(tmp_path, argv):
    base = ["--corners", "tt", "--levels", "1", "--hbm", "h", "--hbm-log", "h.log", "--layout-log", "l.log", "--model", "m",
            "--model-log", "m.log", "--rst", str(tmp_path / "a.rst"), "--png", str(tmp_path / "a.png")]
    with pytest.raises(SystemExit) as caught:
        hbm_sweep.main(base + argv)
    assert caught.value.code == 2
    assert not (tmp_path / "a.rst").exists()


@pytest.mark.parametrize("text", ["", "cenzap_clamp: zap path metal 0.05 Ohm\ncenzap_clamp: zap path metal 0.06 Ohm\n"])
def test_layout_log_without_one_zap_path_line_fails(tmp_path, text):
    log = tmp_path / "layout.log"
    log.write_text(text)
    with pytest.raises(hbm_sweep.SweepError, match="zap path metal"):
        hbm_sweep.zap_path_ohm(log)
    with pytest.raises(hbm_sweep.SweepError, match="reverse path metal"):
        hbm_sweep.reverse_path_ohm(log)


def test_missing_layout_log_fails(tmp_path):
    with pytest.raises(hbm_sweep.SweepError, match="cannot read the layout log"):
        hbm_sweep.zap_path_ohm(tmp_path / "layout.log")
