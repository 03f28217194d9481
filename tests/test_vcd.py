import numpy as np
import pytest

from addqfe import MeasurementError
from addqfe.vcd import read_vcd, rising_edges

# a short record in ngspice's eprvcd layout, written by each test into its own folder
RECORD = """$date test case of the VCD reader $end
$version ngspice 45 $end
$timescale 10 ps $end
$var wire 1 ! d_clk $end
$var wire 1 " q_pre $end
$enddefinitions $end
$dumpvars
0!
x"
$end
#1250
1!
#2500
0!
0"
#3750
1!
#5000
0!
1"
#6250
1!
"""


@pytest.fixture
def record(tmp_path):
    path = tmp_path / "sequencer_edges.vcd"
    path.write_text(RECORD)
    return path


def test_edges_of_a_known_record(record):
    signals = read_vcd(record, ("d_clk", "q_pre"))
    times, values = signals["d_clk"]
    assert rising_edges(times, values) == pytest.approx([12.5e-9, 37.5e-9, 62.5e-9], rel=1e-9)
    assert np.diff(rising_edges(times, values)) == pytest.approx([25e-9, 25e-9], rel=1e-9)
    times, values = signals["q_pre"]
    # an unknown start is no rising edge
    assert values == ["x", "0", "1"]
    assert rising_edges(times, values) == pytest.approx([50e-9], rel=1e-9)


def test_falling_edges_are_not_rising(tmp_path, record):
    text = record.read_text().replace("1!", "2!").replace("0!", "1!").replace("2!", "0!")
    (tmp_path / "inverted.vcd").write_text(text)
    times, values = read_vcd(tmp_path / "inverted.vcd", ("d_clk",))["d_clk"]
    assert rising_edges(times, values) == pytest.approx([25e-9, 50e-9], rel=1e-9)


def test_missing_or_garbled_record_fails(tmp_path, record):
    with pytest.raises(MeasurementError, match="no such record"):
        read_vcd(tmp_path / "absent.vcd", ("d_clk",))
    with pytest.raises(MeasurementError, match="no signal"):
        read_vcd(record, ("d_clk", "q_fire"))
    text = record.read_text()
    (tmp_path / "garbled.vcd").write_text(text.replace("#3750", "#37x0"))
    with pytest.raises(MeasurementError, match="unparsed"):
        read_vcd(tmp_path / "garbled.vcd", ("d_clk",))
    (tmp_path / "backwards.vcd").write_text(text.replace("#3750", "#2000"))
    with pytest.raises(MeasurementError, match="back"):
        read_vcd(tmp_path / "backwards.vcd", ("d_clk",))
    (tmp_path / "cut.vcd").write_text(text.split("$enddefinitions")[0])
    with pytest.raises(MeasurementError):
        read_vcd(tmp_path / "cut.vcd", ("d_clk",))
