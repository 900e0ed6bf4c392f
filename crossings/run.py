"""Run every bench once at each crossing corner and judge its figures against the rows."""

import argparse
import math
import re
import shlex
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "crossings/golar_crossings.toml"
OUT = "build/crossings"

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")


@dataclass(frozen=True)
class Limit:
    low: float | None = None
    high: float | None = None
    unit: str = ""
    typical_only: bool = False

    def tightened(self, other):
        lows = [value for value in (self.low, other.low) if value is not None]
        highs = [value for value in (self.high, other.high) if value is not None]
        return Limit(
            max(lows) if lows else None,
            min(highs) if highs else None,
            self.unit or other.unit,
            self.typical_only and other.typical_only,
        )

    def margin(self, value):
        """Distance inside the limit, negative outside it."""
        margins = []
        if self.low is not None:
            margins.append(value - self.low)
        if self.high is not None:
            margins.append(self.high - value)
            # signoff's rule: a lone max is not met by a negative figure
            if self.low is None and value < 0:
                margins.append(value)
        return min(margins)

    def holds(self, value):
        return self.margin(value) >= 0

    def text(self):
        unit = f" {self.unit}" if self.unit else ""
        if self.low is not None and self.high is not None:
            words = f"{self.low:g} to {self.high:g}{unit}"
        elif self.low is not None:
            words = f"at least {self.low:g}{unit}"
        else:
            words = f"at most {self.high:g}{unit}"
        return words + (", typical row" if self.typical_only else "")


@dataclass
class Config:
    crossings: dict
    benches: list
    rows: list


@dataclass
class Run:
    bench: str
    crossing: str
    folder: Path
    returncode: int
    output: str
    log: str


@dataclass
class Result:
    bench: str
    figure: str
    crossing: str
    value: str
    limit: str
    status: str
    folder: str


def read_config(path, root=ROOT):
    """Corners of the file itself, and the benches and rows of it and of every file it includes."""
    benches, rows = [], []

    def gather(relative):
        data = tomllib.loads((root / relative).read_text())
        includes = data.get("include", [])
        for include in [includes] if isinstance(includes, str) else includes:
            gather(include)
        benches.extend(bench["name"] for bench in data.get("bench", []))
        rows.extend(data.get("spec", []))
        return data

    top = gather(path)
    crossings = {corner["name"]: corner for corner in top.get("corner", [])}
    return Config(crossings, benches, rows)


def row_limits(rows):
    """Limit of each figure over the rows that judge a single run.

    Mismatch and stretch rows are left out. A row held at named corners only judges
    its figure where no row for every corner does, and its limit says so.
    """
    everywhere, named = {}, {}
    for row in rows:
        if row.get("samples") or row.get("stretch"):
            continue
        if "min" not in row and "max" not in row:
            continue
        table = named if row.get("corners") else everywhere
        limit = Limit(row.get("min"), row.get("max"), row.get("unit", ""), bool(row.get("corners")))
        figure = row["figure"]
        table[figure] = table[figure].tightened(limit) if figure in table else limit
    return {**named, **everywhere}


def figure_names(bench, limits):
    prefix = f"{bench}."
    return [figure[len(prefix):] for figure in limits if figure.startswith(prefix)]


def read_figures(text, names):
    """Values printed as 'name = number' for the given names, and the lines that did not parse."""
    values = {name: [] for name in names}
    garbled = {name: [] for name in names}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) not in values:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            value = math.nan
        if math.isfinite(value):
            values[match.group(1)].append(value)
        else:
            garbled[match.group(1)].append(line.strip())
    return values, garbled


def worst(values, limit):
    """The value with the least margin; ties go to the lower value, so the order never matters."""
    return min(values, key=lambda value: (limit.margin(value), value))


def judge(run, limits, root=ROOT):
    """Table rows of one run, one a figure of its bench."""
    try:
        folder = str(run.folder.relative_to(root))
    except ValueError:
        folder = str(run.folder)
    names = figure_names(run.bench, limits)
    values, garbled = read_figures(run.log, names)

    results = []
    for name in names:
        limit = limits[f"{run.bench}.{name}"]
        result = Result(run.bench, name, run.crossing, "", limit.text(), "failed", folder)
        if garbled[name]:
            result.value = "garbled: `{}`".format(garbled[name][0].replace("|", "\\|"))
        elif not values[name]:
            result.value = "no figure"
        else:
            value = worst(values[name], limit)
            count = len(values[name])
            result.value = f"{value:.4g}" + (f" (worst of {count})" if count > 1 else "")
            result.status = "pass" if limit.holds(value) else "miss"
        results.append(result)

    if not names:
        results.append(Result(run.bench, "", run.crossing, "no row names a figure of this bench", "", "failed", folder))

    # signoff fails a run that its rows do not explain: a crash, a voided ngspice run
    missed = any(result.status == "miss" for result in results)
    voided = "not measured" in run.output
    if run.returncode not in (0, 1) or voided or (run.returncode == 1 and not missed):
        reason = f"signoff exit {run.returncode}" + (", not measured" if voided else "")
        results = [
            replace(result, status="failed", value=f"{result.value} ({reason})" if result.value else reason)
            for result in results
        ]
    return results


def simulate(signoff, config, bench, crossing, folder):
    """One signoff sim of one bench at one crossing; its output is kept as sim.log in the folder."""
    command = [*shlex.split(signoff), "sim", config, bench, "--corner", crossing, "--samples", "0", "-j", "1"]
    command += ["--out", str(folder)]
    try:
        completed = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        returncode, output = completed.returncode, completed.stdout + completed.stderr
    except OSError as error:
        returncode, output = 127, f"{command[0]}: {error}\n"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sim.log").write_text(output)

    logs = [folder / "spec" / bench / crossing / name for name in ("run.log", "post.log")]
    log = "\n".join(path.read_text(errors="replace") for path in logs if path.exists())
    return Run(bench, crossing, folder, returncode, output, log)


def failed_runs(results):
    return sorted({(result.bench, result.crossing) for result in results if result.status == "failed"})


def first_error(output):
    for line in output.splitlines():
        if "rror" in line or "not measured" in line:
            return line.strip()
    lines = [line.strip() for line in output.splitlines() if line.strip()]
    return lines[-1] if lines else "no output"


def table(config_path, config, results, simulated="", errors=None):
    runs = len({(result.bench, result.crossing) for result in results})
    misses = sum(result.status == "miss" for result in results)
    failed = failed_runs(results)
    lines = [
        "# Crossing runs",
        "",
        "Generated by `make crossings` (crossings/run.py). Edit nothing here by hand.",
        "",
        f"Every bench of {config_path} at each of its crossing corners: {runs} runs, "
        f"{misses} missed limits, {len(failed)} failed runs.",
    ]
    if simulated:
        lines += ["", f"Simulated: {simulated}."]

    lines += ["", "| Crossing | Process | Supply (V) | Temperature (C) | Res and cap |", "|---|---|---|---|---|"]
    for name, corner in config.crossings.items():
        passives = corner.get("cap", "typical")
        lines.append(f"| {name} | {corner.get('process', '')} | {corner.get('vdd', '')} | {corner.get('temp', '')} | {passives} |")

    lines += ["", "| Bench | Figure | Crossing | Value | Limit | Result | Run folder |", "|---|---|---|---|---|---|---|"]
    for result in results:
        lines.append(
            f"| {result.bench} | {result.figure} | {result.crossing} | {result.value} | {result.limit} "
            f"| {result.status} | {result.folder} |"
        )

    if failed:
        lines += ["", "## Failed runs", ""]
        for bench, crossing in failed:
            error = (errors or {}).get((bench, crossing), "")
            lines.append(f"- {bench} at {crossing}: {error}".rstrip(": "))
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m crossings.run",
        description=__doc__,
        epilog="The crossings are the corners that the configuration defines itself, and its benches and "
        "rows come from the files it includes. A run that fails or prints no figure makes the exit status "
        "non-zero. A missed limit is listed in the table and does not.",
    )
    parser.add_argument("--config", default=CONFIG, help=f"crossing configuration (default {CONFIG})")
    parser.add_argument("--out", default=OUT, help=f"folder for the run folders and table.md (default {OUT})")
    parser.add_argument("--workers", type=int, default=4, help="runs at a time (default 4)")
    parser.add_argument("--signoff", default="signoff", help="the sign-off command (default signoff)")
    args = parser.parse_args(argv)
    if args.workers < 1:
        parser.error("--workers must be at least 1")

    config = read_config(args.config)
    if not config.crossings or not config.benches:
        print(f"{args.config}: no crossing corners or no benches", file=sys.stderr)
        return 1
    limits = row_limits(config.rows)
    out = ROOT / args.out
    out.mkdir(parents=True, exist_ok=True)
    (out / "table.md").unlink(missing_ok=True)

    jobs = [(bench, crossing) for bench in config.benches for crossing in config.crossings]

    def work(job):
        bench, crossing = job
        run = simulate(args.signoff, args.config, bench, crossing, out / crossing / bench)
        results = judge(run, limits)
        statuses = sorted({result.status for result in results})
        print(f"{bench} at {crossing}: {', '.join(statuses)}", flush=True)
        return run, results

    with ThreadPoolExecutor(max_workers=args.workers) as pool:
        done = list(pool.map(work, jobs))

    results = [result for _, run_results in done for result in run_results]
    # the first line of each netlist signoff built says what it is (schematic or extracted)
    simulated = sorted({
        netlist.read_text().partition("\n")[0].lstrip("* ").strip()
        for run, _ in done
        for netlist in (run.folder / "netlists").glob("*.spice")
    })
    simulated = "; ".join(simulated)
    errors = {(run.bench, run.crossing): first_error(run.output) for run, _ in done}
    (out / "table.md").write_text(table(args.config, config, results, simulated, errors))

    failed = failed_runs(results)
    misses = sum(result.status == "miss" for result in results)
    print(f"{len(jobs)} runs, {misses} missed limits, {len(failed)} failed runs; table in {out / 'table.md'}")
    for bench, crossing in failed:
        print(f"failed: {bench} at {crossing}, see {out / crossing / bench / 'sim.log'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
