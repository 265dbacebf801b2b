import os
import sys

import magic_batch

# Magic leaves a signal pin without DIRECTION or USE, and a flow may then tie
# HOLD off, so every pin gets both here.
PINS = {"HOLD": ("INOUT", "SIGNAL"), "VDD": ("INOUT", "POWER"), "VSS": ("INOUT", "GROUND")}
MAGIC_CLASS = {"INOUT": "bidirectional"}

# Only the top cell's labels become pins, and -hide writes everything else
# on a layer as one obstruction.
LEF_COMMANDS = "".join(f"port {name} class {MAGIC_CLASS[direction]}\nport {name} use {use.lower()}\n"
                       for name, (direction, use) in PINS.items()) + "lef write {lef} -hide\n"


def read_pins(path):
    """{pin: {"direction", "use", "layers"}} of a LEF macro; raises on anything it cannot read."""
    if not os.path.exists(path):
        raise ValueError(f"no LEF at {path}")
    pins, current, seen_end = {}, None, False
    for number, line in enumerate(open(path), 1):
        words = line.replace(";", " ").split()
        if not words:
            continue
        if words[0] == "PIN" and len(words) == 2:
            if current is not None:
                raise ValueError(f"{path}:{number}: PIN {words[1]} inside PIN {current}")
            current = words[1]
            pins[current] = {"direction": None, "use": None, "layers": set()}
        elif current is not None and words[:2] == ["END", current]:
            current = None
        elif current is not None and words[0] in ("DIRECTION", "USE"):
            if len(words) != 2:
                raise ValueError(f"{path}:{number}: cannot read {line.strip()}")
            pins[current][words[0].lower()] = words[1]
        elif current is not None and words[0] == "LAYER":
            pins[current]["layers"].add(words[1])
        elif words[:2] == ["END", "LIBRARY"]:
            seen_end = True
    if current is not None or not seen_end:
        raise ValueError(f"{path}: the LEF ends inside PIN {current} or lacks END LIBRARY")
    if not pins:
        raise ValueError(f"{path}: no PIN")
    return pins


def check_pins(pins):
    wrong = [f"{name} is {pins.get(name, {}).get('direction')}/{pins.get(name, {}).get('use')}, "
             f"not {direction}/{use}"
             for name, (direction, use) in PINS.items()
             if (pins.get(name, {}).get("direction"), pins.get(name, {}).get("use")) != (direction, use)]
    extra = sorted(set(pins) - set(PINS))
    if wrong or extra:
        raise ValueError("; ".join(wrong + [f"unexpected pin {name}" for name in extra]))


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: write_lef.py GDS CELL LEF")
    gds, cell, lef = (os.path.abspath(argv[0]), argv[1], os.path.abspath(argv[2]))
    folder = os.path.join(os.path.dirname(lef), cell)
    if os.path.exists(lef):
        os.remove(lef)
    done = magic_batch.run(gds, cell, folder, "lef", LEF_COMMANDS.format(lef=lef), "WRITTEN")
    if not done or not os.path.exists(lef):
        raise SystemExit(f"write_lef: Magic wrote no LEF of {cell}; see {folder}/lef.log")
    try:
        pins = read_pins(lef)
        check_pins(pins)
    except ValueError as error:
        raise SystemExit(f"write_lef: {error}")
    print(f"{cell}: LEF with pins " + ", ".join(
        f"{name} {'/'.join(sorted(pin['layers']))} {pin['direction']} {pin['use']}" for name, pin in pins.items())
        + f" -> {argv[2]}")


if __name__ == "__main__":
    main(sys.argv[1:])
