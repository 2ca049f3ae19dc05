"""Phase-domain model of the locked loop: open-loop gain, noise transfers and step response."""

from dataclasses import dataclass, fields

import control
import numpy as np
from scipy.optimize import brentq

# The step response is solved with time in nanoseconds, because in seconds the polynomial
# coefficients of the loop span more than 30 decades and the state-space solver loses them.
TIME_UNIT = 1e-9
PADE_ORDER = 6


@dataclass(frozen=True)
class LoopParameters:
    f_ref_hz: float
    n: int
    kvco_hz_v: float
    lag_s: float
    icp_a: float
    phase_gain: float
    r_ohm: float
    c1_f: float
    c2_f: float
    delay_s: float

    @classmethod
    def from_corner(cls, corner):
        """From a corner parameters dict. Every key must be there, extra keys are ignored."""
        if isinstance(corner, cls):
            return corner
        missing = [field.name for field in fields(cls) if field.name not in corner]
        if missing:
            raise KeyError(f"corner parameters lack {', '.join(missing)}")
        values = {field.name: corner[field.name] for field in fields(cls)}
        for name, value in values.items():
            if value is None or not np.isfinite(float(value)):
                raise ValueError(f"corner parameter {name} is {value!r}")
        values["n"] = int(values["n"])
        parameters = cls(**{name: (value if name == "n" else float(value)) for name, value in values.items()})
        for name in ("f_ref_hz", "n", "kvco_hz_v", "icp_a", "phase_gain", "r_ohm", "c1_f"):
            if getattr(parameters, name) <= 0:
                raise ValueError(f"corner parameter {name} must be positive, not {getattr(parameters, name)}")
        for name in ("lag_s", "c2_f", "delay_s"):
            if getattr(parameters, name) < 0:
                raise ValueError(f"corner parameter {name} must not be negative, not {getattr(parameters, name)}")
        return parameters

    @property
    def pump_gain(self):
        """Pump current per radian of phase error at lock (A/rad).

        phase_gain is the PFD and pump's small-signal charge per second of phase error over Icp,
        from a small nudge of fb about lock. It is not the pulsed charge over DC charge: a locked
        pulse ends while the current still overshoots, so the charge that a small error adds comes
        at a higher current than the pulse's average.
        """
        return self.icp_a * self.phase_gain / (2 * np.pi)

    @property
    def vco_gain(self):
        """rad/s per volt."""
        return 2 * np.pi * self.kvco_hz_v

    @property
    def sampling_delay_s(self):
        return 1 / self.f_ref_hz / 2

    @property
    def zero_s(self):
        return self.r_ohm * self.c1_f

    @property
    def pole_s(self):
        return self.r_ohm * self.c1_f * self.c2_f / (self.c1_f + self.c2_f)


# Loop blocks, each a function of s

def filter_impedance(p, s):
    return (1 + s * p.zero_s) / (s * (p.c1_f + p.c2_f) * (1 + s * p.pole_s))


def resistor_to_vctrl(p, s):
    """vctrl per volt of noise in series with R, the pump's output seen as open."""
    return p.c1_f / (p.c1_f + p.c2_f) / (1 + s * p.pole_s)


def oscillator(p, s):
    """Oscillator phase per volt at vctrl, through the varactor port's lag."""
    return p.vco_gain / s / (1 + s * p.lag_s)


def forward(p, s, delay):
    """Oscillator phase per radian of phase error at the PFD."""
    return p.pump_gain * delay(p.sampling_delay_s) * filter_impedance(p, s) * oscillator(p, s)


def feedback(p, delay):
    return delay(p.delay_s) / p.n


def exact_delay(s):
    return lambda seconds: np.exp(-s * seconds)


def open_loop(p, f):
    """Loop gain at frequencies f (Hz), with the delays exact."""
    p = LoopParameters.from_corner(p)
    s = 2j * np.pi * np.asarray(f, float)
    delay = exact_delay(s)
    return forward(p, s, delay) * feedback(p, delay)


def open_loop_phase_deg(p, f):
    """Phase of the loop gain in degrees, unwrapped, from -180 at low frequency."""
    p = LoopParameters.from_corner(p)
    w = 2 * np.pi * np.asarray(f, float)
    radians = (-np.pi + np.arctan(w * p.zero_s) - np.arctan(w * p.pole_s) - np.arctan(w * p.lag_s)
               - w * (p.sampling_delay_s + p.delay_s))
    return np.degrees(radians)


def ugb_and_pm(p):
    """Unity-gain frequency (MHz) and phase margin (degrees)."""
    p = LoopParameters.from_corner(p)
    magnitude = lambda f: np.log(abs(open_loop(p, f)))
    low, high = 1e3, 1e10
    if magnitude(low) < 0 or magnitude(high) > 0:
        raise ValueError("the loop gain does not cross unity between 1 kHz and 10 GHz")
    fu = brentq(magnitude, low, high, xtol=1e-3, rtol=1e-12)
    return fu / 1e6, 180 + float(open_loop_phase_deg(p, fu))


def noise_transfers(p, f):
    """Transfers to the oscillator's output phase (rad at 8.0 GHz) at frequencies f (Hz).

    reference: per rad of reference phase at the PFD; divider: per rad of fb phase; pump: per A of
    pump noise current; resistor: per V of noise in series with R; vco: per rad of free-running
    oscillator phase. The I output at 4.0 GHz carries half the phase.
    """
    p = LoopParameters.from_corner(p)
    s = 2j * np.pi * np.asarray(f, float)
    delay = exact_delay(s)
    loop = forward(p, s, delay) * feedback(p, delay)
    sensitivity = 1 / (1 + loop)
    return {
        "reference": forward(p, s, delay) * sensitivity,
        "divider": -forward(p, s, delay) * sensitivity,
        "pump": filter_impedance(p, s) * oscillator(p, s) * sensitivity,
        "resistor": resistor_to_vctrl(p, s) * oscillator(p, s) * sensitivity,
        "vco": sensitivity,
    }


def supply_spur_dbc(p, f, pushing_hz_v, ripple_v=5e-3, divide=2):
    """Sideband (dBc) at the divided output from a ripple of amplitude ripple_v on the oscillator's
    supply at each frequency f (Hz), with the pushing there (Hz/V, complex or real).

    The free-running oscillator's phase moves by pushing x ripple / f (narrowband FM, each sideband
    half of it), the divider takes that down by divide, and the loop leaves 1/(1+G) of it."""
    p = LoopParameters.from_corner(p)
    f = np.asarray(f, float)
    pushing = np.asarray(pushing_hz_v, complex)
    if f.ndim != 1 or f.size == 0 or np.any(~np.isfinite(f)) or np.any(f <= 0):
        raise ValueError("the ripple frequencies must be finite and positive")
    if pushing.shape != f.shape or np.any(~np.isfinite(pushing)):
        raise ValueError("the pushing must give one finite value at each frequency")
    if not ripple_v > 0 or not divide >= 1:
        raise ValueError("the ripple and the division must be positive")
    sensitivity = 1 / (1 + open_loop(p, f))
    sideband = np.abs(pushing) * ripple_v / f / divide / 2 * np.abs(sensitivity)
    with np.errstate(divide="ignore"):
        return 20 * np.log10(sideband)


def worst_spur(f, dbc):
    """The largest sideband (dBc) and its frequency (Hz)."""
    f, dbc = np.asarray(f, float), np.asarray(dbc, float)
    if f.shape != dbc.shape or f.size == 0 or np.any(np.isnan(dbc)):
        raise ValueError("one sideband is needed at each frequency")
    index = int(np.argmax(dbc))
    return float(dbc[index]), float(f[index])


def phase_step_error(p, t, step_s, offset_ppm=0.0):
    """Phase error at the PFD in seconds (positive: fb lags ref) at times t after the step.

    The reference steps ahead by step_s at t = 0, while the oscillator starts offset_ppm fast
    (positive: fb early) with the filter at rest.
    """
    p = LoopParameters.from_corner(p)
    t = np.asarray(t, float)
    if t.ndim != 1 or t.size == 0 or np.any(~np.isfinite(t)) or t.min() < 0:
        raise ValueError("times must be a non-empty list of finite values from 0 on")

    # s in rad/ns, so every coefficient stays near unity
    s = control.tf("s") / TIME_UNIT
    pade = lambda seconds: control.tf(*control.pade(seconds / TIME_UNIT, PADE_ORDER)) if seconds > 0 else 1
    loop = forward(p, s, pade) * feedback(p, pade)
    sensitivity = control.feedback(1, loop)

    # e = (θref - Hfb·θosc)·S, with θref = step/s and θosc = offset/s² in seconds of fb
    step_part = control.minreal(sensitivity, verbose=False)
    offset_part = control.minreal(sensitivity * pade(p.delay_s) / control.tf("s"), verbose=False)
    grid = np.linspace(0, t.max() / TIME_UNIT, max(2001, int(t.max() / TIME_UNIT / 0.05) + 1))
    _, from_step = control.step_response(step_part, grid)
    _, from_offset = control.step_response(offset_part, grid)
    error = step_s * from_step - offset_ppm * 1e-6 * from_offset * TIME_UNIT
    return np.interp(t / TIME_UNIT, grid, error)
