"""The datasheet's curves: step responses, the model against light, its noise spectrum, and the detector's events and memory."""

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
from measure.overshoot import overshoot_pct  # noqa: E402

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
# the tail fit of the overshoot bench's post line in the channel configuration
FIT_START_S = 6e-3
TAU_MIN_S = 5e-3
OVERSHOOT_ROWS = {("0.1", "1.2"): "overshoot_100p", ("0.1", "0.8"): "overshoot_100p_down",
                  ("20", "1.2"): "overshoot_20n", ("20", "0.8"): "overshoot_20n_down"}
# Markers are placed at a different phase for each corner, so that a curve lying under
# another still shows its own. The data is never moved.
MARK_EVERY_MS = 1.0

# events_curve bench: light levels in nA
EVENT_LEVELS = [("1", "1 nA", "-"), ("20", "20 nA", "--")]
EVENT_VECTORS = ["v(on)", "v(off)", "v(vdd)", "v(out)", "v(xdut.ref)", "v(adapt)", "v(light)"]

# memory_curve bench: modes, step ratios, and where the share is read
MEMORY_MODES = [("default", "default mode, share of out - ref 1 ms after the step"),
                ("slow", "slow mode, share of the peak of out - ref")]
MEMORY_RATIOS = [("1.4", "+40 %", "-"), ("0.6", "-40 %", "--")]
MEMORY_VECTORS = ["v(out)", "v(xdut.ref)", "v(adapt)", "v(light)"]
MEMORY_REFERENCE_S = 1e-3
MEMORY_READ_S = 50e-3
MEMORY_BASE_S = 10e-6
MEMORY_MIN_STEP_V = 0.02
MEMORY_TEMPS = {"0": "tab:blue", "27": "black", "70": "tab:red"}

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


def step_path(runs, corner, level, ratio):
    return Path(runs) / f"overshoot_{corner}" / "spec" / "overshoot" / corner / f"overshoot_{level}_{ratio}.txt"


def read_record(path, vectors):
    try:
        data = wrdata.read(path, vectors)
        return wrdata.scale(data), {name: wrdata.vector(data, name, path) for name in vectors}
    except MeasureError as error:
        raise DatasheetError(str(error)) from None


def read_step(runs, corner, level, ratio):
    """Time after the step (ms), out against its level before the step (mV), and the 25 % mark from one overshoot run.

    The mark is (time of the peak in ms, level in mV at which the overshoot would meet the limit),
    with the settled level taken from the overshoot bench's own tail fit.
    """
    path = step_path(runs, corner, level, ratio)
    time, vectors = read_record(path, ["v(out)"])
    out = vectors["v(out)"]
    if time[0] > STEP_S - BASELINE_S or time[-1] <= FIT_START_S:
        raise DatasheetError(f"{path}: the record {time[0]:.3g} to {time[-1]:.3g} s does not span the step at {STEP_S:g} s")
    grid = np.linspace(STEP_S - BASELINE_S, STEP_S, 65)[:-1]
    before = float(np.mean(np.interp(grid, time, out)))
    shown = time >= STEP_S - BEFORE_S
    return (time[shown] - STEP_S) * 1e3, (out[shown] - before) * 1e3


def limit_mark(time_ms, change_mv, overshoot, limit_pct):
    """Where a step with this overshoot (%) would meet the limit: at its peak's time, at the level that many % past the settled one."""
    after = np.flatnonzero(time_ms > 0)
    if after.size < 10:
        raise DatasheetError("fewer than 10 samples after the step")
    direction = np.sign(np.mean(change_mv[after[-10:]]))
    peak = after[np.argmax(direction * change_mv[after])]
    settled = change_mv[peak] / (1 + overshoot / 100)
    return float(time_ms[peak]), float(settled * (1 + limit_pct / 100))


def step_overshoot(runs, corner, level, ratio):
    path = step_path(runs, corner, level, ratio)
    time, vectors = read_record(path, ["v(out)"])
    try:
        return overshoot_pct(time, vectors["v(out)"], STEP_S, FIT_START_S, tau_min=TAU_MIN_S)
    except MeasureError as error:
        raise DatasheetError(f"{path}: {error}") from None


def overshoot_limits(config_path, root=None):
    """The overshoot limit of each light level and step, from the rows of the configuration."""
    config = rows.read_config(config_path, root)
    specs = {spec["name"]: spec for spec in config.rows.values()}
    limits = {}
    for key, name in OVERSHOOT_ROWS.items():
        if name not in specs or "max" not in specs[name]:
            raise DatasheetError(f"{config_path}: no row {name} with a max to mark on the steps")
        limits[key] = float(specs[name]["max"])
    return limits


def run_source(folder):
    """The netlists of a run folder in words for a caption, such as "golar_core extracted, golar_latches schematic"."""
    netlists = sorted((Path(folder) / "netlists").glob("*.spice"))
    if not netlists:
        raise DatasheetError(f"{folder}: no netlists")
    cells = [path.name.split(".")[0] for path in netlists]
    schematic = [cell for cell, path in zip(cells, netlists) if path.name.endswith(".schematic.spice")]
    extracted = [cell for cell in cells if cell not in schematic]
    parts = [f"{words(extracted)} extracted" if extracted else "", f"{words(schematic)} schematic" if schematic else ""]
    return ", ".join(part for part in parts if part)


def words(names):
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def run_conditions(folder, bench, run):
    """The conditions signoff wrote on the first line of a run's deck, such as "ss, 1.62 V, 70 C"."""
    deck = Path(folder) / "spec" / bench / run / "run.sp"
    try:
        first = deck.read_text().partition("\n")[0]
    except OSError as error:
        raise DatasheetError(f"{deck}: cannot read ({error})") from None
    if not first.startswith("* run at "):
        raise DatasheetError(f"{deck}: no '* run at' line at the top")
    return ", ".join(first.removeprefix("* run at ").split(", ")[:3])


def read_events(runs, corner, level):
    """One events_curve record: time (ms) and the vectors, with the light as a step in % of its level."""
    path = Path(runs) / f"events_curve_{corner}" / "spec" / "events_curve" / corner / f"events_curve_{level}.txt"
    time, vectors = read_record(path, EVENT_VECTORS)
    light = vectors["v(light)"]
    if not math.isclose(light[0], float(level), rel_tol=1e-6):
        raise DatasheetError(f"{path}: the light starts at {light[0]:g} nA, not at the level {level} nA of its name")
    return time * 1e3, {
        "light_pct": 100 * (light / light[0] - 1),
        "change_mv": (vectors["v(out)"] - vectors["v(xdut.ref)"]) * 1e3,
        "adapt": vectors["v(adapt)"],
        "on": vectors["v(on)"],
        "off": vectors["v(off)"],
        "vdd": vectors["v(vdd)"],
    }


def memory_path(runs, corner, temp, mode, ratio):
    run = f"{corner}_temp_{float(temp):.1f}"
    bench = "memory_curve" if mode == "default" else f"memory_curve_{mode}"
    return Path(runs) / "spec" / bench / run / f"memory_curve_{mode}_{ratio}.txt"


def read_memory(path, mode, ratio):
    """Share of out - ref kept (%) against time after the step (ms), and the share 50 ms on.

    The default mode reads it against out - ref 1 ms after the step, as the memory bench does.
    In slow mode the loop takes tens of ms to reach its peak, so the share is read against the
    peak and the time counts from the peak.
    """
    time, vectors = read_record(path, MEMORY_VECTORS)
    light = vectors["v(light)"]
    if not math.isclose(light[-1] / light[0], float(ratio), rel_tol=1e-3):
        raise DatasheetError(f"{path}: the light ends at {light[-1] / light[0]:.4g} of its start, not at {ratio}")
    moved = np.flatnonzero(np.abs(light / light[0] - 1) > 1e-3)
    step = float(time[moved[0]]) if moved.size else None
    if step is None or step - MEMORY_BASE_S < time[0]:
        raise DatasheetError(f"{path}: no light step inside the record")
    change = vectors["v(out)"] - vectors["v(xdut.ref)"]
    base = float(np.interp(step - MEMORY_BASE_S, time, change))
    direction = 1 if float(ratio) > 1 else -1

    if mode == "default":
        start = step + MEMORY_REFERENCE_S
        reference = float(np.interp(start, time, change)) - base
    elif mode == "slow":
        after = np.flatnonzero(time > step)
        peak = after[np.argmax(direction * change[after])]
        start = float(time[peak])
        reference = float(change[peak]) - base
    else:
        raise DatasheetError(f"{path}: no mode {mode!r}")
    if direction * reference < MEMORY_MIN_STEP_V:
        raise DatasheetError(f"{path}: the step moved out - ref by {reference * 1e3:.3g} mV, "
                             f"under {MEMORY_MIN_STEP_V * 1e3:g} mV in its own direction")
    if time[-1] < start + MEMORY_READ_S:
        raise DatasheetError(f"{path}: the record ends {1e3 * (time[-1] - start):.3g} ms after its reference, "
                             f"before {MEMORY_READ_S * 1e3:g} ms")
    shown = time >= start
    share = 100 * (change[shown] - base) / reference
    kept = 100 * (float(np.interp(start + MEMORY_READ_S, time, change)) - base) / reference
    return (time[shown] - start) * 1e3, share, kept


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


def plot_steps(runs, corners, out, config=CONFIG, root=None):
    limits = overshoot_limits(config, root)
    figure, axes = plt.subplots(1, 2, figsize=(9, 4.6))
    for axis, (level, label) in zip(axes, STEP_LEVELS):
        for order, corner in enumerate(corners):
            for ratio, _, style in STEP_RATIOS:
                time, change = read_step(runs, corner, level, ratio)
                spacing = max(1, int(np.searchsorted(time, MARK_EVERY_MS) - np.searchsorted(time, 0)))
                phase = np.searchsorted(time, 0) + order * spacing // len(corners)
                axis.plot(time, change, style, color=colour(corner, corners), linewidth=1,
                          marker=marker(corner, corners), markersize=4, markerfacecolor="none",
                          markevery=(int(phase), spacing))
                peak_time, mark = limit_mark(time, change, step_overshoot(runs, corner, level, ratio),
                                             limits[(level, ratio)])
                axis.plot([peak_time - 0.35, peak_time + 0.35], [mark, mark], color=colour(corner, corners),
                          linewidth=2.5, solid_capstyle="butt", alpha=0.6)
        axis.axhline(0, color="0.7", linewidth=0.5)
        axis.set_title(f"{label} of light")
        axis.set_xlabel("time after the step (ms)")
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("out against its level before the step (mV)")

    handles = [Line2D([], [], color=colour(corner, corners), marker=marker(corner, corners), markerfacecolor="none",
                      label=corner) for corner in corners]
    handles += [Line2D([], [], color="0.4", linestyle=style, label=f"{name} step") for _, name, style in STEP_RATIOS]
    limit = sorted(set(limits.values()))
    handles.append(Line2D([], [], color="0.4", linewidth=2.5, alpha=0.6,
                          label=f"{' and '.join(f'{value:g}' for value in limit)} % overshoot\nlimit at each peak"))
    axes[1].legend(handles=handles, fontsize=7, loc="center right")
    figure.suptitle("GOLAR step response, extracted core, +20 % and -20 % light steps\n"
                    "markers are set at a different phase for each corner, so curves that overlap stay apart",
                    fontsize=10)
    figure.tight_layout()
    save(figure, out)


def plot_events(runs, corners, out):
    rows_of_plot = [("light_pct", "light step (%)"), ("change_mv", "out - ref (mV)"), ("adapt", "adapt (V)"),
                    ("on", "on (V)"), ("off", "off (V)")]
    figure, axes = plt.subplots(len(rows_of_plot), len(corners), figsize=(4.6 * len(corners), 8), sharex=True,
                                squeeze=False)
    sources = set()
    for column, corner in enumerate(corners):
        sources.add(run_source(Path(runs) / f"events_curve_{corner}"))
        for level, label, style in EVENT_LEVELS:
            time, record = read_events(runs, corner, level)
            for row, (name, _) in enumerate(rows_of_plot):
                axes[row][column].plot(time, record[name], style, color=colour(corner, corners), linewidth=1,
                                       label=f"{label}")
        conditions = run_conditions(Path(runs) / f"events_curve_{corner}", "events_curve", corner)
        axes[0][column].set_title(f"{corner} ({conditions})", fontsize=10)
        axes[-1][column].set_xlabel("time (ms)")
    for row, (_, label) in enumerate(rows_of_plot):
        axes[row][0].set_ylabel(label, fontsize=9)
        for axis in axes[row]:
            axis.grid(True, linewidth=0.3)
    axes[0][-1].legend(fontsize=8, loc="upper left")
    figure.suptitle(f"GOLAR events sequence: 5 ms light pulses, adapt held 5 ms after each\n{'; '.join(sorted(sources))}",
                    fontsize=10)
    figure.tight_layout()
    save(figure, out)


def memory_limit(config_path, root=None):
    config = rows.read_config(config_path, root)
    specs = {spec["name"]: spec for spec in config.rows.values()}
    bounds = {specs[name].get("min") for name in ("memory_on", "memory_off") if name in specs}
    if len(bounds) != 1 or None in bounds:
        raise DatasheetError(f"{config_path}: rows memory_on and memory_off need one common min to mark")
    return float(bounds.pop())


def plot_memory(runs, corner, temps, out, config=CONFIG, root=None):
    """Both modes side by side; returns the share kept 50 ms on, by (mode, ratio, temp)."""
    limit = memory_limit(config, root)
    figure, axes = plt.subplots(1, len(MEMORY_MODES), figsize=(9.6, 4.6), sharey=True)
    kept = {}
    for axis, (mode, title) in zip(axes, MEMORY_MODES):
        for temp in temps:
            for ratio, _, style in MEMORY_RATIOS:
                time, share, kept[(mode, ratio, temp)] = read_memory(memory_path(runs, corner, temp, mode, ratio),
                                                                      mode, ratio)
                axis.plot(time, share, style, color=MEMORY_TEMPS.get(temp, "tab:green"), linewidth=1)
        axis.axvline(MEMORY_READ_S * 1e3, color="0.6", linewidth=0.8, linestyle=":")
        axis.set_title(title, fontsize=9)
        axis.set_xlabel("time after the reference (ms)")
        axis.grid(True, linewidth=0.3)
    axes[0].axhline(limit, color=LIMIT_COLOUR, linewidth=1.5)
    axes[0].annotate(f"memory rows, {limit:g} % at 50 ms", (MEMORY_READ_S * 1e3 + 5, limit + 1.5),
                     color=LIMIT_COLOUR, fontsize=7)
    axes[0].set_ylabel("share of out - ref kept (%)")

    handles = [Line2D([], [], color=MEMORY_TEMPS.get(temp, "tab:green"), label=f"{corner}, {temp} C") for temp in temps]
    handles += [Line2D([], [], color="0.4", linestyle=style, label=f"{name} step at 1 nA")
                for _, name, style in MEMORY_RATIOS]
    axes[0].legend(handles=handles, fontsize=8, loc="lower left")
    source = run_source(runs)
    figure.suptitle(f"GOLAR memory of a change, {corner} process at 0 to 70 C\n{source}", fontsize=10)
    figure.tight_layout()
    save(figure, out)
    return kept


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
    steps.add_argument("--config", default=CONFIG, help=f"configuration of the overshoot limits (default {CONFIG})")
    steps.add_argument("--out", required=True)
    events = commands.add_parser("events", help="the events sequence from the events_curve runs")
    events.add_argument("--runs", required=True, help="folder of the events_curve_CORNER run folders")
    events.add_argument("--corners", default="ss_hot ff_cold", help="corners, with spaces or commas between them")
    events.add_argument("--out", required=True)
    memory = commands.add_parser("memory", help="share of out - ref kept after a step, from one memory_curve run")
    memory.add_argument("--runs", required=True, help="the memory_curve run folder, swept with --at temp=...")
    memory.add_argument("--corner", default="tt", help="the corner of the run (default tt)")
    memory.add_argument("--temps", default="0 27 70", help="temperatures of the sweep in C (default 0 27 70)")
    memory.add_argument("--config", default=CONFIG, help=f"configuration of the memory rows (default {CONFIG})")
    memory.add_argument("--out", required=True)
    light = commands.add_parser("light", help="figures against light from the model sweep")
    light.add_argument("--sweep", required=True, help="sweep.csv of the model sweep")
    light.add_argument("--config", default=CONFIG, help=f"configuration whose row limits are marked (default {CONFIG})")
    light.add_argument("--out", required=True)
    noise = commands.add_parser("noise", help="output noise density from the model and the extracted core")
    noise.add_argument("--noise", required=True, help="noise table of the model sweep")
    noise.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    try:
        if args.figure in ("steps", "events"):
            corners = args.corners.replace(",", " ").split()
            if not corners:
                raise DatasheetError("no corners")
            if args.figure == "steps":
                plot_steps(args.runs, corners, args.out, args.config)
            else:
                plot_events(args.runs, corners, args.out)
        elif args.figure == "memory":
            temps = args.temps.replace(",", " ").split()
            if not temps:
                raise DatasheetError("no temperatures")
            kept = plot_memory(args.runs, args.corner, temps, args.out, args.config)
            for (mode, ratio, temp), value in kept.items():
                print(f"datasheet.curves: {mode} mode, light ratio {ratio}, {args.corner} at {temp} C: "
                      f"{value:.1f} % kept 50 ms on")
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
