"""Sequencer bench and reset test in Icarus, printed as logic figures.

    python3 -m addqfe.logic [FOLDER]

FOLDER (default $SIGNOFF_DIR, else build/logic) receives the compiled benches and their logs.
A bench that does not compile, does not end cleanly or prints no count stops the script with
exit status 1.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

from . import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "addqfe_tpseq.sv"
BENCHES = {
    "failures": ROOT / "tests" / "logic" / "tpseq_bench.sv",
    "reset_unknowns": ROOT / "tests" / "logic" / "tpseq_reset.sv",
}


def read_count(text, name):
    """The single `name = N` line of a bench's output, N a whole number."""
    values = re.findall(rf"^{re.escape(name)} = (.*)$", text, re.MULTILINE)
    if len(values) != 1:
        raise MeasurementError(f"{name}: {len(values)} lines in the bench's output, expected one")
    if not re.fullmatch(r"\d+", values[0].strip()):
        raise MeasurementError(f"{name}: '{values[0]}' is not a count")
    return int(values[0])


def run_bench(source, name, folder):
    image = folder / f"{source.stem}.vvp"
    log = folder / f"{source.stem}.log"
    steps = (
        ["iverilog", "-g2012", "-o", str(image), str(RTL), str(source)],
        ["vvp", "-n", str(image)],
    )
    output = ""
    for command in steps:
        try:
            result = subprocess.run(command, capture_output=True, text=True)
        except OSError as error:
            raise MeasurementError(f"{source.name}: {error}") from error
        output += result.stdout + result.stderr
        log.write_text(output)
        if result.returncode != 0:
            raise MeasurementError(f"{command[0]} {source.name}: exit status {result.returncode}, see {log}")
    if "$finish called" not in output:
        raise MeasurementError(f"{source.name}: the simulation did not reach $finish, see {log}")
    return read_count(output, name)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) > 1:
        print("usage: python3 -m addqfe.logic [FOLDER]", file=sys.stderr)
        return 2
    folder = Path(argv[0] if argv else os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)
    try:
        lines = [f"{name} = {run_bench(source, name, folder)}" for name, source in BENCHES.items()]
    except MeasurementError as error:
        print(f"addqfe.logic: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
