"""Logic windows: how many expected output levels a run failed to hold."""

import argparse
import sys
from dataclasses import dataclass

import numpy as np

from measure import MeasureError, wrdata
from measure.cli import Parser, data_path, report, spice_number, split_spec

STATES = ("low", "high")


@dataclass(frozen=True)
class Window:
    vector: str
    state: str
    start: float
    end: float
    text: str


def read_windows(path):
    """The windows of a file of lines 'VECTOR low|high START END'."""
    text = wrdata.read_text(path)

    windows = []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        where = f"{path}:{number}"
        if len(fields) != 4:
            raise MeasureError(f"{where}: expected 'VECTOR low|high START END', got {line.strip()!r}")
        vector, state, start_text, end_text = fields
        if state.lower() not in STATES:
            raise MeasureError(f"{where}: state {state!r} is neither low nor high")
        try:
            start = spice_number(start_text)
            end = spice_number(end_text)
        except argparse.ArgumentTypeError as error:
            raise MeasureError(f"{where}: {error}") from None
        if not (np.isfinite(start) and np.isfinite(end)):
            raise MeasureError(f"{where}: window times must be finite")
        if end <= start:
            raise MeasureError(f"{where}: window ends at {end_text}, not after its start {start_text}")
        windows.append(Window(vector, state.lower(), start, end, f"{vector} {state.lower()} {start_text} to {end_text}"))
    if not windows:
        raise MeasureError(f"{path}: no windows")
    return windows


def worst_levels(t, levels, supply, windows, rail_fraction):
    """For each window, (holds, worst level in % of the supply).

    levels maps each window's vector name to its samples. A high window holds
    when every sample in it is above (1 - rail_fraction) of the supply at that
    sample, a low window when every sample is below rail_fraction of it.
    """
    t = np.asarray(t, dtype=float)
    supply = np.asarray(supply, dtype=float)
    if not 0 < rail_fraction < 0.5:
        raise MeasureError(f"rail fraction {rail_fraction:g} is not between 0 and 0.5")

    results = []
    for window in windows:
        if window.start < t[0] or window.end > t[-1]:
            raise MeasureError(f"window {window.text} is outside the record, {t[0]:g} s to {t[-1]:g} s")
        inside = (t >= window.start) & (t <= window.end)
        if np.count_nonzero(inside) < 2:
            raise MeasureError(f"window {window.text} holds fewer than 2 samples")
        if np.any(supply[inside] <= 0):
            raise MeasureError(f"window {window.text}: the supply is not positive")

        percent = 100 * np.asarray(levels[window.vector], dtype=float)[inside] / supply[inside]
        if window.state == "high":
            worst = float(percent.min())
            holds = worst > 100 * (1 - rail_fraction)
        else:
            worst = float(percent.max())
            holds = worst < 100 * rail_fraction
        results.append((holds, worst))
    return results


def main(argv=None):
    parser = Parser(
        prog="python3 -m measure.logic",
        description="Count the logic windows that a run's outputs do not hold.",
        epilog="""\
Each MEASUREMENT is WAVES:WINDOWS:NAME. WAVES is wrdata output with the
supply and every vector the windows name. WINDOWS has one line a window,
'VECTOR low|high START END' with SPICE numbers for the times. Both are
relative to $SIGNOFF_DIR when it is set.

example:
  python3 -m measure.logic latches.txt:latches_windows.txt:failed_windows""",
    )
    parser.add_argument("--supply", default="v(vdd)", help="supply vector (default v(vdd))")
    parser.add_argument(
        "--rail-fraction", type=spice_number, default=0.1, help="band at each rail, as a fraction of the supply (default 0.1)"
    )
    parser.add_argument("measurements", nargs="+", metavar="MEASUREMENT")
    args = parser.parse_args(argv)

    def measure_all():
        results = []
        failures = []
        for spec in args.measurements:
            waves_name, windows_name, name = split_spec(spec, 3)
            windows = read_windows(data_path(windows_name))
            vectors = [args.supply] + sorted({window.vector for window in windows})
            data = wrdata.read(data_path(waves_name), vectors)
            levels = {window.vector: wrdata.vector(data, window.vector) for window in windows}
            try:
                held = worst_levels(wrdata.scale(data), levels, wrdata.vector(data, args.supply), windows, args.rail_fraction)
            except MeasureError as error:
                raise MeasureError(f"{waves_name}: {error}") from None

            for window, (holds, worst) in zip(windows, held):
                if not holds:
                    extreme = "highest" if window.state == "low" else "lowest"
                    failures.append(f"{parser.prog}: {waves_name}: {window.text} does not hold, {extreme} {worst:.1f} % of {args.supply}")
            results.append((name, sum(not holds for holds, _ in held)))

        # Only a complete run reports its windows, so an error stays one line.
        for line in failures:
            print(line, file=sys.stderr)
        return results

    return report(parser.prog, measure_all)


if __name__ == "__main__":
    sys.exit(main())
