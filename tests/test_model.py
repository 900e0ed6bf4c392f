"""The receptor model against loops whose answers are known by hand."""

import dataclasses
import math

import numpy as np
import pytest
from numpy.polynomial import Polynomial
from scipy.constants import elementary_charge

from measure.noise import rms_v
from model.receptor import (
    ModelError,
    Parameters,
    admittance,
    approximate_f0_q,
    bandwidth_hz,
    characteristic,
    contrast_noise_pct,
    figures,
    gain_per_decade,
    natural_frequency_q,
    noise_density,
    noise_parts,
    overshoot_pct,
    step_response,
    transfer,
)

NOISE_F = np.array([1e-3, 1e7])
S0 = 3e-28


def receptor(**changes):
    """Rough numbers for 100 pA at tt."""
    values = dict(
        corner="tt", light=100e-12, dark=2e-12, temp_c=27.0,
        gmf=3e-9, gs=4e-9, cp=1.15e-12, clead=0.21e-12, cpo=1e-15,
        c1=2.9e-12, c2=0.21e-12, gel=1e-12, gm=1.5e-7, go=1e-10, co=1.35e-12,
        af=0.8, ff=50e3,
        noise_f=NOISE_F,
        s_fb=np.full(2, 2.5 * 2 * elementary_charge * 102e-12),
        s_amp=np.full(2, 1e-27),
    )
    values.update(changes)
    return Parameters(**values)


def a_prime(p):
    return (p.c1 + p.c2 + p.clead) / p.c2


def co_eff(p):
    return p.co + p.c2 * (1 - 1 / a_prime(p))


def two_pole_closed_form(p):
    """omega0 and Q of the loop without clead, cpo and gel."""
    omega0 = math.sqrt((p.gs * p.go + p.gm * p.gmf / a_prime(p)) / (p.cp * co_eff(p)))
    return omega0, omega0 / (p.gs / p.cp + p.go / co_eff(p))


def two_pole(q, **changes):
    """A pure two-pole loop, gm chosen for the wanted Q."""
    values = dict(clead=0.0, cpo=0.0, gel=0.0, af=1.0, ff=1e9, s_fb=np.zeros(2), s_amp=np.zeros(2))
    p = receptor(**{**values, **changes})
    omega0_per_q = p.gs / p.cp + p.go / co_eff(p)
    gm = ((q * omega0_per_q) ** 2 * p.cp * co_eff(p) - p.gs * p.go) * a_prime(p) / p.gmf
    return dataclasses.replace(p, gm=gm)


def dc_gain(p):
    """out per ampere of light below the pole pair, with gel = 0."""
    return p.af * p.gm / (p.gs * p.go + p.gm * p.gmf / a_prime(p))


def second_order_bandwidth(omega0, q):
    b = 1 - 1 / (2 * q**2)
    return omega0 * math.sqrt(b + math.sqrt(b**2 + 1)) / (2 * math.pi)


# pure two-pole loop

@pytest.mark.parametrize("q", [0.6, 1.2])
def test_two_pole_pair(q):
    p = two_pole(q)
    omega0, q_closed = two_pole_closed_form(p)
    f0, q_model = natural_frequency_q(p)

    assert characteristic(p)[0] == 0
    assert q_closed == pytest.approx(q, rel=1e-12)
    assert 2 * math.pi * f0 == pytest.approx(omega0, rel=1e-9)
    assert q_model == pytest.approx(q, rel=1e-9)


@pytest.mark.parametrize("q", [0.6, 1.2])
def test_two_pole_bandwidth(q):
    p = two_pole(q)
    omega0, _ = two_pole_closed_form(p)
    assert bandwidth_hz(p) == pytest.approx(second_order_bandwidth(omega0, q), rel=0.01)


@pytest.mark.parametrize("q", [0.6, 1.2])
def test_two_pole_overshoot(q):
    p = two_pole(q)
    expected = 100 * math.exp(-math.pi / math.sqrt(4 * q**2 - 1))
    assert overshoot_pct(p, 1.001) == pytest.approx(expected, abs=0.3)


def test_passband_transfer_is_positive():
    p = two_pole(1.2)
    loop_gain = p.gm * p.gmf / (a_prime(p) * p.gs * p.go)
    expected = p.af * a_prime(p) / p.gmf / (1 + 1 / loop_gain)
    h = transfer(p, 1.0)

    assert h.real > 0
    assert abs(h) == pytest.approx(expected, rel=1e-3)
    assert abs(h) == pytest.approx(p.af * a_prime(p) / p.gmf, rel=0.03)


def test_admittance_matches_characteristic():
    p = receptor()
    determinant = Polynomial(characteristic(p))
    for s in 2j * math.pi * np.array([0.5, 50.0, 5e3, 5e5]) - 300.0:
        assert np.linalg.det(admittance(p, s)) == pytest.approx(determinant(s), rel=1e-9)


def test_transcapacitances_act_in_one_direction_only():
    p = receptor(cm_fb=-1e-15, cm_amp=37e-15, cm_el=10e-15, gm_el=5e-15)
    s = 2j * math.pi * 1e3
    y = admittance(p, s)
    assert y[0, 2] == pytest.approx(-s * p.cpo)
    assert y[2, 0] == pytest.approx(p.gm - s * (p.cpo + p.cm_amp))
    assert y[1, 2] == pytest.approx(-(p.gel + s * p.c2))
    assert y[2, 1] == pytest.approx(-(p.gel + p.gm_el + s * (p.c2 + p.cm_el)))
    assert y[0, 1] == pytest.approx(-(p.gmf + s * (p.clead + p.cm_fb)))
    assert y[1, 0] == pytest.approx(-s * p.clead)
    determinant = Polynomial(characteristic(p))
    assert np.linalg.det(y) == pytest.approx(determinant(s), rel=1e-9)


def test_pair_beside_a_fast_adaptation():
    # The roots of det Y are the eigenvalues of -C^-1 G, found here without the polynomial.
    p = receptor(gel=1e-10)
    conductance = admittance(p, 0.0).real
    capacitance = admittance(p, 1.0).real - conductance
    roots = np.linalg.eigvals(-np.linalg.solve(capacitance, conductance))
    pair = roots[np.argsort(np.abs(roots))[1:]]
    omega0 = math.sqrt(np.prod(pair).real)

    f0, q = natural_frequency_q(p)
    assert np.min(np.abs(roots)) > 100
    assert 2 * math.pi * f0 == pytest.approx(omega0, rel=1e-6)
    assert q == pytest.approx(omega0 / -np.sum(pair).real, rel=1e-6)


def test_approximation_follows_the_model():
    p = receptor()
    f0, q = natural_frequency_q(p)
    f0_approximate, q_approximate = approximate_f0_q(p)
    assert f0_approximate == pytest.approx(f0, rel=0.03)
    assert q_approximate == pytest.approx(q, rel=0.03)


# large steps

def test_steps_up_and_down():
    p = receptor()
    small = overshoot_pct(p, 1.001)
    up = overshoot_pct(p, 1.2)
    down = overshoot_pct(p, 1 / 1.2)

    # the up step ends brighter and better damped, the down step dimmer
    assert up < small - 1.0
    assert down > small + 1.0
    assert overshoot_pct(p, 1 / 1.001) == pytest.approx(small, abs=0.05)

    _, rise = step_response(p, 1.2)
    _, fall = step_response(p, 1 / 1.2)
    assert rise[-1] > 0 > fall[-1]


def test_step_is_logarithmic():
    # Without dark current a receptor moves as much for 1.2 times the light as for 1/1.2.
    p = receptor(dark=0.0)
    _, rise = step_response(p, 1.2)
    _, fall = step_response(p, 1 / 1.2)
    assert rise[-1] == pytest.approx(-fall[-1], rel=2e-3)
    expected = dc_gain(dataclasses.replace(p, gel=0.0)) * p.light * math.log(1.2)
    assert rise[-1] == pytest.approx(expected, rel=2e-3)


def test_unsettled_step_fails():
    with pytest.raises(ModelError, match="settled"):
        step_response(receptor(), 1.2, t_end=1e-3)


# phase-lead capacitor

def test_lead_capacitor_damps():
    # A large C2 keeps the zero of the feedback transistor through clead small
    # (gmf (co + c2)/(gm c2), 2 % here). cp and c1 give up what clead adds, so
    # Cp', A' and omega0 stay put and only the phase-lead term moves 1/Q.
    p = two_pole(1.0, c1=28e-12, c2=2e-12, co=0.1e-12)
    omega0, q = two_pole_closed_form(p)
    clead = 10e-15
    lead = dataclasses.replace(
        p, clead=clead, c1=p.c1 - clead, cp=p.cp - clead * (1 - clead / (a_prime(p) * p.c2))
    )
    _, q_lead = natural_frequency_q(lead)

    expected = p.gm * clead / (a_prime(p) * co_eff(p) * p.cp) / omega0
    assert 1 / q_lead - 1 / q == pytest.approx(expected, rel=0.03)

    plain = receptor()
    without = dataclasses.replace(plain, clead=0.0)
    assert natural_frequency_q(plain)[1] < natural_frequency_q(without)[1]


# noise

def test_white_noise_of_two_pole_loop():
    p = two_pole(1.2, s_fb=np.full(2, S0))
    omega0, q = two_pole_closed_form(p)
    source = 2 * elementary_charge * (p.light + p.dark) + S0
    expected = dc_gain(p) * math.sqrt(source * omega0 * q / 4)

    freq = np.geomspace(1e-2, 1e6, 1601)
    total = rms_v(freq, noise_density(p, freq), freq[0], freq[-1])
    assert total == pytest.approx(expected, rel=0.02)

    contrast = expected / (dc_gain(p) * p.light) * 100
    assert contrast_noise_pct(p) == pytest.approx(contrast, rel=0.02)

    parts = noise_parts(p, freq)
    assert np.all(parts["amplifier"] == 0)
    assert np.allclose(parts["feedback"] / parts["shot"], math.sqrt(S0 / (source - S0)))

    louder = dataclasses.replace(p, s_fb=np.full(2, 2 * S0))
    ratio = rms_v(freq, noise_density(louder, freq), freq[0], freq[-1]) / total
    assert ratio == pytest.approx(math.sqrt((source + S0) / source), rel=1e-9)


def test_noise_outside_its_grid_fails():
    with pytest.raises(ModelError, match="measured only"):
        noise_density(receptor(), [1e-4, 1.0])


def test_gain_per_decade():
    p = receptor()
    h = abs(transfer(p, 20.0))
    per_light, per_diode = gain_per_decade(p)
    assert per_light == pytest.approx(math.log(10) * p.light * h, rel=1e-12)
    assert per_diode == pytest.approx(math.log(10) * (p.light + p.dark) * h, rel=1e-12)


def test_figures_are_finite():
    values = figures(receptor())
    assert set(values) == {
        "gain_light_vpdec", "gain_diode_vpdec", "bw_hz", "f0_hz", "q",
        "os_up_pct", "os_down_pct", "noise_pct", "a_prime", "kappa",
    }
    assert all(math.isfinite(value) for value in values.values())
    assert values["os_down_pct"] > values["os_up_pct"]


# bad input

NUMBERS = [
    "light", "dark", "temp_c", "gmf", "gs", "cp", "clead", "cpo", "c1", "c2",
    "gel", "gm", "go", "co", "af", "ff",
]


@pytest.mark.parametrize("name", NUMBERS)
def test_nan_is_refused(name):
    with pytest.raises(ModelError, match=name):
        receptor(**{name: math.nan})


@pytest.mark.parametrize("name", ["noise_f", "s_fb", "s_amp"])
def test_nan_in_noise_is_refused(name):
    values = np.array(getattr(receptor(), name))
    values[1] = math.nan
    with pytest.raises(ModelError, match=name):
        receptor(**{name: values})


@pytest.mark.parametrize("name", ["cp", "clead", "cpo", "c1", "c2", "co"])
def test_negative_capacitance_is_refused(name):
    with pytest.raises(ModelError, match=name):
        receptor(**{name: -1e-15})


@pytest.mark.parametrize(
    "changes",
    [
        {"s_fb": np.ones(3)},
        {"s_amp": np.ones(1)},
        {"noise_f": np.array([1e7, 1e-3])},
        {"noise_f": np.array([0.0, 1e7])},
        {"s_fb": np.array([1e-27, -1e-27])},
        {"gm": math.inf},
        {"gel": -1e-12},
        {"af": 0.0},
        {"corner": ""},
    ],
    ids=[
        "s_fb_length", "s_amp_length", "decreasing", "zero_frequency", "negative_density",
        "inf", "negative_gel", "zero_af", "no_corner",
    ],
)
def test_bad_parameters_are_refused(changes):
    with pytest.raises(ModelError):
        receptor(**changes)


def test_model_error_is_value_error():
    assert issubclass(ModelError, ValueError)
    with pytest.raises(ModelError):
        transfer(dict(vars(receptor())), [1.0])
