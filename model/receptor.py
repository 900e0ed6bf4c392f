"""Small-signal nodal model of the receptor loop at one light level.

The loop has three nodes (pd, vf and vo) and the follower behind vo. Y(s) is
Kirchhoff's current law at those nodes, and every figure comes from solving it
or from the roots of its determinant. The reduced two-pole loop of
approximate_f0_q is the one of Delbruck's thesis (Investigations of Analog VLSI
Visual Transduction and Motion Processing, chapter 2, Small-Signal Time-Domain
Analysis) with the phase-lead term of the design review, change review F1.
"""

import dataclasses
import math

import numpy as np
from numpy.polynomial import Polynomial
from scipy.constants import elementary_charge
from scipy.integrate import solve_ivp

from measure import MeasureError
from measure.bandwidth import bandwidth_hz as bandwidth_of_response
from measure.noise import rms_v

POSITIVE = ("light", "gmf", "gs", "cp", "c1", "c2", "co", "gm", "af", "ff")
NON_NEGATIVE = ("dark", "clead", "cpo", "gel", "go")
SIGNED = ("cm_fb", "cm_amp", "cm_el", "gm_el")
DENSITIES = ("s_fb", "s_amp")

POINTS_PER_DECADE = 250
BANDWIDTH_BAND_HZ = (1.0, 1e6)

STEP_LOOP_TIMES = 40
STEP_SAMPLES = 4001
SETTLED_FRACTION = 1e-3
STEP_RTOL = 1e-8
STEP_ATOL_V = 1e-10


class ModelError(ValueError):
    """The parameters or the request cannot give a figure."""


@dataclasses.dataclass(frozen=True, eq=False)
class Parameters:
    """Loop parameters at one light level and corner, in SI units."""

    corner: str
    light: float
    dark: float
    temp_c: float
    gmf: float
    gs: float
    cp: float
    clead: float
    cpo: float
    c1: float
    c2: float
    gel: float
    gm: float
    go: float
    co: float
    af: float
    ff: float
    noise_f: np.ndarray
    s_fb: np.ndarray
    s_amp: np.ndarray
    cm_fb: float = 0.0
    cm_amp: float = 0.0
    cm_el: float = 0.0
    gm_el: float = 0.0

    def __post_init__(self):
        for name in ("temp_c", *POSITIVE, *NON_NEGATIVE, *SIGNED):
            object.__setattr__(self, name, _number(name, getattr(self, name)))
        for name in ("noise_f", *DENSITIES):
            object.__setattr__(self, name, _vector(name, getattr(self, name)))
        self.check()

    def check(self):
        """Raise ModelError unless every field is usable."""
        if not isinstance(self.corner, str) or not self.corner:
            raise ModelError(f"corner must be a non-empty string, not {self.corner!r}")
        for name in ("temp_c", *POSITIVE, *NON_NEGATIVE, *SIGNED):
            value = getattr(self, name)
            if not isinstance(value, float) or not math.isfinite(value):
                raise ModelError(f"{name} = {value!r} is not a finite number")
        for name in POSITIVE:
            if getattr(self, name) <= 0:
                raise ModelError(f"{name} = {getattr(self, name):.4g} must be positive")
        for name in NON_NEGATIVE:
            if getattr(self, name) < 0:
                raise ModelError(f"{name} = {getattr(self, name):.4g} must not be negative")
        if self.temp_c <= -273.15:
            raise ModelError(f"temp_c = {self.temp_c:.4g} C is below absolute zero")

        # noise spectra
        for name in ("noise_f", *DENSITIES):
            value = getattr(self, name)
            if not isinstance(value, np.ndarray) or value.ndim != 1 or value.dtype != float:
                raise ModelError(f"{name} must be a vector of floats")
            if not np.all(np.isfinite(value)):
                raise ModelError(f"{name} holds a value that is not finite")
        if self.noise_f.size < 2:
            raise ModelError("noise_f needs at least two frequencies")
        if self.noise_f[0] <= 0 or np.any(np.diff(self.noise_f) <= 0):
            raise ModelError("noise_f must be positive and increasing")
        for name in DENSITIES:
            density = getattr(self, name)
            if density.size != self.noise_f.size:
                raise ModelError(
                    f"{name} has {density.size} points, noise_f has {self.noise_f.size}"
                )
            if np.any(density < 0):
                raise ModelError(f"{name} holds a negative density")


def _number(name, value):
    if isinstance(value, (bool, np.bool_)) or np.iscomplexobj(value):
        raise ModelError(f"{name} = {value!r} is not a real number")
    try:
        return float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{name} = {value!r} is not a number") from None


def _vector(name, value):
    if np.iscomplexobj(value):
        raise ModelError(f"{name} must be real")
    try:
        vector = np.array(value, dtype=float)
    except (TypeError, ValueError):
        raise ModelError(f"{name} is not a vector of numbers") from None
    vector.flags.writeable = False
    return vector


def _valid(p):
    if not isinstance(p, Parameters):
        raise ModelError(f"expected Parameters, not {type(p).__name__}")
    p.check()


def _frequencies(freq):
    freq = np.asarray(freq, dtype=float)
    if freq.size == 0 or not np.all(np.isfinite(freq)) or np.any(freq <= 0):
        raise ModelError("frequencies must be finite and positive")
    return freq


def _log_grid(start, stop, per_decade=POINTS_PER_DECADE):
    if not (math.isfinite(start) and math.isfinite(stop) and 0 < start < stop):
        raise ModelError(f"bad band {start!r} to {stop!r} Hz")
    points = math.ceil(math.log10(stop / start) * per_decade) + 1
    return np.geomspace(start, stop, points)


def _padded(polynomial, length):
    coefficients = np.zeros(length)
    coefficients[: polynomial.coef.size] = polynomial.coef
    return coefficients


# nodal equations

def _nodal(p, s):
    # Currents leaving pd, vf and vo. s may be a number, an array or the
    # polynomial s itself, so Y, its determinant and the step's G and C all
    # come from these lines. A MOS device's charge is not reciprocal, so the
    # feedback transistor, the amplifier and the element each add a
    # transcapacitance (cm_) to the coupling in one direction only, and the
    # element a transconductance (gm_el) from vf into vo.
    return [
        [p.gs + s * (p.cp + p.clead + p.cpo), -(p.gmf + s * (p.clead + p.cm_fb)), -s * p.cpo],
        [-s * p.clead, p.gel + s * (p.c1 + p.c2 + p.clead), -(p.gel + s * p.c2)],
        [p.gm - s * (p.cpo + p.cm_amp), -(p.gel + p.gm_el + s * (p.c2 + p.cm_el)),
         p.go + p.gel + s * (p.co + p.c2 + p.cpo)],
    ]


def _conductance_capacitance(p):
    """G and C with Y(s) = G + s C, as two real 3 x 3 matrices."""
    entries = _nodal(p, Polynomial([0.0, 1.0]))
    coefficients = np.array([[_padded(entry, 2) for entry in row] for row in entries])
    return coefficients[..., 0], coefficients[..., 1]


def _follower(p, s):
    return p.af / (1 + s / (2 * math.pi * p.ff))


def admittance(p, s):
    """Y(s) as a 3 x 3 complex matrix, or a stack of them when s is an array."""
    _valid(p)
    s = np.asarray(s, dtype=complex)
    return np.moveaxis(np.array(_nodal(p, s), dtype=complex), (0, 1), (-2, -1))


def injection_transfer(p, freq):
    """out per ampere injected into pd and into vo (two complex arrays on freq)."""
    _valid(p)
    freq = _frequencies(freq)
    s = 2j * math.pi * freq
    currents = np.zeros((3, 2))
    currents[0, 0] = 1.0
    currents[2, 1] = 1.0
    try:
        nodes = np.linalg.solve(admittance(p, s), np.broadcast_to(currents, s.shape + (3, 2)))
    except np.linalg.LinAlgError:
        raise ModelError("Y(s) is singular on the frequency grid") from None
    out = _follower(p, s)[..., np.newaxis] * nodes[..., 2, :]
    return out[..., 0], out[..., 1]


def transfer(p, freq):
    """out per ampere of photocurrent (complex, on freq in Hz)."""
    at_pd, _ = injection_transfer(p, freq)

    # light pulls pd down, so a photocurrent i enters pd as -i
    return -at_pd


# poles

def characteristic(p):
    """det Y(s) as its coefficients, constant term first (length 4)."""
    _valid(p)
    y = _nodal(p, Polynomial([0.0, 1.0]))
    determinant = (
        y[0][0] * (y[1][1] * y[2][2] - y[1][2] * y[2][1])
        - y[0][1] * (y[1][0] * y[2][2] - y[1][2] * y[2][0])
        + y[0][2] * (y[1][0] * y[2][1] - y[1][1] * y[2][0])
    )
    return _padded(determinant, 4)


def _slowest_root(coefficients):
    monic = Polynomial(coefficients / coefficients[3])
    if monic.coef[0] == 0:
        return 0.0
    roots = monic.roots()
    slowest = roots[np.argmin(np.abs(roots))]
    if abs(slowest.imag) > 1e-6 * abs(slowest):
        raise ModelError("the slowest root of det Y is not real, so there is no adaptation root")
    root = slowest.real
    for _ in range(3):
        root -= monic(root) / monic.deriv()(root)
    return float(root)


def natural_frequency_q(p):
    """f0 (Hz) and Q of the loop's pole pair, from det Y without its slowest root."""
    coefficients = characteristic(p)
    slowest = _slowest_root(coefficients)

    # s^2 + a s + b holds the other two roots (Vieta, after dividing out s - slowest)
    a = coefficients[2] / coefficients[3] + slowest
    b = coefficients[1] / coefficients[3] + slowest * a
    if not (a > 0 and b > 0):
        raise ModelError(f"the loop's pole pair is unstable (s^2 + {a:.4g} s + {b:.4g})")
    omega0 = math.sqrt(b)
    return omega0 / (2 * math.pi), float(omega0 / a)


def approximate_f0_q(p):
    """f0 (Hz) and Q of the reduced two-pole loop, phase-lead term included, gel = 0."""
    _valid(p)
    a_prime = (p.c1 + p.c2 + p.clead) / p.c2
    cp_eff = p.cp + p.cpo + p.clead * (1 - p.clead / (a_prime * p.c2))
    co_eff = p.co + p.cpo + p.c2 * (1 - 1 / a_prime)
    omega0 = math.sqrt((p.gm * p.gmf / a_prime + p.gs * p.go) / (cp_eff * co_eff))
    omega0_per_q = p.gs / cp_eff + p.go / co_eff + p.gm * p.clead / (a_prime * co_eff * cp_eff)
    return omega0 / (2 * math.pi), omega0 / omega0_per_q


def _slowest_decay(f0, q):
    omega0 = 2 * math.pi * f0
    if q <= 0.5:
        return 2 * omega0 * q / (1 + math.sqrt(1 - 4 * q**2))
    return omega0 / (2 * q)


# small-signal figures

def bandwidth_hz(p, f_ref=20.0):
    """-3 dB bandwidth of transfer against its value at f_ref (Hz)."""
    freq = _log_grid(*BANDWIDTH_BAND_HZ)
    response = transfer(p, freq)
    try:
        return bandwidth_of_response(freq, response, f_ref)
    except MeasureError as error:
        raise ModelError(f"bandwidth: {error}") from None


def gain_per_decade(p, f_ref=20.0):
    """Output change per decade of light and per decade of diode current (V)."""
    magnitude = float(abs(transfer(p, f_ref)))
    return (
        magnitude * math.log(10) * p.light,
        magnitude * math.log(10) * (p.light + p.dark),
    )


# step response

def _settled_output(p, ratio):
    # With gel = 0 the charge on vf is held, C row 2 . x = 0. The amplifier
    # then sets vp = -go vo / gm, and the feedback current must carry the light.
    a_prime = (p.c1 + p.c2 + p.clead) / p.c2
    operating = p.light + p.dark
    drive = operating * math.log1p((ratio - 1) * p.light / operating)
    per_volt = p.gmf * (1 - p.clead * p.go / (p.c2 * p.gm)) / a_prime + p.gs * p.go / p.gm
    if per_volt <= 0:
        raise ModelError("the loop has no stable settled level")
    return p.af * drive / per_volt


def _step(p, ratio, t_end):
    _valid(p)
    ratio = _number("ratio", ratio)
    if not (math.isfinite(ratio) and ratio > 0 and ratio != 1):
        raise ModelError(f"ratio = {ratio!r} is not a step of light")

    # The bench takes the element's slow adaptation out of its overshoot with
    # a tail fit, so the step leaves the element out.
    p = dataclasses.replace(p, gel=0.0, gm_el=0.0)

    follower_rate = 2 * math.pi * p.ff
    if t_end is None:
        loop_time = max(1 / _slowest_decay(*natural_frequency_q(p)), 1 / follower_rate)
        t_end = STEP_LOOP_TIMES * loop_time
    t_end = _number("t_end", t_end)
    if not (math.isfinite(t_end) and t_end > 0):
        raise ModelError(f"t_end = {t_end!r} must be positive")

    # row 1 of G is the feedback transistor, replaced by its exponential
    conductance, capacitance = _conductance_capacitance(p)
    conductance[0] = 0.0
    inverse = np.linalg.inv(capacitance)
    operating = p.light + p.dark
    extra_light = (ratio - 1) * p.light
    sensitivity = np.array([-p.gs, p.gmf, 0.0])

    def derivative(t, state):
        nodes = state[:3]
        current = -conductance @ nodes
        current[0] += operating * np.expm1(sensitivity @ nodes / operating) - extra_light
        return np.append(inverse @ current, follower_rate * (p.af * nodes[2] - state[3]))

    def jacobian(t, state):
        nodes = state[:3]
        linear = -conductance.copy()
        linear[0] += np.exp(sensitivity @ nodes / operating) * sensitivity
        matrix = np.zeros((4, 4))
        matrix[:3, :3] = inverse @ linear
        matrix[3, 2] = follower_rate * p.af
        matrix[3, 3] = -follower_rate
        return matrix

    times = np.linspace(0.0, t_end, STEP_SAMPLES)
    with np.errstate(over="raise", invalid="raise"):
        try:
            solution = solve_ivp(
                derivative, (0.0, t_end), np.zeros(4), method="Radau", t_eval=times,
                rtol=STEP_RTOL, atol=STEP_ATOL_V, max_step=t_end / 400, jac=jacobian,
            )
        except FloatingPointError:
            raise ModelError(f"the step to {ratio:g} times the light ran away") from None
    if not solution.success or not np.all(np.isfinite(solution.y)):
        raise ModelError(f"the step to {ratio:g} times the light failed: {solution.message}")

    # settling
    out = solution.y[3] - solution.y[3, 0]
    final = _settled_output(p, ratio)
    tail = solution.t >= 0.9 * t_end
    if np.ptp(out[tail]) >= SETTLED_FRACTION * abs(final):
        raise ModelError(f"the step to {ratio:g} times the light has not settled in {t_end:.3g} s")
    if abs(out[-1] - final) >= SETTLED_FRACTION * abs(final):
        raise ModelError(
            f"the step to {ratio:g} times the light settles at {out[-1]:.6g} V, "
            f"not at its level of {final:.6g} V"
        )
    return solution.t, out, final


def step_response(p, ratio, t_end=None):
    """out - out(0) after the light steps from I to ratio * I at t = 0 (t, out)."""
    t, out, _ = _step(p, ratio, t_end)
    return t, out


def overshoot_pct(p, ratio):
    """Peak beyond the settled level, in percent of the step (0 without overshoot)."""
    _, out, final = _step(p, ratio, None)
    direction = math.copysign(1.0, final)
    beyond = float(np.max(direction * out)) - abs(final)
    return max(0.0, beyond / abs(final) * 100)


# noise

def _measured(p, density, freq):
    low, high = p.noise_f[0], p.noise_f[-1]
    if np.any(freq < low * (1 - 1e-9)) or np.any(freq > high * (1 + 1e-9)):
        raise ModelError(
            f"noise wanted from {freq.min():.4g} to {freq.max():.4g} Hz, "
            f"measured only from {low:.4g} to {high:.4g} Hz"
        )
    position = np.log10(np.clip(freq, low, high))
    grid = np.log10(p.noise_f)

    # a noiseless source has no logarithm
    if np.all(density > 0):
        return 10 ** np.interp(position, grid, np.log10(density))
    return np.interp(position, grid, density)


def noise_parts(p, freq):
    """Output noise density of each source (V/sqrt(Hz)): shot, feedback, amplifier."""
    freq = _frequencies(freq)
    at_pd, at_vo = injection_transfer(p, freq)
    shot = 2 * elementary_charge * (p.light + p.dark)
    return {
        "shot": np.abs(at_pd) * math.sqrt(shot),
        "feedback": np.abs(at_pd) * np.sqrt(_measured(p, p.s_fb, freq)),
        "amplifier": np.abs(at_vo) * np.sqrt(_measured(p, p.s_amp, freq)),
    }


def noise_density(p, freq):
    """Output noise density (V/sqrt(Hz)) of the three uncorrelated sources together."""
    parts = noise_parts(p, freq)
    return np.sqrt(sum(part**2 for part in parts.values()))


def contrast_noise_pct(p, f_lo=1.0, f_hi=10e3, f_ref=20.0):
    """RMS output noise over the band, referred to the light through transfer(f_ref), in percent."""
    freq = _log_grid(f_lo, f_hi)
    try:
        rms = rms_v(freq, noise_density(p, freq), f_lo, f_hi)
    except MeasureError as error:
        raise ModelError(f"noise: {error}") from None
    return rms / (float(abs(transfer(p, f_ref))) * p.light) * 100


# figures

def figures(p):
    """The model's figures at this light level, by name."""
    f0, q = natural_frequency_q(p)
    per_light, per_diode = gain_per_decade(p)
    return {
        "gain_light_vpdec": per_light,
        "gain_diode_vpdec": per_diode,
        "bw_hz": bandwidth_hz(p),
        "f0_hz": f0,
        "q": q,
        "os_up_pct": overshoot_pct(p, 1.2),
        "os_down_pct": overshoot_pct(p, 0.8),
        "noise_pct": contrast_noise_pct(p),
        "a_prime": (p.c1 + p.c2 + p.clead) / p.c2,
        "kappa": p.gmf / p.gs,
    }
