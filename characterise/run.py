"""Run the characterisation benches at every corner and write their figures into one table."""

import argparse
import math
import re
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from crossings.run import signoff_sim

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "characterise/golar_characterise.toml"
OUT = "build/characterise"
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold")

# signoff sim ends a run with one line of the figures it read: "BENCH CORNER: name=value, ..."
# A figure printed more than once shows as a range, "name=low..high".
SUMMARY = re.compile(r"^(\S+) (\S+): (.*)$")
# a search that cannot start says so in the deck's log, naming its figure
BOUND = re.compile(r"^(\S+): (\S+) is at its bound, (.*)$")


class CharacteriseError(Exception):
    """A run or one of its files cannot be read."""


@dataclass
class Figure:
    about: str
    bench: str
    unit: str
    names: list
    worst: str  # the worse direction, "min" or "max"


def cases(prefix):
    return [f"{prefix}_{level}_{phase}" for level in ("100p", "20n") for phase in ("peak", "trough")]


def flicker_rows(bench, mode):
    rows = [Figure(f"Largest 100 Hz flicker that raises nothing, {mode} mode", bench, "%", cases("depth_pct"), "min")]
    for name in cases("depth_pct"):
        level, phase = name.split("_")[2:]
        rows.append(Figure(f"at {level[:-1]} {level[-1]}A, adapt falling at a {phase}", bench, "%", [name], "min"))
    return rows


# Each table row is the worst of the figures it names, and the worst over corners follows the
# same direction: a smaller flicker or ramp limit and a longer re-arm pulse are worse.
FIGURES = [
    *flicker_rows("flicker_depth", "default"),
    *flicker_rows("flicker_depth_slow", "slow"),
    Figure("Slowest +40 % ramp that raises on, default mode", "ramp_limit", "ms", ["on_ramp_ms"], "min"),
    Figure("Slowest -40 % ramp that raises off, default mode", "ramp_limit", "ms", ["off_ramp_ms"], "min"),
    Figure("Slowest +40 % ramp that raises on, slow mode", "ramp_limit_slow", "ms", ["on_ramp_ms"], "min"),
    Figure("Slowest -40 % ramp that raises off, slow mode", "ramp_limit_slow", "ms", ["off_ramp_ms"], "min"),
    Figure("Shortest adapt pulse that re-arms, default mode", "adapt_pulse", "us", ["pulse_us"], "max"),
    Figure("Shortest adapt pulse that re-arms, slow mode", "adapt_pulse_slow", "us", ["pulse_us"], "max"),
]

# Long benches first, so that the pool is not left waiting on one of them at the end.
BENCH_ORDER = ["flicker_depth_slow", "flicker_depth", "ramp_limit", "ramp_limit_slow", "adapt_pulse_slow", "adapt_pulse"]

INTRODUCTION = """\
Each figure comes from a bisection inside one ngspice deck of the whole channel, with adapt
driven through 1 kOhm and 1 pF on on and off as in the rows. An output is raised when it passes
a tenth of the supply, and a ramp fires when its own output passes 90 % of the supply while the
other stays under a tenth.

The flicker is light = level (1 + depth sin(2 pi 100 t)), so that depth is the percent flicker
(max - min)/(max + min). adapt is held from the start and falls once at a peak and once at a
trough, at 100 pA and at 20 nA, and on and off are read for 300 ms after it falls. A mode's
figure is the worst of its four cases. The search stops within 0.5 points and keeps the largest
depth that raised nothing.

The ramp takes the light at 1 nA to 1.4 or 0.6 of itself and holds it there. It must fire within
20 ms of its end in the default mode and within 60 ms in slow mode. The search runs on a log
scale from 1 ms to 3 s and stops when the two ramp times are within 10 % of each other, keeping
the slower ramp that fired.

The adapt pulse follows a +40 % step at 1 nA that has set on. Its width is taken between the
midpoints of its 100 ns edges, and it re-arms when on and off both stay under a tenth of the
supply for 100 ms after it falls. The search runs on a log scale from 1 us to 5 ms (40 ms in
slow mode) and keeps the shorter pulse that re-armed, within 10 %.

A search that cannot start reports its bound, which is marked (bound) below and listed in the
notes."""


@dataclass
class Run:
    bench: str
    corner: str
    folder: Path
    returncode: int
    output: str
    seconds: float = 0.0


@dataclass
class Collected:
    bench: str
    corner: str
    folder: str
    seconds: float
    netlist: str = ""
    values: dict = field(default_factory=dict)
    bounds: dict = field(default_factory=dict)
    problem: str = ""


def read_benches(path, root=ROOT):
    """The benches of the characterisation file itself, not those of the files it includes."""
    data = tomllib.loads((Path(root) / path).read_text())
    return [bench["name"] for bench in data.get("bench", [])]


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise CharacteriseError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise CharacteriseError(f"{where}: {text!r} is not a finite number")
    return value


def summary_values(output, bench, corner, names):
    """The named figures of signoff's summary line for this bench and corner."""
    lines = [match for match in map(SUMMARY.match, output.splitlines())
             if match and match.group(1) == bench and match.group(2) == corner]
    if len(lines) != 1:
        raise CharacteriseError(f"{bench} at {corner}: {len(lines)} summary lines from signoff, expected 1")
    printed = {}
    for item in lines[0].group(3).split(", "):
        name, equals, value = item.partition("=")
        if not equals:
            raise CharacteriseError(f"{bench} at {corner}: cannot read {item!r} in the summary line")
        printed[name.strip()] = value.strip()
    values = {}
    for name in names:
        if name not in printed:
            raise CharacteriseError(f"{bench} at {corner}: no figure {name}")
        if ".." in printed[name]:
            raise CharacteriseError(f"{bench} at {corner}: {name} was printed more than once ({printed[name]})")
        values[name] = number(printed[name], f"{bench} at {corner}, {name}")
    return values


def bound_notes(log, bench, names):
    """Figures that the deck reports at a bound of its search, with the deck's words."""
    bounds = {}
    for line in log.splitlines():
        match = BOUND.match(line.strip())
        if match and match.group(1) == bench:
            if match.group(2) not in names:
                raise CharacteriseError(f"{bench}: a bound on {match.group(2)}, which is not a figure of the bench")
            bounds[match.group(2)] = match.group(3)
    return bounds


def netlist_label(folder):
    """schematic, extracted, or the extracted cells by name, from the netlists signoff built."""
    netlists = sorted((folder / "netlists").glob("*.spice"))
    if not netlists:
        raise CharacteriseError(f"{folder}: no netlists")
    schematic = [path.name.split(".")[0] for path in netlists if path.name.endswith(".schematic.spice")]
    extracted = [path.name.split(".")[0] for path in netlists if not path.name.endswith(".schematic.spice")]
    if not extracted:
        return "schematic"
    if not schematic:
        return "extracted"
    return " and ".join(extracted) + " extracted, " + " and ".join(schematic) + " schematic"


def collect(run, names, root=ROOT):
    """Figures, bounds and netlist of one run; anything missing or unreadable fails it."""
    try:
        folder = str(run.folder.relative_to(root))
    except ValueError:
        folder = str(run.folder)
    result = Collected(run.bench, run.corner, folder, run.seconds)
    try:
        if run.returncode != 0:
            lines = [line.strip() for line in run.output.splitlines() if line.strip()]
            raise CharacteriseError(f"signoff exit {run.returncode}: " + (lines[-1] if lines else "no output"))
        result.values = summary_values(run.output, run.bench, run.corner, names)
        log = run.folder / "spec" / run.bench / run.corner / "run.log"
        try:
            result.bounds = bound_notes(log.read_text(), run.bench, names)
        except OSError as error:
            raise CharacteriseError(f"cannot read the deck's log ({error})") from None
        result.netlist = netlist_label(run.folder)
    except CharacteriseError as error:
        result.problem = str(error)
        result.values, result.bounds = {}, {}
    return result


def simulate(signoff, config, bench, corner, folder, schematic=False):
    """One signoff sim of one bench at one corner; its output is kept as sim.log in the folder."""
    return Run(bench, corner, folder, *signoff_sim(signoff, config, bench, corner, folder, schematic))


# the table

def worst_of(values, direction):
    """The worst of (value, key) pairs in the given direction, the first of equals kept."""
    pick = min if direction == "min" else max
    return pick(values, key=lambda item: item[0])


def cell(figure, run):
    """The figure's worst over its names in one run, and whether it stands at a search bound."""
    value, name = worst_of([(run.values[name], name) for name in figure.names], figure.worst)
    return value, name in run.bounds


def fmt(value, digits=3):
    if value == 0:
        return "0"
    decimals = max(0, digits - 1 - math.floor(math.log10(abs(value))))
    return f"{round(value, decimals):.{decimals}f}"


def cell_text(value, bounded):
    return fmt(value) + (" (bound)" if bounded else "")


def table(config, corners, collected, command, out=OUT):
    runs = {(item.bench, item.corner): item for item in collected}
    failed = [item for item in collected if item.problem]
    lines = [
        "# Characterisation",
        "",
        f"Generated by `{command}` (characterise/run.py) from {len(collected)} runs of "
        f"`signoff sim {config}` at {', '.join(corners)}, kept in {out}/. Edit nothing here by hand.",
        "",
        INTRODUCTION,
        "",
        "| Figure | Unit | Bench | " + " | ".join(corners) + " | Worst | Netlist |",
        "|---|---|---|" + "---|" * len(corners) + "---|---|",
    ]
    for figure in FIGURES:
        texts, found = [], []
        for corner in corners:
            run = runs.get((figure.bench, corner))
            if run is None or run.problem:
                texts.append("failed")
                continue
            value, bounded = cell(figure, run)
            texts.append(cell_text(value, bounded))
            found.append((value, corner, bounded))
        if found and len(found) == len(corners):
            value, where = worst_of([(value, corner) for value, corner, _ in found], figure.worst)
            bounded = next(bounded for item_value, corner, bounded in found if corner == where)
            worst = f"{cell_text(value, bounded)} at {where}"
        else:
            worst = "none, a run failed"
        labels = sorted({runs[(figure.bench, corner)].netlist for corner in corners
                         if (figure.bench, corner) in runs and not runs[(figure.bench, corner)].problem})
        netlist = labels[0] if len(labels) == 1 else "see the runs"
        lines.append(f"| {figure.about} | {figure.unit} | {figure.bench} | " + " | ".join(texts) +
                     f" | {worst} | {netlist} |")

    lines += ["", "| Bench | Corner | Netlist | Result | Seconds | Run folder |", "|---|---|---|---|---|---|"]
    for item in collected:
        result = ("failed: " + item.problem.replace("|", "\\|")) if item.problem else "ok"
        lines.append(f"| {item.bench} | {item.corner} | {item.netlist or 'none'} | {result} | "
                     f"{item.seconds:.0f} | {item.folder} |")

    notes = [f"- {item.bench} at {item.corner}: {name} is at its bound, {text}."
             for item in collected for name, text in sorted(item.bounds.items())]
    lines += ["", "## Searches at a bound", ""]
    lines += notes if notes else ["Every search closed inside its bounds."]
    if failed:
        lines += ["", f"{len(failed)} runs failed, and their figures are missing from the table."]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m characterise.run", description=__doc__)
    parser.add_argument("--config", default=CONFIG, help=f"characterisation configuration (default {CONFIG})")
    parser.add_argument("--out", default=OUT, help=f"folder for the run folders and table.md (default {OUT})")
    parser.add_argument("--workers", type=int, default=3, help="runs at a time (default 3)")
    parser.add_argument("--signoff", default="signoff", help="the sign-off command (default signoff)")
    parser.add_argument("--corners", default=",".join(CORNERS), help="corners, with commas (default all five)")
    parser.add_argument("--schematic", action="store_true", help="simulate the schematics of every cell")
    parser.add_argument("--command", default="make characterise", help="the command named in the table's header")
    args = parser.parse_args(argv)
    if args.workers < 1:
        parser.error("--workers must be at least 1")
    corners = [corner for corner in args.corners.split(",") if corner]
    if not corners or set(corners) - set(CORNERS):
        parser.error(f"--corners must name some of {', '.join(CORNERS)}")

    try:
        benches = read_benches(args.config)
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        print(f"{args.config}: cannot read ({error})", file=sys.stderr)
        return 1
    wanted = {figure.bench for figure in FIGURES}
    if set(benches) != wanted:
        print(f"{args.config}: benches {sorted(benches)}, the table needs {sorted(wanted)}", file=sys.stderr)
        return 1
    names = {bench: sorted({name for figure in FIGURES if figure.bench == bench for name in figure.names})
             for bench in benches}

    out = ROOT / args.out
    out.mkdir(parents=True, exist_ok=True)
    (out / "table.md").unlink(missing_ok=True)

    def work(job):
        bench, corner = job
        run = simulate(args.signoff, args.config, bench, corner, out / corner / bench, args.schematic)
        result = collect(run, names[bench])
        state = f"failed, {result.problem}" if result.problem else "ok"
        print(f"{bench:<18} {corner:<8} {state} {run.seconds:5.0f} s", flush=True)
        return result

    jobs = [(bench, corner) for bench in sorted(benches, key=BENCH_ORDER.index) for corner in corners]
    with ThreadPoolExecutor(max_workers=args.workers) as pool:
        collected = list(pool.map(work, jobs))

    collected.sort(key=lambda item: (BENCH_ORDER.index(item.bench), corners.index(item.corner)))
    (out / "table.md").write_text(table(args.config, corners, collected, args.command, args.out))
    failed = [item for item in collected if item.problem]
    print(f"{len(jobs)} runs, {len(failed)} failed; table in {out / 'table.md'}")
    for item in failed:
        print(f"failed: {item.bench} at {item.corner}, see {item.folder}/sim.log", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
