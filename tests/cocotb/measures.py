"""Readings that the closed-loop cases take from the loop model and its parameters."""

from model.timeloop import Tuning

# one clk_fb count in the search's 128-period window, 15.6 MHz of oscillator frequency
COUNT_HZ = 32 / (128 * 16e-9)


def settled_vctrl(loop):
    """The voltage that the filter's charge settles to, once C1 and C2 share it."""
    return (loop.c1 * loop.v1 + loop.c2 * loop.v2) / (loop.c1 + loop.c2)


def time_error(edges, origin, period):
    """Each fb edge's time less the nearest edge of the reference's own grid, which a missing edge
    leaves in place. The oscillator's clocks, I among them, carry the same time error."""
    return [(time, time - origin - round((time - origin) / period) * period) for time in edges]


def worst_residual_hz(parameters, band):
    """Half the larger step from band to a neighbour plus one count of the search's long window."""
    bands = parameters["bands_hz"]
    steps = [abs(bands[band] - bands[other]) for other in (band - 1, band + 1) if 0 <= other < len(bands)]
    return max(steps) / 2 + COUNT_HZ


def window_reach_hz(parameters, upward):
    """How far the lock band tunes from 0.60 V to the end of the pump's control window."""
    tuning = Tuning(parameters["tuning_v"], parameters["tuning_hz"])
    return abs(tuning(parameters["vctrl_max_v"] if upward else parameters["vctrl_min_v"]))
