# ------------------------------------------------------------------
# test_extract.py     fingers joined and isolated wells put back
# ------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("extract", Path(__file__).resolve().parents[1] / "layout/extract.py")
extract = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(extract)

SCHEMATIC = """\
.subckt cell a b vdd vss
Xm1 a b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* isolated well
Xiso a   vdd    vss  isolbox w=13.6u l=10.92u   $ drawn size
XISO2 b vdd vss ISOLBOX w=2u l=3u
.ends cell
"""

# Two fingers of one device, the second written with drain and source
# exchanged, a third of another length, and a capacitor.
EXTRACTED = """\
* cell, extracted by Magic
.subckt cell a b vdd vss
X0 a b vss vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.13u pre_layout=0
X1 vss b a vss sg13_lv_nmos ad=3p pd=8u as=0.5p ps=3u w=2u l=0.13u pre_layout=0
X2 a b vss vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.5u pre_layout=0
C0 a vss 1e-15
.ends
"""


def devices(netlist):
    found = {}
    for line in netlist.splitlines():
        words = line.split()
        if len(words) > 5 and words[5].startswith("sg13_"):
            found[words[0]] = (words[1:5], dict(word.split("=") for word in words[6:]))
    return found


# ------------------------------------------------------------------
# schematic
# ------------------------------------------------------------------

def test_wells_taken_out():
    stripped, wells = extract.split_schematic(SCHEMATIC)
    assert [line.split()[0] for line in wells] == ["Xiso", "XISO2"]
    assert "isolbox" not in stripped.lower()
    assert "Xm1 a b" in stripped and "* isolated well" in stripped


def test_schematic_without_wells_kept_whole():
    plain = SCHEMATIC.replace("isolbox", "other").replace("ISOLBOX", "other")
    assert extract.split_schematic(plain) == (plain, [])


def test_comment_naming_isolbox_is_not_a_well():
    assert not extract.is_well("* isolbox of the tap switches\n")
    assert not extract.is_well("Xsw a b vss vss sg13_lv_nmos w=1u l=0.13u $ beside the isolbox\n")


# ------------------------------------------------------------------
# fingers
# ------------------------------------------------------------------

def test_fingers_joined_on_their_own_terminals():
    found = devices(extract.simulation_netlist(EXTRACTED, [], "cell"))
    assert sorted(found) == ["X0", "X2"]
    nets, values = found["X0"]
    assert nets == ["a", "b", "vss", "vss"]
    assert values["w"] == "4u" and values["ng"] == "2" and values["l"] == "0.13u"
    # a is X0's drain (1p, 4u) and X1's source (0.5p, 3u); vss the other way
    assert values["ad"] == "1.5p" and values["pd"] == "7u"
    assert values["as"] == "5p" and values["ps"] == "14u"
    assert values["pre_layout"] == "0"
    assert found["X2"][1]["w"] == "2u" and found["X2"][1]["ng"] == "1"


def test_capacitors_kept():
    assert "C0 a vss 1e-15" in extract.simulation_netlist(EXTRACTED, [], "cell")


def test_missing_size_refused():
    with pytest.raises(SystemExit):
        extract.join_fingers(["X0 a b vss vss sg13_lv_nmos ad=1p pd=4u as=2p w=2u l=0.13u\n"])


def test_garbled_value_refused():
    with pytest.raises(SystemExit):
        extract.join_fingers(["X0 a b vss vss sg13_lv_nmos ad=1p pd=4u as=2q ps=6u w=2u l=0.13u\n"])


# ------------------------------------------------------------------
# wells and netlist
# ------------------------------------------------------------------

def test_wells_put_back_before_ends():
    stripped, wells = extract.split_schematic(SCHEMATIC)
    netlist = extract.simulation_netlist(EXTRACTED, wells, "cell")
    lines = netlist.splitlines()
    assert lines[-1] == ".ends"
    assert lines[-3:-1] == ["Xiso a vdd vss isolbox w=13.6u l=10.92u", "XISO2 b vdd vss ISOLBOX w=2u l=3u"]
    assert netlist.index("C0 a vss") < netlist.index("Xiso a")
    assert lines[0].startswith("* cell, extracted by Magic, fingers joined")


@pytest.mark.parametrize("garbled", ["", "* cell\n.subckt cell a b\nX0 a b\n", EXTRACTED.replace(".subckt cell", ".subckt other")])
def test_garbled_extraction_refused(garbled):
    with pytest.raises(SystemExit):
        extract.simulation_netlist(garbled, [], "cell")
