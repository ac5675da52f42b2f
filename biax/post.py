"""Prints a bench's figures from the waveform its deck wrote in $SIGNOFF_DIR."""

import os
import sys
from pathlib import Path

from biax.disturbance import gap_figures
from biax.measure import (RECTIFIER_DEVICES, MeasureError, read_table, stream_figures,
                          testmode_figures)

RECEIVER = ("vrail", "vrect", "rail_ok", "clk", "dout", "dout_captured")
RECTIFIER = tuple(sorted({name for terminals in RECTIFIER_DEVICES.values() for name in terminals
                          if name and name not in RECEIVER}))

BENCHES = {
    "stream": (stream_figures, RECEIVER + RECTIFIER),
    "testmode": (testmode_figures, ("vrail", "rail_ok", "clk", "scan_en", "scan_in", "scan_out")),
    "gap": (gap_figures, RECEIVER + ("vtx",) + RECTIFIER),
}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m biax.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    bench = argv[0]
    measure, needed = BENCHES[bench]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = measure(read_table(folder / f"{bench}.dat", needed))
    except MeasureError as error:
        report(error.figures)
        print(f"{bench}: {error}; the figures that rest on it are not printed", file=sys.stderr)
        return 1
    report(figures)
    return 0


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    sys.exit(main())
