"""Wall time of each bench run in a signoff output folder, from the times its files were written."""

import argparse
import sys
from pathlib import Path


class TimesError(Exception):
    pass


def run_times(folder):
    """(run, start, seconds) for each run folder under folder/spec, ordered by start.

    A run starts when signoff writes its first command line (*.cmd) and ends with the
    last file it leaves; the start is relative to the earliest run.
    """
    spec = Path(folder) / "spec"
    if not spec.is_dir():
        raise TimesError(f"{spec} does not exist")
    runs = []
    for command in sorted(spec.rglob("*.cmd")):
        run = command.parent
        if any(entry[0] == run for entry in runs):
            continue
        files = [path for path in run.iterdir() if path.is_file()]
        start = min(path.stat().st_mtime for path in files if path.suffix == ".cmd")
        end = max(path.stat().st_mtime for path in files)
        runs.append((run, start, end - start))
    if not runs:
        raise TimesError(f"{spec} holds no run")
    first = min(start for _, start, _ in runs)
    named = [(str(run.relative_to(spec)), start - first, seconds) for run, start, seconds in runs]
    return sorted(named, key=lambda entry: (entry[1], entry[0]))


def report(runs):
    lines = [f"{'run':<44} {'start s':>8} {'time s':>8}"]
    lines += [f"{name:<44} {start:8.0f} {seconds:8.0f}" for name, start, seconds in runs]
    busy = sum(seconds for _, _, seconds in runs)
    span = max(start + seconds for _, start, seconds in runs)
    lines.append(f"{len(runs)} runs, {busy / 60:.1f} core-minutes of simulation in {span / 60:.1f} minutes")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="a signoff output folder, such as build/signoff/biax_tier")
    args = parser.parse_args(argv)
    try:
        print(report(run_times(args.folder)))
    except TimesError as error:
        print(f"bench times: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
