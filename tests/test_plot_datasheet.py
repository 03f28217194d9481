import importlib.util
import shutil
from pathlib import Path

import numpy as np
from PIL import Image

from shapes import semi_gaussian, triangle, write_record
from test_tester import CASES, fake_run, linearity_records

TOOL = Path(__file__).resolve().parents[1] / "tools" / "plot_datasheet.py"
spec = importlib.util.spec_from_file_location("plot_datasheet", TOOL)
plot_datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plot_datasheet)

CELLS = "* The cells of bench pulse\n* addqfe_core, extracted by Magic\n.subckt addqfe_core a\n.ends\n* addqfe_shaper\n"


def complete_run(root):
    """fake_run's tpcharge and pulse figures plus the records that the plots read."""
    run = fake_run(root)
    t = np.arange(0, 1e-6, 0.5e-9)
    for corner in ("tt", "ss_hot"):
        for bench in ("pulse", "tpcharge", "linearity", "noise"):
            folder = run / bench / corner
            folder.mkdir(parents=True, exist_ok=True)
            (folder / "cells.spice").write_text(CELLS)
        for polarity, sign in (("holes", 1), ("electrons", -1)):
            vdiff = -sign * semi_gaussian(t, 101e-9, 24.5e-9, 0.1)
            write_record(run / "pulse" / corner / f"pulse_{polarity}.txt",
                         {"time": t, "vdiff": vdiff, "iin": triangle(t, 100e-9, 2e-9, sign * 10e-15)})
        linearity_records(run / "linearity" / corner, (0.0, 0.0))
        (run / "noise" / corner / "post.log").write_text("enc_10pf_e = 729\nenc_30pf_e = 1245\n")
    return run


def test_plots_of_a_complete_run(tmp_path):
    run = complete_run(tmp_path / "run")
    assert plot_datasheet.main([str(run), str(tmp_path / "out"), "--commit", "abc1234"]) == 0
    names = sorted(path.name for path in (tmp_path / "out").iterdir())
    assert names == ["datasheet_enc.png", "datasheet_linearity.png", "datasheet_pulse.png", "datasheet_tpcharge.png"]
    for name in names:
        assert Image.open(tmp_path / "out" / name).size == (600, 320)
    assert plot_datasheet.source(run / "pulse" / "tt") == "core extracted; shaper schematic"


def test_captions_name_configuration_and_commit_not_folder(tmp_path, monkeypatch):
    run = complete_run(tmp_path / "run")
    notes = []
    monkeypatch.setattr(plot_datasheet, "finish", lambda figure, title, note, *rest: notes.append(note))
    assert plot_datasheet.main([str(run), str(tmp_path / "out"), "--commit", "abc1234"]) == 0
    assert len(notes) == 4
    for note in notes:
        assert note == "signoff/addqfe.toml, commit abc1234\ncore extracted; shaper schematic"
        assert str(tmp_path) not in note and "build" not in note


def test_missing_bench_or_garbled_record_fails_and_replaces_nothing(tmp_path):
    run = complete_run(tmp_path / "run")
    out = tmp_path / "out"
    shutil.rmtree(run / "noise")
    assert plot_datasheet.main([str(run), str(out)]) == 1
    assert not out.exists() or not any(out.iterdir())

    run = complete_run(tmp_path / "again")
    shutil.copy(CASES / "garbled_pulse.txt", run / "pulse" / "ss_hot" / "pulse_holes.txt")
    assert plot_datasheet.main([str(run), str(out)]) == 1

    run = complete_run(tmp_path / "third")
    (run / "pulse" / "tt" / "cells.spice").unlink()
    assert plot_datasheet.main([str(run), str(out)]) == 1
    assert not any(out.iterdir())
