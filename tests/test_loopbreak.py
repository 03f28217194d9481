import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "tools"))
from loopbreak import BreakError, open_loop, parse_break  # noqa: E402

NETLIST = """** sch_path: amp.sch
.subckt amp in out vdd vss
XM1 mid in vss vss sg13_lv_nmos w=10u l=0.4u ng=2 m=1
XM2 out mid vdd vdd sg13_lv_pmos w=2u l=0.3u ng=1 m=1
XC1 out in cap_cmim w=10e-6 l=10e-6 m=1
.ends
"""


def test_break_moves_only_the_named_terminal():
    text = open_loop(NETLIST, "amp", "loop", [parse_break("XM1:2@amp")])
    lines = text.splitlines()
    assert lines[0] == ".subckt amp_loop in out vdd vss"
    assert "XM1 mid loop_0 vss vss sg13_lv_nmos w=10u l=0.4u ng=2 m=1" in lines
    assert "XC1 out in cap_cmim w=10e-6 l=10e-6 m=1" in lines
    assert "vloop0 loop_0 in dc 0 ac {loop_v_amp}" in lines
    assert "iloop0 0 loop_0 dc 0 ac {loop_i_amp}" in lines
    assert lines[-1] == ".ends"


def test_negative_break_injects_the_opposite_sign():
    text = open_loop(NETLIST, "amp", "dm", [parse_break("XM1:2:+@dm"), parse_break("XM2:2:-@dm"), parse_break("XC1:2@other")])
    assert "vloop1 loop_1 mid dc 0 ac {-loop_v_dm}" in text
    assert "iloop1 0 loop_1 dc 0 ac {-loop_i_dm}" in text
    assert "vloop2 loop_2 in dc 0 ac {loop_v_other}" in text


@pytest.mark.parametrize("word", ["XM9:2@a", "XM1:7@a", "XM1@a", "XM1:2"])
def test_bad_break_fails(word):
    with pytest.raises(BreakError):
        open_loop(NETLIST, "amp", "loop", [parse_break(word)])


def test_missing_cell_fails_with_status(tmp_path):
    netlist = tmp_path / "amp.spice"
    netlist.write_text(NETLIST)
    tool = Path(__file__).parents[1] / "tools" / "loopbreak.py"
    result = subprocess.run([sys.executable, tool, netlist, "other", "loop", "XM1:2@amp", "-o", tmp_path / "x.spice"], capture_output=True, text=True)
    assert result.returncode == 1
    assert "no .subckt other" in result.stderr
