import os

import pytest

from amita.extracted import ExtractedError, expand, fingers, main

CASES = os.path.join(os.path.dirname(__file__), "cases", "extracted")


def read(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def test_fingers_by_nets_and_length():
    found = fingers(read("netlist.spice"), read("schematic.spice"), "block")
    # swapped drain and source, a continuation line and a lower-case copy all count; the dummy does not
    assert sorted(found["xm1"]) == ["x0", "x1", "x3"]
    assert sorted(found["xml"]) == ["x4", "x5"]
    assert sorted(found["xla"]) == sorted(found["xlb"]) == ["x6", "x7"]
    assert "xc" not in found


def test_schematic_as_its_own_netlist():
    schematic = read("schematic.spice")
    found = fingers(schematic, schematic, "block")
    assert found["xm1"] == ["xm1"]
    assert found["xla"] == ["xla", "xlb"]


def test_missing_finger_fails():
    with pytest.raises(ExtractedError, match="3 fingers drawn as sg13_lv_nmos with gate IN and 2"):
        fingers(read("short.spice"), read("schematic.spice"), "block")


def test_garbled_length_fails():
    with pytest.raises(ExtractedError, match="not a number"):
        fingers(read("garbled.spice"), read("schematic.spice"), "block")


def test_missing_cell_fails():
    with pytest.raises(ExtractedError, match="no .subckt other in the netlist"):
        fingers(read("netlist.spice"), read("schematic.spice"), "other")


def test_expand_device_lists():
    deck = "* deck\nset devices = ( first xblk.xm1.nsg13_lv_nmos legs xblk.xla.nsg13_lv_pmos xblk.xlb.nsg13_lv_pmos )\nop\n"
    blocks = {"xblk": ("block", read("schematic.spice"))}
    out = expand(deck, read("netlist.spice"), blocks).splitlines()
    assert out[0] == "* deck" and out[2] == "op"
    words = out[1].split()
    assert words[:3] == ["set", "devices", "="]
    assert words[4] == "first"
    assert sorted(words[5:8]) == ["xblk.x0.nsg13_lv_nmos", "xblk.x1.nsg13_lv_nmos", "xblk.x3.nsg13_lv_nmos"]
    assert words[8] == "legs"
    # the two legs share their fingers, which are listed once
    assert sorted(words[9:11]) == ["xblk.x6.nsg13_lv_pmos", "xblk.x7.nsg13_lv_pmos"]
    assert words[11:] == [")"]


def test_expand_unknown_device_fails():
    deck = "set devices = ( xblk.xm9.nsg13_lv_nmos )\n"
    with pytest.raises(ExtractedError, match="no MOS xm9 in block"):
        expand(deck, read("netlist.spice"), {"xblk": ("block", read("schematic.spice"))})


def test_main_reads_the_top(tmp_path, monkeypatch, capsys):
    folder = tmp_path / "spice"
    folder.mkdir()
    (folder / "amita.spice").write_text(read("top.spice"))
    (folder / "block.spice").write_text(read("schematic.spice"))
    monkeypatch.setattr("sys.stdin", __import__("io").StringIO("set m = ( xblk.xml.nsg13_lv_pmos )\n"))
    assert main([os.path.join(CASES, "netlist.spice"), str(folder)]) == 0
    assert sorted(capsys.readouterr().out.split()[4:6]) == ["xblk.x4.nsg13_lv_pmos", "xblk.x5.nsg13_lv_pmos"]


def test_main_missing_netlist_fails(tmp_path, capsys):
    assert main([str(tmp_path / "none.spice"), str(tmp_path)]) == 1
    assert "amita.extracted" in capsys.readouterr().err
