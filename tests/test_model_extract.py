import dataclasses
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError, wrdata
from model import bench, extract, receptor

ROOT = Path(__file__).resolve().parent.parent

TRUE = receptor.Parameters(
    corner="tt", light=100e-12, dark=2e-12, temp_c=27.0,
    gmf=2.9e-9, gs=3.6e-9, cp=1.05e-12, clead=0.22e-12, cpo=0.5e-15,
    c1=3.06e-12, c2=0.22e-12, gel=1.7e-14, gm=1.02e-7, go=8.7e-11, co=1.38e-12,
    af=0.84, ff=53e3,
    noise_f=np.logspace(0, 4, 41), s_fb=np.full(41, 7.5e-29), s_amp=np.full(41, 7.5e-27),
)
OP = {"pd": 0.359, "vf": 0.642, "vo": 0.642, "out": 0.349, "light": 100e-12, "dark": 2e-12}
NODES = "pfo"
ADMITTANCE_COLUMNS = [f"i(v{node}_{drive})" for drive in NODES for node in NODES] + ["v(out_o)", "v(o_o)"]


def write_runs(folder, p=TRUE, op=OP):
    """The files of open_loop_deck, as ngspice would leave them for a circuit that is exactly p."""
    freq = np.logspace(0, 5, 101)
    columns = {"frequency": freq}
    matrices = [receptor.admittance(p, 2j * np.pi * f) for f in freq]
    for drive in NODES:
        for node in NODES:
            # a held node's source carries the current that leaves it
            columns[f"i(v{node}_{drive})"] = np.array([-y[NODES.index(node), NODES.index(drive)] for y in matrices])
    columns["v(out_o)"] = p.af / (1 + 1j * freq / p.ff)
    columns["v(o_o)"] = np.ones_like(freq) + 0j
    wrdata.write(folder / "admittance.txt", columns)

    current = p.light + p.dark
    vf = op["vf"] + np.linspace(-5e-3, 5e-3, 21)
    wrdata.write(folder / "sweep_vf.txt", {"v-sweep": vf, "i(vp_s)": current * np.exp(p.gmf / current * (vf - op["vf"]))})
    vp = op["pd"] + np.linspace(-5e-3, 5e-3, 21)
    wrdata.write(folder / "sweep_vp.txt", {"v-sweep": vp, "i(vp_s)": current * np.exp(-p.gs / current * (vp - op["pd"]))})

    wrdata.write(folder / "noise_pd.txt", {"frequency": p.noise_f, "onoise_spectrum": np.sqrt(p.s_fb)})
    wrdata.write(folder / "noise_vo.txt", {"frequency": p.noise_f, "onoise_spectrum": np.sqrt(p.s_amp)})


def rewrite_admittance(folder, name, change):
    """Replace one column of admittance.txt by change(freq, column)."""
    data = wrdata.read(folder / "admittance.txt")
    freq = np.asarray(wrdata.scale(data), dtype=float)
    columns = {"frequency": freq}
    columns.update({column: np.asarray(wrdata.vector(data, column)) for column in ADMITTANCE_COLUMNS})
    columns[name] = change(freq, columns[name])
    wrdata.write(folder / "admittance.txt", columns)


def run_in(folder):
    return extract.Run(folder=folder, header=folder / "header.spice", netlist=folder / "cells.spice",
                       photodiode=ROOT / "benches/photodiode.spice", temp_c=27.0)


# parameters from the open-loop files

def test_every_parameter_comes_back_from_a_circuit_that_is_exactly_the_model(tmp_path):
    write_runs(tmp_path)
    found = extract.parameters(run_in(tmp_path), 0.1, OP, "tt")
    for field in ("gmf", "gs", "cp", "clead", "cpo", "c1", "c2", "gel", "gm", "go", "co", "af", "ff"):
        assert getattr(found, field) == pytest.approx(getattr(TRUE, field), rel=5e-3), field
    assert found.s_fb == pytest.approx(TRUE.s_fb, rel=1e-6)
    assert found.s_amp == pytest.approx(TRUE.s_amp, rel=1e-6)


def test_unequal_capacitances_are_not_swapped(tmp_path):
    p = dataclasses.replace(TRUE, c1=4.0e-12, c2=0.3e-12, clead=0.15e-12, co=2.0e-12, cp=0.8e-12)
    write_runs(tmp_path, p)
    found = extract.parameters(run_in(tmp_path), 0.1, OP, "tt")
    for field in ("c1", "c2", "clead", "co", "cp"):
        assert getattr(found, field) == pytest.approx(getattr(p, field), rel=5e-3), field


def test_each_direction_of_a_coupling_keeps_its_own_transcapacitance(tmp_path):
    p = dataclasses.replace(TRUE, cm_fb=-1e-15, cm_amp=37e-15, cm_el=10e-15, gm_el=6e-15)
    write_runs(tmp_path, p)
    found = extract.parameters(run_in(tmp_path), 0.1, OP, "tt")
    for field in ("c2", "clead", "cpo", "cm_amp", "cm_el"):
        assert getattr(found, field) == pytest.approx(getattr(p, field), rel=5e-3), field
    assert found.cm_fb == pytest.approx(p.cm_fb, abs=0.02e-15)
    assert found.gm_el == pytest.approx(p.gm_el, rel=0.02)


def test_the_coupling_into_vf_sets_the_gain_and_not_the_one_back(tmp_path):
    # The reverse coupling larger by 10 %, as the element pair's channels make it, must leave A'
    # and the gain alone; read the wrong way round, the gain would fall by 10 %.
    p = dataclasses.replace(TRUE, cm_el=0.1 * TRUE.c2)
    write_runs(tmp_path, p)
    found = extract.parameters(run_in(tmp_path), 0.1, OP, "tt")
    assert found.c2 == pytest.approx(TRUE.c2, rel=1e-3)
    assert abs(receptor.transfer(found, 20.0)) == pytest.approx(abs(receptor.transfer(p, 20.0)), rel=1e-3)
    swapped = dataclasses.replace(found, c2=found.c2 + found.cm_el, cm_el=-found.cm_el)
    assert abs(receptor.transfer(swapped, 20.0)) < 0.95 * abs(receptor.transfer(p, 20.0))


def test_a_follower_pole_beyond_the_sweep_is_read_from_its_phase(tmp_path):
    p = dataclasses.replace(TRUE, ff=400e3)
    write_runs(tmp_path, p)
    assert extract.parameters(run_in(tmp_path), 0.1, OP, "tt").ff == pytest.approx(400e3, rel=1e-3)


@pytest.mark.parametrize("name", ["admittance.txt", "sweep_vf.txt", "sweep_vp.txt", "noise_pd.txt", "noise_vo.txt"])
def test_a_missing_run_fails(tmp_path, name):
    write_runs(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises((extract.SimulationError, MeasureError)):
        extract.parameters(run_in(tmp_path), 0.1, OP, "tt")


def test_a_garbled_run_fails(tmp_path):
    write_runs(tmp_path)
    text = (tmp_path / "admittance.txt").read_text().splitlines()
    text[20] = text[20].replace("e-", "x-", 1)
    (tmp_path / "admittance.txt").write_text("\n".join(text) + "\n")
    with pytest.raises((extract.SimulationError, MeasureError)):
        extract.parameters(run_in(tmp_path), 0.1, OP, "tt")


def test_an_admittance_that_is_not_one_element_fails(tmp_path):
    freq = np.logspace(0, 5, 101)
    omega = 2 * np.pi * freq
    with pytest.raises(extract.SimulationError, match="not g"):
        extract.fit_element(freq, 1e-9 / (1 + 1j * freq / 300) + 1j * omega * 1e-12, "y")


def test_fit_element_keeps_signs():
    freq = np.logspace(0, 5, 101)
    g, c = extract.fit_element(freq, -2e-9 - 2j * np.pi * freq * 3e-13, "y")
    assert g == pytest.approx(-2e-9, rel=1e-9)
    assert c == pytest.approx(-3e-13, rel=1e-9)


def test_a_tiny_coupling_with_a_second_order_term_is_kept_beside_a_large_node():
    # the schematic's pd-to-vo coupling: 74 aF and a real part rising as f^2
    freq = np.logspace(0, 5, 101)
    omega = 2 * np.pi * freq
    coupling = 3.6e-21 * freq**2 - 1j * omega * 7.4e-17
    own = 3.6e-9 + 1j * omega * 1.5e-12
    with pytest.raises(extract.SimulationError, match="not g"):
        extract.fit_element(freq, coupling, "y")
    g, c = extract.fit_element(freq, coupling, "y", own=own)
    assert c == pytest.approx(-7.4e-17, rel=0.05)
    assert abs(g) < 1e-12


def test_an_element_with_a_pole_still_fails_beside_its_node():
    freq = np.logspace(0, 5, 101)
    omega = 2 * np.pi * freq
    own = 2e-10 + 1j * omega * 1.4e-12
    with pytest.raises(extract.SimulationError, match="node's own admittance"):
        extract.fit_element(freq, 1e-7 / (1 + 1j * freq / 300), "y", own=own)


@pytest.mark.parametrize("own", [np.ones(50, dtype=complex), np.full(101, np.nan, dtype=complex), np.zeros(101, dtype=complex)])
def test_a_broken_node_admittance_fails(own):
    freq = np.logspace(0, 5, 101)
    coupling = 3.6e-21 * freq**2 - 2j * np.pi * freq * 7.4e-17
    with pytest.raises(extract.SimulationError, match="own admittance"):
        extract.fit_element(freq, coupling, "y", own=own)


def test_parameters_come_back_with_the_schematic_coupling_from_pd_to_vo(tmp_path):
    p = dataclasses.replace(TRUE, cpo=7.4e-17)
    write_runs(tmp_path, p)
    rewrite_admittance(tmp_path, "i(vp_o)", lambda freq, column: column - 3.6e-21 * freq**2)
    found = extract.parameters(run_in(tmp_path), 0.1, OP, "tt")
    assert found.cpo == pytest.approx(7.4e-17, rel=0.05)
    for field in ("cp", "c1", "co", "gm", "go"):
        assert getattr(found, field) == pytest.approx(getattr(p, field), rel=5e-3), field


def test_a_pole_in_the_amplifier_transconductance_fails(tmp_path):
    write_runs(tmp_path)
    rewrite_admittance(tmp_path, "i(vo_p)",
                       lambda freq, column: -TRUE.gm / (1 + 1j * freq / 300) + 2j * np.pi * freq * TRUE.cpo)
    with pytest.raises(extract.SimulationError, match=r"Y\(vo, pd\)"):
        extract.parameters(run_in(tmp_path), 0.1, OP, "tt")


def test_slope_of_an_exponential(tmp_path):
    voltage = 0.6 + np.linspace(-5e-3, 5e-3, 21)
    wrdata.write(tmp_path / "s.txt", {"v-sweep": voltage, "i(vp_s)": 1e-10 * np.exp((voltage - 0.6) / 0.032)})
    slope, current = extract.slope(tmp_path / "s.txt", "i(vp_s)", 0.6)
    assert slope == pytest.approx(1e-10 / 0.032, rel=1e-3)
    assert current == pytest.approx(1e-10, rel=1e-6)
    with pytest.raises(extract.SimulationError, match="outside"):
        extract.slope(tmp_path / "s.txt", "i(vp_s)", 0.7)


# the probe copy of the core

NETLIST = """* extracted
.subckt golar_core vdd vss iref pd pd_amp
+ out ref ibias adapt slow
X0 vf vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X1 vf vf vo vo sky130_fd_pr__pfet_01v8 w=0.42 l=2
X2 pd vf vdd vss sky130_fd_pr__nfet_01v8 w=8 l=1
.ends golar_core
"""


def test_probe_brings_out_vf_and_vo():
    text = extract.probe_netlist(NETLIST)
    lines = text.splitlines()
    assert lines[0] == ".subckt golar_core_probe vdd vss iref pd pd_amp out ref ibias adapt slow vf vo"
    assert lines[-1] == ".ends golar_core_probe"
    assert "X2 pd vf vdd vss sky130_fd_pr__nfet_01v8 w=8 l=1" in lines


@pytest.mark.parametrize(
    "broken, message",
    [
        (NETLIST.replace("vf vf vo vo", "vf vf vx vx"), "no net named vo"),
        (NETLIST.replace(".ends golar_core", ""), "no .ends"),
        (NETLIST.replace("+ out ref ibias adapt", "+ out ref ibias adapt extra"), "ports"),
        (NETLIST.replace("+ out ref ibias adapt", "+ out ref adapt ibias"), "ports"),
        ("* nothing\n", "no .subckt golar_core"),
    ],
)
def test_probe_fails_on_a_netlist_it_cannot_serve(broken, message):
    with pytest.raises(extract.SimulationError, match=message):
        extract.probe_netlist(broken)


# ngspice logs

def test_echoes_are_read_once_each():
    assert extract.read_echoes("pd = 0.35\nvf = 6.4e-01\n", ["pd", "vf"]) == {"pd": 0.35, "vf": 0.64}
    for text in ("pd = 0.35\n", "pd = 0.35\npd = 0.36\nvf = 1\n", "pd = nan\nvf = 1\n", "pd = x\nvf = 1\n"):
        with pytest.raises(extract.SimulationError):
            extract.read_echoes(text, ["pd", "vf"])


def test_an_ngspice_error_fails(tmp_path):
    deck = "* broken\nR1 a 0 1k\nXundefined a 0 nosuchcell\n.control\nop\nwrdata out.txt v(a)\n.endc\n.end\n"
    with pytest.raises(extract.SimulationError):
        extract.ngspice(tmp_path, "broken", deck)


def test_a_circuit_without_an_operating_point_fails(tmp_path):
    # 1 + v^2 into 1 Ohm has no real solution, so every stepping fails
    deck = "* no solution\nR1 a 0 1\nB1 0 a I = 1 + v(a)*v(a)\n.control\nop\nwrdata a.txt v(a)\n.endc\n.end\n"
    with pytest.raises(extract.SimulationError, match="no operating point"):
        extract.ngspice(tmp_path, "unsolvable", deck)


def test_a_missing_wrdata_output_fails(tmp_path):
    deck = "* quiet\nR1 a 0 1k\nI1 0 a 1m\n.control\nop\nif 0\nwrdata never.txt v(a)\nend\n.endc\n.end\n"
    with pytest.raises(extract.SimulationError, match="never.txt"):
        extract.ngspice(tmp_path, "quiet", deck)


# the bench

def test_figure_names_carry_the_level_before_the_unit():
    assert bench.tagged("gain_light_vpdec", "100p") == "gain_light_100p_vpdec"
    assert bench.tagged("bw_hz", "20p") == "bw_20p_hz"
    assert bench.tagged("q", "20p") == "q_20p"
    assert bench.tagged("a_prime", "100p") == "a_prime_100p"


def test_the_bench_fails_outside_signoff(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "model.bench"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


def test_the_bench_fails_on_a_netlist_without_the_core(tmp_path):
    (tmp_path / "header.spice").write_text("* empty header\n")
    (tmp_path / "cells.spice").write_text("* no cells\n")
    environment = {**os.environ, "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
                   "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "SIGNOFF_VDD": "1.8",
                   "SIGNOFF_TEMP": "27", "SIGNOFF_CORNER": "tt"}
    result = subprocess.run([sys.executable, "-m", "model.bench"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "golar_core" in result.stderr
    assert " = " not in result.stdout
