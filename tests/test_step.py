"""Tests of step.py, which finds the pair's tail sinks in the netlist and writes the step deck"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import step  # noqa: E402

CASES = ROOT / "tests/cases"


def sinks_of(text):
    return step.tail_sinks(step.flatten(step.read_subckts(text), "vr_core"))


def test_hierarchical_core():
    print("schematic vr_core: xea and xshb under it")
    sinks = sinks_of((CASES / "core_hierarchical.spice").read_text())
    assert [sink["path"] for sink in sinks] == [["xshb", "xmtail1"], ["xshb", "xmtail2"]]
    assert [sink["end"] for sink in sinks] == ["drain", "drain"]


def test_flat_core_with_swapped_ends():
    print("flat vr_core: renumbered, one sink with its ends swapped, a shorted dummy, upper case")
    sinks = sinks_of((CASES / "core_flat.spice").read_text())
    assert [sink["path"] for sink in sinks] == [["x5"], ["x6"]]
    assert [sink["end"] for sink in sinks] == ["source", "drain"]


def test_flat_nets_match_the_hierarchy():
    print("inner nets of the schematic take the flat names")
    leaves = step.flatten(step.read_subckts((CASES / "core_hierarchical.spice").read_text()), "vr_core")
    nets = {tuple(leaf["path"]): leaf["nodes"] for leaf in leaves}
    assert nets[("xshb", "xmtail1")] == ["tail", "xshb_chain", "xshb_tsrc", "gnd"]
    assert nets[("xea", "xm1")] == ["xea_mirror", "fb", "tail", "gnd"]
    assert nets[("xshb", "xcdyn")] == ["vg", "xshb_dq"]


@pytest.mark.parametrize("case", ["core_hierarchical.spice", "core_flat.spice"])
def test_missing_sinks_fail(case):
    print(f"{case} with the chain net renamed")
    text = (CASES / case).read_text().replace("xshb_chain", "xshb_bias").replace(" chain ", " bias ")
    with pytest.raises(step.NetlistError, match="no sg13_hv_nmos"):
        sinks_of(text)


def test_missing_core_fails():
    text = (CASES / "core_flat.spice").read_text().replace("vr_core", "vr_other")
    with pytest.raises(step.NetlistError, match="no subcircuit vr_core"):
        sinks_of(text)


@pytest.mark.parametrize("text, message", [
    (".subckt vr_core a b\nx1 a b sub\n.subckt sub a\n.ends\n.ends\n", "opens inside"),
    (".subckt vr_core a b\nx1 a b\n", "no .ends"),
    (".subckt vr_core a b\nx1 a b sub\n.ends\n.subckt sub a\n.ends\n", "1 ports"),
    ("+ w=1u\n.subckt vr_core a\n.ends\n", "continuation"),
])
def test_garbled_netlists_fail(text, message):
    with pytest.raises(step.NetlistError, match=message):
        sinks_of(text)


def test_tail_is_the_plain_sum():
    print("swapped sinks add, since ids is the channel current whichever end is higher")
    saves, total = step.tail_lines([{"path": ["x5"], "end": "source"}, {"path": ["x6"], "end": "drain"}])
    assert saves.split("\n")[:2] == ["save @n.xdut.xopen.xcore.x5.nsg13_hv_nmos[ids]",
                                     "save @n.xdut.xopen.xcore.x6.nsg13_hv_nmos[ids]"]
    assert total == "let tail = @n.xdut.xopen.xcore.x5.nsg13_hv_nmos[ids] + @n.xdut.xopen.xcore.x6.nsg13_hv_nmos[ids]\n"


def write_deck(folder):
    (folder / "parts.inc").write_text((CASES / "core_hierarchical.spice").read_text() + ".include cell.spice\n")
    (folder / "cell.spice").write_text(".subckt vr_pass vin vout\nr1 vin vout 1\n.ends vr_pass\n")
    deck = folder / "deck.sp"
    deck.write_text("* test deck\n.include parts.inc\nxdut vin vout vref en 0 vr_ldo\n.control\n"
                    "shell sh $ROOT/start.sh\n.include tail_save.inc\ntran 1n 1u\n.include tail_sum.inc\n.endc\n.end\n")
    return deck


def test_deck_on_the_schematic(tmp_path):
    print("cell netlist without vr_core: the deck keeps its own copy")
    deck = write_deck(tmp_path)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt vr_pass vin vout\nr1 vin vout 2\n.ends vr_pass\n")
    text, sinks = step.build_deck(deck, tmp_path / "header.spice", netlist, root=Path("/project"))
    lines = text.splitlines()
    assert lines[:3] == ["* test deck", f".include {tmp_path / 'header.spice'}", f".include {netlist}"]
    assert [sink["path"] for sink in sinks] == [["xshb", "xmtail1"], ["xshb", "xmtail2"]]
    assert "save @n.xdut.xopen.xcore.xshb.xmtail2.nsg13_hv_nmos[ids]" in lines
    assert "shell sh /project/start.sh" in lines
    assert "r1 vin vout 1" not in lines
    assert sum(line.lower().startswith(".subckt vr_core") for line in lines) == 1
    assert "parts.inc" not in text and "tail_save.inc" not in text and "tail_sum.inc" not in text


def test_deck_on_the_extracted_core(tmp_path):
    print("cell netlist with a flat vr_core: the deck's own vr_core is dropped")
    deck = write_deck(tmp_path)
    netlist = tmp_path / "cells.spice"
    netlist.write_text((CASES / "core_flat.spice").read_text())
    text, sinks = step.build_deck(deck, tmp_path / "header.spice", netlist)
    assert [sink["path"] for sink in sinks] == [["x5"], ["x6"]]
    assert not any(line.lower().startswith(".subckt vr_core") for line in text.splitlines())
    assert "let tail = @n.xdut.xopen.xcore.x5.nsg13_hv_nmos[ids] + @n.xdut.xopen.xcore.x6.nsg13_hv_nmos[ids]" in text


def test_run_without_sinks_fails_before_ngspice(tmp_path, monkeypatch, capsys):
    print("a netlist without the tail sinks stops step.py with an error and no deck")
    netlist = tmp_path / "cells.spice"
    netlist.write_text((CASES / "core_flat.spice").read_text().replace("xshb_chain", "xshb_bias"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    assert step.main() == 1
    assert "no sg13_hv_nmos" in capsys.readouterr().err
    assert not (tmp_path / "run.sp").exists()


def test_slash_separated_nets():
    print("flat vr_core whose inner nets keep the slash")
    sinks = sinks_of((CASES / "core_flat.spice").read_text().replace("xshb_", "xshb/"))
    assert [sink["path"] for sink in sinks] == [["x5"], ["x6"]]
