"""suclor_ctrl in Icarus, closed around the time-domain loop model."""

import json
import math
import os
import random
import sys
from pathlib import Path

import cocotb
from cocotb.triggers import Timer
from cocotb.utils import get_sim_time

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from model.timeloop import Loop, Reference, Tuning  # noqa: E402
from measures import COUNT_HZ, settled_vctrl, time_error, window_reach_hz, worst_residual_hz  # noqa: E402

RESET, SEARCH, ACQUIRE, LOCKED, HOLD = range(5)

COLD_START_S = 15e-6
RELOCK_S = 5e-6
RESET_S = 100e-9
LOSS_S = 2e-6
DETECT_S = 32 / 250e6
SEED = 20261221

# ACQUIRE's time-out, and LOCKED's time before a later time-out gets its own retry
TIME_OUT_S = 256 * 16e-9
PROVEN_S = 256 * 16e-9

# A missing reference edge to the gate's clk_log edge: nine clk_fb cycles and clk_log's 150 ps
# at worst, with 0.1 ns for the clipped kick's pull on clk_fb
MISSING_EDGE_LATENCY_S = 36.25e-9

# -40 to 125 C in 20 us, with 2 us of settling before and after
TEMPERATURE_RAMP_S = 20e-6
TEMPERATURE_SETTLE_S = 2e-6

# a quarter period of the 4.0 GHz I clock
I_QUARTER_S = 62.5e-12

# mid-window times after SEARCH is entered: three 64-period windows, then two of 128
SEARCH_WINDOWS_S = (0.8e-6, 2.1e-6, 3.4e-6, 4.9e-6, 7.2e-6)

PARAMETERS = json.loads(Path(os.environ["LOOP_PARAMETERS"]).read_text())
RESULTS = Path(os.environ["LOOP_RESULTS"])


def nearest_band(parameters, target_hz):
    bands = parameters["bands_hz"]
    return min(range(len(bands)), key=lambda code: abs(bands[code] - target_hz))


def search_bands(parameters, target_hz):
    """Bands within one count of the nearest band's distance from the target, any of which the
    search can keep."""
    bands = parameters["bands_hz"]
    nearest = abs(bands[nearest_band(parameters, target_hz)] - target_hz)
    return [code for code in range(len(bands)) if abs(bands[code] - target_hz) <= nearest + COUNT_HZ]


class Sample:
    __slots__ = ("time", "state", "bank", "lock", "gate", "ref_lost", "cal_fail", "pump_en", "pump_clip", "vctrl",
                 "settled")

    def __init__(self, time, dut, loop):
        self.time = time
        self.vctrl = loop.vctrl()
        self.settled = settled_vctrl(loop)
        self.state = int(dut.state.value)
        self.bank = int(dut.bank.value)
        self.lock = int(dut.lock.value)
        self.gate = int(dut.gate.value)
        self.ref_lost = int(dut.ref_lost.value)
        self.cal_fail = int(dut.cal_fail.value)
        self.pump_en = int(dut.pump_en.value)
        self.pump_clip = int(dut.pump_clip.value)


class Outputs:
    """What the sequencer set on one clk_log rising edge, read just before the next one."""

    __slots__ = ("time", "state", "lock", "gate", "pump_clip")

    def __init__(self, time, dut):
        self.time = time
        self.state = int(dut.state.value)
        self.lock = int(dut.lock.value)
        self.gate = int(dut.gate.value)
        self.pump_clip = int(dut.pump_clip.value)


class Cycle:
    """The sequencer's view of one clk_log cycle, read just before the clk_log edge that ends it."""

    __slots__ = ("time", "state", "edges", "in_window", "ref4_rises", "ref4_falls")

    def __init__(self, time, dut, rises, falls):
        self.time = time
        self.state = int(dut.state.value)
        self.edges = bin(int(dut.edge_history.value)).count("1")
        self.in_window = int(dut.in_window.value)
        self.ref4_rises = rises
        self.ref4_falls = falls


class Bench:
    """One case: the DUT reset, then the loop model driving its clocks and flags."""

    def __init__(self, dut, name, target_hz=8.0e9, parameters=None, override=None, **reference):
        self.dut = dut
        self.name = name
        self.p = dict(parameters or PARAMETERS)
        self.target_hz = target_hz
        self.override = override
        rng = random.Random(f"{SEED}:{name}:{self.p['corner']}")
        reference.setdefault("phase_s", rng.uniform(0.0, 4e-9))
        self.reference = Reference(f_hz=target_hz / self.p["n"], **reference)
        self.loop = Loop(self.p, reference=self.reference, phase_cycles=rng.random())
        self.origin_ps = get_sim_time("ps")
        self.trace = []
        self.hooks = []
        self.pending = None
        self.release_s = RESET_S
        self.watch_cycles = False
        self.cycles = []
        self.ref4_changes = [0, 0]
        self.outputs = []
        self.last_rise = None
        self.fb_edges = []

    def now(self):
        return self.loop.time

    def _controls(self):
        dut = self.dut
        self.loop.set_controls(int(dut.bank.value), int(dut.pump_en.value), int(dut.preset.value),
                               int(dut.pump_clip.value))

    async def start(self):
        dut = self.dut
        for name in ("clk_fb", "clk_log", "ref4", "late", "early", "mode", "bank_ovr_en"):
            getattr(dut, name).value = 0
        dut.bank_ovr.value = 0 if self.override is None else self.override
        dut.bank_ovr_en.value = int(self.override is not None)
        dut.oe.value = 1
        dut.rst_n.value = 0
        await Timer(1, "ps")
        self.origin_ps = get_sim_time("ps")
        self._controls()

    async def run(self, stop_s, until=None):
        """Drive edges until stop_s, or until until(sample) holds at a clk_log sample."""
        dut = self.dut
        while True:
            time_s, name, value = self.pending or self.loop.advance()
            self.pending = None
            if time_s >= stop_s:
                self.pending = (time_s, name, value)
                return False
            target = self.origin_ps + round(time_s * 1e12)
            wait = target - get_sim_time("ps")
            if wait > 0:
                await Timer(wait, "ps")

            if dut.rst_n.value == 0 and time_s >= self.release_s:
                dut.rst_n.value = 1
            if name == "clk_fb" or name == "clk_log":
                self._controls()
            if name == "ref4":
                self.ref4_changes[value] += 1
            elif name == "clk_log" and value == 1:
                if self.last_rise is not None:
                    self.outputs.append(Outputs(self.last_rise, dut))
                self.last_rise = time_s
                if self.watch_cycles:
                    self.cycles.append(Cycle(time_s, dut, self.ref4_changes[1], self.ref4_changes[0]))
                    self.ref4_changes = [0, 0]
            elif name == "clk_fb" and value == 1 and self.watch_cycles:
                self.fb_edges.append(time_s)
            getattr(dut, name).value = value

            # Outputs change on clk_log's rising edge and are read on its falling edge, so
            # every time taken from the trace is up to 8 ns late.
            if name == "clk_log" and value == 0:
                sample = Sample(time_s, dut, self.loop)
                self.trace.append(sample)
                for hook in list(self.hooks):
                    if hook(self, sample):
                        self.hooks.remove(hook)
                if until and until(sample):
                    return True

    # trace queries
    def first(self, test, after=0.0):
        for sample in self.trace:
            if sample.time >= after and test(sample):
                return sample
        return None

    def ever(self, test, after=0.0, before=float("inf")):
        return any(after <= s.time < before and test(s) for s in self.trace)

    def lock_drops(self, after=0.0):
        drops = 0
        for previous, sample in zip(self.trace, self.trace[1:]):
            if sample.time >= after and previous.lock and not sample.lock:
                drops += 1
        return drops

    def last(self):
        return self.trace[-1] if self.trace else None

    def output_change(self, test, after):
        """The first clk_log edge after a time whose outputs pass test, or None."""
        for outputs in self.outputs:
            if outputs.time >= after and test(outputs):
                return outputs
        return None


def report(bench, failures, figures):
    verdict = "FAIL" if failures else "PASS"
    entry = {"case": bench.name, "corner": bench.p["corner"], "verdict": verdict,
             "figures": figures, "detail": "; ".join(failures)}
    with RESULTS.open("a") as stream:
        stream.write(json.dumps(entry) + "\n")
    bench.dut._log.info("%s %s %s %s", bench.name, verdict, figures, entry["detail"])


def us(seconds):
    return None if seconds is None else round(seconds * 1e6, 3)


async def lock_and_hold(bench, limit_s, hold_s=1e-6):
    """Run to lock or to limit_s, then hold_s further; return the lock time or None."""
    locked = await bench.run(limit_s, until=lambda s: s.lock == 1)
    if not locked:
        return None
    lock_s = bench.last().time
    await bench.run(lock_s + hold_s)
    return lock_s


def check_lock(bench, failures, lock_s, start_s, limit_s, band=None, bands=None):
    """Lock within limit_s of start_s, on the expected band, and held with the gate open."""
    if lock_s is None:
        last = bench.last()
        failures.append(f"no lock within {us(limit_s)} us (state {last.state if last else '-'}, "
                        f"bank {last.bank if last else '-'}, cal_fail {last.cal_fail if last else '-'})")
        return None
    took = lock_s - start_s
    if took > limit_s:
        failures.append(f"lock after {us(took)} us, limit {us(limit_s)} us")
    last = bench.last()
    allowed = bands if bands is not None else ([band] if band is not None else None)
    if allowed is not None and last.bank not in allowed:
        failures.append(f"bank {last.bank}, expected {allowed}")
    if bench.lock_drops(after=lock_s):
        failures.append(f"lock dropped {bench.lock_drops(after=lock_s)} times after lock")
    if not last.gate:
        failures.append("gate closed while locked with oe high")
    if last.cal_fail or last.ref_lost:
        failures.append(f"cal_fail {last.cal_fail}, ref_lost {last.ref_lost} while locked")
    return took


# cases
async def cold_start(dut, name, target_hz, **reference):
    bench = Bench(dut, name, target_hz=target_hz, **reference)
    await bench.start()
    lock_s = await lock_and_hold(bench, bench.release_s + COLD_START_S + 1e-6)
    failures = []
    band = nearest_band(bench.p, target_hz)
    took = check_lock(bench, failures, lock_s, bench.release_s, COLD_START_S, bands=search_bands(bench.p, target_hz))
    figures = {"lock_us": us(took), "band": bench.last().bank, "expected_band": band}
    report(bench, failures, figures)
    return bench, took


async def cal_fail_case(dut, name, target_hz, parameters=None, limit_s=36e-6):
    bench = Bench(dut, name, target_hz=target_hz, parameters=parameters)
    await bench.start()
    await bench.run(limit_s, until=lambda s: s.cal_fail == 1)
    fail = bench.first(lambda s: s.cal_fail == 1)
    if fail:
        await bench.run(fail.time + 1e-6)
    failures = []
    if fail is None:
        failures.append(f"no cal_fail within {us(limit_s - bench.release_s)} us")
    last = bench.last()
    if fail and not last.cal_fail:
        failures.append("cal_fail fell again")
    if last.lock or last.gate or last.pump_en:
        failures.append(f"lock {last.lock}, gate {last.gate}, pump_en {last.pump_en} at the end of the run")
    lock_seen = bench.ever(lambda s: s.lock == 1)
    gate_seen = bench.ever(lambda s: s.gate == 1)
    figures = {"cal_fail_us": us(fail.time - bench.release_s) if fail else None,
               "band": last.bank, "lock_seen": int(lock_seen), "gate_seen": int(gate_seen),
               "lock_drops": bench.lock_drops()}
    return bench, failures, figures


async def beyond_end(dut, name, end, beyond_hz):
    bands = PARAMETERS["bands_hz"]
    target = bands[0] + beyond_hz if end == "high" else bands[-1] - beyond_hz
    bench, failures, figures = await cal_fail_case(dut, name, target)
    end_band = 0 if end == "high" else len(bands) - 1
    if figures["lock_seen"]:
        failures.append("lock raised")
    if figures["band"] != end_band:
        failures.append(f"bank {figures['band']}, expected the end band {end_band}")
    if bench.ever(lambda s: s.state == ACQUIRE):
        failures.append("the search did not raise cal_fail, ACQUIRE was entered")
    report(bench, failures, figures)


def short_reach(end, short_hz, beyond_hz=12e6):
    """An end band that reaches only beyond_hz - short_hz past its 0.60 V frequency.

    12 MHz is 0.8 counts of the 128-period window, so even with a count of error the search
    keeps the end band without cal_fail and the loop rails in ACQUIRE. The oscillator's reach is
    cut with tuning_limits_v, which the model alone knows, so Vctrl still runs to the rail.
    """
    parameters = dict(PARAMETERS)
    tuning = Tuning(parameters["tuning_v"], parameters["tuning_hz"])
    rails = parameters["tuning_v"][0], parameters["tuning_v"][-1]
    reach_hz = beyond_hz - short_hz
    if end == "high":
        parameters["tuning_limits_v"] = [rails[0], tuning.voltage(reach_hz)]
        return parameters, parameters["bands_hz"][0] + beyond_hz
    parameters["tuning_limits_v"] = [tuning.voltage(-reach_hz), rails[1]]
    return parameters, parameters["bands_hz"][-1] - beyond_hz


def window_run(bench, after):
    """Most reference cycles in a row with the phase error inside the lockdet window."""
    longest = run = 0
    previous = None
    period = bench.reference.period_s
    for time, error in bench.loop.errors:
        if time < after:
            continue
        inside = abs(error) < bench.p["flag_s"]
        run = run + 1 if inside and previous is not None and time - previous < 1.5 * period else int(inside)
        longest = max(longest, run)
        previous = time
    return longest


async def railed_short(dut, name, end, short_hz):
    parameters, target = short_reach(end, short_hz)
    bench, failures, figures = await cal_fail_case(dut, name, target, parameters=parameters)
    if figures["lock_seen"]:
        failures.append(f"lock raised on a loop railed {short_hz / 1e6:g} MHz short")
    if figures["gate_seen"]:
        failures.append("gate opened on a railed loop")
    acquired = bench.first(lambda s: s.state == ACQUIRE)
    if not acquired:
        failures.append("the search raised cal_fail before ACQUIRE, so the loop never railed")
    figures["acquire_seen"] = int(acquired is not None)
    figures["window_run"] = window_run(bench, acquired.time if acquired else 0.0)
    figures["short_mhz"] = short_hz / 1e6
    report(bench, failures, figures)


async def loss_case(dut, name, when, offset_s=0.5e-6):
    """A 2 us loss of the reference, started offset_s after the state when is entered."""
    bench = Bench(dut, name)
    await bench.start()
    loss = {}

    def trigger(bench, sample):
        if sample.time < bench.release_s:
            return False
        if when == RESET:
            ready = sample.state == RESET
        else:
            entered = bench.first(lambda s: s.state == when, after=bench.release_s)
            ready = entered is not None and sample.time >= entered.time + offset_s
        if ready:
            loss["start"] = sample.time
            loss["state"] = sample.state
            loss["bank"] = sample.bank
            loss["settled"] = sample.settled
            bench.reference.add_gap(sample.time, sample.time + LOSS_S)
            loss["stop"] = sample.time + LOSS_S
        return ready

    bench.hooks.append(trigger)
    limit = bench.release_s + 2 * COLD_START_S
    await bench.run(limit, until=lambda s: "stop" in loss and s.time > loss["stop"] and s.lock)
    failures = []
    if "start" not in loss:
        last = bench.last()
        failures.append(f"state {when} never reached for the loss (last state {last.state})")
        report(bench, failures, {})
        return None
    lock = bench.first(lambda s: s.lock == 1, after=loss["stop"])
    lock_s = lock.time if lock else None
    if lock_s is not None:
        await bench.run(lock_s + 1e-6)

    searched_again = bench.ever(lambda s: s.state == SEARCH, after=loss["stop"])
    lost = bench.first(lambda s: s.ref_lost == 1, after=loss["start"])
    detect_s = lost.time - loss["start"] if lost and lost.time < loss["stop"] else None
    if detect_s is None:
        failures.append("ref_lost never raised during the loss")
    elif detect_s > DETECT_S:
        failures.append(f"ref_lost {detect_s * 1e9:.0f} ns after the loss began")
    holding = []
    if detect_s is not None:
        holding = [s for s in bench.trace if lost.time <= s.time < loss["stop"]]
        if any(s.gate or s.lock or s.pump_en for s in holding):
            failures.append("gate, lock or pump_en high in holdover")
        if loss["state"] in (ACQUIRE, LOCKED) and any(s.bank != loss["bank"] for s in holding):
            failures.append("bank changed in holdover")
        if any(s.pump_clip for s in holding):
            failures.append("pump_clip high in holdover")

    # In LOCKED the first missing edge closes the gate ahead of the loss, and the clipped pump
    # keeps Vctrl near the lock point for HOLD.
    gate_ahead = hold_move = None
    if loss["state"] == LOCKED and detect_s is not None:
        closed = bench.output_change(lambda o: not o.gate, after=loss["start"])
        gate_ahead = lost.time - closed.time if closed else None
        if gate_ahead is None or gate_ahead <= 0:
            failures.append("the gate did not close ahead of ref_lost")
        clip_move = bench.p["icp_a"] * bench.p["gain_dn"] * bench.p["clip_s"] / (bench.p["c1_f"] + bench.p["c2_f"])
        hold_move = abs(holding[-1].settled - loss["settled"]) if holding else None
        if hold_move is None or hold_move > 2 * clip_move:
            failures.append(f"Vctrl held {hold_move * 1e3 if hold_move is not None else float('nan'):.1f} mV "
                            f"from its lock point, over twice the clipped charge's {clip_move * 1e3:.1f} mV")

    found = loss["state"] in (ACQUIRE, LOCKED)
    if found:
        limit_s = RELOCK_S
        if searched_again:
            failures.append("a new search after the loss")
    else:
        limit_s = COLD_START_S
        if not searched_again:
            failures.append("no new search after a loss before the band was found")
    took = check_lock(bench, failures, lock_s, loss["stop"], limit_s, bands=search_bands(bench.p, bench.target_hz))
    if found and bench.last() and bench.last().bank != loss["bank"]:
        failures.append(f"bank moved from {loss['bank']} to {bench.last().bank}")
    figures = {"loss_state": loss["state"], "loss_at_us": us(loss["start"] - bench.release_s),
               "detect_ns": None if detect_s is None else round(detect_s * 1e9, 1),
               "relock_us": us(took), "search_again": int(searched_again), "band": bench.last().bank}
    if found and holding:
        # the pump is off in HOLD, so Vctrl is C1 and C2's shared charge, not the rail
        figures["hold_vctrl_v"] = round(holding[-1].vctrl, 3)
    if hold_move is not None:
        figures["hold_move_mv"] = round(hold_move * 1e3, 1)
    if gate_ahead is not None:
        figures["gate_ahead_ns"] = round(gate_ahead * 1e9, 1)
    report(bench, failures, figures)
    return took


async def retune_twice(dut, name):
    """The target moves beyond the band's reach, and again once the new lock has held."""
    bench = Bench(dut, name)
    await bench.start()
    lock_s = await lock_and_hold(bench, bench.release_s + COLD_START_S + 1e-6)
    failures = []
    if lock_s is None:
        failures.append("no lock before the first move")
        report(bench, failures, {})
        return

    # Each target sits a quarter step from a band, beyond the reach at the rail of the band it
    # leaves. The oscillator tunes on past the pump's window, and at tt band 8 reaches 100 MHz
    # up at 1.2 V (tests/cases/corner_tt.json), so 1.25 steps would leave the loop locked. A move
    # takes the time-out, a search and a lock, so it must lock within the time-out and the
    # cold-start row.
    step = bench.p["bands_hz"][7] - bench.p["bands_hz"][8]
    reach = Tuning(bench.p["tuning_v"], bench.p["tuning_hz"])(bench.p["tuning_v"][-1])
    figures = {}
    for move, steps in enumerate((1.75, 3.75), 1):
        target = 8.0e9 + steps * step
        leaving = bench.last().bank
        if target <= bench.p["bands_hz"][leaving] + reach:
            failures.append(f"move {move}: band {leaving} reaches {target / 1e9:.4f} GHz, so no retune is needed")
        start = bench.now()
        bench.reference.set_frequency(target / bench.p["n"])
        bench.target_hz = target
        limit = TIME_OUT_S + COLD_START_S
        searched = []

        def relocked(sample, start=start, searched=searched):
            if sample.time > start and sample.state == SEARCH:
                searched.append(sample.time)
            return bool(searched) and sample.lock == 1

        locked = await bench.run(start + limit + 1e-6, until=relocked)
        lock = bench.last() if locked else None
        if not searched:
            failures.append(f"move {move}: no new search")
        if bench.ever(lambda s: s.ref_lost == 1 or s.cal_fail == 1, after=start):
            failures.append(f"move {move}: ref_lost or cal_fail raised")
        band = nearest_band(bench.p, target)
        allowed = search_bands(bench.p, target)
        if lock is None:
            last = bench.last()
            failures.append(f"move {move}: no lock within {us(limit)} us (state {last.state}, "
                            f"cal_fail {last.cal_fail})")
            figures[f"relock_{move}_us"] = None
            break
        if lock.bank not in allowed:
            failures.append(f"move {move}: bank {lock.bank}, expected {allowed}")
        took = lock.time - start
        if took > limit:
            failures.append(f"move {move}: lock after {us(took)} us, limit {us(limit)} us")
        figures[f"relock_{move}_us"] = us(took)
        figures[f"band_{move}"] = lock.bank

        # hold past the proving time before the next move
        await bench.run(lock.time + PROVEN_S + 1e-6)
        if bench.lock_drops(after=lock.time):
            failures.append(f"move {move}: lock dropped after the relock")
    last = bench.last()
    if not last.lock or not last.gate:
        failures.append(f"lock {last.lock}, gate {last.gate} at the end of the run")
    report(bench, failures, figures)


async def one_edge_per_cycle(dut, name):
    """A locked loop's clk_log cycles each see ref4 rise and fall, and count one edge."""
    bench = Bench(dut, name)
    await bench.start()
    lock_s = await lock_and_hold(bench, bench.release_s + COLD_START_S + 1e-6, hold_s=0.2e-6)
    failures = []
    if lock_s is None:
        failures.append("no lock")
        report(bench, failures, {})
        return
    bench.watch_cycles = True
    await bench.run(bench.now() + 256 * 16e-9)
    cycles = bench.cycles[1:]
    odd = [c for c in cycles if (c.edges, c.ref4_rises, c.ref4_falls, c.in_window, c.state) != (1, 1, 1, 1, LOCKED)]
    if len(cycles) < 250:
        failures.append(f"only {len(cycles)} cycles read")
    if odd:
        first = odd[0]
        failures.append(f"{len(odd)} cycles off, first at {us(first.time)} us: edges {first.edges}, "
                        f"ref4 rises {first.ref4_rises} falls {first.ref4_falls}, in window {first.in_window}")
    report(bench, failures, {"cycles": len(cycles), "cycles_off": len(odd),
                             "ref4_changes": sum(c.ref4_rises + c.ref4_falls for c in cycles),
                             "edges_counted": sum(c.edges for c in cycles)})


async def missing_edge(dut, name, parameters=None):
    """One reference edge missing in LOCKED, at 16 places.

    Each missing edge moves ref4 by one reference period, so the 16 cover every ref4 phase
    against the clk_log grid with the missing edge in each of the four clk_fb slots. Each must
    close lock and the gate within the supervisor's latency, hold Vctrl with the clipped pump,
    keep I's time error within a quarter period while the gate is open, and relock on the same
    band without a search.
    """
    bench = Bench(dut, name, parameters=parameters)
    await bench.start()
    lock_s = await lock_and_hold(bench, bench.release_s + COLD_START_S + 1e-6, hold_s=1e-6)
    failures = []
    if lock_s is None:
        failures.append("no lock")
        report(bench, failures, {})
        return
    bench.watch_cycles = True
    period = bench.reference.period_s
    origin = bench.reference.next_s
    spacing = 3e-6
    misses = []
    for k in range(16):
        index = math.ceil((bench.now() + 0.1e-6 - origin) / period)
        while index % 4 != (k + k // 4) % 4:
            index += 1
        edge = origin + index * period
        before = bench.last()
        if not (before.lock and before.gate and before.pump_clip):
            failures.append(f"miss {k}: lock {before.lock}, gate {before.gate}, pump_clip {before.pump_clip} "
                            "when the edge went missing")
        bench.reference.add_gap(edge - period / 2, edge + period / 2)
        await bench.run(edge + spacing)
        misses.append((edge, before))

    clip_charge = bench.p["icp_a"] * max(bench.p["gain_up"], bench.p["gain_dn"]) * bench.p["clip_s"]
    clip_move = clip_charge / (bench.p["c1_f"] + bench.p["c2_f"])
    errors = time_error(bench.fb_edges, origin, period)
    latencies, i_errors, moves, relocks = [], [], [], []
    searched = clip_dropped = 0
    for k, (edge, before) in enumerate(misses):
        closed = bench.output_change(lambda o: not o.gate or not o.lock, after=edge)
        if closed is None or closed.time > edge + spacing:
            failures.append(f"miss {k}: the gate never closed")
            continue
        latencies.append(closed.time - edge)
        if closed.gate or closed.lock:
            failures.append(f"miss {k}: lock {closed.lock} and gate {closed.gate} did not fall together")
        relocked = bench.output_change(lambda o: o.lock and o.gate, after=closed.time)
        back = relocked.time if relocked and relocked.time < edge + spacing else None
        if back is None:
            failures.append(f"miss {k}: no relock within {us(spacing)} us")
        else:
            relocks.append(back - closed.time)
        stop = back or edge + spacing
        if any(not o.pump_clip for o in bench.outputs if edge <= o.time <= stop):
            clip_dropped += 1
        if bench.ever(lambda s: s.state in (SEARCH, HOLD) or s.ref_lost or s.cal_fail, after=edge,
                      before=edge + spacing):
            searched += 1
        if bench.last().bank != before.bank:
            failures.append(f"miss {k}: bank moved from {before.bank}")

        # time error from the locked phase before the miss, while the gate is still open
        locked = [error for time, error in errors if edge - 100e-9 < time < edge - period]
        opened = [error for time, error in errors if edge - period < time <= closed.time]
        if locked and opened:
            i_errors.append(max(abs(error - locked[-1]) for error in opened))
        moves.append(max(abs(s.settled - before.settled) for s in bench.trace if edge <= s.time <= stop))

    if len(latencies) == len(misses) and max(latencies) > MISSING_EDGE_LATENCY_S:
        failures.append(f"gate closed {max(latencies) * 1e9:.2f} ns after a missing edge, "
                        f"limit {MISSING_EDGE_LATENCY_S * 1e9:.2f} ns")
    if clip_dropped:
        failures.append(f"pump_clip fell before the relock after {clip_dropped} of {len(misses)} misses")
    if searched:
        failures.append(f"SEARCH, HOLD, ref_lost or cal_fail after {searched} of {len(misses)} misses")
    if len(i_errors) < len(misses):
        failures.append(f"time error read after only {len(i_errors)} of {len(misses)} misses")
    elif max(i_errors) > I_QUARTER_S:
        failures.append(f"I's time error reached {max(i_errors) * 1e12:.1f} ps with the gate open, "
                        f"limit {I_QUARTER_S * 1e12:.1f} ps")
    if moves and max(moves) > 2 * clip_move:
        failures.append(f"Vctrl settled {max(moves) * 1e3:.1f} mV from its lock point, over twice the "
                        f"clipped charge's {clip_move * 1e3:.1f} mV")
    if bench.ever(lambda s: s.ref_lost == 1 or s.cal_fail == 1, after=lock_s):
        failures.append("ref_lost or cal_fail raised")
    figures = {"misses": len(misses),
               "gate_ns": f"{min(latencies) * 1e9:.2f}-{max(latencies) * 1e9:.2f}" if latencies else None,
               "i_error_ps": round(max(i_errors) * 1e12, 1) if i_errors else None,
               "vctrl_move_mv": round(max(moves) * 1e3, 1) if moves else None,
               "clip_move_mv": round(clip_move * 1e3, 1),
               "relock_us": us(max(relocks)) if relocks else None,
               "searches": searched, "clip_ps": round(bench.p["clip_s"] * 1e12, 1)}
    report(bench, failures, figures)


async def temperature_ramp(dut, name, cold_first):
    """Lock at one end of -40 to 125 C and move the oscillator through its drift to the other.

    Warming lowers every band, so the worst start cold has the target above the kept band by the
    search's worst residual, and the worst start hot has it below. vcc moves across its whole range
    during the ramp, in the direction that adds to the drift. The override holds that band,
    because the search picks within a count by the reference's phase. The ramp is some 10^7 times
    faster than any package heats, but it only asks the loop for a steady 0.4 ps or so of phase
    error, so the loop still follows it as it would a slow one.

    Vctrl must stay inside the pump's control window, because the model's pump keeps its current
    beyond the window, where the transistor pump does not.
    """
    band = PARAMETERS["band"]
    residual = worst_residual_hz(PARAMETERS, band)
    drift = PARAMETERS["drift_hz"]
    supply = PARAMETERS["supply_hz"]
    sign = 1 if cold_first else -1
    target = PARAMETERS["bands_hz"][band] + sign * residual
    bench = Bench(dut, name, target_hz=target, override=band)
    await bench.start()
    lock_s = await lock_and_hold(bench, bench.release_s + RELOCK_S, hold_s=TEMPERATURE_SETTLE_S)
    failures = []
    if lock_s is None:
        failures.append(f"no lock at the start temperature on band {band}")
        report(bench, failures, {})
        return
    start = bench.now()
    bench.loop.ramp_drift(start, start + TEMPERATURE_RAMP_S, -sign * (drift + supply))
    await bench.run(start + TEMPERATURE_RAMP_S + TEMPERATURE_SETTLE_S)

    after_lock = [s for s in bench.trace if s.time >= lock_s]
    drops = bench.lock_drops(after=lock_s)
    gate_closed = any(not o.gate for o in bench.outputs if o.time >= lock_s)
    low, high = PARAMETERS["vctrl_min_v"], PARAMETERS["vctrl_max_v"]
    extreme = max(after_lock, key=lambda s: sign * s.vctrl).vctrl
    errors = [abs(error) for time, error in bench.loop.errors if start < time]
    last = bench.last()
    if drops:
        failures.append(f"lock dropped {drops} times")
    if gate_closed:
        failures.append("the gate closed")
    if not (last.lock and last.gate and last.state == LOCKED):
        failures.append(f"state {last.state}, lock {last.lock}, gate {last.gate} at the end")
    if not low <= extreme <= high:
        failures.append(f"Vctrl reached {extreme:.3f} V, outside the pump's window {low:.2f} to {high:.2f} V")
    needed = residual + drift + supply
    reach = window_reach_hz(PARAMETERS, cold_first)
    figures = {"residual_mhz": round(residual / 1e6, 1), "drift_mhz": round(drift / 1e6, 1),
               "supply_mhz": round(supply / 1e6, 1),
               "needed_mhz": round(needed / 1e6, 1), "window_reach_mhz": round(reach / 1e6, 1),
               "reach_short": int(needed > reach), "ramp_us": us(TEMPERATURE_RAMP_S),
               "vctrl_lock_v": round(bench.first(lambda s: s.time >= start).vctrl, 3),
               "vctrl_extreme_v": round(extreme, 3), "vctrl_end_v": round(last.vctrl, 3),
               "ramp_error_ps": round(max(errors) * 1e12, 1) if errors else None,
               "lock_drops": drops, "gate_closed": int(gate_closed)}
    report(bench, failures, figures)


# named cases
def _case(name, body):
    async def test(dut):
        await body(dut, name)
    test.__name__ = name
    globals()[name] = cocotb.test(name=name)(test)


def _register():
    bands = PARAMETERS["bands_hz"]
    _case("cold_middle", lambda dut, name: cold_start(dut, name, 8.0e9))
    _case("cold_low_end", lambda dut, name: cold_start(dut, name, bands[-1]))
    _case("cold_high_end", lambda dut, name: cold_start(dut, name, bands[0]))

    for end in ("low", "high"):
        for beyond in (40, 70, 90, 120):
            _case(f"beyond_{end}_{beyond}mhz",
                  lambda dut, name, end=end, beyond=beyond: beyond_end(dut, name, end, beyond * 1e6))

    _case("railed_5mhz_short", lambda dut, name: railed_short(dut, name, "high", 5e6))
    _case("railed_3mhz_short_low_end", lambda dut, name: railed_short(dut, name, "low", 3e6))
    _case("railed_4mhz_short_high_end", lambda dut, name: railed_short(dut, name, "high", 4e6))

    async def reference_late(dut, name):
        late_s = RESET_S + 3e-6
        bench = Bench(dut, name, late_s=late_s)
        await bench.start()
        lock_s = await lock_and_hold(bench, late_s + COLD_START_S + 1e-6)
        failures = []
        took = check_lock(bench, failures, lock_s, late_s, COLD_START_S,
                          bands=search_bands(bench.p, 8.0e9))
        waiting = bench.ever(lambda s: s.ref_lost == 1, after=bench.release_s, before=late_s)
        if not waiting:
            failures.append("ref_lost low while the reference was missing after reset")
        report(bench, failures, {"lock_us": us(took), "ref_lost_waiting": int(waiting)})

    _case("reference_3us_late", reference_late)

    _case("loss_in_reset", lambda dut, name: loss_case(dut, name, RESET))
    for window, offset in enumerate(SEARCH_WINDOWS_S, 1):
        _case(f"loss_in_search_window_{window}",
              lambda dut, name, offset=offset: loss_case(dut, name, SEARCH, offset))
    _case("loss_in_acquire", lambda dut, name: loss_case(dut, name, ACQUIRE, 0.3e-6))
    _case("loss_in_locked", lambda dut, name: loss_case(dut, name, LOCKED, 0.5e-6))

    async def worst_residual(dut, name):
        # Targets near the midpoint of bands 8 and 9, where a count error can pick the far band.
        # Each run must lock on a band within half a step and one count of the target.
        step = bands[8] - bands[9]
        count_hz = PARAMETERS["f_ref_hz"] / (4 * 128) * PARAMETERS["n"]
        allowed_hz = step / 2 + count_hz
        failures = []
        worst = (0.0, None, None)
        for offset in (-12e6, -6e6, 0.0, 6e6, 12e6):
            target = bands[9] + step / 2 + offset
            bench = Bench(dut, f"{name}_{offset / 1e6:+.0f}mhz", target_hz=target)
            await bench.start()
            lock_s = await lock_and_hold(bench, bench.release_s + COLD_START_S + 1e-6)
            took = check_lock(bench, failures, lock_s, bench.release_s, COLD_START_S, bands=[8, 9])
            band = bench.last().bank
            residual = abs(target - bands[band])
            if residual > allowed_hz:
                failures.append(f"residual {residual / 1e6:.1f} MHz at {offset / 1e6:+.0f} MHz")
            if residual > worst[0]:
                worst = (residual, offset, took)
        bench.name = name
        report(bench, failures, {"residual_mhz": round(worst[0] / 1e6, 2),
                                 "allowed_mhz": round(allowed_hz / 1e6, 2),
                                 "at_offset_mhz": worst[1] / 1e6, "lock_us": us(worst[2])})

    _case("worst_residual", worst_residual)

    async def isolated_flag(dut, name):
        bench = Bench(dut, name)
        await bench.start()
        lock_s = await lock_and_hold(bench, bench.release_s + COLD_START_S + 1e-6, hold_s=0.5e-6)
        failures = []
        if lock_s is None:
            failures.append("no lock before the flag")
            report(bench, failures, {})
            return
        # one late flag for exactly one reference cycle, as lockdet would raise it
        period = bench.reference.period_s
        edge = bench.reference.next_s
        start = edge + bench.p["flag_s"]
        bench.loop.force_flag("late", start, start + period)
        await bench.run(start + 1e-6)
        drops = bench.lock_drops(after=lock_s)
        gate_closed = bench.ever(lambda s: s.gate == 0, after=lock_s + 50e-9)
        if drops:
            failures.append(f"lock dropped {drops} times on one flagged cycle")
        if gate_closed:
            failures.append("gate closed on one flagged cycle")

        # two flagged clk_log cycles in a row must still leave LOCKED
        edge = bench.reference.next_s
        start = edge + bench.p["flag_s"]
        bench.loop.force_flag("late", start, start + 8 * period)
        await bench.run(start + 1e-6)
        left = bench.lock_drops(after=start) > 0
        if not left:
            failures.append("lock held through two flagged clk_log cycles")
        acquire = bench.first(lambda s: s.state == ACQUIRE, after=start)
        full_pump = acquire is not None and acquire.pump_en and not acquire.pump_clip
        if left and not full_pump:
            failures.append("ACQUIRE after two flagged cycles kept the clip")
        report(bench, failures, {"lock_drops": drops, "gate_closed": int(gate_closed),
                                 "left_on_two": int(left), "full_pump": int(full_pump)})

    _case("isolated_flag_in_locked", isolated_flag)

    # refdiv and the PFD act on rising reference edges alone, so duty reaches the logic only
    # through ref4's lead. Each duty runs at one end of the pfd bench's 1.65 to 1.82 ns.
    for duty, lead in ((0.4, 1.65e-9), (0.6, 1.82e-9)):
        async def duty_case(dut, name, duty=duty, lead=lead):
            parameters = dict(PARAMETERS, ref4_lead_s=lead)
            bench = Bench(dut, name, parameters=parameters, duty=duty)
            await bench.start()
            lock_s = await lock_and_hold(bench, bench.release_s + COLD_START_S + 1e-6, hold_s=2e-6)
            failures = []
            took = check_lock(bench, failures, lock_s, bench.release_s, COLD_START_S,
                              bands=search_bands(bench.p, 8.0e9))
            report(bench, failures, {"lock_us": us(took), "ref4_lead_ns": round(lead * 1e9, 3),
                                     "lock_drops": bench.lock_drops()})

        _case(f"reference_duty_{round(duty * 100)}", duty_case)

    _case("retune_twice", retune_twice)
    _case("one_edge_per_locked_cycle", one_edge_per_cycle)
    _case("missing_edge_in_locked", missing_edge)
    _case("temperature_cold_to_hot", lambda dut, name: temperature_ramp(dut, name, cold_first=True))
    _case("temperature_hot_to_cold", lambda dut, name: temperature_ramp(dut, name, cold_first=False))


_register()
