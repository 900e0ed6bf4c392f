"""Model and extracted channel over the light range at every corner, into build/model/."""

import argparse
import csv
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from crossings import run as crossings

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "model/sweep.toml"
LIMITS = ROOT / "signoff/golar.limits.toml"
OUT = Path("build/model")


def corners():
    with open(LIMITS, "rb") as handle:
        return [corner["name"] for corner in tomllib.load(handle)["corner"]]


def simulate(signoff, corner, out):
    """One corner's sweep, run as the crossings are; a run that fails still leaves its rows."""
    run = crossings.simulate(signoff, CONFIG, "sweep", corner, out / "runs" / corner)
    state = "ok" if run.returncode == 0 else f"failed (exit {run.returncode})"
    print(f"sweep {corner:<8} {state:<6} {run.seconds:4.0f} s", flush=True)
    return run.folder / "spec" / "sweep" / corner, run.returncode, run.folder / "sim.log"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.sweep", description=__doc__)
    parser.add_argument("--signoff", default="signoff")
    parser.add_argument("--workers", type=int, default=3)
    parser.add_argument("--out", default=str(OUT))
    args = parser.parse_args(argv)

    out = ROOT / args.out
    out.mkdir(parents=True, exist_ok=True)
    for stale in [out / "sweep.csv", *out.glob("noise_*.csv")]:
        stale.unlink(missing_ok=True)

    names = corners()
    with ThreadPoolExecutor(max_workers=args.workers) as pool:
        results = list(pool.map(lambda corner: simulate(args.signoff, corner, out), names))

    rows, columns, problems = [], None, []
    for corner, (folder, returncode, log) in zip(names, results):
        table = folder / "sweep.csv"
        if not table.is_file():
            problems.append(f"{corner}: no sweep.csv, see {log}")
            continue
        with open(table, newline="") as handle:
            reader = csv.DictReader(handle)
            if columns is None:
                columns = reader.fieldnames
            elif reader.fieldnames != columns:
                problems.append(f"{corner}: sweep.csv has other columns")
                continue
            rows.extend(reader)
        for noise in folder.glob("noise_*.csv"):
            (out / noise.name).write_bytes(noise.read_bytes())
        if returncode != 0:
            problems.append(f"{corner}: signoff sim exited {returncode}, see {log}")

    if columns is None:
        print("model sweep: no corner left a table", file=sys.stderr)
        return 1
    with open(out / "sweep.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, columns)
        writer.writeheader()
        writer.writerows(rows)

    failed = [row for row in rows if row["status"] != "ok"]
    print(f"{len(rows)} levels, {len(failed)} failed; table in {out / 'sweep.csv'}")
    for row in failed:
        print(f"failed: {row['corner']} {float(row['light_a']):.3g} A: {row['status']}")
    for problem in problems:
        print(f"failed: {problem}")
    return 1 if failed or problems else 0


if __name__ == "__main__":
    sys.exit(main())
