"""ENC of one run of the enc_cdet bench, for the curve against detector capacitance.

    python3 -m addqfe.enc_curve [FOLDER]

FOLDER defaults to $SIGNOFF_DIR. Prints `enc_e = value`; a record that cannot
give it stops the script with exit status 1.
"""
import os
import sys
from pathlib import Path

from . import MeasurementError
from .noise import enc
from .post import channel_pulse, load
from .pulse import gain
from .waveform import figure_line, read_table


def enc_cdet(folder):
    t, v, base, sign, start, charge = channel_pulse(load(folder, "enc_pulse"))
    spectrum = read_table(Path(folder) / "enc_noise.txt", ("onoise",))
    return enc(spectrum["frequency"], spectrum["onoise"], gain(t, v, base, sign, start, charge))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not folder or len(argv) > 1:
        print("usage: python3 -m addqfe.enc_curve [FOLDER]", file=sys.stderr)
        return 2
    try:
        print(figure_line("enc_e", enc_cdet(folder)))
    except MeasurementError as error:
        print(f"addqfe.enc_curve: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
