"""Block supply measurement tests"""

import pytest

from fujrel import supply
from fujrel.model import ModelError
from fujrel.trim import NetlistError

CORE = """* core
.include fujrel_pair.spice
.subckt fujrel_core VDD VSS TAP VREF OUT2 NBIAS PBIAS BIAS_OK
XPAIR VDD VSS TAP VREF NBIAS OUT1 fujrel_pair
XSTACK VDD VSS OUT1 NBIAS PBIAS OUT2 GATE3 GATE3 fujrel_stack
XBIAS VDD VSS NBIAS PBIAS BIAS_OK fujrel_bias
.ends fujrel_core
"""
TOP = """* top
.subckt fujrel_top VDD VSS VREF FORCE TEST_EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 NRST TOUT
XDIV VDD VSS FORCE TEST_EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 BAD TAP fujrel_divider
XCORE VDD VSS TAP VREF OUT2 NBIAS PBIAS BIAS_OK fujrel_core
XSCHMITT VDD VSS OUT2 TEST_EN BAD TOUT fujrel_schmitt
XDELAY VDD VSS BAD TEST_EN BIAS_OK PBIAS NRST fujrel_delay
.ends fujrel_top
"""


def write(folder, core=CORE, top=TOP):
    (folder / "fujrel_core.spice").write_text(core)
    (folder / "fujrel_top.spice").write_text(top)
    return folder


def test_known_top(tmp_path):
    found = {instance: (child, nets) for instance, child, nets in supply.read_blocks(write(tmp_path))}
    assert found["xstack"] == ("fujrel_stack", ["vdd", "0", "xdut_xcore_out1", "xdut_nbias", "xdut_pbias",
                                                "xdut_out2", "xdut_xcore_gate3", "xdut_xcore_gate3"])
    assert found["xdelay"] == ("fujrel_delay", ["vdd", "0", "xdut_bad", "test_en", "xdut_bias_ok", "xdut_pbias",
                                                "nrst"])
    assert found["xdiv"][1][9:] == ["xdut_bad", "xdut_tap"]
    assert found["xpair"][1][2] == "xdut_tap"


def test_project_top_has_each_block_once():
    assert sorted(child for _, child, _ in supply.read_blocks()) == sorted(supply.BLOCKS)


def test_deck_probes_every_block_supply(tmp_path):
    text = supply.deck("header.spice", "cells.spice", supply.read_blocks(write(tmp_path)))
    for instance in ("xdiv", "xpair", "xstack", "xbias", "xschmitt", "xdelay"):
        assert f".probe I({instance},1)" in text
        assert f"{instance}:vdd#branch" in text


@pytest.mark.parametrize("core, top, words", [
    (CORE.replace("XBIAS", "CBIAS"), TOP, "no block"),
    (CORE.replace(".ends fujrel_core\n", ""), TOP, "no .ends"),
    (CORE, TOP.replace("fujrel_schmitt\n", "fujrel_trigger\n"), "neither a level nor a block"),
    (CORE, TOP.replace("XSCHMITT VDD VSS OUT2", "XSCHMITT VDD OUT2"), "ports"),
    (CORE, TOP.replace("XDELAY", "XSPARE VDD VSS OUT2 TEST_EN BAD TOUT fujrel_schmitt\nXDELAY"), "once"),
])
def test_unreadable_top_fails(tmp_path, core, top, words):
    with pytest.raises(NetlistError, match=words):
        supply.read_blocks(write(tmp_path, core, top))


def known_log(skip=None, garble=None):
    values = {"idle_ua": 1.5, "bad_ua": 1.6, "test_ua": 1.2, "force_ua": 0.43}
    for number, block in enumerate(supply.BLOCKS.values()):
        values[f"idle_{block}_na"] = 100.0 + number
        values[f"held_{block}_na"] = 200.0 + number
    lines = ["Circuit: supply"]
    for name, value in values.items():
        if name != skip:
            lines.append(f"{name} = {'1.2.3' if name == garble else f'{value:e}'}")
    return "\n".join(lines) + "\n"


def test_known_figures():
    found = supply.figures(known_log())
    assert found["idle_ua"] == pytest.approx(1.5)
    assert found["held_stack_na"] == pytest.approx(202.0)
    assert found["idle_delay_na"] == pytest.approx(105.0)


@pytest.mark.parametrize("skip, garble", [("held_bias_na", None), ("idle_ua", None), (None, "force_ua")])
def test_missing_or_garbled_figure_fails(skip, garble):
    with pytest.raises(ModelError):
        supply.figures(known_log(skip, garble))
