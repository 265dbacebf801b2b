#!/usr/bin/env python3
import argparse
import csv
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from measure import HBM_COLUMNS, MeasureError, PIN_MIN, measure_hbm, read_table

MODEL_HEADER = ["kv", "vpeak_v", "releases"]
EXTRACTED = ("cenzap_detector", "cenzap_driver", "cenzap_latch")
TRANSISTORS = "transistors"
MODEL = "model"


class SweepError(Exception):
    pass


@dataclass
class Point:
    peak: float = None
    current: float = None
    first: float = None
    releases: int = None
    failure: str = ""


def number_list(text):
    try:
        values = [float(word) for word in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a list of numbers") from None
    if len(set(values)) != len(values):
        raise argparse.ArgumentTypeError(f"{text!r} repeats a level")
    return values


def name_list(text):
    names = [word for word in text.split(",") if word]
    if not names:
        raise argparse.ArgumentTypeError("no corner given")
    return names


# SIGNOFF SIM LOG

def verdicts(path, bench):
    """Each run's line from signoff sim, by corner and settings, and the log's own errors."""
    try:
        lines = Path(path).read_text(encoding="utf-8", errors="replace").splitlines()
    except OSError as error:
        message = f"cannot read the log of signoff sim {path}: {error.strerror}"
        return {}, [message]

    found, errors = {}, []
    pattern = re.compile(rf"{re.escape(bench)} (\S+)((?: \w+=\S+)*): (.*)")
    for line in lines:
        if line.startswith("SIGNOFF ERROR"):
            errors.append(line.strip())
        match = pattern.fullmatch(line.strip())
        if match:
            settings = (setting.split("=") for setting in match[2].split())
            found[(match[1], *((name, number(value)) for name, value in settings))] = match[3]
    return found, errors


def number(word):
    try:
        return float(word)
    except ValueError:
        return word


def healthy(summary):
    return re.fullmatch(r"\w+=\S+(, \w+=\S+)*", summary) is not None


def run_failure(found, errors, key, bench):
    if key not in found:
        return errors[0] if errors else f"signoff sim printed no line for this {bench} run"
    if not healthy(found[key]):
        return f"signoff sim: {found[key]}"
    return ""


# TRANSISTOR RUNS

def run_folders(folder):
    folders = {}
    if folder.is_dir():
        for path in folder.iterdir():
            match = re.fullmatch(r"(.+)_kv_(-?\d+(?:\.\d+)?)", path.name)
            if match and path.is_dir():
                folders[(match[1], float(match[2]))] = path
    return folders


def check_extracted(path):
    try:
        text = path.read_text(encoding="utf-8", errors="replace")
    except OSError as error:
        raise SweepError(f"cannot read {path}: {error.strerror}") from None
    lines = text.splitlines()
    for cell in EXTRACTED:
        if f"* {cell}, extracted by Magic" not in lines:
            raise SweepError(f"{path}: {cell} is not the extracted layout")


def transistor_point(folder, failure):
    if failure:
        return Point(failure=failure)
    if folder is None:
        return Point(failure="signoff sim left no run folder")

    try:
        check_extracted(folder / "cells.spice")
        table = read_table(folder / "hbm.txt", HBM_COLUMNS)
        figures = measure_hbm(table)
    except (MeasureError, SweepError) as error:
        return Point(failure=str(error))

    # A negative zap has no latch figures; its peak is the rail's largest magnitude.
    if "releases" not in figures:
        return Point(peak=float(abs(table["rail"]).max()), current=float(abs(table["iclamp"]).max()))
    return Point(peak=float(table["rail"].max()), current=float(table["iclamp"].max()),
                 first=float(figures["vpeak_first"]), releases=int(figures["releases"]))


def transistor_points(folder, log, corners, levels):
    found, errors = verdicts(log, "hbm")
    folders = run_folders(Path(folder) / "spec" / "hbm")
    points = {}
    for corner in corners:
        for level in levels:
            key = (corner, ("kv", level))
            failure = run_failure(found, errors, key, "hbm")
            points[(corner, level)] = transistor_point(folders.get((corner, level)), failure)
    return points


# MODEL CURVES

def read_model_curve(path, levels):
    try:
        with open(path, encoding="utf-8", newline="") as handle:
            lines = list(enumerate(csv.reader(handle), start=1))
    except OSError as error:
        raise SweepError(f"cannot read {path}: {error.strerror}") from None
    except (UnicodeDecodeError, csv.Error) as error:
        raise SweepError(f"{path} is not a CSV file: {error}") from None

    lines = [(number, row) for number, row in lines if any(cell.strip() for cell in row)]
    if not lines:
        raise SweepError(f"{path} is empty")
    header = [cell.strip() for cell in lines[0][1]]
    if header != MODEL_HEADER:
        raise SweepError(f"{path}: header is {','.join(header)!r}, expected {','.join(MODEL_HEADER)!r}")

    curve = {}
    for number, row in lines[1:]:
        where = f"{path} line {number}"
        if len(row) != len(MODEL_HEADER):
            raise SweepError(f"{where}: {len(row)} values for {len(MODEL_HEADER)} columns")
        try:
            level, peak, releases = (float(cell) for cell in row)
        except ValueError:
            raise SweepError(f"{where}: {','.join(row)!r} is not three numbers") from None
        if not all(math.isfinite(value) for value in (level, peak, releases)):
            raise SweepError(f"{where}: a value is not finite")
        if peak <= 0:
            raise SweepError(f"{where}: vpeak_v is {peak:g}, a peak must be positive")
        if releases < 0 or releases != int(releases):
            raise SweepError(f"{where}: releases is {releases:g}, not a count")
        if level not in levels:
            raise SweepError(f"{where}: {level:g} kV is not a level of the sweep")
        if level in curve:
            raise SweepError(f"{where}: a second row for {level:g} kV")
        curve[level] = (peak, int(releases))

    missing = [f"{level:g}" for level in levels if level not in curve]
    if missing:
        raise SweepError(f"{path}: no row for {', '.join(missing)} kV")
    return curve


def model_points(folder, log, corners, levels):
    found, errors = verdicts(log, "model")
    points = {}
    for corner in corners:
        failure = run_failure(found, errors, (corner,), "model")
        curve = {}
        if not failure:
            try:
                curve = read_model_curve(Path(folder) / "spec" / "model" / corner / "model_curve.csv", levels)
            except SweepError as error:
                failure = str(error)
        for level in levels:
            if failure:
                points[(corner, level)] = Point(failure=failure)
            else:
                peak, releases = curve[level]
                points[(corner, level)] = Point(peak=peak, releases=releases)
    return points


# ZAP PATH METAL

def path_ohm(path, pattern, name):
    try:
        text = Path(path).read_text(encoding="utf-8", errors="replace")
    except OSError as error:
        raise SweepError(f"cannot read the layout log {path}: {error.strerror}") from None
    found = re.findall(pattern, text, flags=re.M)
    if len(found) != 1:
        raise SweepError(f"{path}: {len(found)} lines give the {name}, expected one")
    return float(found[0])


def zap_path_ohm(path):
    """The clamp's zap path resistance that make layout printed."""
    return path_ohm(path, r"^cenzap_clamp: zap path metal ([0-9.]+) Ohm", "clamp's zap path metal")


def reverse_path_ohm(path):
    """The reverse path's resistance that make layout printed."""
    return path_ohm(path, r"^cenzap: reverse path metal ([0-9.]+) Ohm", "reverse path metal")


# DOCUMENT

def with_drop(point, ohm):
    if point.peak is None or point.current is None:
        return None
    return point.peak + point.current * ohm


def volts(value):
    return "failed" if value is None else f"{value:.3f}"


def count(value):
    return "failed" if value is None else str(value)


def difference(model, transistors):
    if model.peak is None or transistors.peak is None:
        return ""
    return f"{100 * (model.peak - transistors.peak) / transistors.peak:+.1f} %"


def list_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" if cell else "     -" for cell in row[1:]]
    return lines


def failure_rows(corners, levels, results):
    grouped = {}
    for netlist, points in results:
        for corner in corners:
            by_reason = {}
            for level in levels:
                reason = points[(corner, level)].failure
                if reason:
                    by_reason.setdefault(reason, []).append(level)
            for reason, failed in by_reason.items():
                grouped.setdefault((netlist, reason, tuple(failed)), []).append(corner)

    rows = []
    for (netlist, reason, failed), names in grouped.items():
        where = ", ".join(f"{level:g}" for level in failed)
        rows.append([", ".join(names), where, netlist, reason.replace("\n", " ")])
    return rows


def duration(seconds):
    minutes, seconds = divmod(int(round(seconds)), 60)
    return f"{minutes} min {seconds} s" if minutes else f"{seconds} s"


def document(args, transistors, model, negative, picture):
    lines = ["HBM sweep", "=========", ""]
    lines += [
        "cenzap clamps the 1.2 V core rail with a 5,000 um NMOS, whose gate the latch holds high while "
        "the pin stays above the hold voltage. During a zap the latch can let go and set again several "
        "times, so the highest rail voltage may come after the first peak. The specification limits the "
        "peak rail voltage at 2 kV only. This sweep records it from "
        f"{args.levels[0]:g} to {args.levels[-1]:g} kV at the corners {', '.join(args.corners)}, on "
        "transistors and in the Python model. The figures at other levels are recorded, not judged.",
        "",
        "The transistor figures come from the hbm testbench with its level set by the kv parameter. The "
        'detector, driver and latch are their extracted layouts (parasitics "c") and the clamp NMOS is '
        "its schematic. The model figures are the Python model's curve, written by its command bench "
        "(model_curve.csv in each corner's run folder).",
        "",
        "- Peak is the highest rail voltage over the whole run.",
        "- Peak current is the highest current into the IP's VDD pin.",
        f"- Peak plus metal adds the drop of that current in the zap path's metal inside the IP, "
        f"{args.zap_ohm:.3f} Ohm as make layout computed it from the drawn geometry with the maximum sheet "
        "and cut resistances. No simulation includes that metal, because extraction gives capacitance only.",
        "- First peak is the highest rail voltage before the first release.",
        f"- Releases count the times HOLD fell through half the pin voltage while the pin was above {PIN_MIN:g} V.",
        "- Model against transistors is the model's peak less the transistors' peak, over the transistors' peak.",
        "",
        "benches/hbm_sweep.py collected the runs and wrote this page and hbm_sweep.png. ``make hbm-sweep`` ran:",
        "",
    ]
    lines += [f"- ``{command}``" for command in args.ran] or ["- no command was recorded"]
    if args.seconds is not None:
        lines += ["", f"The two simulations took {duration(args.seconds)} of wall time."]

    lines += ["", "Results", "-------", "",
              f".. image:: {picture}", "   :alt: Peak rail voltage against HBM level at each corner", "",
              "The points are transistors and the lines the model, one colour a corner.", ""]
    header = ["Corner", "HBM (kV)", "Peak (V)", "Peak current (A)", "Peak plus metal (V)", "First peak (V)", "Releases",
              "Model peak (V)", "Model releases", "Model against transistors"]
    rows = []
    for corner in args.corners:
        for level in args.levels:
            circuit, curve = transistors[(corner, level)], model[(corner, level)]
            rows.append([corner, f"{level:g}", volts(circuit.peak), volts(circuit.current),
                         volts(with_drop(circuit, args.zap_ohm)), volts(circuit.first), count(circuit.releases),
                         volts(curve.peak), count(curve.releases), difference(curve, circuit)])
    lines += list_table(header, rows)

    if args.negative:
        lines += ["", "Negative zaps", "-------------", "",
                  "A negative zap drives VSS above VDD. The reverse path carries it, and the latch is never "
                  "powered, so the figure is the rail's largest voltage in magnitude, on transistors alone "
                  "(the model covers positive zaps only). The crosses in the picture are these peaks at the "
                  "level's magnitude. Plus metal adds the drop of the largest current in the reverse path's "
                  f"metal, {args.reverse_ohm:.3f} Ohm as make layout computed it.", ""]
        rows = [[corner, f"{level:g}", volts(negative[(corner, level)].peak),
                 volts(negative[(corner, level)].current),
                 volts(with_drop(negative[(corner, level)], args.reverse_ohm))]
                for corner in args.corners for level in args.negative]
        lines += list_table(["Corner", "HBM (kV)", "Largest rail voltage in magnitude (V)",
                             "Largest current in magnitude (A)", "Plus metal (V)"], rows)

    failures = failure_rows(args.corners, args.levels, [(TRANSISTORS, transistors), (MODEL, model)])
    if args.negative:
        failures += failure_rows(args.corners, args.negative, [(TRANSISTORS, negative)])
    lines += ["", "Failures", "--------", ""]
    if failures:
        lines += ["A run that failed has no figure. ``make hbm-sweep`` exits non-zero while any run fails.", ""]
        lines += list_table(["Corner", "HBM (kV)", "Netlist", "Reason"], failures)
    else:
        lines += ["Every run finished and was measured."]
    return "\n".join(lines) + "\n"


# PICTURE

def plot(path, corners, levels, transistors, model, negative, negative_levels):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(5.6, 3.6), dpi=100)
    colours = pyplot.get_cmap("tab10").colors
    for index, corner in enumerate(corners):
        colour = colours[index % len(colours)]
        circuit = [(level, transistors[(corner, level)].peak) for level in levels
                   if transistors[(corner, level)].peak is not None]
        curve = [(level, model[(corner, level)].peak) for level in levels if model[(corner, level)].peak is not None]
        if curve:
            axes.plot(*zip(*curve), "-", color=colour, linewidth=1.2)
        if circuit:
            axes.plot(*zip(*circuit), "o", color=colour, markersize=4)
        reverse = [(-level, negative[(corner, level)].peak) for level in negative_levels
                   if negative[(corner, level)].peak is not None]
        if reverse:
            axes.plot(*zip(*reverse), "x", color=colour, markersize=5)
        axes.plot([], [], "s", color=colour, label=corner)

    axes.plot([], [], "o", color="0.4", label=TRANSISTORS)
    axes.plot([], [], "-", color="0.4", label=MODEL)
    if negative_levels:
        axes.plot([], [], "x", color="0.4", label="negative zap, transistors")
    axes.set_xlabel("HBM level (kV)")
    axes.set_ylabel("Peak rail voltage (V)")
    axes.set_xticks(levels, [f"{level:g}" for level in levels])
    axes.grid(True, color="0.9")
    axes.legend(fontsize=7, loc="upper left", frameon=False)
    figure.tight_layout()
    figure.savefig(path, metadata={"Software": None})
    pyplot.close(figure)


# COMMAND LINE

def parse(argv):
    parser = argparse.ArgumentParser(prog="hbm_sweep.py")
    parser.add_argument("--corners", type=name_list, required=True)
    parser.add_argument("--levels", type=number_list, required=True, help="HBM levels in kV")
    parser.add_argument("--hbm", required=True, help="--out folder of signoff sim for the hbm bench")
    parser.add_argument("--hbm-log", required=True, help="what that signoff sim printed")
    parser.add_argument("--negative", type=number_list, default=[],
                        help="negative HBM levels in kV, run on transistors alone")
    parser.add_argument("--model", required=True, help="--out folder of signoff sim for the model bench")
    parser.add_argument("--model-log", required=True, help="what that signoff sim printed")
    parser.add_argument("--layout-log", required=True, help="what make layout printed")
    parser.add_argument("--rst", required=True)
    parser.add_argument("--png", required=True)
    parser.add_argument("--ran", action="append", default=[], help="a command that made the runs")
    parser.add_argument("--seconds", type=float, help="wall time of the runs")
    return parser.parse_args(argv)


def main(argv):
    args = parse(argv)
    args.levels = sorted(args.levels)
    args.negative = sorted(args.negative, reverse=True)
    if any(level >= 0 for level in args.negative):
        print("hbm_sweep: --negative takes negative levels only", file=sys.stderr)
        return 2
    try:
        args.zap_ohm = zap_path_ohm(args.layout_log)
        args.reverse_ohm = reverse_path_ohm(args.layout_log)
    except SweepError as error:
        print(f"hbm_sweep: {error}", file=sys.stderr)
        return 2
    transistors = transistor_points(args.hbm, args.hbm_log, args.corners, args.levels)
    negative = transistor_points(args.hbm, args.hbm_log, args.corners, args.negative)
    model = model_points(args.model, args.model_log, args.corners, args.levels)

    rst, png = Path(args.rst), Path(args.png)
    rst.parent.mkdir(parents=True, exist_ok=True)
    png.parent.mkdir(parents=True, exist_ok=True)
    plot(png, args.corners, args.levels, transistors, model, negative, args.negative)
    picture = os.path.relpath(png, rst.parent)
    rst.write_text(document(args, transistors, model, negative, picture), encoding="utf-8")

    failed = 0
    for netlist, points in ((TRANSISTORS, transistors), (MODEL, model), (TRANSISTORS, negative)):
        for (corner, level), point in points.items():
            if point.failure:
                failed += 1
                print(f"hbm_sweep: {netlist} at {corner}, {level:g} kV: {point.failure}", file=sys.stderr)
    total = len(transistors) + len(model) + len(negative)
    print(f"hbm_sweep: wrote {rst} and {png}, {failed} of {total} points failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
