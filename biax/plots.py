"""Small PNG plots of the benches' own waveforms, for the README and the datasheet."""

import argparse
import sys
from pathlib import Path

import numpy as np

from biax.measure import MeasureError, read_table, release_time

RAIL_WINDOW_V = (1.22, 1.38)
RECT_LIMIT_V = 1.95


def startup(table, title, output, end_ns=320.0):
    """Reservoir and rail from carrier-on, with the limits and the reset release."""
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    time_ns = table["time"] * 1e9
    shown = time_ns <= end_ns
    release_ns = release_time(table["time"], table["rail_ok"], table["vrail"]) * 1e9

    figure, (upper, lower) = pyplot.subplots(2, 1, sharex=True, figsize=(6.0, 4.0), dpi=100)
    upper.plot(time_ns[shown], table["vrect"][shown], linewidth=0.6, color="tab:red", label="VRECT")
    upper.axhline(RECT_LIMIT_V, color="black", linewidth=0.8, linestyle="--", label="1.95 V limit")
    upper.set_ylabel("reservoir (V)")
    upper.legend(loc="lower right", fontsize=7)

    lower.plot(time_ns[shown], table["vrail"][shown], linewidth=0.8, color="tab:blue", label="VRAIL")
    lower.plot(time_ns[shown], table["rail_ok"][shown], linewidth=0.8, color="tab:green", label="RAIL_OK")
    for level in RAIL_WINDOW_V:
        lower.axhline(level, color="black", linewidth=0.8, linestyle="--")
    lower.axvline(release_ns, color="gray", linewidth=0.8, linestyle=":")
    lower.annotate(f"release {release_ns:.0f} ns", (release_ns, 0.3), xytext=(4, 0),
                   textcoords="offset points", fontsize=7)
    lower.set_ylabel("rail (V)")
    lower.set_xlabel("time from carrier-on (ns)")
    lower.set_xlim(0, end_ns)
    lower.legend(loc="lower right", fontsize=7)

    upper.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(output)
    pyplot.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waveform", type=Path, help="stream.dat of one stream run")
    parser.add_argument("output", type=Path)
    parser.add_argument("--title", default="")
    args = parser.parse_args(argv)
    try:
        table = read_table(args.waveform, ("vrail", "vrect", "rail_ok"))
        startup(table, args.title, args.output)
    except MeasureError as error:
        print(f"no plot: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
