#!/usr/bin/env python3
import argparse
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path

import numpy as np

RATING = 1.45
LIMIT_NA = 10000
FORCE_MIN = 0.5
EXTRACTED = ("cenzap_detector", "cenzap_driver", "cenzap_latch")
STIFF_OHM = 0.001

# A forced set that keeps re-firing through 1 or 10 Ohm takes about 2 min of
# ngspice, over the release bench's 1 min, so the sweep runs from its own
# configuration with a longer patience.
CONFIG = """include = "signoff/cenzap.toml"
name = "cenzap_overvoltage"
patience = {patience}
"""


class SweepError(Exception):
    pass


@dataclass
class Point:
    corner: str
    rsrc: float
    vdd: float
    holds: bool
    current_na: float = None


def number_list(text):
    try:
        return [float(word) for word in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a list of numbers") from None


def source_name(rsrc):
    return "bus alone" if rsrc <= STIFF_OHM else f"{rsrc:g} Ohm"


# ONE RUN

def read(path):
    try:
        return path.read_text(encoding="utf-8", errors="replace")
    except OSError as error:
        raise SweepError(f"cannot read {path}: {error.strerror}") from None


def value(text, name, where):
    try:
        figure = float(text)
    except ValueError:
        raise SweepError(f"{where}: {name} = {text!r} is not a number") from None
    if not np.isfinite(figure):
        raise SweepError(f"{where}: {name} is {text}")
    return figure


def outcome(run):
    """One signoff sim folder: whether the forced set held, and iafter_na."""
    folders = [path for path in (run / "spec" / "release").glob("*") if path.is_dir()]
    if len(folders) != 1:
        raise SweepError(f"{run}: {len(folders)} release run folders, expected one")
    folder = folders[0]
    match = re.fullmatch(r"(.+)_rsrc_([^_]+)_vdd_([^_]+)", folder.name)
    if not match:
        raise SweepError(f"{folder}: not a run at a supply and source resistance")
    corner = match[1]
    rsrc = value(match[2], "rsrc", folder)
    vdd = value(match[3], "vdd", folder)

    # signoff's own verdict on the run (time-out, ngspice error)
    verdict = None
    for line in read(run / "sim.log").splitlines():
        if line.startswith(f"release {corner} ") and "vdd=" in line and ": " in line:
            verdict = line.split(": ", 1)[1].strip()
    if verdict is None:
        raise SweepError(f"{run}: signoff sim printed no line for the run")
    if not re.fullmatch(r"\w+=\S+(, \w+=\S+)*", verdict):
        raise SweepError(f"{run}: signoff sim: {verdict}")

    cells = read(folder / "cells.spice").splitlines()
    for cell in EXTRACTED:
        if f"* {cell}, extracted by Magic" not in cells:
            raise SweepError(f"{folder}: {cell} is not the extracted layout")

    figures = {}
    for line in read(folder / "run.log").splitlines():
        match = re.fullmatch(r"(hold_force_min|iafter_na) = (\S+)", line.strip())
        if match:
            figures[match[1]] = match[2]
    if "hold_force_min" not in figures:
        raise SweepError(f"{folder}: no hold_force_min in run.log")
    if value(figures["hold_force_min"], "hold_force_min", folder) < FORCE_MIN:
        raise SweepError(f"{folder}: the force was lost, so the set was never made")

    # The force held but no current was printed, so the run counts as a hold.
    if "iafter_na" not in figures:
        return Point(corner, rsrc, vdd, True)
    current = value(figures["iafter_na"], "iafter_na", folder)
    return Point(corner, rsrc, vdd, current >= LIMIT_NA, current)


def collect(out):
    points, errors = [], []
    for run in sorted((Path(out) / "runs").glob("*")):
        if run.is_dir():
            try:
                points.append(outcome(run))
            except SweepError as error:
                errors.append(str(error))
    if not points and not errors:
        errors.append(f"{out}: no runs")
    return points, errors


def crossing(points, corner, rsrc):
    """Lowest supply that held, and the highest that let go under it."""
    runs = [point for point in points if point.corner == corner and np.isclose(point.rsrc, rsrc)]
    held = [point for point in runs if point.holds]
    lowest = min(held, key=lambda point: point.vdd) if held else None
    let_go = [point for point in runs if not point.holds and (lowest is None or point.vdd < lowest.vdd)]
    highest = max(let_go, key=lambda point: point.vdd) if let_go else None
    above = [point.vdd for point in runs if lowest and not point.holds and point.vdd > lowest.vdd]
    return lowest, highest, above


# SEARCH

def search(coarse, fine):
    """Supplies to run, given back whether each held: up the coarse grid to the
    first hold, then a binary search on the fine grid under it."""
    previous = None
    for vdd in coarse:
        if (yield vdd):
            break
        previous = vdd
    else:
        return
    if previous is None:
        return
    between = np.round(np.arange(previous + fine, vdd - fine / 2, fine), 3)
    low, high = 0, len(between)
    while low < high:
        middle = (low + high) // 2
        if (yield float(between[middle])):
            high = middle
        else:
            low = middle + 1


def command(config, corner, rsrc, vdd, folder):
    return ["signoff", "sim", str(config), "release", "--corner", corner, "--samples", "0",
            "--at", f"vdd={vdd}", "--at", f"rsrc={rsrc}", "-j", "1", "--out", str(folder)]


def simulate(config, out, corner, rsrc, vdd):
    folder = Path(out) / "runs" / f"{corner}_rsrc_{rsrc:g}_vdd_{vdd:.2f}"

    # The rows fail above the rating, so signoff's exit status says nothing here.
    result = subprocess.run(command(config, corner, f"{rsrc:g}", f"{vdd:.2f}", folder),
                            capture_output=True, text=True)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sim.log").write_text(result.stdout + result.stderr, encoding="utf-8")
    return outcome(folder)


def sweep(args, config):
    coarse = np.round(np.arange(args.low, args.high + args.step / 2, args.step), 3)
    errors = []
    with ThreadPoolExecutor(args.jobs) as pool:
        pending = {}

        def advance(corner, rsrc, steps, held):
            try:
                vdd = float(steps.send(held))
            except StopIteration:
                return
            future = pool.submit(simulate, config, args.out, corner, rsrc, vdd)
            pending[future] = (corner, rsrc, steps)

        for corner in args.corners:
            for rsrc in args.sources:
                advance(corner, rsrc, search(coarse, args.fine), None)

        while pending:
            done, _ = wait(pending, return_when=FIRST_COMPLETED)
            for future in done:
                corner, rsrc, steps = pending.pop(future)
                try:
                    point = future.result()
                except SweepError as error:
                    errors.append(str(error))
                    continue
                print(f"overvoltage: {corner} {source_name(rsrc)} {point.vdd:.2f} V "
                      f"{'holds' if point.holds else 'lets go'}", flush=True)
                advance(corner, rsrc, steps, point.holds)
    return errors


# PAGE

def volts(point):
    return "none" if point is None else f"{point.vdd:.2f}"


def current(point):
    if point is None:
        return ""
    if point.current_na is None:
        return "no figure"
    return f"{point.current_na * 1e-6:.3g}"


def duration(seconds):
    minutes, seconds = divmod(int(round(seconds)), 60)
    return f"{minutes} min {seconds} s" if minutes else f"{seconds} s"


def page(args, points, ran):
    lines = ["Overvoltage sweep", "=================", "",
             "This page is generated by benches/overvoltage.py (``make overvoltage``). Edit the generator, "
             "not the page.", "",
             "cenzap's latch holds the clamp gate high while the pin stays above the hold voltage. A set latch "
             "on a supply above its hold voltage can therefore keep the clamp on, and through a source "
             "resistance the detector can fire again on the rail's recovery after each release. The datasheet "
             f"rates VDD at {RATING:.2f} V at most. This sweep finds, at each corner and source "
             "resistance, the lowest supply at which a forced set fails to let go.", "",
             "Each point is one run of the release testbench (HOLD forced high for 100 ns) with its supply "
             "(vdd) and source resistance (rsrc) set. The bus alone is rsrc = 1 mOhm. A run holds when the "
             f"clamp current from 2 us after the force (iafter_na) is {LIMIT_NA:,} nA or more, or when the "
             "force held and the deck printed no current. A run whose force was lost, or which failed or "
             "timed out, fails the sweep. The detector, driver and latch are their extracted layouts "
             "(parasitics \"c\"), the reverse path is the project's own netlist and the clamp NMOS is its "
             "schematic.", "",
             f"The supply steps up by {args.step:.2f} V from {args.low:.2f} V to {args.high:.2f} V and stops at "
             f"the first hold. A binary search on a {args.fine:.2f} V grid then finds the lowest hold above the "
             "last supply that let go. Supplies above the first hold are not run.", ""]
    if ran:
        lines += [f"``make overvoltage`` ran {ran['runs']} simulations, {args.jobs} at a time, in "
                  f"{duration(ran['seconds'])} of wall time. The configuration {ran['config']} includes "
                  f"signoff/cenzap.toml and sets patience = {args.patience}. Each run is:", "",
                  "::", "", "   " + " ".join(command(ran["config"], "CORNER", "RSRC", "VDD", f"{args.out}/runs/NAME")),
                  ""]
    else:
        lines += [f"The runs were collected from {args.out} without simulating.", ""]

    header = ["Corner", "Source resistance", "Lowest supply that holds (V)", "Current there (mA)",
              "Highest supply that let go (V)"]
    rows, notes = [], []
    for corner in args.corners:
        for rsrc in args.sources:
            lowest, highest, above = crossing(points, corner, rsrc)
            rows.append([corner, source_name(rsrc), volts(lowest), current(lowest), volts(highest)])
            if above:
                notes.append(f"At {corner} with {source_name(rsrc)}, "
                             f"{', '.join(f'{vdd:.2f}' for vdd in above)} V let go above the lowest hold.")

    lines += ["Results", "-------", "",
              f"A lowest hold of \"none\" means that no supply up to {args.high:.2f} V held, and a highest "
              f"let-go of \"none\" means that {args.low:.2f} V already held. Currents are iafter_na.", "",
              ".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" if cell else "     -" for cell in row[1:]]
    if notes:
        lines += [""] + notes
    return "\n".join(lines) + "\n"


# COMMAND LINE

def parse(argv):
    parser = argparse.ArgumentParser(prog="overvoltage.py")
    parser.add_argument("--corners", type=lambda text: text.split(","), required=True)
    parser.add_argument("--sources", type=number_list, default=[STIFF_OHM, 1.0, 10.0], help="rsrc in Ohm")
    parser.add_argument("--low", type=float, default=1.45)
    parser.add_argument("--high", type=float, default=2.0)
    parser.add_argument("--step", type=float, default=0.05)
    parser.add_argument("--fine", type=float, default=0.01)
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--patience", type=int, default=5)
    parser.add_argument("--out", default="build/overvoltage")
    parser.add_argument("--rst", required=True)
    parser.add_argument("--no-sim", action="store_true", help="collect the runs already in --out")
    return parser.parse_args(argv)


def main(argv):
    args = parse(argv)
    errors, ran = [], None
    if not args.no_sim:
        out = Path(args.out)
        shutil.rmtree(out, ignore_errors=True)
        out.mkdir(parents=True)
        config = out / "overvoltage.toml"
        config.write_text(CONFIG.format(patience=args.patience), encoding="utf-8")
        start = time.monotonic()
        errors = sweep(args, config)
        ran = {"config": str(config), "seconds": time.monotonic() - start,
               "runs": len(list((out / "runs").glob("*")))}

    points, found = collect(args.out)
    errors += [error for error in found if error not in errors]
    for error in errors:
        print(f"overvoltage: {error}", file=sys.stderr)
    if errors:
        return 1

    rst = Path(args.rst)
    rst.parent.mkdir(parents=True, exist_ok=True)
    rst.write_text(page(args, points, ran), encoding="utf-8")
    print(f"overvoltage: {len(points)} runs, {rst} written")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
