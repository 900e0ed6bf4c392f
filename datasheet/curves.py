"""The datasheet's curves: step responses of the extracted core, the model against light, and its noise spectrum."""

import argparse
import csv
import io
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402
from matplotlib.ticker import EngFormatter  # noqa: E402
from PIL import Image  # noqa: E402

from datasheet import DatasheetError  # noqa: E402
from datasheet import rows  # noqa: E402
from measure import MeasureError, wrdata  # noqa: E402

CONFIG = "signoff/golar.toml"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:purple", "ff_cold": "tab:green", "ff_hot": "tab:red"}
SPARE_COLOURS = ["tab:orange", "tab:brown", "tab:olive", "tab:cyan", "tab:pink", "tab:gray"]
MARKERS = {"tt": "o", "ss_cold": "s", "ss_hot": "D", "ff_cold": "^", "ff_hot": "v"}
SPARE_MARKERS = ["P", "X", "*", "h", "<", ">"]
LIMIT_COLOUR = "tab:orange"

# overshoot bench: light levels in nA, step ratios, step time
STEP_LEVELS = [("0.1", "100 pA"), ("20", "20 nA")]
STEP_RATIOS = [("1.2", "+20 %", "-"), ("0.8", "-20 %", "--")]
STEP_S = 2e-3
BASELINE_S = 0.2e-3
BEFORE_S = 0.5e-3

SWEEP_COLUMNS = [
    "corner", "light_a", "dark_a", "status",
    "gain_light_vpdec", "gain_diode_vpdec", "bw_hz", "f0_hz", "q", "os_up_pct", "os_down_pct", "noise_pct",
    "sim_gain_light_vpdec", "sim_gain_diode_vpdec", "sim_bw_hz", "sim_noise_pct", "sim_os_up_pct", "sim_os_down_pct",
]
NOISE_COLUMNS = ["freq_hz", "model_out", "model_shot", "model_feedback", "model_amplifier", "sim_out"]

DPI = 100
PALETTE = 128


# inputs

def read_csv(path, columns, text_columns=()):
    """Rows of a CSV file whose header is exactly this set of columns; empty figure cells read as NaN."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{path}: cannot read ({error})") from None

    reader = csv.reader(text.splitlines())
    header = [name.strip() for name in next(reader, [])]
    if set(header) != set(columns) or len(header) != len(columns):
        missing = sorted(set(columns) - set(header))
        unknown = sorted(set(header) - set(columns))
        detail = "; ".join(part for part in (
            f"missing {', '.join(missing)}" if missing else "",
            f"unknown {', '.join(unknown)}" if unknown else "",
            "a column appears twice" if not missing and not unknown else "",
        ) if part)
        raise DatasheetError(f"{path}: not the expected columns ({detail})")

    rows = []
    for record in reader:
        where = f"{path}:{reader.line_num}"
        if not any(cell.strip() for cell in record):
            continue
        if len(record) != len(header):
            raise DatasheetError(f"{where}: {len(record)} fields, expected {len(header)}")
        row = {}
        for name, cell in zip(header, record):
            cell = cell.strip()
            if name in text_columns:
                row[name] = cell
            elif cell == "":
                row[name] = math.nan
            else:
                try:
                    row[name] = float(cell)
                except ValueError:
                    raise DatasheetError(f"{where}: {name} is {cell!r}, not a number") from None
                if not math.isfinite(row[name]):
                    raise DatasheetError(f"{where}: {name} is {cell!r}")
        rows.append(row)
    if not rows:
        raise DatasheetError(f"{path}: no rows")
    return rows


def read_sweep(path):
    rows = read_csv(path, SWEEP_COLUMNS, text_columns=("corner", "status"))
    seen = set()
    for number, row in enumerate(rows, start=2):
        if not row["corner"] or not row["status"]:
            raise DatasheetError(f"{path}: row {number} has no corner or no status")
        if not row["light_a"] > 0:
            raise DatasheetError(f"{path}: row {number} has no light level")
        key = (row["corner"], row["light_a"])
        if key in seen:
            raise DatasheetError(f"{path}: {row['corner']} at {amps(row['light_a'])} appears twice")
        seen.add(key)
    return rows


def read_noise(path):
    rows = read_csv(path, NOISE_COLUMNS)
    data = {name: np.array([row[name] for row in rows]) for name in NOISE_COLUMNS}
    frequency = data["freq_hz"]
    if np.any(np.isnan(frequency)) or np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise DatasheetError(f"{path}: freq_hz must be positive and rising on every row")
    return data


def read_step(runs, corner, level, ratio):
    """Time after the step (ms) and out against its level before the step (mV), from one overshoot run."""
    path = Path(runs) / f"overshoot_{corner}" / "spec" / "overshoot" / corner / f"overshoot_{level}_{ratio}.txt"
    try:
        data = wrdata.read(path, ["v(out)"])
    except MeasureError as error:
        raise DatasheetError(str(error)) from None
    time = wrdata.scale(data)
    out = wrdata.vector(data, "v(out)", path)
    if time[0] > STEP_S - BASELINE_S or time[-1] <= STEP_S:
        raise DatasheetError(f"{path}: the record {time[0]:.3g} to {time[-1]:.3g} s does not span the step at {STEP_S:g} s")
    grid = np.linspace(STEP_S - BASELINE_S, STEP_S, 65)[:-1]
    before = float(np.mean(np.interp(grid, time, out)))
    shown = time >= STEP_S - BEFORE_S
    return (time[shown] - STEP_S) * 1e3, (out[shown] - before) * 1e3


# figures

def colour(corner, known):
    if corner in COLOURS:
        return COLOURS[corner]
    spare = [name for name in known if name not in COLOURS]
    return SPARE_COLOURS[spare.index(corner) % len(SPARE_COLOURS)]


def marker(corner, known):
    if corner in MARKERS:
        return MARKERS[corner]
    spare = [name for name in known if name not in MARKERS]
    return SPARE_MARKERS[spare.index(corner) % len(SPARE_MARKERS)]


def save(figure, out):
    """Write the figure as a PNG of a 128-colour palette, which keeps it well under 100 kB."""
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    plt.close(figure)
    image = Image.open(buffer).convert("RGB").quantize(colors=PALETTE)
    partial = out.with_name(out.name + ".part")
    image.save(partial, format="png", optimize=True)
    partial.replace(out)


def plot_steps(runs, corners, out):
    figure, axes = plt.subplots(1, 2, figsize=(9, 4.4))
    for axis, (level, label) in zip(axes, STEP_LEVELS):
        for corner in corners:
            for ratio, _, style in STEP_RATIOS:
                time, change = read_step(runs, corner, level, ratio)
                axis.plot(time, change, style, color=colour(corner, corners), linewidth=1)
        axis.axhline(0, color="0.7", linewidth=0.5)
        axis.set_title(f"{label} of light")
        axis.set_xlabel("time after the step (ms)")
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("out against its level before the step (mV)")

    handles = [Line2D([], [], color=colour(corner, corners), label=corner) for corner in corners]
    handles += [Line2D([], [], color="0.4", linestyle=style, label=f"{name} step") for _, name, style in STEP_RATIOS]
    axes[1].legend(handles=handles, fontsize=8, loc="center right")
    figure.suptitle("GOLAR step response, extracted core, +20 % and -20 % light steps")
    figure.tight_layout()
    save(figure, out)


# panel label, the sweep's model and simulated columns with the line style of each,
# and the rows whose limits are marked, each at the light level where it applies (A)
LIGHT_PANELS = [
    ("gain per decade of diode current (V/dec)", [("gain_diode_vpdec", "sim_gain_diode_vpdec", "-")], [("gain", 1e-9)]),
    ("-3 dB bandwidth (Hz)", [("bw_hz", "sim_bw_hz", "-")], [("bandwidth", 1e-10)]),
    ("overshoot (%)", [("os_up_pct", "sim_os_up_pct", "-"), ("os_down_pct", "sim_os_down_pct", "--")],
     [("overshoot_100p", 1e-10)]),
    ("RMS contrast noise, 1 Hz to 10 kHz (%)", [("noise_pct", "sim_noise_pct", "-")], [("noise", 1e-10)]),
]


def light_limits(config_path, root=None):
    """The limits marked on each panel, from the rows of the configuration: (level, low, high) a row."""
    config = rows.read_config(config_path, root)
    specs = {spec["name"]: spec for spec in config.rows.values()}
    limits = []
    for label, _, marked in LIGHT_PANELS:
        panel = []
        for name, level in marked:
            spec = specs.get(name)
            if spec is None:
                raise DatasheetError(f"{config_path}: no row {name} to mark on the panel {label!r}")
            if "min" not in spec and "max" not in spec:
                raise DatasheetError(f"{config_path}: row {name} has no limit")
            panel.append((name, level, spec.get("min"), spec.get("max"), spec.get("unit", "")))
        limits.append(panel)
    return limits


def mark_limit(axis, level, low, high, unit):
    """A bar on each bound at the level where the row applies, and a line between two bounds."""
    for bound in (low, high):
        if bound is not None:
            axis.plot([level / 1.6, level * 1.6], [bound, bound], color=LIMIT_COLOUR, linewidth=2.5,
                      solid_capstyle="butt", zorder=3)
            axis.annotate(f"{bound:g} {unit}", (level * 1.7, bound), color=LIMIT_COLOUR, fontsize=7,
                          va="center", zorder=3)
    if low is not None and high is not None:
        axis.plot([level, level], [low, high], ":", color=LIMIT_COLOUR, linewidth=1.2, zorder=3)


def plot_light(sweep, out, config=CONFIG, root=None):
    rows_of_sweep = read_sweep(sweep)
    limits = light_limits(config, root)
    corners = list(dict.fromkeys(row["corner"] for row in rows_of_sweep))
    failed = [row for row in rows_of_sweep if row["status"] != "ok"]

    figure, axes = plt.subplots(2, 2, figsize=(9.6, 6.4), sharex=True)
    for axis, (label, series, _), marked in zip(axes.flat, LIGHT_PANELS, limits):
        for corner in corners:
            here = sorted((row for row in rows_of_sweep if row["corner"] == corner), key=lambda row: row["light_a"])
            light = np.array([row["light_a"] for row in here])
            for model, simulated, style in series:
                fill = "none" if style == "-" else colour(corner, corners)
                axis.plot(light, [row[model] for row in here], style, color=colour(corner, corners), linewidth=1)
                axis.plot(light, [row[simulated] for row in here], marker(corner, corners), color=colour(corner, corners),
                          markerfacecolor=fill, markersize=5, linestyle="none")
        for _, level, low, high, unit in marked:
            mark_limit(axis, level, low, high, unit)
        axis.set_xscale("log")
        axis.set_ylabel(label, fontsize=9)
        axis.grid(True, linewidth=0.3)
        axis.xaxis.set_major_formatter(EngFormatter(unit="A"))
    for axis in axes[1]:
        axis.set_xlabel("photocurrent")

    handles = [Line2D([], [], color=colour(corner, corners), marker=marker(corner, corners), markerfacecolor="none",
                      label=corner) for corner in corners]
    handles += [
        Line2D([], [], color="0.4", label="model"),
        Line2D([], [], color="0.4", marker="o", markerfacecolor="none", linestyle="none", label="extracted core"),
        Line2D([], [], color="0.4", marker="o", markerfacecolor="none", linestyle="-", label="+20 % step"),
        Line2D([], [], color="0.4", marker="o", markerfacecolor="0.4", linestyle="--", label="-20 % step"),
        Line2D([], [], color=LIMIT_COLOUR, linewidth=2.5, label="row limit, at\nthe level it holds"),
    ]
    figure.legend(handles=handles, fontsize=8, loc="center right")
    figure.suptitle("GOLAR against light: model (lines) and extracted core (markers)")
    figure.tight_layout(rect=(0, 0.04 if failed else 0, 0.83, 1))
    if failed:
        levels = ", ".join(f"{row['corner']} at {amps(row['light_a'])}" for row in failed)
        figure.text(0.01, 0.01, f"No model figures (the level failed): {levels}", fontsize=8)
    save(figure, out)
    return failed


def plot_noise(table, out):
    data = read_noise(table)
    frequency = data["freq_hz"]
    figure, axis = plt.subplots(figsize=(7.5, 5))
    axis.loglog(frequency, data["model_out"], color="black", linewidth=1.5, label="model, total")
    parts = [("model_shot", "light and dark shot noise", "tab:blue"),
             ("model_feedback", "feedback transistor", "tab:orange"),
             ("model_amplifier", "amplifier", "tab:green")]
    for name, label, part_colour in parts:
        axis.loglog(frequency, data[name], "--", color=part_colour, linewidth=1, label=f"model, {label}")
    axis.loglog(frequency, data["sim_out"], "o", color="tab:red", markerfacecolor="none", markersize=4,
                markevery=max(1, len(frequency) // 40), label="extracted core, .noise")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("output noise density (V/sqrt(Hz))")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8)
    axis.set_title("GOLAR output noise at 100 pA, tt")
    figure.tight_layout()
    save(figure, out)


def amps(value):
    return EngFormatter(unit="A", places=0)(value).replace("\u2009", " ")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m datasheet.curves", description=__doc__)
    commands = parser.add_subparsers(dest="figure", required=True)
    steps = commands.add_parser("steps", help="step responses from the overshoot runs")
    steps.add_argument("--runs", required=True, help="folder of the overshoot_CORNER run folders")
    steps.add_argument("--corners", default=" ".join(CORNERS), help="corners, with spaces or commas between them")
    steps.add_argument("--out", required=True)
    light = commands.add_parser("light", help="figures against light from the model sweep")
    light.add_argument("--sweep", required=True, help="sweep.csv of the model sweep")
    light.add_argument("--config", default=CONFIG, help=f"configuration whose row limits are marked (default {CONFIG})")
    light.add_argument("--out", required=True)
    noise = commands.add_parser("noise", help="output noise density from the model and the extracted core")
    noise.add_argument("--noise", required=True, help="noise table of the model sweep")
    noise.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    try:
        if args.figure == "steps":
            corners = args.corners.replace(",", " ").split()
            if not corners:
                raise DatasheetError("no corners")
            plot_steps(args.runs, corners, args.out)
        elif args.figure == "light":
            for row in plot_light(args.sweep, args.out, args.config):
                print(f"datasheet.curves: {row['corner']} at {amps(row['light_a'])} failed: {row['status']}")
        else:
            plot_noise(args.noise, args.out)
    except DatasheetError as error:
        print(f"datasheet.curves: {error}", file=sys.stderr)
        return 1
    print(f"datasheet.curves: {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
