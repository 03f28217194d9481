import pytest

from addqfe import MeasurementError
from addqfe import logic


def test_count_of_known_output():
    text = "relax 300: accepted holes   752\ncycles = 1385398\nfailures = 0\n"
    assert logic.read_count(text, "failures") == 0
    assert logic.read_count("reset_unknowns = 3\n", "reset_unknowns") == 3


@pytest.mark.parametrize(
    "text",
    ["", "cycle limit reached\n", "failures = -1\n", "failures = x\n", "failures = 0\nfailures = 2\n", "failures = 1.5\n"],
    ids=["empty", "missing", "negative", "garbled", "twice", "fraction"],
)
def test_bad_output_fails(text):
    with pytest.raises(MeasurementError):
        logic.read_count(text, "failures")


def test_bench_that_does_not_compile_fails(tmp_path):
    source = tmp_path / "broken.sv"
    source.write_text("module broken; initial begin\n")
    with pytest.raises(MeasurementError):
        logic.run_bench(source, "failures", tmp_path)


def test_bench_without_finish_fails(tmp_path):
    source = tmp_path / "quiet.sv"
    source.write_text('module quiet; initial $display("failures = 0"); endmodule\n')
    with pytest.raises(MeasurementError):
        logic.run_bench(source, "failures", tmp_path)
