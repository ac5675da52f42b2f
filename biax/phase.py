"""Error-free CLK phase window of a `stream` sweep, from the lines that `signoff sim` prints."""

import re
import sys

RUN_LINE = re.compile(r"^stream (\S+) clk_phase=(\S+): (.*)$")
ERRORS = re.compile(r"\bbit_errors=(\d+)\b")
BITS = re.compile(r"\bbits=(\d+)\b")


class PhaseError(Exception):
    pass


def read_sweep(lines):
    """Map (corner, phase in ns) to (bit errors, bits compared), or None where a run gave no figure."""
    runs = {}
    for line in lines:
        found = RUN_LINE.match(line.strip())
        if not found:
            continue
        corner, phase, figures = found.groups()
        try:
            phase_ns = round(float(phase.rstrip("n")) * (1 if phase.endswith("n") else 1e9), 3)
        except ValueError as error:
            raise PhaseError(f"unreadable phase in: {line.strip()}") from error
        errors, bits = ERRORS.search(figures), BITS.search(figures)
        runs[(corner, phase_ns)] = (int(errors.group(1)), int(bits.group(1))) if errors and bits else None
    if not runs:
        raise PhaseError("no stream run in the sweep's output")
    return runs


def window(runs, corner):
    """Lowest and highest phase of the widest run of neighbouring error-free steps, or None."""
    phases = sorted(phase for run_corner, phase in runs if run_corner == corner)
    best, current = [], []
    for phase in phases:
        result = runs[(corner, phase)]
        if result is not None and result[0] == 0 and result[1] > 0:
            current.append(phase)
            if len(current) > len(best):
                best = list(current)
        else:
            current = []
    return (best[0], best[-1]) if best else None


def main(argv=None):
    runs = read_sweep(sys.stdin)
    for corner in sorted({corner for corner, _ in runs}):
        for phase in sorted(phase for run_corner, phase in runs if run_corner == corner):
            result = runs[(corner, phase)]
            text = "no figure" if result is None else f"{result[0]} errors in {result[1]} bits"
            print(f"{corner} {phase:.2f} ns: {text}")
        found = window(runs, corner)
        span = "none" if found is None else f"{found[0]:.2f} to {found[1]:.2f} ns"
        print(f"{corner} error-free CLK phases: {span}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
