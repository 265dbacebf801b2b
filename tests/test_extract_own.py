import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import extract_own  # noqa: E402

# A top cell with one placed resistor whose heads Magic merges into the
# parent's nets A and B, as "extract all" writes them
TOP_EXT = """tech ihp-sg13g2
use rppd$1 rppd$1_0 1 0 0 0 1 0
node "A" 0 1.0 0 0 m1 0 0
node "B" 0 1.0 0 0 m1 0 0
merge "rppd$1_0/a_0_n86#" "A" -1.0
merge "rppd$1_0/a_680_n88#" "B"
"""
RESISTOR_EXT = """tech ihp-sg13g2
node "a_680_n88#" 0 117.8 680 -88 p 0 0
node "a_0_n86#" 0 117.8 0 -86 p 0 0
node "a_0_0#" 20946 3194.8 0 0 pres 0 0
device rsubckt rppd 0 0 1 1 w=100 l=8056 "sub!" "a_0_0#" 0 0 "a_680_n88#" 100 8600,372 "a_0_n86#" 100 8600,372
"""
BODY = "rppd$1_0/a_0_0#"
NETLIST = [
    ["X0", "A", "B", "VSS", "rppd", "l=40.28u", "w=0.5u"],
    ["X1", "B", "G", "VSS", "VSS", "sg13_hv_nmos", "w=1u", "l=0.45u"],
    ["C0", BODY, "VSS", "2f"],
    ["C1", "A", BODY, "1f"],
    ["C2", "A", "G", "0.5f"],
]


def write_case(folder, top=TOP_EXT, resistor=RESISTOR_EXT):
    (folder / "top.ext").write_text(top)
    (folder / "rppd$1.ext").write_text(resistor)


def farads(words):
    return extract_own.value(words[3])


def test_body_capacitance_goes_half_to_each_terminal(tmp_path):
    write_case(tmp_path)
    folded = extract_own.fold_bodies(NETLIST, str(tmp_path), "top", ["A", "B", "VSS"])

    capacitors = [words for words in folded if words[0].startswith("C")]
    assert not any(BODY in words for words in folded)
    to_ground = {words[1]: farads(words) for words in capacitors if words[2] == "VSS"}
    assert to_ground == pytest.approx({"A": 1e-15, "B": 1e-15})

    # The body's coupling to A becomes A to B; the half from A to A is dropped.
    across = [farads(words) for words in capacitors if {words[1], words[2]} == {"A", "B"}]
    assert across == pytest.approx([0.5e-15])
    untouched = [words for words in capacitors if words[0] == "C2"]
    assert untouched == [["C2", "A", "G", "0.5f"]]
    assert [words for words in folded if words[0].startswith("X")] == NETLIST[:2]


def test_node_on_capacitors_only_that_is_no_body_fails(tmp_path):
    write_case(tmp_path)
    netlist = NETLIST + [["C3", "stray", "VSS", "1f"]]
    with pytest.raises(SystemExit, match="stray"):
        extract_own.fold_bodies(netlist, str(tmp_path), "top", ["A", "B", "VSS"])


def test_missing_extraction_file_fails(tmp_path):
    (tmp_path / "top.ext").write_text(TOP_EXT)
    with pytest.raises(SystemExit, match="no extraction file"):
        extract_own.fold_bodies(NETLIST, str(tmp_path), "top", ["A", "B", "VSS"])


def test_garbled_resistor_line_fails(tmp_path):
    write_case(tmp_path, resistor=RESISTOR_EXT.replace('"a_680_n88#" 100', "100"))
    with pytest.raises(SystemExit, match="cannot read the resistor"):
        extract_own.fold_bodies(NETLIST, str(tmp_path), "top", ["A", "B", "VSS"])


def test_resistor_head_on_no_device_net_fails(tmp_path):
    write_case(tmp_path, top=TOP_EXT.replace('merge "rppd$1_0/a_680_n88#" "B"\n', ""))
    with pytest.raises(SystemExit, match="terminal on no device net"):
        extract_own.fold_bodies(NETLIST, str(tmp_path), "top", ["A", "B", "VSS"])
