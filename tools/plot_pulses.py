#!/usr/bin/env python3
"""Draw the channel's pulse plots for the README from a sign-off run's records.

    python3 tools/plot_pulses.py RUN_FOLDER OUTPUT_FOLDER

RUN_FOLDER is a sign-off run's spec folder (build/signoff/addqfe/spec). The
plots name the corner and the netlists (the core extracted, the other cells schematic).
"""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from addqfe.waveform import read_table  # noqa: E402


def draw(run, output, bench, names, title, stop):
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    for corner in ("tt", "ss_hot", "ff_cold"):
        for name, style in zip(names, ("-", "--")):
            table = read_table(run / bench / corner / f"{name}.txt", ("vdiff",))
            t = table["time"] * 1e9
            keep = t <= stop
            axes.plot(t[keep], table["vdiff"][keep] * 1e3, style, label=f"{name.split('_')[-1]}, {corner}")
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("outp - outn (mV)")
    axes.set_title(title, fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, ncol=2, loc="upper right")
    figure.tight_layout()
    figure.savefig(output, metadata={"Software": None})
    plt.close(figure)


def main(argv):
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    run, output = Path(argv[0]), Path(argv[1])
    output.mkdir(parents=True, exist_ok=True)
    draw(run, output / "pulse_10fc.png", "pulse", ("pulse_holes", "pulse_electrons"),
         "10 fC at the strip input, pulse bench, extracted core, schematic shaper and buffer", 400)
    draw(run, output / "tail_63fc.png", "tail", ("tail_holes", "tail_electrons"),
         "63 fC at the strip input, tail bench, extracted core, schematic shaper and buffer", 3000)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
