import numpy as np
import pytest

from benches.measure import WaveformError, average_power, hold_error, phase_errors, read_wrdata, rising_edges


def square(time, period, delay, high=1.2, edge=20e-12):
    phase = np.mod(time - delay, period)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - period / 2) / edge, 0, 1)
    return high * (rise - fall)


def test_rising_edges_of_known_clock():
    time = np.arange(0, 40e-9, 1e-12)
    edges = rising_edges(time, square(time, 4e-9, 1e-9), 0.6)
    assert edges == pytest.approx(1e-9 + 10e-12 + 4e-9 * np.arange(10), abs=0.5e-12)


def test_falling_edges_are_not_rising_edges():
    time = np.arange(0, 40e-9, 1e-12)
    edges = rising_edges(time, 1.2 - square(time, 4e-9, 1e-9), 0.6)
    assert edges[0] == pytest.approx(3e-9 + 10e-12, abs=0.5e-12)


def test_phase_error_sign_and_size():
    ref = 4e-9 * np.arange(1, 50)
    assert phase_errors(ref, ref + 200e-12) == pytest.approx(200e-12)
    assert phase_errors(ref, ref - 50e-12) == pytest.approx(-50e-12)


def test_hold_error_picks_largest_in_either_order():
    ref = 4e-9 * np.arange(1, 41)
    offsets = np.zeros(40)
    offsets[-5], offsets[-20] = 30e-12, -45e-12
    worst, _ = hold_error(ref, ref + offsets, 32, 4e-9)
    assert worst == pytest.approx(45e-12)
    offsets[-5], offsets[-20] = -45e-12, 30e-12
    worst, _ = hold_error(ref, ref + offsets, 32, 4e-9)
    assert worst == pytest.approx(45e-12)


def test_hold_error_ignores_cycles_before_the_window():
    ref = 4e-9 * np.arange(1, 41)
    offsets = np.zeros(40)
    offsets[2] = 900e-12
    worst, _ = hold_error(ref, ref + offsets, 32, 4e-9)
    assert worst == pytest.approx(0, abs=1e-15)


def test_hold_error_refuses_a_stopped_divider():
    ref = 4e-9 * np.arange(1, 41)
    with pytest.raises(WaveformError):
        hold_error(ref, ref[:10], 32, 4e-9)


def test_hold_error_needs_enough_cycles():
    ref = 4e-9 * np.arange(1, 10)
    with pytest.raises(WaveformError):
        hold_error(ref, ref, 32, 4e-9)


def test_average_power_of_known_currents():
    time = np.linspace(0, 100e-9, 1001)
    vdd_current = np.full(time.size, 2e-3)
    vcc_current = np.where(time < 50e-9, 10e-3, 20e-3)
    power = average_power(time, [(1.2, vdd_current), (2.5, vcc_current)], 50e-9, 100e-9)
    assert power == pytest.approx(1.2 * 2e-3 + 2.5 * 20e-3, rel=1e-3)
    power = average_power(time, [(2.5, vcc_current)], 0, 50e-9)
    assert power == pytest.approx(2.5 * 10e-3, rel=2e-2)


def test_average_power_window_outside_run():
    time = np.linspace(0, 100e-9, 11)
    with pytest.raises(WaveformError):
        average_power(time, [(1.2, np.ones(11))], 50e-9, 200e-9)


def test_read_wrdata(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(ref) v(fb)\n 0 0 1\n 1e-9 1.2 0\n 2e-9 0 1.2\n")
    table = read_wrdata(path, ["v(ref)", "v(fb)"])
    assert table["v(fb)"] == pytest.approx([1, 0, 1.2])


@pytest.mark.parametrize("text", ["", "time v(ref)\n0 0\n1e-9 x\n", "v(ref) time\n0 0\n1 1\n", "time v(ref)\n0 0 0\n1 1\n",
                                  "time v(ref)\n0 0\n-1e-9 1\n"])
def test_read_wrdata_garbled(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(WaveformError):
        read_wrdata(path, ["v(ref)"])


def test_read_wrdata_missing(tmp_path):
    with pytest.raises(WaveformError):
        read_wrdata(tmp_path / "absent.txt", ["v(ref)"])
    path = tmp_path / "wave.txt"
    path.write_text("time v(ref)\n0 0\n1e-9 1\n")
    with pytest.raises(WaveformError):
        read_wrdata(path, ["v(fb)"])
