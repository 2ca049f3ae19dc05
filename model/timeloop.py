"""Event-driven time-domain model of the Suclor loop, with the clocks that the supervisor sees."""

import bisect
import heapq
import math
from dataclasses import dataclass, field

PRESET_V = 0.60
CLK_LOG_DELAY_S = 150e-12

# PFD reset pulse, the short end of the PFD's 120 to 200 ps budget
PFD_RESET_S = 120e-12

# oscillator cycles left to the numerical part of a step, and how far it may halve its panels
DEPARTURE_TOLERANCE = 1e-6
SIMPSON_DEPTH = 24


class Tuning:
    """The lock band's frequency against the control voltage, less its value at 0.60 V.

    The curve runs straight between its points and stays flat beyond its ends. limits, a (low,
    high) pair, cuts it flat at those voltages as well.
    """

    def __init__(self, voltages, frequencies, limits=None):
        voltages = [float(value) for value in voltages]
        frequencies = [float(value) for value in frequencies]
        if len(voltages) < 2 or len(voltages) != len(frequencies):
            raise ValueError(f"a tuning curve needs two or more points, not {len(voltages)} and {len(frequencies)}")
        if not all(math.isfinite(value) for value in voltages + frequencies):
            raise ValueError("the tuning curve holds a value that is not finite")
        if any(later <= earlier for earlier, later in zip(voltages, voltages[1:])):
            raise ValueError("the tuning curve's voltages must rise")
        centre = interpolate(voltages, frequencies, PRESET_V)
        if limits is not None:
            low, high = max(float(limits[0]), voltages[0]), min(float(limits[1]), voltages[-1])
            if not low < high:
                raise ValueError(f"tuning limits {limits} leave nothing of the curve")
            inner = [voltage for voltage in voltages if low < voltage < high]
            frequencies = [interpolate(voltages, frequencies, voltage) for voltage in [low, *inner, high]]
            voltages = [low, *inner, high]
        self.voltages = voltages
        self.offsets = [frequency - centre for frequency in frequencies]
        self.slopes = [(f1 - f0) / (v1 - v0) for v0, v1, f0, f1
                       in zip(voltages, voltages[1:], self.offsets, self.offsets[1:])]

    def __call__(self, u):
        if u <= self.voltages[0]:
            return self.offsets[0]
        if u >= self.voltages[-1]:
            return self.offsets[-1]
        index = bisect.bisect_right(self.voltages, u) - 1
        return self.offsets[index] + self.slopes[index] * (u - self.voltages[index])

    def piece(self, low, high):
        """The straight piece that holds low to high whole, or None. Piece -1 lies below the first
        point and the last piece above the last point."""
        index = bisect.bisect_right(self.voltages, low) - 1
        top = self.voltages[index + 1] if index + 1 < len(self.voltages) else math.inf
        return index if high <= top else None

    def line(self, index):
        """Offset at 0 V and slope of a piece's straight line."""
        if index < 0:
            return self.offsets[0], 0.0
        if index >= len(self.slopes):
            return self.offsets[-1], 0.0
        return self.offsets[index] - self.slopes[index] * self.voltages[index], self.slopes[index]

    def voltage(self, offset):
        """Lowest voltage at which the curve reaches offset, on a rising curve."""
        if not self.offsets[0] <= offset <= self.offsets[-1]:
            raise ValueError(f"the curve does not reach {offset / 1e6:.1f} MHz from 0.60 V")
        for index, slope in enumerate(self.slopes):
            if self.offsets[index + 1] >= offset and slope > 0:
                return self.voltages[index] + (offset - self.offsets[index]) / slope
        return self.voltages[-1]


def interpolate(voltages, frequencies, u):
    """Straight between the points, flat beyond the ends."""
    if u <= voltages[0]:
        return frequencies[0]
    if u >= voltages[-1]:
        return frequencies[-1]
    index = bisect.bisect_right(voltages, u) - 1
    share = (u - voltages[index]) / (voltages[index + 1] - voltages[index])
    return frequencies[index] + share * (frequencies[index + 1] - frequencies[index])


def adaptive_simpson(function, start, stop, tolerance, depth=SIMPSON_DEPTH):
    """Integral of function from start to stop, each half refined until Simpson's rule agrees with
    itself on the two halves within tolerance."""
    middle = (start + stop) / 2
    ends = function(start), function(middle), function(stop)
    whole = (stop - start) / 6 * (ends[0] + 4 * ends[1] + ends[2])
    return _refine(function, start, stop, *ends, whole, tolerance, depth)


def _refine(function, start, stop, at_start, at_middle, at_stop, whole, tolerance, depth):
    middle = (start + stop) / 2
    at_left, at_right = function((start + middle) / 2), function((middle + stop) / 2)
    left = (middle - start) / 6 * (at_start + 4 * at_left + at_middle)
    right = (stop - middle) / 6 * (at_middle + 4 * at_right + at_stop)
    if depth <= 0 or abs(left + right - whole) <= 15 * tolerance:
        return left + right + (left + right - whole) / 15
    return (_refine(function, start, middle, at_start, at_left, at_middle, left, tolerance / 2, depth - 1)
            + _refine(function, middle, stop, at_middle, at_right, at_stop, right, tolerance / 2, depth - 1))


@dataclass
class Reference:
    """Rising edges of the 250 MHz reference.

    Edges keep their cadence through a gap, so a reference that returns comes back on its old
    grid. Phase and frequency can be changed while the loop runs and act on the next edge.
    The PFD and refdiv act on rising edges alone, so duty is only carried for the record.
    """

    f_hz: float = 250e6
    phase_s: float = 0.0
    duty: float = 0.5
    late_s: float = 0.0
    gaps: list = field(default_factory=list)

    def __post_init__(self):
        self.period_s = 1.0 / self.f_hz
        self.next_s = self.late_s + self.phase_s
        while self.next_s < 0.0:
            self.next_s += self.period_s

    def add_gap(self, start_s, stop_s):
        self.gaps.append((start_s, stop_s))

    def step_phase(self, delta_s):
        self.next_s += delta_s

    def set_frequency(self, f_hz):
        self.f_hz = f_hz
        self.period_s = 1.0 / f_hz

    def present(self, time_s):
        if time_s < self.late_s:
            return False
        return not any(start <= time_s < stop for start, stop in self.gaps)

    def pop(self):
        time_s = self.next_s
        self.next_s += self.period_s
        return time_s, self.present(time_s)


class Loop:
    """Oscillator, feedback divider, PFD, pump, preset switch, filter and lock detector.

    Between events the pump current is constant, so the filter and the varactor lag are
    integrated in closed form, and so is the oscillator's phase along each straight piece of the
    lock band's tuning curve (tuning_v, tuning_hz), which every band follows from its own 0.60 V
    frequency out to the rails. ``advance`` returns the next edge that the supervisor sees, as
    (time, signal, value) with signal one of clk_fb, clk_log, ref4, late and early.
    ``set_controls`` takes the supervisor's bank, pump_en, preset and pump_clip at the current time.

    With pump_clip high, an UP or DN pulse that lasts longer than clip_s delivers Icp * clip_s
    and the pump then stays off until the PFD resets. The model's pulses are the lone part of
    the transistor PFD's, so the clip times the whole pulse here.

    ``ramp_drift`` moves every band by the same offset at a steady rate, as the oscillator does
    when its temperature changes.

    The PFD ignores both inputs for its reset pulse after each UP/DN pair, as the transistor PFD
    does. Without that, a single missing reference edge leaves DN high until the next reference
    edge, the fb edge just after it starts a new DN pulse, and the loop slips a whole cycle.
    """

    def __init__(self, parameters, reference=None, vctrl_v=PRESET_V, bank=8, rails_v=None, phase_cycles=0.0):
        self.p = dict(parameters)
        self.reference = reference or Reference(f_hz=self.p["f_ref_hz"])
        self.n = int(self.p["n"])
        self.bands = [float(f) for f in self.p["bands_hz"]]
        self.tuning = Tuning(self.p["tuning_v"], self.p["tuning_hz"], self.p.get("tuning_limits_v"))
        self.lag = max(float(self.p["lag_s"]), 1e-15)
        self.icp = float(self.p["icp_a"])
        self.gain_up = float(self.p["gain_up"])
        self.gain_dn = float(self.p["gain_dn"])
        self.r = float(self.p["r_ohm"])
        self.c1 = float(self.p["c1_f"])
        self.c2 = float(self.p["c2_f"])
        self.delay = float(self.p["delay_s"])
        self.ref4_lead = float(self.p["ref4_lead_s"])
        self.flag = float(self.p["flag_s"])
        self.clip_s = float(self.p["clip_s"])
        self.reset_s = float(self.p.get("pfd_reset_s", PFD_RESET_S))
        self.rails = rails_v or (float(self.p["tuning_v"][0]), float(self.p["tuning_v"][-1]))

        # loop state
        self.time = 0.0
        self.v1 = vctrl_v
        self.v2 = vctrl_v
        self.u = vctrl_v
        self.to_crossing = self.n / 2 * (1.0 - (phase_cycles % 1.0))
        self.next_half = 0
        self.bank = bank
        self.pump_en = False
        self.preset = True
        self.clip = False
        self.drift_hz = 0.0
        self.drift_rate = 0.0

        # PFD, dividers and lock detector
        self.up = False
        self.dn = False
        self.pulse_start = 0.0
        self.cut = False
        self.blind_until = -1.0
        self.fb_count = 0
        self.ref_count = 0
        self.ref4 = 0
        self.clk_log = 0
        self.late_sampled = False
        self.early_sampled = False
        self.forced = {"late": 0, "early": 0}
        self.shown = {"late": 0, "early": 0}
        self.errors = []
        self.pump_charge = [0.0, 0.0]

        self.queue = []
        self.sequence = 0
        self._segment()

    # control inputs
    def set_controls(self, bank, pump_en, preset, clip=False):
        bank, pump_en, preset, clip = int(bank), bool(pump_en), bool(preset), bool(clip)
        if (bank, pump_en, preset, clip) != (self.bank, self.pump_en, self.preset, self.clip):
            self.bank, self.pump_en, self.preset, self.clip = bank, pump_en, preset, clip
            self._segment()

    def ramp_drift(self, start_s, stop_s, to_hz):
        """Move the bands' common offset from its value at start_s to to_hz at stop_s, at a steady rate."""
        if not stop_s > start_s:
            raise ValueError(f"a drift ramp must end after it starts, not {start_s} to {stop_s}")
        self._schedule(start_s, "drift", (to_hz, stop_s))
        self._schedule(stop_s, "drift", (to_hz, None))

    def force_flag(self, name, start_s, stop_s):
        self._schedule(start_s, "force", (name, 1))
        self._schedule(stop_s, "force", (name, -1))

    # oscillator and filter
    def frequency(self, u=None, h=0.0):
        return (self.bands[self.bank] + self.tuning(self.u if u is None else u)
                + self.drift_hz + self.drift_rate * h)

    def vctrl(self):
        return self.v2

    def pumping(self):
        return self.pump_en and not (self.clip and self.cut)

    def pump_current(self):
        if not self.pumping():
            return 0.0
        return self.icp * (self.gain_up * self.up - self.gain_dn * self.dn)

    def _segment(self):
        """Coefficients of v2(t) = a + b*t + c*exp(-t/tau) and of the lag from the current state."""
        current = self.pump_current()
        total = self.c1 + self.c2
        low, high = self.rails
        fixed = None
        if self.preset:
            fixed = PRESET_V
        elif self.v2 <= low and current < 0.0:
            fixed = low
        elif self.v2 >= high and current > 0.0:
            fixed = high

        if fixed is not None:
            self.fixed = fixed
            self.tau = self.r * self.c1
            self.a, self.b, self.c = fixed, 0.0, 0.0
        else:
            self.fixed = None
            self.tau = self.r * self.c1 * self.c2 / total
            d_end = current * self.r * self.c1 / total
            d_now = self.v2 - self.v1
            charge = self.c1 * self.v1 + self.c2 * self.v2
            self.d_end = d_end
            self.a = (charge + self.c1 * d_end) / total
            self.b = current / total
            self.c = self.c1 * (d_now - d_end) / total

        tau, lag = self.tau, self.lag
        if abs(tau - lag) < 1e-3 * lag:
            tau = lag * 1.001
        self.lag_d = self.c * tau / (tau - lag) if self.c else 0.0
        self.lag_tau = tau
        self.lag_k = self.u - self.a + self.b * lag - self.lag_d

    def _u_at(self, h):
        lag = self.lag
        return (self.a + self.b * (h - lag) + self.lag_d * math.exp(-h / self.lag_tau)
                + self.lag_k * math.exp(-h / lag))

    def _u_integral(self, h):
        lag, tau = self.lag, self.lag_tau
        return (self.a * h + self.b * (h * h / 2 - lag * h)
                + self.lag_d * tau * -math.expm1(-h / tau)
                + self.lag_k * lag * -math.expm1(-h / lag))

    def _u_bounds(self, h):
        """Lowest and highest control over the next h seconds. Each term of u(t) is monotonic, so
        its values at the two ends bound it."""
        start = self.a - self.b * self.lag
        terms = ((start, start + self.b * h), (self.lag_d, self.lag_d * math.exp(-h / self.lag_tau)),
                 (self.lag_k, self.lag_k * math.exp(-h / self.lag)))
        return sum(min(term) for term in terms), sum(max(term) for term in terms)

    def _cycles(self, h):
        """Oscillator cycles over the next h seconds.

        The straight piece of the tuning curve where the step starts is integrated in closed form.
        When the control can leave that piece within the step, the curve's departure from the
        piece's line is added numerically.
        """
        low, high = self._u_bounds(h)
        piece = self.tuning.piece(low, high)
        inside = piece is not None
        if not inside:
            piece = self.tuning.piece(self.u, self.u)
        offset, slope = self.tuning.line(piece)
        cycles = ((self.bands[self.bank] + self.drift_hz + offset) * h + self.drift_rate * h * h / 2
                  + slope * self._u_integral(h))
        if inside:
            return cycles
        return cycles + self._departure(h, offset, slope)

    def _departure(self, h, offset, slope):
        """Cycles that the curve adds over the line offset + slope*u in the next h seconds.

        The panels double in width from one lag, so the lag's fast start is sampled finely.
        """
        def gap(t):
            u = self._u_at(t)
            return self.tuning(u) - offset - slope * u

        edges = [0.0]
        width = self.lag
        while edges[-1] + width < h:
            edges.append(edges[-1] + width)
            width *= 2
        edges.append(h)
        return sum(adaptive_simpson(gap, start, stop, DEPARTURE_TOLERANCE * (stop - start) / h)
                   for start, stop in zip(edges, edges[1:]))

    def _move(self, h):
        if h <= 0.0:
            return
        self.to_crossing -= self._cycles(h)
        u_end = self._u_at(h)
        if self.fixed is not None:
            self.v2 = self.fixed
            self.v1 = self.fixed + (self.v1 - self.fixed) * math.exp(-h / self.tau)
        else:
            v2 = self.a + self.b * h + self.c * math.exp(-h / self.tau)
            d = self.d_end + (self.v2 - self.v1 - self.d_end) * math.exp(-h / self.tau)
            self.v1 = v2 - d
            self.v2 = min(max(v2, self.rails[0]), self.rails[1])
        self.u = u_end
        self.time += h
        self.drift_hz += self.drift_rate * h
        self.pump_charge[0] += self.icp * self.gain_up * h * (self.pumping() and self.up)
        self.pump_charge[1] += self.icp * self.gain_dn * h * (self.pumping() and self.dn)
        self._segment()

    def _crossing(self, horizon):
        """Time of the next fb half-period crossing before horizon, or None."""
        need = self.to_crossing
        if self._cycles(horizon) < need:
            return None
        h = min(need / self.frequency(), horizon)
        for _ in range(30):
            miss = self._cycles(h) - need
            step = miss / self.frequency(self._u_at(h), h)
            h = min(max(h - step, 0.0), horizon)
            if abs(step) < 1e-17:
                break
        return h

    # events
    def _schedule(self, time_s, kind, value=None):
        self.sequence += 1
        heapq.heappush(self.queue, (time_s, self.sequence, kind, value))

    def _flag_change(self, name):
        sampled = self.late_sampled if name == "late" else self.early_sampled
        value = int(sampled or self.forced[name] > 0)
        if value != self.shown[name]:
            self.shown[name] = value
            return (self.time, name, value)
        return None

    def _start_pulse(self):
        self.pulse_start = self.time
        self._schedule(self.time + self.clip_s, "clip", self.time)

    def _end_pulse(self):
        self.cut = False
        self.blind_until = self.time + self.reset_s

    def _ref_edge(self):
        if self.time < self.blind_until:
            pass
        elif self.dn:
            self.errors.append((self.time, self.pulse_start - self.time))
            self.dn = False
            self._end_pulse()
        else:
            self.up = True
            self._start_pulse()
        self._schedule(self.time + self.flag, "late_sample")
        self.ref_count += 1
        if self.ref_count % 2 == 0:
            shift = self.reference.period_s / 2 - self.ref4_lead
            self._schedule(self.time + shift, "ref4")
        self._segment()

    def _fb_edge(self, value):
        if not value:
            return (self.time, "clk_fb", 0)
        if self.time < self.blind_until:
            pass
        elif self.up:
            self.errors.append((self.time, self.time - self.pulse_start))
            self.up = False
            self._end_pulse()
        else:
            self.dn = True
            self._start_pulse()
        self._schedule(self.time + self.flag, "early_sample")
        if self.fb_count % 4 in (0, 2):
            self._schedule(self.time + CLK_LOG_DELAY_S, "clk_log", int(self.fb_count % 4 == 0))
        self.fb_count += 1
        self._segment()
        return (self.time, "clk_fb", 1)

    def advance(self):
        """Run to the next edge that the supervisor sees and return it."""
        while True:
            horizon = self.reference.next_s
            if self.queue and self.queue[0][0] < horizon:
                horizon = self.queue[0][0]
            step = self._crossing(horizon - self.time)
            if step is not None and self.time + step < horizon:
                self._move(step)
                self.to_crossing = self.n / 2
                self._schedule(self.time + self.delay, "fb", int(self.next_half == 0))
                self.next_half ^= 1
                continue

            self._move(horizon - self.time)
            self.time = horizon
            if self.queue and self.queue[0][0] <= horizon:
                _, _, kind, value = heapq.heappop(self.queue)
            else:
                _, here = self.reference.pop()
                if here:
                    self._ref_edge()
                continue

            if kind == "clip":
                # cut only the pulse that scheduled it
                if (self.up or self.dn) and value == self.pulse_start:
                    self.cut = True
                    self._segment()
                continue
            if kind == "drift":
                to_hz, stop_s = value
                if stop_s is None:
                    self.drift_hz, self.drift_rate = to_hz, 0.0
                else:
                    self.drift_rate = (to_hz - self.drift_hz) / (stop_s - self.time)
                self._segment()
                continue
            if kind == "fb":
                return self._fb_edge(value)
            if kind == "clk_log":
                self.clk_log = value
                return (self.time, "clk_log", value)
            if kind == "ref4":
                self.ref4 ^= 1
                return (self.time, "ref4", self.ref4)
            if kind == "late_sample":
                self.late_sampled = self.up
                change = self._flag_change("late")
            elif kind == "early_sample":
                self.early_sampled = self.dn
                change = self._flag_change("early")
            else:
                name, count = value
                self.forced[name] += count
                change = self._flag_change(name)
            if change:
                return change

    def run_until(self, stop_s, controls=None):
        """Run without a supervisor, with fixed controls, and return the edges seen."""
        if controls:
            self.set_controls(*controls)
        edges = []
        while self.time < stop_s:
            edges.append(self.advance())
        return edges

    def phase_error(self):
        """fb minus reference at the last PFD pulse, positive when fb is late."""
        return self.errors[-1][1] if self.errors else None


def locked_loop(parameters, **options):
    """A loop with the pump on and the reference on fb's grid at the pump, at vctrl 0.60 V."""
    loop = Loop(parameters, **options)
    loop.set_controls(parameters["band"], True, False)
    loop.reference.set_frequency(loop.frequency() / loop.n)
    loop.reference.next_s = loop.to_crossing / loop.frequency() + loop.delay
    return loop
