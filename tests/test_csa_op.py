import pytest

from lufen import csa_op

SCHEMATIC = """.subckt bias vdd vss
XM1 a b vss vss sg13_lv_nmos w=1u l=1u ng=1 m=1
.ends
.subckt csa vdd vss in out ib
XMP1 fd pb sp1 vdd sg13_lv_pmos w=210u l=2u ng=21 m=1
XMP3 fm vpc fd vdd sg13_lv_pmos w=20u l=0.5u ng=2 m=1
XMP2 pc pb sp2 vdd sg13_lv_pmos w=20u l=2u ng=2 m=1
XMP4 hz vpc pc vdd sg13_lv_pmos w=20u l=0.5u ng=2 m=1
XMP5 out ib sp5 vdd sg13_lv_pmos w=50u l=2u ng=5 m=1
XM1 nd in vss vss sg13_lv_nmos w=250u l=1u ng=50 m=1
XMC1 fd vcas nd vss sg13_lv_nmos w=100u l=0.3u ng=10 m=1
XMN1 fm fm sn1 vss sg13_lv_nmos w=5u l=1u ng=1 m=1
XMN2 mo fm sn2 vss sg13_lv_nmos w=5u l=1u ng=1 m=1
XMN4 hz vcas mo vss sg13_lv_nmos w=100u l=0.3u ng=10 m=1
XM5 out hz vss vss sg13_lv_nmos w=6u l=0.13u ng=2 m=1
XMP0 ib ib sp0 vdd sg13_lv_pmos w=10u l=2u ng=1 m=1
XMN7 vcr vcr ncr vss sg13_lv_nmos w=5u l=0.3u ng=1 m=1
.ends
"""


def test_each_schematic_device_is_found_once():
    found = csa_op.fingers(csa_op.subcircuit(SCHEMATIC, "csa"))
    assert found["m1"] == ["xm1"]
    assert found["mp2"] == ["xmp2"]
    assert sum(len(instances) for instances in found.values()) == 11


def test_extracted_fingers_are_found_with_drain_and_source_either_way():
    extracted = SCHEMATIC.replace("XM1 nd in vss vss sg13_lv_nmos w=250u l=1u ng=50 m=1",
                                  "X0 nd in vss vss sg13_lv_nmos w=5u l=1u\nX1 vss in nd vss\n+ sg13_lv_nmos w=5u l=1u\n"
                                  "X2 vss in vss vss sg13_lv_nmos w=5u l=1u")
    found = csa_op.fingers(csa_op.subcircuit(extracted, "csa"))
    # the shorted dummy X2 is no finger of M1
    assert found["m1"] == ["x0", "x1"]


def test_a_pmos_is_not_taken_for_an_nmos_on_the_same_nets():
    wrong = SCHEMATIC.replace("XM5 out hz vss vss sg13_lv_nmos", "XM5 out hz vss vss sg13_lv_pmos")
    with pytest.raises(csa_op.RunError, match="for m5"):
        csa_op.fingers(csa_op.subcircuit(wrong, "csa"))


def test_a_netlist_without_the_csa_fails():
    with pytest.raises(csa_op.RunError, match="no .subckt csa"):
        csa_op.subcircuit(SCHEMATIC.replace("subckt csa", "subckt amp"), "csa")


def test_the_deck_gets_a_probe_line_for_every_finger():
    found = csa_op.fingers(csa_op.subcircuit(SCHEMATIC, "csa"))
    text = csa_op.deck("header.spice", "cells.spice", found)
    assert text.startswith("lufen-charge csa_op")
    assert ".include header.spice\n.include cells.spice" in text
    assert text.count(">> csa_sat.txt") == 11
    assert text.count(">> csa_small.txt") == 2
    assert "@n.xfe.xcsa.xmp3.nsg13_lv_pmos[vdss]" in text


def test_levels_are_read_in_volts(tmp_path):
    path = tmp_path / "csa_levels.txt"
    path.write_text("vpc 0.236\nvcas 0.489\nhz 0.472\n")
    assert csa_op.levels(path) == {"vpc": 0.236, "vcas": 0.489, "hz": 0.472}


@pytest.mark.parametrize("text, message", [
    ("vpc 0.236\nvcas 0.489\n", "one 'hz'"),
    ("vpc 0.236\nvpc 0.25\nvcas 0.489\nhz 0.472\n", "one 'vpc'"),
    ("vpc 0.236\nvcas nan-ish\nhz 0.472\n", "unreadable"),
    ("vpc 0.236\nvcas 0.489\nhz -0.472\n", "hz at"),
])
def test_missing_repeated_or_garbled_levels_fail(tmp_path, text, message):
    path = tmp_path / "csa_levels.txt"
    path.write_text(text)
    with pytest.raises(csa_op.RunError, match=message):
        csa_op.levels(path)


def test_a_run_without_levels_fails(tmp_path):
    with pytest.raises(csa_op.RunError, match="missing"):
        csa_op.levels(tmp_path / "csa_levels.txt")


def test_the_deck_echoes_the_levels():
    found = csa_op.fingers(csa_op.subcircuit(SCHEMATIC, "csa"))
    text = csa_op.deck("header.spice", "cells.spice", found)
    for name in csa_op.LEVELS:
        assert f'echo "{name} $&v(xfe.xcsa.{name})"' in text
