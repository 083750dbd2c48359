"""Behavioural model of the Tamset gain stage, with its parameters measured at the blocks' terminals.

The sections named below are those of "Switched Capacitor Gain Stages" (Advanced Analog
Integrated Circuits lecture notes, B. E. Boser). Capacitances, voltages and currents are in
farads, volts and amperes, per side unless the name says differential.
"""

import dataclasses
import math

import numpy as np

BOLTZMANN = 1.380649e-23
CELSIUS_TO_KELVIN = 273.15


class ModelError(Exception):
    """A parameter or an argument that the model cannot use."""


def _checked(name, value, positive=True):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(value):
        raise ModelError(f"{name} is not finite")
    if positive and value <= 0:
        raise ModelError(f"{name} must be positive, not {value:g}")
    return value


def feedback_factor(c1, c2, c_in, c_p):
    """beta = C2/(C1 + C2 + Cin + Cp).

    Section "SC Noise Analysis" (Total Integrated Amplifier Noise) gives beta = C2/(C1 + C2 + Cx),
    with Cx here the OTA input (Cin) and the top plate's own parasitic (Cp).
    """
    c1, c2 = _checked("C1", c1), _checked("C2", c2)
    c_in, c_p = _checked("Cin", c_in), _checked("Cp", c_p, positive=False)
    if c_p < 0:
        raise ModelError(f"Cp must not be negative, not {c_p:g}")
    return c2 / (c1 + c2 + c_in + c_p)


def closed_loop_gain(c1, c2, a0, beta):
    """(1 + C1/C2)/(1 + 1/(A0 beta)).

    The ideal gain 1 + C1/C2 is the charge conservation of section "Switched Capacitor Gain
    Stage". The notes take the amplifier as ideal, so the finite-gain factor 1/(1 + 1/(A0 beta))
    is the usual one of a feedback loop with loop gain A0 beta.
    """
    c1, c2 = _checked("C1", c1), _checked("C2", c2)
    a0, beta = _checked("A0", a0), _checked("beta", beta)
    if beta >= 1:
        raise ModelError(f"beta must be below 1, not {beta:g}")
    return (1 + c1 / c2) / (1 + 1 / (a0 * beta))


def load_capacitance(c_load, c_cmfb, c_out, c1, c2, c_in, c_p):
    """C_Ltot = CL + C_cmfb + C_out + C2 (C1 + Cin + Cp)/(C1 + C2 + Cin + Cp).

    Section "SC Noise Analysis" (Total Integrated Amplifier Noise) writes the last term as
    (1 - beta) C2, the feedback capacitor in series with the rest of the top plate.
    """
    c_load, c_cmfb, c_out = _checked("CL", c_load), _checked("C_cmfb", c_cmfb), _checked("C_out", c_out)
    beta = feedback_factor(c1, c2, c_in, c_p)
    return c_load + c_cmfb + c_out + (1 - beta) * c2


def time_constant(c_ltot, beta, gm1):
    """tau = C_Ltot/(beta gm1), the inverse of the closed-loop bandwidth BW = beta gm/C_total of
    section "SC Noise Analysis" (Total Integrated Amplifier Noise)."""
    return _checked("C_Ltot", c_ltot) / (_checked("beta", beta) * _checked("gm1", gm1))


def loop_time_constant(c_direct, branches, beta, gm1, delay):
    """tau = -1/s at the slowest real root of

        s C_direct + sum s C_k/(1 + s tau_k) + beta gm1 exp(-s t_d) = 0

    the loop of the amplifying phase with the OTA's excess phase taken as a delay t_d, and each
    load C_k that sits behind a series resistance as a branch of time constant tau_k. With no
    branches and no delay it is C_direct/(beta gm1). The lecture notes take the OTA and the
    loads as ideal.
    """
    c_direct = _checked("C_direct", c_direct)
    loop_gm = _checked("beta", beta) * _checked("gm1", gm1)
    delay = _checked("OTA delay", delay, positive=False)
    if delay < 0:
        raise ModelError(f"the OTA delay must not be negative, not {delay:g}")
    branches = [(_checked("branch capacitance", c), _checked("branch time constant", tau)) for c, tau in branches]

    def balance(s):
        return s * c_direct + sum(s * c / (1 + s * tau) for c, tau in branches) + loop_gm * math.exp(-s * delay)

    # the slow root lies between zero and the nearest branch pole: scan down from zero, then bisect
    single = (c_direct + sum(c for c, _ in branches)) / loop_gm
    floor = -10 / single
    if branches:
        floor = max(floor, -1 / max(tau for _, tau in branches) * (1 - 1e-9))
    upper, lower = 0.0, None
    for step in range(1, 1001):
        s = floor * step / 1000
        if balance(s) <= 0:
            lower = s
            break
        upper = s
    if lower is None:
        raise ModelError("the loop has no real settling root; its delay is too long for its bandwidth")
    for _ in range(100):
        middle = 0.5 * (upper + lower)
        if balance(middle) > 0:
            upper = middle
        else:
            lower = middle
    return -1 / (0.5 * (upper + lower))


def _log_sinh(u):
    if u < 20:
        return math.log(math.sinh(u))
    return u - math.log(2) + math.log1p(-math.exp(-2 * u))


def _asinh_exp(log_value):
    """asinh(exp(L)) without overflow."""
    log_value = np.asarray(log_value, dtype=float)
    large = log_value > 0
    safe = np.where(large, log_value, 0.0)
    upper = safe + np.log1p(np.sqrt(1 + np.exp(-2 * safe)))
    lower = np.arcsinh(np.exp(np.minimum(log_value, 0.0)))
    return np.where(large, upper, lower)


def settling_error(time, error0, gm1, i_slew, beta, c_ltot, tau=None):
    """Differential error left at each time of the amplifying phase, from error0 at time 0.

    The lecture notes do not cover slewing. Each side's OTA current is taken as
    i = I_slew tanh(gm v/I_slew), the law of a differential pair with the measured slewing
    current, driven by v = beta e/2, and C_Ltot de/dt = -2 i. Here gm = C_Ltot/(beta tau), the
    transconductance that gives the loop's own time constant tau (by default C_Ltot/(beta gm1),
    which makes gm the measured gm1). With k = beta gm/I_slew = C_Ltot/(I_slew tau) the
    solution is

        sinh(k e/2) = sinh(k e0/2) exp(-t/tau)

    which ramps at 2 I_slew/C_Ltot while e is well above the linear range 2/k and decays with
    tau well inside it.
    """
    time = np.asarray(time, dtype=float)
    if np.any(time < 0) or not np.all(np.isfinite(time)):
        raise ModelError("settling times must be finite and not negative")
    error0 = _checked("initial error", error0, positive=False)
    tau = time_constant(c_ltot, beta, gm1) if tau is None else _checked("tau", tau)
    scale = _checked("C_Ltot", c_ltot) / (_checked("I_slew", i_slew) * tau)
    start = scale * abs(error0) / 2
    if start == 0:
        return np.zeros_like(time)
    return math.copysign(2 / scale, error0) * _asinh_exp(_log_sinh(start) - time / tau)


def settling_error_piecewise(time, error0, gm1, i_slew, beta, c_ltot, tau=None):
    """The same phase with a hard switch-over: a ramp at 2 I_slew/C_Ltot until the error is down
    to the linear range 2 I_slew tau/C_Ltot, then an exponential with tau. The lecture notes do
    not cover slewing either way."""
    time = np.asarray(time, dtype=float)
    if np.any(time < 0) or not np.all(np.isfinite(time)):
        raise ModelError("settling times must be finite and not negative")
    error0 = _checked("initial error", error0, positive=False)
    tau = time_constant(c_ltot, beta, gm1) if tau is None else _checked("tau", tau)
    rate = 2 * _checked("I_slew", i_slew) / c_ltot
    linear = rate * tau
    size = abs(error0)
    ramp_end = max(size - linear, 0.0) / rate
    edge = min(size, linear)
    remaining = np.where(time < ramp_end, size - rate * time, edge * np.exp(-(time - ramp_end) / tau))
    return math.copysign(1.0, error0) * remaining


def unit_sigma(coefficient, width_um, length_um):
    """One-sigma relative mismatch of one MIM unit, coefficient/sqrt(W L) with W and L in um,
    the area law of the kit's capacitor model. The lecture notes do not cover mismatch."""
    area = _checked("unit width", width_um) * _checked("unit length", length_um)
    return _checked("matching coefficient", coefficient) / math.sqrt(area)


def gain_spread(draws, sigma, c1_units=3, c2_units=1, ratio=None, a0=math.inf, beta=0.22, seed=1):
    """Differential closed-loop gain of each of draws samples of the capacitor units.

    Every unit of C1 and C2 on both sides is drawn with the relative sigma about the nominal
    C1/C2 (ratio, by default c1_units/c2_units), and the differential gain is the mean of the
    two sides' gains. The finite-gain factor is taken at the nominal beta and A0 (infinite by
    default). The lecture notes do not cover mismatch.
    """
    if int(draws) != draws or draws < 1:
        raise ModelError(f"draws must be a whole number, not {draws!r}")
    sigma = _checked("sigma", sigma, positive=False)
    if sigma < 0:
        raise ModelError("sigma must not be negative")
    ratio = c1_units / c2_units if ratio is None else _checked("C1/C2", ratio)
    random = np.random.default_rng(seed)
    units = 1 + sigma * random.standard_normal((int(draws), 2, c1_units + c2_units))
    drawn = units[:, :, :c1_units].mean(axis=2) / units[:, :, c1_units:].mean(axis=2)
    ideal = 1 + ratio * drawn
    finite = 1.0 if math.isinf(a0) else 1 / (1 + 1 / (_checked("A0", a0) * _checked("beta", beta)))
    return ideal.mean(axis=1) * finite


def sampled_noise(temp_c, beta, c2, c_ltot, alpha_gamma):
    """Differential output noise power, 2 kT/beta (1/C2 + alpha gamma/C_Ltot), in V^2.

    The bracket is the sum of the two phases in section "SC Noise Analysis" (Total Noise from
    Phases 1 & 2): kT/(beta C2) frozen at the end of phase 1 and alpha gamma kT/(beta C_Ltot)
    of the amplifier in phase 2, for one side. The two sides are uncorrelated, hence the factor
    of 2. It is an estimate: the switches' own noise in phase 2 is left out, as in the notes.
    """
    kelvin = _checked("temperature", temp_c + CELSIUS_TO_KELVIN)
    kt = BOLTZMANN * kelvin
    return 2 * kt / _checked("beta", beta) * (1 / _checked("C2", c2) + _checked("alpha gamma", alpha_gamma) / _checked("C_Ltot", c_ltot))


def alpha_gamma(current_density, gm1, temp_c):
    """OTA noise factor from the density of the short-circuit output noise current i_p - i_n.

    Section "SC Noise Analysis" (Noise in Phase 2) refers the OTA's noise to its input as
    4kT alpha gamma/gm per side, so each output carries 4kT alpha gamma gm1 and their
    difference twice that. current_density is in A/sqrt(Hz).
    """
    kelvin = _checked("temperature", temp_c + CELSIUS_TO_KELVIN)
    density = _checked("noise current density", current_density)
    return density ** 2 / (8 * BOLTZMANN * kelvin * _checked("gm1", gm1))


@dataclasses.dataclass(frozen=True)
class Parameters:
    """One corner's parameters, each measured at a block's terminals."""

    temp_c: float
    gm1: float
    a0: float
    i_slew: float
    c_in: float
    c_out: float
    c_load: float
    c_cmfb: float
    c1: float
    c2: float
    c_p: float
    alpha_gamma: float
    r_feedback: float
    r_middle: float
    ota_delay: float
    c_direct: float
    c_cmfb_series: float
    tau_cmfb_series: float
    c_load_series: float
    tau_load_series: float

    def __post_init__(self):
        for field in dataclasses.fields(self):
            value = getattr(self, field.name)
            if field.name == "temp_c":
                _checked(field.name, value, positive=False)
            elif field.name in ("c_p", "ota_delay"):
                if _checked(field.name, value, positive=False) < 0:
                    raise ModelError(f"{field.name} must not be negative")
            else:
                _checked(field.name, value)

    @classmethod
    def from_mapping(cls, values):
        names = [field.name for field in dataclasses.fields(cls)]
        missing = [name for name in names if name not in values]
        if missing:
            raise ModelError(f"missing parameters: {', '.join(missing)}")
        return cls(**{name: _checked(name, values[name], positive=False) for name in names})

    def replaced(self, **changes):
        return dataclasses.replace(self, **changes)

    @property
    def beta(self):
        return feedback_factor(self.c1, self.c2, self.c_in, self.c_p)

    @property
    def c_ltot(self):
        return load_capacitance(self.c_load, self.c_cmfb, self.c_out, self.c1, self.c2, self.c_in, self.c_p)

    @property
    def single_pole_tau(self):
        return time_constant(self.c_ltot, self.beta, self.gm1)

    @property
    def tau(self):
        """Time constant of the loop at the final output level, where the end of the settling
        runs. The direct load there is the measured one with the OTA output and the feedback
        capacitor's share added, as in C_Ltot."""
        direct = self.c_direct + self.c_out + (1 - self.beta) * self.c2
        branches = [(self.c_cmfb_series, self.tau_cmfb_series), (self.c_load_series, self.tau_load_series)]
        return loop_time_constant(direct, branches, self.beta, self.gm1, self.ota_delay)

    @property
    def gain(self):
        return closed_loop_gain(self.c1, self.c2, self.a0, self.beta)

    @property
    def switch_time_constant(self):
        """Time constant that the amplifying-phase switches add: the C2 switch in series with C2
        and the rest of the top plate, and half the C1 switch (the half circuit) in series with C1
        and the rest of the top plate. The lecture notes do not cover it."""
        total = self.c1 + self.c2 + self.c_in + self.c_p
        through_c2 = self.c2 * (total - self.c2) / total
        through_c1 = self.c1 * (total - self.c1) / total
        return self.r_feedback * through_c2 + self.r_middle / 2 * through_c1

    def output(self, time, vid, piecewise=False):
        """Differential output of the amplifying phase, from zero at its start, for the input vid."""
        final = self.gain * vid
        law = settling_error_piecewise if piecewise else settling_error
        return final - law(time, final, self.gm1, self.i_slew, self.beta, self.c_ltot, tau=self.tau)

    def noise(self):
        return sampled_noise(self.temp_c, self.beta, self.c2, self.c_ltot, self.alpha_gamma)
