import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import write_lef  # noqa: E402

BUILT = ROOT / "build" / "lef" / "cenzap.lef"
EXPECTED = {"HOLD": ("Metal3", "INOUT", "SIGNAL"), "VDD": ("TopMetal2", "INOUT", "POWER"),
            "VSS": ("TopMetal1", "INOUT", "GROUND")}


def test_written_lef_gives_each_pin_its_layer_direction_and_use():
    # make test draws the layout first, so a missing LEF fails here.
    pins = write_lef.read_pins(str(BUILT))
    found = {name: ("/".join(sorted(pin["layers"])), pin["direction"], pin["use"]) for name, pin in pins.items()}
    assert found == EXPECTED
    write_lef.check_pins(pins)


def test_missing_lef_fails(tmp_path):
    with pytest.raises(ValueError, match="no LEF"):
        write_lef.read_pins(str(tmp_path / "cenzap.lef"))


def test_truncated_lef_fails(tmp_path):
    cut = tmp_path / "cenzap.lef"
    text = BUILT.read_text()
    cut.write_text(text[:text.index("END HOLD")])
    with pytest.raises(ValueError, match="ends inside PIN HOLD"):
        write_lef.read_pins(str(cut))


def test_garbled_direction_fails(tmp_path):
    garbled = tmp_path / "cenzap.lef"
    garbled.write_text(BUILT.read_text().replace("DIRECTION INOUT ;", "DIRECTION ;", 1))
    with pytest.raises(ValueError, match="cannot read"):
        write_lef.read_pins(str(garbled))


def test_pin_without_direction_fails(tmp_path):
    bare = tmp_path / "cenzap.lef"
    bare.write_text(BUILT.read_text().replace("    DIRECTION INOUT ;\n    USE SIGNAL ;\n", "", 1))
    pins = write_lef.read_pins(str(bare))
    with pytest.raises(ValueError, match="HOLD is None/None"):
        write_lef.check_pins(pins)
