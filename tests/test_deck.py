import pytest

from amita.deck import LOGIC, DeckError, bench_body, cells, design


def make_root(tmp_path, top=None):
    (tmp_path / "spice").mkdir()
    (tmp_path / "bench").mkdir()
    (tmp_path / "spice" / "amita.spice").write_text(
        top if top is not None else f'.subckt amita IN\n.model logic d_cosim sim_args=["{LOGIC}"]\n.ends amita\n')
    (tmp_path / "bench" / "blocks.spice").write_text(
        "* blocks\n.include $ROOT/spice/amita.spice\n.include $ROOT/spice/amita_amp.spice\n"
        ".include $ROOT/spice/amita_slope.spice\n")
    (tmp_path / "bench" / "step.spice").write_text(
        "* step title\n.include $ROOT/bench/photodiode.spice\n.include $ROOT/bench/blocks.spice\n.param trim=4\n"
        ".control\ntran 1n 1u\n.endc\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* extracted\n.SUBCKT amita_amp IN OUT\n.ends\n")
    return str(tmp_path), str(netlist)


def test_cells_are_lower_case():
    assert cells(".SUBCKT Amita_Amp a b\n.ends\n  .subckt amita_fb x\n") == {"amita_amp", "amita_fb"}


def test_design_resolves_the_logic_and_leaves_out_drawn_blocks(tmp_path):
    root, netlist = make_root(tmp_path)
    folder = tmp_path / "run"
    lines = design(root, str(folder), netlist).splitlines()
    assert lines == [f".include {netlist}", f".include {folder}/amita_top.spice", f".include {root}/spice/amita_slope.spice"]
    assert f'sim_args=["{root}/build/rtl/amita_cal.vvp"]' in (folder / "amita_top.spice").read_text()
    design(root, str(folder), netlist, logic="/tmp/short.vvp")
    assert 'sim_args=["/tmp/short.vvp"]' in (folder / "amita_top.spice").read_text()


def test_design_without_the_logic_fails(tmp_path):
    root, netlist = make_root(tmp_path, top=".subckt amita IN\n.ends amita\n")
    with pytest.raises(DeckError, match="names no"):
        design(root, str(tmp_path / "run"), netlist)


def test_bench_body_puts_parameters_last(tmp_path):
    root, _ = make_root(tmp_path)
    lines = bench_body(root, "step", {"trim": 6, "alc": 1}).splitlines()
    assert lines == [f".include {root}/bench/photodiode.spice", ".param trim=4", ".param trim=6", ".param alc=1",
                     ".control", "tran 1n 1u", ".endc"]
    (tmp_path / "bench" / "bad.spice").write_text("* bad\n.include $ROOT/bench/fixture.spice\n")
    with pytest.raises(DeckError, match="does not include bench/blocks.spice"):
        bench_body(root, "bad")
    (tmp_path / "bench" / "open.spice").write_text("* open\n.include $ROOT/bench/blocks.spice\n")
    with pytest.raises(DeckError, match="has no .control"):
        bench_body(root, "open")
    with pytest.raises(DeckError, match="No such file"):
        bench_body(root, "missing")


def test_model_loop_deck_reads_the_signoff_netlist(tmp_path, monkeypatch):
    from amita.model import loop_deck
    root, netlist = make_root(tmp_path)
    header = tmp_path / "header.spice"
    header.write_text(".lib models tt\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", netlist)
    text = loop_deck(root, str(tmp_path / "run"))
    assert f".include {netlist}" in text and ".lib models tt" in text
    monkeypatch.delenv("SIGNOFF_NETLIST")
    with pytest.raises(DeckError, match="SIGNOFF_NETLIST"):
        loop_deck(root, str(tmp_path / "run"))
