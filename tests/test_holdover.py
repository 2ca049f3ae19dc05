import numpy as np
import pytest

from benches import holdover
from benches.holdover import I_PERIOD, clock_error, fall_after, fit_clock, slip_figures
from benches.measure import WaveformError, read_wrdata

ANCHOR = 3.1e-9


def clock(count, error=None):
    """Ideal 4.0 GHz edges from ANCHOR, each moved by error(index) when given."""
    edges = ANCHOR + np.arange(count) * I_PERIOD
    if error is not None:
        edges = edges + np.array([error(index) for index in range(count)])
    return edges


# fit and error

def test_fit_finds_the_clock_and_its_spread():
    edges = clock(64, lambda index: 2e-12 if index % 2 else -2e-12)
    first, anchor, rms = fit_clock(edges, 0, 1)
    assert first == 0
    assert anchor == pytest.approx(ANCHOR, abs=1e-15)
    assert rms == pytest.approx(2e-12, rel=1e-6)


def test_fit_uses_its_window_only():
    edges = clock(100, lambda index: 0.0 if index < 40 else 30e-12)
    first, anchor, _ = fit_clock(edges, 0, ANCHOR + 39.5 * I_PERIOD)
    assert first == 0 and anchor == pytest.approx(ANCHOR, abs=1e-15)
    first, anchor, _ = fit_clock(edges, ANCHOR + 40.5 * I_PERIOD, 1)
    assert first == 41 and anchor == pytest.approx(ANCHOR + 41 * I_PERIOD + 30e-12, abs=1e-15)


@pytest.mark.parametrize("sign", [1, -1])
def test_error_of_a_known_slip_either_way(sign):
    # a ramp to 40 ps over 40 edges after the 64 fitted ones, then back
    def error(index):
        if index < 64:
            return 0.0
        return sign * 1e-12 * max(0, min(index - 64, 144 - index, 40))
    edges = clock(160, error)
    first, anchor, _ = fit_clock(edges, 0, ANCHOR + 63.5 * I_PERIOD)
    slip = clock_error(edges, first, anchor, ANCHOR + 63.5 * I_PERIOD, 1)
    assert slip == pytest.approx(40e-12, abs=1e-15)
    # the window ends before the peak
    assert clock_error(edges, first, anchor, 0, ANCHOR + 84.2 * I_PERIOD) == pytest.approx(20e-12, abs=1e-15)


def test_error_picks_the_larger_side_in_both_orders():
    for late, early in ((30e-12, -50e-12), (50e-12, -30e-12)):
        def error(index):
            return {70: late, 90: early}.get(index, 0.0)
        edges = clock(120, error)
        first, anchor, _ = fit_clock(edges, 0, ANCHOR + 63.5 * I_PERIOD)
        assert clock_error(edges, first, anchor, 0, 1) == pytest.approx(50e-12, abs=1e-15)


def test_a_skipped_edge_or_too_few_edges_fail():
    edges = np.delete(clock(120), 80)
    first, anchor, _ = fit_clock(edges, 0, ANCHOR + 63.5 * I_PERIOD)
    with pytest.raises(WaveformError):
        clock_error(edges, first, anchor, 0, 1)
    with pytest.raises(WaveformError):
        fit_clock(clock(6), 0, 1)
    with pytest.raises(WaveformError):
        fit_clock(np.delete(clock(64), 20), 0, 1)


# fall times

TIME = np.linspace(0, 100e-9, 100001)


def test_fall_after_a_known_edge_and_none_when_it_stays_high():
    level = np.where(TIME < 57e-9, 1.2, 0.0)
    assert fall_after(TIME, level, 0.6, 40e-9, "lock") == pytest.approx(17e-9, abs=2e-12)
    assert fall_after(TIME, np.full(TIME.size, 1.2), 0.6, 40e-9, "lock") is None
    with pytest.raises(WaveformError):
        fall_after(TIME, level, 0.6, 60e-9, "lock")


# whole measurement on synthetic waves

def waves(slip, gate_fall):
    """A run whose I and the divider's I slip by slip(t) after 40 ns, with the gate and lock
    falling at gate_fall and I stopping with the gate."""
    time = np.linspace(0, 100e-9, 400001)
    shift = np.array([slip(at) for at in time])
    phase = 2 * np.pi * (time - shift) / I_PERIOD
    gate = np.where((time > 10e-9) & (time < gate_fall), 1.2, 0.0)
    output = np.where(gate > 0.6, np.sin(phase), -1.0)
    return {"time": time, "v(gate_a)": gate, "v(lock_a)": gate, "v(i_p)": output / 2, "v(i_n)": -output / 2,
            "v(xtop.xclocks.i4_p)": np.sin(phase) / 2, "v(xtop.xclocks.i4_n)": -np.sin(phase) / 2}


def test_slip_over_the_open_gate_and_the_fixed_window():
    def slip(at):
        return 0.0 if at < 40e-9 else 2e-12 * (at - 40e-9) / 1e-9
    found = slip_figures(waves(slip, 50e-9), 1.2, 40e-9)
    assert found["missing_edge_slip_ps"] == pytest.approx(20, abs=0.6)
    assert found["slip_40ns_ps"] == pytest.approx(80, abs=0.6)
    assert found["gate_fall_ns"] == pytest.approx(10, abs=0.01)
    assert found["lock_fell"] == 1 and found["gate_fell"] == 1


def test_slip_with_the_gate_left_open_runs_to_the_end():
    def slip(at):
        return 0.0 if at < 40e-9 else -1e-12 * (at - 40e-9) / 1e-9
    found = slip_figures(waves(slip, 200e-9), 1.2, 40e-9)
    assert found["gate_fell"] == 0 and "gate_fall_ns" not in found
    assert found["missing_edge_slip_ps"] == pytest.approx(60, abs=0.6)


def test_slip_needs_the_fixed_window_and_an_open_gate():
    with pytest.raises(WaveformError):
        slip_figures(waves(lambda at: 0.0, 50e-9), 1.2, 70e-9)
    closed = waves(lambda at: 0.0, 50e-9)
    closed["v(gate_a)"] = np.zeros(closed["time"].size)
    with pytest.raises(WaveformError):
        slip_figures(closed, 1.2, 40e-9)


def test_garbled_or_missing_waves_fail(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("time v(i_p)\n0 0.1\n1e-9 x\n")
    with pytest.raises(WaveformError):
        read_wrdata(path, holdover.PROBES)
    with pytest.raises(WaveformError):
        read_wrdata(tmp_path / "none.txt", holdover.PROBES)


# control lines

@pytest.mark.parametrize("stopped", [False, True])
def test_control_drops_one_edge_or_stops_the_reference(stopped):
    lines = holdover.control(1.2, stopped)
    alters = [line for line in lines if line.startswith("alter @vref")]
    # the placement on fb, then the removal or the stop
    assert len(alters) == 2
    if stopped:
        assert alters[1].split()[6] == "1"
        assert any(line.startswith("stop when v(pump_en_a) <") for line in lines)
    else:
        assert "$&ref_after" in alters[1]
        assert any(line.startswith(f"let end = missing + {holdover.MISSING_RUN:.4e}") for line in lines)


# holdover levels

def test_lock_level_and_drift_of_known_ramps():
    time = np.linspace(0, 100e-9, 100001)
    vctrl = 0.6 + 2e6 * np.clip(time - 50e-9, 0, None)
    waves = {"time": time, "v(xtop.vctrl)": vctrl}
    assert holdover.lock_level(waves, 50e-9) == pytest.approx(0.6, abs=1e-9)
    # 2 mV/ns after 50 ns, which is 2000 uV/ns, either way
    assert holdover.drift(time, vctrl, 80e-9) == pytest.approx(2e6, rel=1e-3)
    assert holdover.drift(time, 1.2 - vctrl, 80e-9) == pytest.approx(-2e6, rel=1e-3)
    assert holdover.quiet_level(time, vctrl, 60e-9) == pytest.approx(0.6 + 2e6 * 9.75e-9, rel=1e-6)


def test_clip_high_to_its_fall_or_the_end():
    clip = np.where(TIME < 70e-9, 1.2, 0.0)
    assert holdover.clip_high({"time": TIME, "v(pump_clip_a)": clip}, 1.2, 40e-9) == pytest.approx(30, abs=0.01)
    assert holdover.clip_high({"time": TIME, "v(pump_clip_a)": clip * 0 + 1.2}, 1.2, 40e-9) == pytest.approx(60, abs=0.01)
