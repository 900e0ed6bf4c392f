"""Model parameters from open-loop runs of the core netlist, at one corner and light level."""

import math
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from measure import wrdata
from model.receptor import Parameters

Q_ELECTRON = 1.602176634e-19
BOLTZMANN = 1.380649e-23

# held nodes: a 0 V source in series with 1 F keeps the operating point and shorts the node above 1 Hz
HOLD_F = "1"

# The element pair conducts nearly nothing at zero drive and its n-well floats, so with adapt low
# the DC solution of vf and of the well rests on gmin, and ngspice's operating point failed at the
# cold corners. Large inductors from vo and from the well to vf put the receptor in its adapted
# state at DC (vf = vo, well on vf). They are 6e15 Ohm at 1 Hz, far above C1 and the well's
# junctions there, so no admittance or step in these runs sees them.
ADAPTED_H = "1e15"


def adapted(tag, vo, vf, well):
    """The two DC shorts of the adapted state, as deck lines."""
    return f"Ladapted{tag} {vo} {vf} {ADAPTED_H}\nLwell{tag} {well} {vf} {ADAPTED_H}\n"

# band over which each admittance is fitted as g + j omega C; it spans the loop's poles
FIT_BAND = (10.0, 10e3)

# a lumped element that misses its admittance by more than this over the band is not a lumped element
FIT_TOLERANCE = 0.05

# An element whose misfit stays below this fraction of its node's own admittance changes no
# current the model solves for. Without wiring, the schematic's pd-to-vo coupling is about
# 0.07 fF and carries a second-order term from the cascode that misses g + j omega C by 7 %
# at 10 kHz, yet that is a few parts per million of pd's own admittance.
NEGLIGIBLE_FRACTION = 1e-3

NODE_NAMES = {"p": "pd", "f": "vf", "o": "vo"}

SWEEP_STEP = 0.5e-3

PORTS = ["vdd", "vss", "iref", "pd", "pd_amp", "out", "ref", "ibias", "adapt", "slow"]
SWEEP_SPAN = 5e-3


class SimulationError(RuntimeError):
    """An ngspice run failed, or left output that cannot be read."""


@dataclass
class Run:
    """Where and with what a group of decks runs."""

    folder: Path
    header: Path
    netlist: Path
    photodiode: Path
    temp_c: float
    iref: float = 5e-9
    cout: float = 0.5e-12


# probe copy of the core

def probe_netlist(text):
    """The core's subcircuit again as golar_core_probe, with vf and vo brought out as ports.

    Magic labels vf and vo in the top cell, and the schematic names them in the
    core, so both views carry the two nets by name.
    """
    lines = text.splitlines()
    start = None
    for index, line in enumerate(lines):
        if re.match(r"\s*\.subckt\s+golar_core\s", line, re.IGNORECASE):
            start = index
            break
    if start is None:
        raise SimulationError("the netlist has no .subckt golar_core")

    header = lines[start]
    end = start + 1
    while end < len(lines) and lines[end].lstrip().startswith("+"):
        header += " " + lines[end].lstrip()[1:]
        end += 1
    ports = header.split()[2:]
    if ports != PORTS:
        raise SimulationError(f"golar_core has ports {' '.join(ports)}, not {' '.join(PORTS)}")

    body = []
    for line in lines[end:]:
        if re.match(r"\s*\.ends\b", line, re.IGNORECASE):
            break
        body.append(line)
    else:
        raise SimulationError("golar_core has no .ends")

    nets = set()
    for line in body:
        fields = line.split()
        if fields and fields[0][0].lower() in "xcrmd":
            nets.update(fields[1:5])
    for net in ("vf", "vo"):
        if net not in nets:
            raise SimulationError(f"golar_core has no net named {net}")

    return "\n".join(
        [f".subckt golar_core_probe {' '.join(PORTS)} vf vo", *body, ".ends golar_core_probe", ""]
    )


# decks

def _head(run, title):
    return "\n".join([
        f"* {title}",
        f".include {run.header}",
        f".include {run.netlist}",
        ".include probe.spice",
        f".include {run.photodiode}",
        ".option gmin=1e-15",
        "",
        "Vdd vdd 0 {vdd}",
        "",
    ])


def _bias(tag, run):
    return (
        f"Iref{tag} vdd iref{tag} {run.iref:.6g}\n"
        f"Rref{tag} iref{tag} 0 10G\n"
        f"Cref{tag} iref{tag} 0 0.1p\n"
    )


def _hold(name, node, ac=0):
    source = f"V{name} {node} {node}_held dc 0 ac {ac}" if ac else f"V{name} {node} {node}_held 0"
    return f"{source}\nC{name} {node}_held 0 {HOLD_F}\n"


def op_deck(run, light_na):
    """Closed loop at DC, for the operating point that every open-loop run is held at."""
    return _head(run, "GOLAR model: operating point") + f"""Vlight light 0 {light_na:.6g}
Xpd pd 0 light golar_photodiode
{_bias("", run)}Xdut vdd 0 iref pd pd out ref ibias 0 0 vf vo golar_core_probe
Cout out 0 {run.cout:.6g}
{adapted("", "vo", "vf", "xdut.well")}
.control
set num_threads=1
op
echo "pd = $&v(pd)"
echo "vf = $&v(vf)"
echo "vo = $&v(vo)"
echo "out = $&v(out)"
echo "light = $&i(v.xpd.vlight)"
echo "dark = $&i(v.xpd.vdark)"
.endc
.end
"""


def open_loop_deck(run, light_na, op):
    """Every open-loop run at one level, each fixture an instance of its own.

    Fixtures p, f and o hold all three loop nodes with 1 F to ground and drive
    one of them, which gives one column of the admittance matrix each; out of
    fixture o gives the follower. Fixture s holds pd and forces vf for the
    feedback transistor's DC sweeps. Fixture n feeds pd a noiseless current and
    reads the short-circuit noise currents at pd and vo. The whole channel runs
    in a deck of its own (closed_loop_deck): with every fixture in one matrix the
    operating point failed at the cold corners, though each fixture alone converged.
    """
    vp, vf = op["pd"], op["vf"]
    current = op["light"] + op["dark"]
    deck = _head(run, "GOLAR model: open-loop runs of the core") + f"Vlight light 0 {light_na:.6g}\n\n"

    for drive in "pfo":
        deck += f"* drive {drive}\n"
        deck += f"Xpd_{drive} p_{drive} 0 light golar_photodiode\n"
        deck += _bias(f"_{drive}", run)
        deck += f"Xdut_{drive} vdd 0 iref_{drive} p_{drive} p_{drive} out_{drive} ref_{drive} ibias_{drive} 0 0 f_{drive} o_{drive} golar_core_probe\n"
        deck += f"Cout_{drive} out_{drive} 0 {run.cout:.6g}\n"
        deck += adapted(f"_{drive}", f"o_{drive}", f"f_{drive}", f"xdut_{drive}.well")
        for node in "pfo":
            deck += _hold(f"{node}_{drive}", f"{node}_{drive}", ac=1 if node == drive else 0)
        deck += "\n"

    deck += "* feedback transistor sweeps\n"
    deck += _bias("_s", run)
    deck += "Xdut_s vdd 0 iref_s p_s a_s out_s ref_s ibias_s 0 0 f_s o_s golar_core_probe\n"
    deck += f"Cout_s out_s 0 {run.cout:.6g}\n"
    deck += f"Vp_s p_s 0 {vp:.9g}\nVa_s a_s 0 {vp:.9g}\nVf_s f_s 0 {vf:.9g}\n\n"

    deck += "* noise with pd fed by a noiseless current\n"
    deck += _bias("_n", run)
    deck += f"In_n p_n 0 dc {current:.9g} ac 1\n"
    deck += "Xdut_n vdd 0 iref_n p_n p_n out_n ref_n ibias_n 0 0 f_n o_n golar_core_probe\n"
    deck += f"Cout_n out_n 0 {run.cout:.6g}\n"
    deck += adapted("_n", "o_n", "f_n", "xdut_n.well")
    for node in "pfo":
        deck += _hold(f"{node}_n", f"{node}_n")
    deck += "Hp_n noise_p 0 Vp_n 1\nHo_n noise_o 0 Vo_n 1\n\n"

    low, high = vf - SWEEP_SPAN, vf + SWEEP_SPAN
    low_p, high_p = vp - SWEEP_SPAN, vp + SWEEP_SPAN
    deck += f"""
.control
set num_threads=1
set wr_vecnames
set wr_singlescale

ac dec 20 1 100k
wrdata admittance.txt i(vp_p) i(vf_p) i(vo_p) i(vf_f) i(vp_f) i(vo_f) i(vo_o) i(vp_o) i(vf_o) v(out_o) v(o_o)

dc Vf_s {low:.9g} {high:.9g} {SWEEP_STEP:.9g}
wrdata sweep_vf.txt i(vp_s)
dc Vp_s {low_p:.9g} {high_p:.9g} {SWEEP_STEP:.9g}
wrdata sweep_vp.txt i(vp_s)

noise v(noise_p) In_n dec 10 1 10k
setplot previous
wrdata noise_pd.txt onoise_spectrum
noise v(noise_o) In_n dec 10 1 10k
setplot previous
wrdata noise_vo.txt onoise_spectrum
.endc
.end
"""
    return deck


def closed_loop_deck(run, light_na):
    """The whole core with its photodiode, for the closed-loop .ac and .noise."""
    return _head(run, "GOLAR model: closed-loop runs of the core") + f"""Vlight light 0 dc {light_na:.6g} ac 1
Xpd pd 0 light golar_photodiode
{_bias("", run)}Xdut vdd 0 iref pd pd out ref ibias 0 0 golar_core
Cout out 0 {run.cout:.6g}
{adapted("", "xdut.vo", "xdut.vf", "xdut.well")}
.control
set num_threads=1
set wr_vecnames
set wr_singlescale

ac dec 20 1 100k
wrdata closed_loop.txt v(out) i(v.xpd.vlight)

noise v(out) Vlight dec 20 1 10k
setplot previous
wrdata closed_noise.txt onoise_spectrum
.endc
.end
"""


# running

def ngspice(folder, name, deck):
    """Run one deck in batch; any error, or a missing output named in it, is a SimulationError."""
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(deck)
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(
            ["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=handle, stderr=subprocess.STDOUT
        )
    text = log.read_text(errors="replace")
    # after source stepping ngspice falls back on a transient, whose end is no operating point
    if re.search(r"source stepping failed", text, re.IGNORECASE):
        raise SimulationError(f"{name}.sp: no operating point, source stepping failed")
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited {result.returncode} on {name}.sp: {_first_error(text)}")
    for line in text.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "fatal" in lowered or "singular matrix" in lowered:
            raise SimulationError(f"{name}.sp: {line.strip()}")
    for output in re.findall(r"^wrdata\s+(\S+)", deck, re.MULTILINE):
        if not (folder / output).is_file():
            raise SimulationError(f"{name}.sp wrote no {output}: {_first_error(text)}")
    return text


def _first_error(text):
    for line in text.splitlines():
        if "error" in line.lower():
            return line.strip()
    return "no error line in its log"


def read_echoes(text, names):
    """Values echoed as 'name = number'; each must appear once and be finite."""
    values = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise SimulationError(f"the log gives {len(found)} values of {name}, not one")
        try:
            value = float(found[0])
        except ValueError:
            raise SimulationError(f"{name} = {found[0]} is not a number") from None
        if not math.isfinite(value):
            raise SimulationError(f"{name} is {value}")
        values[name] = value
    return values


def operating_point(run, light_na):
    folder = Path(run.folder)
    (folder / "probe.spice").write_text(probe_netlist(Path(run.netlist).read_text()))
    text = ngspice(folder, "op", op_deck(run, light_na))
    op = read_echoes(text, ["pd", "vf", "vo", "out", "light", "dark"])

    # ngspice gives the photodiode's currents as they flow through its sources, light out of pd
    op["light"], op["dark"] = abs(op["light"]), abs(op["dark"])
    if op["light"] <= 0:
        raise SimulationError("no light current at the operating point")
    return op


# reading the open-loop runs

def _columns(path, names):
    data = wrdata.read(path)
    freq = wrdata.scale(data)
    columns = [np.asarray(wrdata.vector(data, name, str(path))) for name in names]
    for name, column in zip(names, columns):
        if not np.all(np.isfinite(column)):
            raise SimulationError(f"{path.name}: {name} is not finite everywhere")
    return np.asarray(freq, dtype=float), columns


def fit_element(freq, admittance, name, own=None):
    """Conductance and capacitance of y = g + j omega C over the fit band.

    Least squares on the relative error, so the conductance is taken where it
    is not hidden under the capacitance (the follower gives vo a small negative
    conductance near 10 kHz, far below omega C there). own is the admittance of
    the node the element enters; an element that misses its fit by less than
    NEGLIGIBLE_FRACTION of it is kept as fitted.
    """
    band = (freq >= FIT_BAND[0]) & (freq <= FIT_BAND[1])
    if np.count_nonzero(band) < 5:
        raise SimulationError(f"{name}: fewer than five frequencies in the fit band")
    omega = 2 * np.pi * freq[band]
    y = admittance[band]
    weight = 1 / np.abs(y) ** 2
    conductance = float(np.sum(weight * y.real) / np.sum(weight))
    capacitance = float(np.sum(weight * omega * y.imag) / np.sum(weight * omega**2))
    model = conductance + 1j * omega * capacitance
    miss = float(np.max(np.abs(y - model) / np.abs(y)))
    if miss <= FIT_TOLERANCE:
        return conductance, capacitance

    if own is not None:
        own = np.asarray(own)
        if own.shape != np.shape(admittance) or not np.all(np.isfinite(own)) or np.any(own[band] == 0):
            raise SimulationError(f"{name}: the node's own admittance is missing or not finite")
        share = float(np.max(np.abs(y - model) / np.abs(own[band])))
        if share < NEGLIGIBLE_FRACTION:
            return conductance, capacitance
        raise SimulationError(
            f"{name} is not g + j omega C over the band: misses by {miss:.1%}, "
            f"{share:.2%} of the node's own admittance"
        )
    raise SimulationError(f"{name} is not g + j omega C over the band: misses by {miss:.1%}")


def slope(path, name, at):
    """dI/dV and I at a point of a DC sweep, from a quadratic over the points around it."""
    data = wrdata.read(path)
    voltage = np.asarray(wrdata.scale(data), dtype=float)
    current = np.asarray(wrdata.vector(data, name, str(path)), dtype=float)
    if voltage.size < 5 or not np.all(np.isfinite(current)):
        raise SimulationError(f"{path.name}: too few or non-finite points")
    if not voltage[0] < at < voltage[-1]:
        raise SimulationError(f"{path.name}: {at:.4g} V lies outside the sweep")
    # the seven points nearest the operating point keep the cubic of an exponential out of the slope
    nearest = np.sort(np.argsort(np.abs(voltage - at))[:7])
    coefficients = np.polyfit(voltage[nearest] - at, current[nearest], 2)
    return float(coefficients[1]), float(coefficients[2])


def parameters(run, light_na, op, corner):
    """Parameters of the model at one level, from the files of open_loop_deck."""
    folder = Path(run.folder)
    names = ["i(vp_p)", "i(vf_p)", "i(vo_p)", "i(vf_f)", "i(vp_f)", "i(vo_f)",
             "i(vo_o)", "i(vp_o)", "i(vf_o)", "v(out_o)", "v(o_o)"]
    freq, columns = _columns(folder / "admittance.txt", names)
    current = dict(zip(names, columns))

    # a held node's source carries the current that leaves the node, so Y = -i
    def y(node, drive):
        return -current[f"i(v{node}_{drive})"]

    # every one of the nine must be a single element, though Y(pd, vf) and Y(vf, vo) only check the others
    fitted = {(node, drive): fit_element(freq, y(node, drive), f"Y({NODE_NAMES[node]}, {NODE_NAMES[drive]})",
                                         own=None if node == drive else y(node, node))
              for node in "pfo" for drive in "pfo"}
    capacitance = {key: value[1] for key, value in fitted.items()}

    # Each coupling is taken as the node it enters sees it. The reverse direction
    # differs by a device's transcapacitance: vo into vf through C2 sets A', and
    # vf into vo is about 4 % larger at tt through the element pair's channels.
    clead = -capacitance["f", "p"]
    cpo = -capacitance["p", "o"]
    c2 = -capacitance["f", "o"]
    gel = -float(y("f", "o")[0].real)
    gm = fitted["o", "p"][0]
    go = fitted["o", "o"][0] - gel
    cm_fb = -capacitance["p", "f"] - clead
    cm_amp = -capacitance["o", "p"] - cpo
    cm_el = -capacitance["o", "f"] - c2
    gm_el = -float(y("o", "f")[0].real) - gel

    # feedback transistor, DC
    # the held source takes the transistor's current, so it rises with vf and falls with pd
    gmf, _ = slope(folder / "sweep_vf.txt", "i(vp_s)", op["vf"])
    gs, _ = slope(folder / "sweep_vp.txt", "i(vp_s)", op["pd"])
    gs = -gs

    follower = current["v(out_o)"] / current["v(o_o)"]
    af = float(np.abs(follower[0]))
    ff = _pole_hz(freq, follower)

    noise_freq, (noise_pd,) = _columns(folder / "noise_pd.txt", ["onoise_spectrum"])
    noise_freq_o, (noise_vo,) = _columns(folder / "noise_vo.txt", ["onoise_spectrum"])
    if noise_freq.shape != noise_freq_o.shape or np.any(noise_freq != noise_freq_o):
        raise SimulationError("the two noise runs have different frequencies")

    return Parameters(
        corner=corner,
        light=op["light"],
        dark=op["dark"],
        temp_c=run.temp_c,
        gmf=gmf,
        gs=gs,
        cp=capacitance["p", "p"] - clead - cpo,
        clead=clead,
        cpo=cpo,
        c1=capacitance["f", "f"] - c2 - clead,
        c2=c2,
        gel=gel,
        gm=gm,
        go=go,
        co=capacitance["o", "o"] - c2 - cpo,
        af=af,
        ff=ff,
        noise_f=noise_freq,
        s_fb=np.asarray(noise_pd, dtype=float) ** 2,
        s_amp=np.asarray(noise_vo, dtype=float) ** 2,
        cm_fb=cm_fb,
        cm_amp=cm_amp,
        cm_el=cm_el,
        gm_el=gm_el,
    )


def _pole_hz(freq, response):
    """Frequency where a one-pole response has fallen 3 dB from its low-frequency value."""
    magnitude = np.abs(response) / np.abs(response[0])
    below = np.flatnonzero(magnitude < 1 / np.sqrt(2))
    if below.size == 0:
        # one pole beyond the sweep: take it from the phase at the top
        phase = -np.angle(response[-1] / response[0])
        if not 0 < phase < np.pi / 2:
            raise SimulationError("the follower's phase at the top of the sweep is not that of one pole")
        return float(freq[-1] / np.tan(phase))
    n = below[0]
    return float(np.interp(1 / np.sqrt(2), [magnitude[n], magnitude[n - 1]], [freq[n], freq[n - 1]]))
