"""The datasheet, doc/datasheet.md, from a sign-off run's values and the benches' own waveforms."""

import argparse
import csv
import json
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

from biax.measure import MeasureError, read_table, release_time
from biax.phase import PhaseError, read_sweep
from model.spice import SimulationError, number as spice_number

CONFIG = Path("signoff/biax_tier.toml")
LOCK = Path("signoff/biax_tier.limits.toml")
SLOW_PROCESS = "ss"
# one colour a corner, in the lock's order
PALETTE = ("tab:green", "tab:blue", "tab:red", "tab:purple", "tab:orange", "tab:brown", "tab:pink", "tab:olive")
RAIL_WINDOW_V = (1.22, 1.38)
RECT_LIMIT_V = 1.95

CORE = "sense_amp"
SOURCES = {"model": "model", "logic": "RTL in Icarus", "flow": "place and route"}

QUIESCENT_DECK = Path("benches/quiescent.sp")

PLOT_SIZE = (6.0, 3.6)
PLOT_DPI = 100


class DatasheetError(Exception):
    pass


def read_values(path):
    """Rows of spec/values.csv as {row: [(where, value, unit)]}, in the file's order."""
    try:
        with open(path, newline="") as handle:
            records = list(csv.DictReader(handle))
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}") from error
    if not records or set(records[0]) < {"row", "where", "value", "unit"}:
        raise DatasheetError(f"{path} is not a values table")
    rows = {}
    for record in records:
        try:
            value = float(record["value"])
        except (TypeError, ValueError) as error:
            raise DatasheetError(f"{path}: unreadable value in {record}") from error
        rows.setdefault(record["row"], []).append((record["where"], value, record["unit"]))
    return rows


def corner_of(where):
    """The corner a values.csv place names, and whether it is the plain corner run."""
    corner = re.split(r"[ ,]", where.strip(), maxsplit=1)[0]
    return corner, where.strip() == corner


def spread(entries):
    """Least, typical and greatest value of a row; typical is the plain tt run, where there is one."""
    if not entries:
        raise DatasheetError("a row with no value")
    values = [value for _, value, _ in entries]
    plain = [value for where, value, _ in entries if corner_of(where) == ("tt", True)]
    at_tt = [value for where, value, _ in entries if corner_of(where)[0] == "tt"]
    typical = plain[0] if plain else (at_tt[0] if len(at_tt) == 1 else None)
    return min(values), typical, max(values)


def deck_text(path, root=Path(".")):
    """A deck with every file it includes, as signoff inlines them."""
    try:
        text = (root / path).read_text()
    except OSError as error:
        raise DatasheetError(f"cannot read {root / path}: {error}") from error
    parts = [text]
    for included in re.findall(r"^\.include\s+(\S+)", text, re.M | re.I):
        parts.append(deck_text(included, root))
    return "\n".join(parts)


def holds_cell(text, cell):
    """Whether any instance line of the text is of the cell."""
    for line in text.splitlines():
        words = [word for word in line.split() if "=" not in word]
        if len(words) > 2 and words[0][0].lower() == "x" and words[-1] == cell:
            return True
    return False


def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"cannot read {path}: {error}") from error


def lock_corners(path=LOCK):
    """The lock's corners in its order, and those of them at the slow process."""
    corners = read_toml(path).get("corner", [])
    if not corners or any("name" not in corner or "process" not in corner for corner in corners):
        raise DatasheetError(f"{path} names no corners, or a corner without its name and process")
    names = tuple(corner["name"] for corner in corners)
    if len(names) > len(PALETTE):
        raise DatasheetError(f"{path} has {len(names)} corners and the plots {len(PALETTE)} colours")
    return names, tuple(corner["name"] for corner in corners if corner["process"] == SLOW_PROCESS)


def colours(corners):
    return dict(zip(corners, PALETTE))


def core_benches(config, root=Path(".")):
    """Names of the benches whose deck holds the drawn core, which signoff simulates extracted."""
    benches = read_toml(root / config).get("bench", [])
    return {bench["name"] for bench in benches
            if "deck" in bench and holds_cell(deck_text(bench["deck"], root), CORE)}


def cornerless_benches(config, root=Path(".")):
    """Names of the benches that the configuration runs without corners, whose values signoff files under tt."""
    return {bench["name"] for bench in read_toml(root / config).get("bench", []) if "no_corners" in bench}


def source_of(figure, extracted):
    bench = figure.split(".", 1)[0]
    if bench in SOURCES:
        return SOURCES[bench]
    return "extracted core" if bench in extracted else "schematic"


def corners_text(entries, corners):
    """The corners a row's values come from, in the order of `corners`, the lock's."""
    named = {corner_of(where)[0] for where, _, _ in entries}
    unknown = named - set(corners)
    if unknown:
        raise DatasheetError(f"values at an unknown corner: {', '.join(sorted(unknown))}")
    if named == set(corners):
        return "all"
    return ", ".join(corner for corner in corners if corner in named)


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    return ", ".join(parts) if parts else "printed"


def status_text(spec, low, high):
    if spec.get("stretch") and "min" not in spec and "max" not in spec:
        return "printed"
    met = ("min" not in spec or low >= spec["min"]) and ("max" not in spec or high <= spec["max"])
    word = "met" if met else "missed"
    return f"{word} (stretch)" if spec.get("stretch") else word


def number(value):
    if value is None:
        return ""
    if value == int(value) and abs(value) < 1e6:
        return f"{int(value)}"
    return f"{value:.4g}"


def read_specs(paths):
    specs = []
    for path in paths:
        specs += read_toml(path).get("spec", [])
    return specs


def deck_param(text, name):
    """Value of a plain .param of a deck, with its SPICE scale."""
    match = re.search(rf"^\.param\b.*?\b{name}\s*=\s*(\S+)", text, re.M | re.I)
    if not match:
        raise DatasheetError(f"the deck sets no parameter {name}")
    try:
        return spice_number(match.group(1))
    except SimulationError as error:
        raise DatasheetError(f"parameter {name}: {error}") from error


def quiescent_conditions(root=Path(".")):
    """The quiescent row's conditions, from the held level and settling time in its own bench."""
    path = root / QUIESCENT_DECK
    try:
        text = path.read_text()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}") from error
    hold, settle = deck_param(text, "hold"), deck_param(text, "settle")
    return (f"VRECT held at {hold:.2f} V, carrier off with both coils attached, CLK running at 250 MHz, and the "
            f"clamp's trim where a start at that level leaves it {settle * 1e6:g} us after rail_up rises")


def results_table(specs, values, extracted, corners, cornerless=(), conditions=None):
    """The results table; `cornerless` names the benches that run without corners, and `conditions`
    adds words to the rows it names, whose limit files say only what they measure."""
    conditions = conditions or {}
    lines = ["| Row | Limit | Least | Typical | Greatest | Unit | From | Corners | Status |",
             "|---|---|---|---|---|---|---|---|---|"]
    missing = []
    for spec in specs:
        entries = values.get(spec["name"])
        about = spec.get("about", spec["name"])
        if spec["name"] in conditions:
            about = f"{about}; {conditions[spec['name']]}"
        source = source_of(spec["figure"], extracted)
        if not entries:
            missing.append(spec["name"])
            lines.append(f"| {about} | {limit_text(spec)} | | | | {spec.get('unit', '')} | {source} | | not measured |")
            continue
        low, typical, high = spread(entries)
        cornerless_row = spec["figure"].split(".", 1)[0] in cornerless
        where_text = "none" if cornerless_row else corners_text(entries, corners)
        lines.append(f"| {about} | {limit_text(spec)} | {number(low)} | {number(typical)} | {number(high)} | "
                     f"{spec.get('unit', '')} | {source} | {where_text} | "
                     f"{status_text(spec, low, high)} |")
    return lines, missing


def row_values(values, row, corners=None):
    entries = values.get(row)
    if not entries:
        raise DatasheetError(f"the run has no {row} row")
    chosen = [value for where, value, _ in entries if corners is None or corner_of(where)[0] in corners]
    if not chosen:
        raise DatasheetError(f"the {row} row has no value at {', '.join(corners)}")
    return chosen


def dout_timing(values, slow):
    """DOUT's latest delay after its sampling edge at the slow corners, in the stream and with the
    core at the bottom of the rail, and its earliest change at any corner."""
    return {"dout_stream_slow": max(row_values(values, "dout_delay", slow)),
            "dout_low_rail_slow": max(row_values(values, "reversal_delay", slow)),
            "dout_earliest": min(row_values(values, "dout_change"))}


def goals_table(report_path):
    """The model's agreement with the transistors, as the run judged it."""
    try:
        report = json.loads(Path(report_path).read_text())
        items = report["checks"]["goals"]["items"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise DatasheetError(f"no goals in {report_path}: {error}") from error
    if not items:
        raise DatasheetError(f"{report_path} judges no goal")
    lines = ["| Goal | Result | Status |", "|---|---|---|"]
    for item in items:
        lines.append(f"| {item['name']} | {item['text']} | {item['status']} |")
    return lines


def pyplot_module():
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    return pyplot


def save(pyplot, figure, output):
    figure.tight_layout()
    figure.savefig(output)
    pyplot.close(figure)


def stream_tables(run, corners):
    tables = {}
    for corner in corners:
        path = run / "spec" / "stream" / corner / "stream.dat"
        tables[corner] = read_table(path, ("vrail", "vrect", "rail_ok"))
    return tables


def plot_stream(tables, output):
    """One panel a corner, in the order of `tables`."""
    pyplot = pyplot_module()
    rows = (len(tables) + 1) // 2
    figure, axes = pyplot.subplots(rows, 2, sharex=True, sharey=True, figsize=(7.0, 2.2 * rows), dpi=PLOT_DPI,
                                   squeeze=False)
    for axis in axes.flat[len(tables):]:
        axis.set_visible(False)
    for axis, (corner, table) in zip(axes.flat, tables.items()):
        time_ns = table["time"] * 1e9
        axis.plot(time_ns, table["vrect"], linewidth=0.4, color="tab:red", label="VRECT")
        axis.plot(time_ns, table["vrail"], linewidth=0.5, color="tab:blue", label="VRAIL")
        for level in RAIL_WINDOW_V:
            axis.axhline(level, color="black", linewidth=0.6, linestyle="--")
        release_ns = release_time(table["time"], table["rail_ok"], table["vrail"]) * 1e9
        axis.axvline(release_ns, color="gray", linewidth=0.6, linestyle=":")
        axis.set_title(corner, fontsize=8)
        axis.set_ylim(1.0, 2.0)
        axis.tick_params(labelsize=7)
    axes[0, 0].legend(loc="lower right", fontsize=6)
    for column in range(2):
        shown = [axis for axis in axes[:, column] if axis.get_visible()]
        if shown:
            shown[-1].xaxis.set_tick_params(labelbottom=True)
            shown[-1].set_xlabel("time from carrier-on (ns)", fontsize=7)
    for axis in axes[:, 0]:
        axis.set_ylabel("V", fontsize=7)
    save(pyplot, figure, output)


def plot_startup(tables, output, end_ns=320.0):
    pyplot = pyplot_module()
    figure, (upper, lower) = pyplot.subplots(2, 1, sharex=True, figsize=PLOT_SIZE, dpi=PLOT_DPI)
    colour = colours(tables)
    for corner, table in tables.items():
        time_ns = table["time"] * 1e9
        shown = time_ns <= end_ns
        upper.plot(time_ns[shown], table["vrect"][shown], linewidth=0.5, color=colour[corner], label=corner)
        lower.plot(time_ns[shown], table["vrail"][shown], linewidth=0.6, color=colour[corner])
        release_ns = release_time(table["time"], table["rail_ok"], table["vrail"]) * 1e9
        lower.axvline(release_ns, color=colour[corner], linewidth=0.6, linestyle=":")
    upper.axhline(RECT_LIMIT_V, color="black", linewidth=0.6, linestyle="--")
    for level in RAIL_WINDOW_V:
        lower.axhline(level, color="black", linewidth=0.6, linestyle="--")
    upper.set_ylabel("VRECT (V)", fontsize=8)
    lower.set_ylabel("VRAIL (V)", fontsize=8)
    lower.set_xlabel("time from carrier-on (ns), dotted: reset release", fontsize=8)
    lower.set_xlim(0, end_ns)
    upper.legend(loc="lower right", fontsize=6, ncol=2)
    save(pyplot, figure, output)


def plot_loop_gain(run, corners, output):
    pyplot = pyplot_module()
    figure, (upper, lower) = pyplot.subplots(2, 1, sharex=True, figsize=PLOT_SIZE, dpi=PLOT_DPI)
    colour = colours(corners)
    for corner in corners:
        path = run / "spec" / "stability" / corner / "stability.dat"
        table = read_table(path, ("ldo_light_db", "ldo_light_deg", "ldo_heavy_db", "ldo_heavy_deg"))
        frequency = table["time"]
        for load, style in (("light", "-"), ("heavy", "--")):
            upper.semilogx(frequency, table[f"ldo_{load}_db"], style, linewidth=0.7, color=colour[corner],
                           label=f"{corner}, {'50 uA' if load == 'light' else '0.8 mA'}")
            lower.semilogx(frequency, table[f"ldo_{load}_deg"], style, linewidth=0.7, color=colour[corner])
    upper.axhline(0, color="black", linewidth=0.6)
    lower.axhline(45, color="black", linewidth=0.6, linestyle="--")
    upper.set_ylabel("loop gain (dB)", fontsize=8)
    lower.set_ylabel("phase (deg)", fontsize=8)
    lower.set_xlabel("frequency (Hz)", fontsize=8)
    upper.set_ylim(-40, 80)
    lower.set_ylim(-90, 200)
    upper.legend(fontsize=5, ncol=2, loc="upper right")
    save(pyplot, figure, output)


OFFSET_LINE = re.compile(r"^offset_mv = (\S+)$", re.M)


def offset_samples(run, corner):
    folders = sorted((run / "spec" / "offset").glob(f"{corner}_sample_*"))
    if not folders:
        raise DatasheetError(f"no offset samples at {corner} in {run}")
    samples = []
    for folder in folders:
        try:
            found = OFFSET_LINE.findall((folder / "run.log").read_text())
        except OSError as error:
            raise DatasheetError(f"cannot read {folder / 'run.log'}: {error}") from error
        if len(found) != 1:
            raise DatasheetError(f"{folder / 'run.log'} holds {len(found)} offset lines")
        samples.append(float(found[0]))
    return np.array(samples)


def plot_offset(run, corners, output):
    pyplot = pyplot_module()
    figure, axis = pyplot.subplots(figsize=PLOT_SIZE, dpi=PLOT_DPI)
    bins = np.arange(-15, 15.5, 1.5)
    colour = colours(corners)
    for corner in corners:
        samples = offset_samples(run, corner)
        axis.hist(samples, bins=bins, histtype="step", linewidth=1.0, color=colour[corner],
                  label=f"{corner}: sigma {np.std(samples, ddof=1):.2f} mV, {len(samples)} seeds")
    axis.set_xlabel("input-referred offset (mV)", fontsize=8)
    axis.set_ylabel("seeds", fontsize=8)
    axis.legend(fontsize=6)
    save(pyplot, figure, output)


def plot_phase(sweeps, corners, output):
    pyplot = pyplot_module()
    figure, axis = pyplot.subplots(figsize=PLOT_SIZE, dpi=PLOT_DPI)
    colour = colours(corners)
    for corner in corners:
        points = sorted((phase, result) for (run_corner, phase), result in sweeps.items() if run_corner == corner)
        if not points:
            raise DatasheetError(f"the phase sweep has no run at {corner}")
        phases = [phase for phase, result in points if result is not None]
        errors = [max(result[0], 0.5) for _, result in points if result is not None]
        axis.semilogy(phases, errors, "o-", markersize=3, linewidth=0.8, color=colour[corner], label=corner)
    axis.set_xlabel("CLK phase after the bit boundary (ns)", fontsize=8)
    axis.set_ylabel("bit errors (0 drawn at 0.5)", fontsize=8)
    axis.legend(fontsize=6)
    save(pyplot, figure, output)


def phase_sweeps(folder, corners):
    lines = []
    for corner in corners:
        path = folder / f"{corner}.log"
        try:
            lines += path.read_text().splitlines()
        except OSError as error:
            raise DatasheetError(f"cannot read {path}: {error}; run make phase") from error
    try:
        return read_sweep(lines)
    except PhaseError as error:
        raise DatasheetError(str(error)) from error


def commit_of(folder):
    result = subprocess.run(["git", "-C", str(folder), "rev-parse", "--short", "HEAD"],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise DatasheetError(f"{folder} is not in a git checkout")
    return result.stdout.strip()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=Path, default=Path("build/signoff/biax_tier"),
                        help="folder of a `signoff run signoff/biax_tier.toml`")
    parser.add_argument("--phase", type=Path, default=Path("build/phase"), help="folder of `make phase`")
    parser.add_argument("--name", default="", help="how the text names the run")
    parser.add_argument("--phase-name", default="", help="how the text names the phase sweep")
    parser.add_argument("--template", type=Path, default=Path("doc/datasheet.in.md"))
    parser.add_argument("--output", type=Path, default=Path("doc/datasheet.md"))
    args = parser.parse_args(argv)

    try:
        corners, slow = lock_corners()
        values = read_values(args.run / "spec" / "values.csv")
        specs = read_specs([LOCK, CONFIG])
        table, missing = results_table(specs, values, core_benches(CONFIG), corners, cornerless_benches(CONFIG),
                                       {"quiescent": quiescent_conditions()})
        goals = goals_table(args.run / "report.json")
        timing = dout_timing(values, slow)
        tables = stream_tables(args.run, corners)
        sweeps = phase_sweeps(args.phase, corners)
        folder = args.output.parent
        plot_stream(tables, folder / "datasheet_stream.png")
        plot_startup(tables, folder / "datasheet_startup.png")
        plot_loop_gain(args.run, corners, folder / "datasheet_loop_gain.png")
        plot_offset(args.run, corners, folder / "datasheet_offset.png")
        plot_phase(sweeps, corners, folder / "datasheet_phase.png")
        name = args.name or f"`signoff run signoff/biax_tier.toml` on {commit_of(args.run)}"
        phase_name = args.phase_name or f"`make phase` on {commit_of(args.phase)}"
        text = args.template.read_text()
    except (DatasheetError, MeasureError, OSError) as error:
        print(f"no datasheet: {error}", file=sys.stderr)
        return 1

    fields = {"run": name, "phase_run": phase_name, "results": "\n".join(table), "goals": "\n".join(goals),
              "not_measured": ", ".join(missing) if missing else "none"}
    fields.update({name: f"{value:.2f} ns" for name, value in timing.items()})
    args.output.write_text(text.format(**fields))
    return 0


if __name__ == "__main__":
    sys.exit(main())
