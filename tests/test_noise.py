import math

import numpy as np
import pytest

from benches import noise_sources
from model import noise


# waveforms with known answers

def kicked_sine(frequency, kicks, jumps, stop, step=0.5e-12):
    """sin(2π f t + φ) sampled every step, with φ jumping by jumps at kicks."""
    time = np.arange(0, stop, step)
    phase = np.zeros_like(time)
    for kick, jump in zip(kicks, jumps):
        phase += np.where(time >= kick, jump, 0.0)
    return time, np.sin(2 * np.pi * frequency * time + phase)


def sine_isf(sign=1.0, frequency=8e9, count=48):
    """ISF of an ideal LC tank from kicks on its sine. A charge Δq on v = A sin θ moves the phase
    by (Δq / C A) cos θ, so Γ(x) = cos 2πx with q_max = C A."""
    period = 1 / frequency
    kicks = noise_sources.kick_times(count, period, start=2e-9)
    charge, q_max = 10e-15, 0.4e-12
    jumps = []
    for kick in kicks:
        theta = 2 * np.pi * kick * frequency + sum(jumps)
        jumps.append(sign * np.cos(theta) * charge / q_max)
    time, wave = kicked_sine(frequency, kicks, jumps, kicks[-1] + 14 * period)
    crossings = noise_sources.zero_crossings(time, wave)
    rising = crossings[np.cos(2 * np.pi * frequency * crossings) > 0]
    steps = noise.phase_steps(crossings, kicks, period)
    phases = noise.kick_phases(rising, kicks)
    return noise.isf(phases, steps, charge, frequency, q_max)


def test_isf_of_a_sine():
    coefficients = sine_isf()
    rms, dc = noise.isf_rms_dc(coefficients)
    assert coefficients[1] == pytest.approx(1.0, abs=0.01)
    assert np.max(np.abs(np.delete(coefficients, 1))) < 0.01
    assert rms == pytest.approx(1 / math.sqrt(2), abs=0.01)
    assert abs(dc) < 0.01


def test_isf_sign_follows_the_kick():
    assert sine_isf(sign=-1.0)[1] == pytest.approx(-1.0, abs=0.01)


def test_isf_scale_catches_a_factor_of_two():
    frequency, q_max = 8e9, 0.4e-12
    phases = np.arange(16) / 16
    steps = -np.cos(2 * np.pi * phases) * 20e-15 / q_max / (2 * np.pi * frequency)
    coefficients = noise.isf(phases, steps, 10e-15, frequency, q_max)
    assert coefficients[1] == pytest.approx(2.0, rel=1e-6)


def test_phase_steps_needs_crossings_on_both_sides():
    period = 125e-12
    crossings = np.arange(0, 40) * period / 2
    with pytest.raises(noise.NoiseError):
        noise.phase_steps(crossings, [crossings[-1] - period], period)
    with pytest.raises(noise.NoiseError):
        noise.phase_steps(crossings[:5], [1e-9], period)


def test_isf_needs_enough_kicks_over_the_whole_cycle():
    with pytest.raises(noise.NoiseError):
        noise.isf([0.1, 0.2], [1e-15, 2e-15], 10e-15, 8e9, 0.4e-12)
    bunched = np.concatenate([np.linspace(0, 0.1, 8), np.linspace(0.5, 0.6, 8)])
    with pytest.raises(noise.NoiseError):
        noise.isf(bunched, np.full(16, 1e-15), 10e-15, 8e9, 0.4e-12)


# Leeson fit

def test_leeson_fit_recovers_a_synthetic_curve():
    f = np.logspace(4, 8, 41)
    curve = noise.leeson_dbc(f, -112.0, 300e3, -155.0)
    fit = noise.fit_leeson(f, curve, with_floor=True)
    assert fit["l_1mhz_dbc"] == pytest.approx(-112.0, abs=0.05)
    assert fit["corner_hz"] == pytest.approx(300e3, rel=0.02)
    assert fit["floor_dbc"] == pytest.approx(-155.0, abs=0.2)


def test_leeson_fit_without_floor():
    f = np.logspace(4, 8, 41)
    fit = noise.fit_leeson(f, noise.leeson_dbc(f, -109.0, 50e3))
    assert fit["l_1mhz_dbc"] == pytest.approx(-109.0, abs=0.05)
    assert fit["corner_hz"] == pytest.approx(50e3, rel=0.02)


def test_leeson_slopes():
    f = np.array([1e6, 1e7])
    assert np.diff(noise.leeson_dbc(f, -110.0, 0.0))[0] == pytest.approx(-20.0, abs=1e-6)
    low = np.array([1e2, 1e3])
    assert np.diff(noise.leeson_dbc(low, -110.0, 1e6))[0] == pytest.approx(-30.0, abs=0.5)


def test_leeson_fit_refuses_garbled_points():
    f = np.logspace(4, 8, 11)
    curve = noise.leeson_dbc(f, -110.0, 1e5)
    curve[3] = np.nan
    with pytest.raises(noise.NoiseError):
        noise.fit_leeson(f, curve)
    with pytest.raises(noise.NoiseError):
        noise.fit_leeson(f[:3], curve[:3])


def test_reference_profile():
    assert noise.reference_dbc(1e4) == pytest.approx(-140.0, abs=0.01)
    assert noise.reference_dbc(1e8) == pytest.approx(-150.0, abs=0.01)


# integration through the loop

def flat_sources(level_dbc=-120.0):
    """Sources in which only the oscillator is noisy, flat at level_dbc."""
    f = [1e3, 1e9]
    return {
        "oscillator": {"leeson": {"l_1mhz_dbc": -400.0, "corner_hz": 0.0, "floor_dbc": level_dbc}},
        "pump": {"frequency_hz": f, "a2_hz": [1e-40, 1e-40]},
        "resistor": {"frequency_hz": f, "v2_hz": [1e-40, 1e-40]},
        "reference": {"frequency_hz": f, "dbc_hz": [-400.0, -400.0]},
        "divider": {"fb_jitter_s": 0.0, "output_jitter_s": 0.0},
    }


def parameters():
    return {"f_ref_hz": 250e6, "n": 32, "kvco_hz_v": 250e6, "lag_s": 1e-10, "icp_a": 5e-4, "gain_up": 1.0,
            "gain_dn": 1.0, "phase_gain": 1.0, "r_ohm": 9.9e3, "c1_f": 10.1e-12, "c2_f": 0.78e-12, "delay_s": 6e-10}


def with_transfers(monkeypatch, vco):
    def transfers(p, f):
        f = np.asarray(f, float)
        zero = np.zeros(f.shape, complex)
        return {"reference": zero, "divider": zero, "pump": zero, "resistor": zero, "vco": vco(f)}
    monkeypatch.setattr("model.loop.noise_transfers", transfers)


def test_flat_spectrum_integrates_to_known_jitter(monkeypatch):
    with_transfers(monkeypatch, lambda f: np.ones(f.shape, complex))
    figures = noise.jitter_fs(parameters(), flat_sources(-120.0))

    # L = -120 dBc/Hz at 8 GHz is 2e-12 rad²/Hz, a quarter of it at I
    expected = math.sqrt(2e-12 / 4 * (100e6 - 10e3)) / (2 * math.pi * 4e9) * 1e15
    assert expected == pytest.approx(281.3, abs=0.1)
    assert figures["vco"] == pytest.approx(expected, rel=2e-3)
    assert figures["total"] == pytest.approx(expected, rel=2e-3)
    assert figures["pump"] < 1e-6


def test_closed_form_high_pass_loop(monkeypatch):
    # a first-order high pass at fc on a 1/f² oscillator: ∫ K / (f² + fc²) df is closed form
    corner = 2e6
    with_transfers(monkeypatch, lambda f: 1j * f / (1j * f + corner))
    sources = flat_sources()
    sources["oscillator"]["leeson"] = {"l_1mhz_dbc": -100.0, "corner_hz": 0.0, "floor_dbc": -400.0}
    figures = noise.jitter_fs(parameters(), sources)
    k = 2 * 1e-10 * 1e12 / 4
    variance = k / corner * (math.atan(100e6 / corner) - math.atan(10e3 / corner))
    assert figures["vco"] == pytest.approx(math.sqrt(variance) / (2 * math.pi * 4e9) * 1e15, rel=2e-3)


def test_divider_jitter_is_taken_out_in_band(monkeypatch):
    # Far inside the loop the divider transfer is -n, and the first divider's direct jitter at I
    # cancels against its share of fb.
    def transfers(p, f):
        f = np.asarray(f, float)
        zero = np.zeros(f.shape, complex)
        return {"reference": zero, "divider": np.full(f.shape, -32.0 + 0j), "pump": zero, "resistor": zero, "vco": zero}
    monkeypatch.setattr("model.loop.noise_transfers", transfers)
    sources = flat_sources(-400.0)
    sources["divider"]["output_jitter_s"] = 100e-15
    assert noise.jitter_fs(parameters(), sources)["divider"] < 1e-3
    sources["divider"]["output_jitter_s"] = 0.0
    sources["divider"]["fb_jitter_s"] = 100e-15
    # white fb jitter of σ per edge is 8π² f_ref σ² rad²/Hz at fb, n² of it at the oscillator
    expected = math.sqrt(8 * math.pi ** 2 * 250e6 * 1e-26 * 32 ** 2 / 4 * (100e6 - 10e3)) / (2 * math.pi * 4e9) * 1e15
    assert noise.jitter_fs(parameters(), sources)["divider"] == pytest.approx(expected, rel=2e-3)


def test_integrate_flat():
    f = np.logspace(4, 8, 801)
    assert noise.integrate(f, np.full(f.size, 3.0)) == pytest.approx(3.0 * (1e8 - 1e4), rel=1e-4)


def test_missing_or_garbled_sources_fail(monkeypatch):
    with_transfers(monkeypatch, lambda f: np.ones(f.shape, complex))
    sources = flat_sources()
    del sources["pump"]
    with pytest.raises(noise.NoiseError):
        noise.jitter_fs(parameters(), sources)
    sources = flat_sources()
    sources["resistor"]["v2_hz"] = [1e-16, float("nan")]
    with pytest.raises(noise.NoiseError):
        noise.jitter_fs(parameters(), sources)
    sources = flat_sources()
    sources["divider"]["fb_jitter_s"] = "fast"
    with pytest.raises(noise.NoiseError):
        noise.jitter_fs(parameters(), sources)
    sources = flat_sources()
    sources["pump"]["frequency_hz"] = [1e5, 1e9]
    with pytest.raises(noise.NoiseError):
        noise.jitter_fs(parameters(), sources)
    with pytest.raises(KeyError):
        noise.jitter_fs({"f_ref_hz": 250e6}, flat_sources())


# ngspice output

def test_device_totals_drop_parts():
    values = {"onoise_rb0": 2.0, "onoise_rb0_thermal": 2.0, "onoise_q.x.xq1.qnpn": 5.0,
              "onoise_q.x.xq1.qnpn_ic": 3.0, "onoise_q.x.xq1.qnpn_ib": 2.0, "onoise_spectrum": 7.0}
    assert noise_sources.device_totals(values) == {"rb0": 2.0, "q.x.xq1.qnpn": 5.0}


def test_printed_table_and_blocks():
    log = ("point on\nIndex   frequency   onoise_spectrum\n0\t1.0e+03\t2.0e-20\n1\t1.0e+04\t1.0e-20\n"
           "2\t1.0e+05\t5.0e-21\npoint 3\nonoise_total = 4.0e-06\n")
    frequency, value = noise_sources.printed_table(log, "point on")
    assert frequency.tolist() == [1e3, 1e4, 1e5]
    assert value[0] == pytest.approx(2e-20)
    assert noise_sources.printed_blocks(log, "point")["3"]["onoise_total"] == pytest.approx(4e-6)
    with pytest.raises(noise.NoiseError):
        noise_sources.printed_table(log.replace("5.0e-21", "nan"), "point on")
    with pytest.raises(noise.NoiseError):
        noise_sources.printed_table(log, "point off")


def test_crossing_directions_and_slopes():
    time = np.linspace(0, 1e-9, 1001)
    wave = 0.6 + 0.6 * np.sin(2 * np.pi * 2e9 * time)
    rising, rising_slopes = noise_sources.crossing_times(time, wave, 0.6, 1)
    falling, falling_slopes = noise_sources.crossing_times(time, wave, 0.6, -1)
    assert falling[0] == pytest.approx(0.25e-9, abs=1e-13)
    assert rising[0] == pytest.approx(0.5e-9, abs=1e-13)
    assert np.all(rising_slopes > 0) and np.all(falling_slopes < 0)
    assert rising_slopes[0] == pytest.approx(0.6 * 2 * np.pi * 2e9, rel=1e-3)


def test_read_waves_refuses_a_garbled_file(tmp_path):
    path = tmp_path / "tran.txt"
    path.write_text("time v(a)\n0 1\n1e-12 nan\n2e-12 1\n")
    with pytest.raises(noise.NoiseError):
        noise_sources.read_waves(path)
    path.write_text("time v(a)\n")
    with pytest.raises(noise.NoiseError):
        noise_sources.read_waves(path)


# causal edges of the divider chain

def chain_waves(stop):
    """Every node of fb's path as a 250 MHz square wave, each 20 ps after the one before."""
    time = np.arange(0, stop, 1e-12)
    waves = {}
    for index, (name, direction) in enumerate(noise_sources.FB_PATH + ((noise_sources.OUTPUT_NODE, 1),)):
        delay = 0.3e-9 + 20e-12 * index
        high = np.mod(time - delay, 4e-9) < 2e-9
        level = np.where(high if direction > 0 else ~high, 1.2, 0.0)
        if "-" in name:
            plus, minus = (part[2:-1] for part in name.split("-"))
            waves[plus], waves[minus] = level - 0.6, np.zeros_like(time)
        else:
            waves[name[2:-1]] = level
    return time, waves


def test_causal_edges_skip_an_fb_edge_whose_receiver_falls_after_the_run():
    time, waves = chain_waves(16.48e-9)
    fb_index = [name for name, _ in noise_sources.FB_PATH].index("v(fb)")
    last_fb = 0.3e-9 + 20e-12 * fb_index + 12e-9
    edges = noise_sources.causal_edges(time, waves, 1.2)
    assert edges["v(fb)"][0] == pytest.approx(last_fb, abs=2e-12)
    assert edges["v(fb_rx)"][0] > edges["v(fb)"][0]
