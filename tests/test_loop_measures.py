"""The closed-loop cases' readings of the loop model and its parameters."""

import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "cocotb"))

from measures import COUNT_HZ, settled_vctrl, time_error, window_reach_hz, worst_residual_hz  # noqa: E402

CORNER = Path(__file__).resolve().parent / "cases" / "corner_tt.json"


@pytest.fixture
def parameters():
    return json.loads(CORNER.read_text())


def test_time_error_against_the_reference_grid():
    # edges 10 ps late, then 30 ps early after a missing grid point, then half a period off
    period = 4e-9
    edges = [1e-6 + 10e-12, 1e-6 + 2 * period - 30e-12, 1e-6 + 5 * period + 1.9e-9]
    errors = time_error(edges, 1e-6, period)
    assert [time for time, _ in errors] == edges
    assert [error for _, error in errors] == pytest.approx([10e-12, -30e-12, 1.9e-9], abs=1e-18)
    assert time_error([], 1e-6, period) == []
    with pytest.raises(ZeroDivisionError):
        time_error(edges, 1e-6, 0.0)


def test_settled_vctrl_shares_the_charge():
    class Filter:
        c1, c2, v1, v2 = 10e-12, 1e-12, 0.60, 0.82

    assert settled_vctrl(Filter()) == pytest.approx((10 * 0.60 + 0.82) / 11)
    Filter.v1, Filter.v2 = 0.82, 0.60
    assert settled_vctrl(Filter()) == pytest.approx((10 * 0.82 + 0.60) / 11)


@pytest.mark.parametrize("below, above", [(70e6, 80e6), (80e6, 70e6)])
def test_worst_residual_takes_the_larger_step(parameters, below, above):
    bands = [8.0e9] * 16
    bands[7], bands[9] = 8.0e9 + below, 8.0e9 - above
    parameters["bands_hz"] = bands
    assert COUNT_HZ == pytest.approx(15.625e6)
    assert worst_residual_hz(parameters, 8) == pytest.approx(40e6 + 15.625e6)


def test_worst_residual_at_an_end_band(parameters):
    bands = parameters["bands_hz"]
    assert worst_residual_hz(parameters, 0) == pytest.approx((bands[0] - bands[1]) / 2 + COUNT_HZ)
    with pytest.raises(IndexError):
        worst_residual_hz(parameters, 16)


def test_window_reach_each_way(parameters):
    # tt: 250 MHz/V inside 0.30 to 0.90 V
    assert window_reach_hz(parameters, upward=True) == pytest.approx(75e6, abs=1)
    assert window_reach_hz(parameters, upward=False) == pytest.approx(75e6, abs=1)
    parameters["vctrl_max_v"] = 0.80
    assert window_reach_hz(parameters, upward=True) == pytest.approx(50e6, abs=1)
    assert window_reach_hz(parameters, upward=False) == pytest.approx(75e6, abs=1)
    del parameters["vctrl_min_v"]
    with pytest.raises(KeyError):
        window_reach_hz(parameters, upward=False)
