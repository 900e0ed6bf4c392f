"""Model bench: the model's figures at one corner and its bandwidth against the transistors."""

import argparse
import csv
import json
import math
import os
import sys
from pathlib import Path

import numpy as np

from measure import MeasureError, wrdata
from measure.bandwidth import bandwidth_hz, gain_db_at
from measure.noise import contrast_pct
from measure.overshoot import overshoot_pct
from model import extract, receptor

F_REF = 20.0
NOISE_BAND = (1.0, 10e3)

BENCH_LEVELS_NA = (0.1, 0.02)
SWEEP_LEVELS_NA = (0.02, 0.05, 0.1, 0.2, 0.5, 1, 2, 5, 10, 20)

FIGURES = ("gain_light_vpdec", "gain_diode_vpdec", "bw_hz", "f0_hz", "q", "os_up_pct", "os_down_pct", "noise_pct")
SIM_FIGURES = ("sim_gain_light_vpdec", "sim_gain_diode_vpdec", "sim_bw_hz", "sim_noise_pct", "sim_os_up_pct", "sim_os_down_pct")


def environment():
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_CORNER")
               if not os.environ.get(name)]
    if missing:
        raise extract.SimulationError(f"not run by signoff: {' '.join(missing)} unset")
    return (
        extract.Run(
            folder=Path(os.environ["SIGNOFF_DIR"]),
            header=Path(os.environ["SIGNOFF_HEADER"]).resolve(),
            netlist=Path(os.environ["SIGNOFF_NETLIST"]).resolve(),
            photodiode=Path("benches/photodiode.spice").resolve(),
            temp_c=float(os.environ["SIGNOFF_TEMP"]),
        ),
        os.environ["SIGNOFF_CORNER"],
    )


def level_folder(run, light_na):
    folder = run.folder / f"light_{light_na:g}n"
    folder.mkdir(parents=True, exist_ok=True)
    return extract.Run(**{**vars(run), "folder": folder})


def model_level(run, corner, light_na, closed_loop):
    """Parameters and figures of the model at one level, from the open-loop runs."""
    run = level_folder(run, light_na)
    op = extract.operating_point(run, light_na)
    extract.ngspice(run.folder, "open_loop", extract.open_loop_deck(run, light_na, op))
    if closed_loop:
        extract.ngspice(run.folder, "closed_loop", extract.closed_loop_deck(run, light_na))
    parameters = extract.parameters(run, light_na, op, corner)

    # a record of what the figures came from, for the datasheet; nothing reads it back
    scalars = {name: value for name, value in vars(parameters).items() if not isinstance(value, np.ndarray)}
    (run.folder / "parameters.json").write_text(json.dumps({**scalars, "operating_point": op}, indent=1) + "\n")
    return run, parameters, receptor.figures(parameters)


# the whole channel at the same level

def closed_loop_figures(run, parameters):
    """Gain, bandwidth and contrast noise of the extracted channel from its own .ac and .noise."""
    data = wrdata.read(run.folder / "closed_loop.txt")
    freq = np.asarray(wrdata.scale(data), dtype=float)
    response = np.asarray(wrdata.vector(data, "v(out)"))
    noise = wrdata.read(run.folder / "closed_noise.txt")
    noise_freq = np.asarray(wrdata.scale(noise), dtype=float)
    onoise = np.asarray(wrdata.vector(noise, "onoise_spectrum"), dtype=float)

    # the light source is in nA
    per_ampere = 10 ** (gain_db_at(freq, response, F_REF) / 20) * 1e9
    diode = parameters.light + parameters.dark
    return {
        "sim_gain_light_vpdec": per_ampere * parameters.light * math.log(10),
        "sim_gain_diode_vpdec": per_ampere * diode * math.log(10),
        "sim_bw_hz": bandwidth_hz(freq, response, F_REF),
        "sim_noise_pct": contrast_pct(noise_freq, onoise, freq, response * 1e9, F_REF, parameters.light, *NOISE_BAND),
    }


def step_deck(run, light_na, ratio, record):
    """The overshoot bench's step, at any level and with a record that scales with the loop."""
    stepped = light_na * ratio
    return f"""* GOLAR model: light step on the whole channel
.include {run.header}
.include {run.netlist}
.include {run.photodiode}
.option gmin=1e-15

Vdd vdd 0 {{vdd}}
Vlight light 0 pwl 0 {light_na:.6g} 2m {light_na:.6g} 2.001m {stepped:.6g}
Xpd pd 0 light golar_photodiode
Iref vdd iref {run.iref:.6g}
Rref iref 0 10G
Cref iref 0 0.1p
Xdut vdd 0 iref pd pd out ref ibias 0 0 golar_core
Cout out 0 {run.cout:.6g}
{extract.adapted("", "xdut.vo", "xdut.vf", "xdut.well")}
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran 5u {record:.6g} 0 5u
wrdata step.txt v(out)
.endc
.end
"""


def step_overshoots(run, light_na):
    """Overshoot of the extracted channel on +20 % and -20 % steps, as the overshoot bench reads it."""
    # the overshoot bench's 12 ms after the step and 4 ms of ringing hold at 100 pA and above
    scale = max(1.0, 0.1 / light_na)
    figures = {}
    for key, ratio in (("sim_os_up_pct", 1.2), ("sim_os_down_pct", 0.8)):
        folder = run.folder / f"step_{ratio:g}"
        folder.mkdir(exist_ok=True)
        extract.ngspice(folder, "step", step_deck(run, light_na, ratio, 2e-3 + 12e-3 * scale))
        data = wrdata.read(folder / "step.txt")
        time = np.asarray(wrdata.scale(data), dtype=float)
        out = np.asarray(wrdata.vector(data, "v(out)"), dtype=float)
        figures[key] = overshoot_pct(time, out, 2e-3, 2e-3 + 4e-3 * scale, tau_min=5e-3 * scale)
    return figures


# printing

def say(name, value):
    if not math.isfinite(value):
        raise extract.SimulationError(f"{name} came out {value}")
    print(f"{name} = {value:.6g}")


def level_tag(light_na):
    return f"{light_na * 1000:g}p" if light_na < 1 else f"{light_na:g}n"


def tagged(name, tag):
    """gain_light_vpdec at 100 pA is gain_light_100p_vpdec; a name without a unit takes the tag last."""
    stem, _, unit = name.rpartition("_")
    if unit in ("vpdec", "hz", "pct"):
        return f"{stem}_{tag}_{unit}"
    return f"{name}_{tag}"


def bench(run, corner):
    """At 100 pA the model against the channel's own .ac; at 20 pA the model alone."""
    for light_na in BENCH_LEVELS_NA:
        tag = level_tag(light_na)
        closed = light_na == 0.1
        level_run, parameters, figures = model_level(run, corner, light_na, closed)
        for name in (*FIGURES, "a_prime", "kappa"):
            say(tagged(name, tag), figures[name])
        if closed:
            sim = closed_loop_figures(level_run, parameters)
            say(tagged("sim_bw_hz", tag), sim["sim_bw_hz"])
            say("bw_error_pct", 100 * (figures["bw_hz"] - sim["sim_bw_hz"]) / sim["sim_bw_hz"])


def sweep(run, corner):
    """Model and channel at every level of the light range; a failed level is recorded, not skipped."""
    rows = []
    failed = 0
    for light_na in SWEEP_LEVELS_NA:
        row = {"corner": corner, "light_a": f"{light_na * 1e-9:.6g}", "dark_a": "", "status": "ok"}
        try:
            level_run, parameters, figures = model_level(run, corner, light_na, True)
            row["dark_a"] = parameters.dark
            row.update({name: figures[name] for name in FIGURES})
            row.update(closed_loop_figures(level_run, parameters))
            row.update(step_overshoots(level_run, light_na))
            if light_na == 0.1:
                noise_table(level_run, parameters, run.folder / f"noise_{corner}_100p.csv")
        except (extract.SimulationError, receptor.ModelError, MeasureError, OSError) as error:
            row["status"] = " ".join(str(error).split())
            failed += 1
        rows.append(row)
        print(f"{corner} {level_tag(light_na)}: {row['status']}", file=sys.stderr)

    columns = ["corner", "light_a", "dark_a", "status", *FIGURES, *SIM_FIGURES]
    with open(run.folder / "sweep.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, columns, restval="")
        writer.writeheader()
        writer.writerows(rows)
    say("failed_levels", failed)
    return failed


def noise_table(run, parameters, path):
    """Output noise density at one level: the model's parts and the channel's own .noise."""
    noise = wrdata.read(run.folder / "closed_noise.txt")
    freq = np.asarray(wrdata.scale(noise), dtype=float)
    sim = np.asarray(wrdata.vector(noise, "onoise_spectrum"), dtype=float)
    parts = receptor.noise_parts(parameters, freq)
    total = np.sqrt(sum(np.asarray(part) ** 2 for part in parts.values()))
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["freq_hz", "model_out", "model_shot", "model_feedback", "model_amplifier", "sim_out"])
        for k, f in enumerate(freq):
            writer.writerow([f"{f:.6g}", f"{total[k]:.6g}", f"{parts['shot'][k]:.6g}",
                             f"{parts['feedback'][k]:.6g}", f"{parts['amplifier'][k]:.6g}", f"{sim[k]:.6g}"])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.bench", description=__doc__)
    parser.add_argument("--sweep", action="store_true", help="every level of the light range, tables into $SIGNOFF_DIR")
    args = parser.parse_args(argv)
    try:
        run, corner = environment()
        if args.sweep:
            return 1 if sweep(run, corner) else 0
        bench(run, corner)
    except (extract.SimulationError, receptor.ModelError, MeasureError, OSError) as error:
        print(f"model bench: {' '.join(str(error).split())}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
