"""Phase noise and integrated jitter of the locked loop, estimated from simulated sensitivities and
device noise. ngspice's devices are silent in transient, so no figure here is the jitter of a run."""

import math

import numpy as np

F_OSC = 8.0e9
F_LOW, F_HIGH = 10e3, 100e6
SOURCES = ("reference", "divider", "pump", "resistor", "vco")
SETTLE_CYCLES = 5  # 2Q/ω0 is about 3 cycles at Q 10


class NoiseError(RuntimeError):
    pass


# Impulse sensitivity

def phase_steps(crossings, kicks, period, settle=SETTLE_CYCLES):
    """Timing shift that each kick leaves on the crossings, once the amplitude has settled.

    The crossings between two kicks are fitted with one line per gap and a common half period,
    and each kick's step is the difference of the lines on either side of it. A kick that
    advances the waveform gives a negative step."""
    crossings, kicks = np.asarray(crossings, float), np.sort(np.asarray(kicks, float))
    if crossings.size < 10 or kicks.size == 0:
        raise NoiseError("too few crossings or kicks")
    half = period / 2
    bounds = np.concatenate([kicks, [crossings[-1] + half]])
    steps = []
    for index, kick in enumerate(kicks):
        before_start = kicks[index - 1] + settle * period if index else kick - 8 * period
        before = crossings[(crossings > before_start) & (crossings < kick - half / 4)]
        after = crossings[(crossings > kick + settle * period) & (crossings < bounds[index + 1] - half / 4)]
        if before.size < 4 or after.size < 4:
            raise NoiseError(f"too few crossings about the kick at {kick:.4e} s")
        count = np.concatenate([np.round((before - kick) / half), np.round((after - kick) / half)])
        side = np.concatenate([np.zeros(before.size), np.ones(after.size)])
        design = np.column_stack([count, 1 - side, side])
        solution, *_ = np.linalg.lstsq(design, np.concatenate([before, after]), rcond=None)
        steps.append(solution[2] - solution[1])
    return np.array(steps)


def kick_phases(crossings_rising, kicks):
    """Phase of each kick in cycles, from the rising crossing before it."""
    crossings_rising = np.asarray(crossings_rising, float)
    phases = []
    for kick in kicks:
        index = np.searchsorted(crossings_rising, kick) - 1
        if index < 0 or index + 1 >= crossings_rising.size:
            raise NoiseError("a kick lies outside the crossings")
        start, end = crossings_rising[index], crossings_rising[index + 1]
        phases.append((kick - start) / (end - start))
    return np.array(phases)


def isf(phases, steps, charge, frequency, q_max, harmonics=6):
    """ISF Γ(x) as a Fourier series fitted to kicks at phases x (cycles) with timing steps (s).

    Γ = -2π f Δt q_max / Δq, so a kick that advances the waveform has a positive Γ. Returns the
    coefficients (a0, a1, b1, ...) of Γ, with Γ(x) = a0 + Σ a_n cos 2πnx + b_n sin 2πnx."""
    phases, steps = np.asarray(phases, float), np.asarray(steps, float)
    if phases.shape != steps.shape or phases.size < 2 * harmonics + 1:
        raise NoiseError("too few kicks for the ISF fit")
    ordered = np.sort(np.mod(phases, 1))
    if np.max(np.diff(np.concatenate([ordered, [ordered[0] + 1]]))) > 1 / (harmonics + 1):
        raise NoiseError("the kicks leave a gap in the cycle too wide for the ISF fit")
    gamma = -2 * np.pi * frequency * steps * q_max / charge
    columns = [np.ones_like(phases)]
    for n in range(1, harmonics + 1):
        columns += [np.cos(2 * np.pi * n * phases), np.sin(2 * np.pi * n * phases)]
    coefficients, *_ = np.linalg.lstsq(np.column_stack(columns), gamma, rcond=None)
    return coefficients


def isf_values(coefficients, x):
    x = np.asarray(x, float)
    value = np.full(x.shape, coefficients[0])
    for n in range(1, (len(coefficients) - 1) // 2 + 1):
        value = value + coefficients[2 * n - 1] * np.cos(2 * np.pi * n * x) + coefficients[2 * n] * np.sin(2 * np.pi * n * x)
    return value


def isf_rms_dc(coefficients, samples=1024):
    values = isf_values(coefficients, np.arange(samples) / samples)
    return float(np.sqrt(np.mean(values ** 2))), float(np.mean(values))


# Spectra

def log_interp(f, grid, values):
    """Log-log interpolation of a positive spectrum; frequencies outside the grid are an error."""
    f, grid, values = (np.asarray(a, float) for a in (f, grid, values))
    if grid.size < 2 or grid.shape != values.shape or np.any(values <= 0) or not np.all(np.isfinite(values)):
        raise NoiseError("a spectrum is missing or garbled")
    if f.min() < grid.min() * (1 - 1e-9) or f.max() > grid.max() * (1 + 1e-9):
        raise NoiseError(f"{f.min():.3g} to {f.max():.3g} Hz reaches past the spectrum's {grid.min():.3g} to {grid.max():.3g} Hz")
    return np.exp(np.interp(np.log(f), np.log(grid), np.log(values)))


def flicker_and_white(frequency, density):
    """K and W of K/f + W fitted to a spectrum, in its log."""
    from scipy.optimize import least_squares
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    start = [np.log(density[0] * frequency[0]), np.log(density.min())]
    fit = least_squares(lambda p: np.log(np.exp(p[0]) / frequency + np.exp(p[1])) - np.log(density), start)
    return float(np.exp(fit.x[0])), float(np.exp(fit.x[1]))


def leeson_dbc(f, l_1mhz_dbc, corner_hz, floor_dbc=-400.0):
    """Leeson curve: a 1/f² part that is l_1mhz_dbc at 1 MHz, raised to 1/f³ below corner_hz, and a floor."""
    f = np.asarray(f, float)
    slope = 10 ** (l_1mhz_dbc / 10) * (1e6 / f) ** 2 * (1 + corner_hz / f)
    return 10 * np.log10(slope + 10 ** (floor_dbc / 10))


def fit_leeson(f, dbc, with_floor=False):
    """Leeson curve fitted to phase noise points in dB. Returns l_1mhz_dbc, corner_hz, floor_dbc."""
    from scipy.optimize import least_squares
    f, dbc = np.asarray(f, float), np.asarray(dbc, float)
    if f.size < 4 or f.shape != dbc.shape or not (np.all(np.isfinite(dbc)) and np.all(f > 0)):
        raise NoiseError("phase noise points are missing or garbled")
    l_1mhz = float(np.interp(6.0, np.log10(f), dbc + 20 * np.log10(f / 1e6)))
    start = [l_1mhz, np.log(1e5), dbc.min() - 10]
    if with_floor:
        model = lambda p: leeson_dbc(f, p[0], np.exp(p[1]), p[2]) - dbc
    else:
        model = lambda p: leeson_dbc(f, p[0], np.exp(p[1])) - dbc
        start = start[:2]
    fit = least_squares(model, start)
    floor = float(fit.x[2]) if with_floor else -400.0
    return {"l_1mhz_dbc": float(fit.x[0]), "corner_hz": float(np.exp(fit.x[1])), "floor_dbc": floor,
            "residual_db": float(np.max(np.abs(fit.fun)))}


def reference_dbc(f):
    """The 250 MHz reference at the pin, assumed and not measured: 1/f from -140 dBc/Hz at 10 kHz
    onto a -150 dBc/Hz floor, as the noise budget of the Suclor architecture takes it."""
    f = np.asarray(f, float)
    return 10 * np.log10(0.9e-14 * 1e4 / f + 1e-15)


def oscillator_dbc(isf_result, frozen, f, kvco_hz_v):
    """Free-running phase noise of the oscillator (dBc/Hz) from its ISFs and device noise.

    Each white source gives Γ² i² / (2 q_max² Δω²), taken over the cycle for the tank, whose noise
    moves with the bias. The tail's noise enters through its own ISF: the rms part with its high
    frequency density and the DC part, which upconverts its flicker noise, with its density at f."""
    f = np.asarray(f, float)
    q_max = isf_result["q_max_c"]
    phases = np.asarray(frozen["phases"], float)
    gamma = isf_values(np.asarray(isf_result["tank"]["coefficients"]), phases)
    tank = np.mean(gamma ** 2 * np.asarray(frozen["tank_a2_hz"], float))
    tail_f, tail_s = np.asarray(frozen["tail_frequency_hz"]), np.asarray(frozen["tail_a2_hz"])
    tail_white = isf_result["tail"]["rms"] ** 2 * tail_s[-1]
    tail_low = isf_result["tail"]["dc"] ** 2 * log_interp(f, tail_f, tail_s)
    omega = 2 * np.pi * f
    varactor = kvco_hz_v ** 2 * log_interp(f, tail_f, frozen["varactor_v2_hz"]) / (2 * f ** 2)
    return 10 * np.log10((tank + tail_white + tail_low) / (2 * q_max ** 2 * omega ** 2) + varactor)


# Jitter

def check_sources(sources):
    try:
        oscillator = sources["oscillator"]["leeson"]
        parts = [oscillator["l_1mhz_dbc"], oscillator["corner_hz"], sources["divider"]["fb_jitter_s"],
                 sources["divider"]["output_jitter_s"]]
        spectra = [(sources[key]["frequency_hz"], sources[key][field]) for key, field in
                   (("pump", "a2_hz"), ("resistor", "v2_hz"))]
        reference = (sources["reference"]["frequency_hz"], sources["reference"]["dbc_hz"])
    except (KeyError, TypeError) as error:
        raise NoiseError(f"the noise sources lack {error}") from error
    if not all(isinstance(value, (int, float)) and np.isfinite(value) for value in parts):
        raise NoiseError("a noise source figure is not a finite number")
    if parts[2] < 0 or parts[3] < 0 or parts[1] < 0:
        raise NoiseError("a noise source figure is negative")
    for grid, values in spectra:
        log_interp(grid[:1], grid, values)
    if len(reference[0]) != len(reference[1]) or not np.all(np.isfinite(reference[1])):
        raise NoiseError("the reference profile is garbled")
    return sources


def phase_noise_at_output(parameters, sources, f):
    """Single-sided phase noise density (rad²/Hz) at the I output at frequencies f, by source."""
    from model.loop import LoopParameters, noise_transfers
    check_sources(sources)
    p = LoopParameters.from_corner(parameters)
    f = np.asarray(f, float)
    transfers = noise_transfers(p, f)
    missing = [name for name in SOURCES if name not in transfers]
    if missing:
        raise NoiseError(f"the loop gives no transfer for {', '.join(missing)}")
    power = lambda name: np.abs(transfers[name]) ** 2
    f_out = F_OSC / 2

    oscillator = sources["oscillator"]["leeson"]
    reference = sources["reference"]
    divider = sources["divider"]
    density = {
        "reference": power("reference") * 2 * 10 ** (np.interp(np.log(f), np.log(reference["frequency_hz"]),
                                                                  reference["dbc_hz"]) / 10),
        "divider": power("divider") * 8 * np.pi ** 2 * p.f_ref_hz * divider["fb_jitter_s"] ** 2,
        "pump": power("pump") * log_interp(f, sources["pump"]["frequency_hz"], sources["pump"]["a2_hz"]),
        "resistor": power("resistor") * log_interp(f, sources["resistor"]["frequency_hz"], sources["resistor"]["v2_hz"]),
        "vco": power("vco") * 2 * 10 ** (leeson_dbc(f, oscillator["l_1mhz_dbc"], oscillator["corner_hz"],
                                                    oscillator["floor_dbc"]) / 10),
    }
    at_output = {name: value / 4 for name, value in density.items()}

    # The first divider's own jitter reaches I directly, and through fb, which carries 2/n of its
    # phase, the loop takes it back out below its bandwidth.
    through = np.abs(1 + transfers["divider"] / p.n) ** 2
    at_output["divider"] = at_output["divider"] + through * 8 * np.pi ** 2 * f_out * divider["output_jitter_s"] ** 2
    return at_output


def integrate(f, density):
    """∫ density df over f by the trapezoid rule in log f, which suits spectra spread over decades."""
    f, density = np.asarray(f, float), np.asarray(density, float)
    return float(np.trapezoid(density * f, np.log(f)))


def jitter_fs(parameters, sources, f_low=F_LOW, f_high=F_HIGH, points=1201):
    """Integrated jitter at the I output, 10 kHz to 100 MHz, in fs rms: total and by source."""
    f = np.logspace(np.log10(f_low), np.log10(f_high), points)
    densities = phase_noise_at_output(parameters, sources, f)
    omega_out = 2 * np.pi * F_OSC / 2
    result = {name: math.sqrt(integrate(f, value)) / omega_out * 1e15 for name, value in densities.items()}
    result["total"] = math.sqrt(sum(value ** 2 for value in result.values()))
    if not np.isfinite(result["total"]):
        raise NoiseError("the integrated jitter is not finite")
    return result
