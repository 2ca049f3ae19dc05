"""Clock-to-Q delay and top toggle frequency of an npn13G2 CML divide-by-2 at the tt corner."""

import numpy

from table import BUILD, read_wrdata, write_table
from benches.spice import run

TAILS_MA = [0.4, 0.7, 1.0, 1.5]
SWINGS_MV = [300, 400]
FREQUENCIES_GHZ = [8, 12, 16, 20, 25, 30, 35, 40, 50, 60, 70, 80, 90, 100]
MAX_STEP = 0.5e-12
RSIL_WIDTH_UM = 1.0
DEGENERATION_V = 0.1
CLOCK_CM, CLOCK_AMPLITUDE, SOURCE_OHM = 1.65, 0.25, 100
WIRE_FF = 10

LATCH = """
.subckt latch d_p d_n ck_p ck_n q_p q_n tb vcc vss
xrl_p vcc q_p vss rsil w={width}u l={load_l:.3f}u
xrl_n vcc q_n vss rsil w={width}u l={load_l:.3f}u
xqd_p q_n d_p ed vss npn13G2 Nx=1
xqd_n q_p d_n ed vss npn13G2 Nx=1
xqx_p q_n q_p ex vss npn13G2 Nx=1
xqx_n q_p q_n ex vss npn13G2 Nx=1
xqc_p ed ck_p et vss npn13G2 Nx=1
xqc_n ex ck_n et vss npn13G2 Nx=1
xqt et tb te vss npn13G2 Nx=1
xre te vss vss rsil w={width}u l={degeneration_l:.3f}u
* wire estimate
cw_q_p q_p vss {wire}f
cw_q_n q_n vss {wire}f
.ends
"""


def rsil_lengths(resistances, short_um=10, long_um=100):
    """Lengths of rsil at RSIL_WIDTH_UM for the given resistances, from two kit resistors."""
    folder = BUILD / "cml_rsil"
    deck = ["rsil calibration", ".include header.spice", "vshort short 0 1", "vlong long 0 1",
            f"xr1 short 0 0 rsil w={RSIL_WIDTH_UM}u l={short_um}u",
            f"xr2 long 0 0 rsil w={RSIL_WIDTH_UM}u l={long_um}u",
            ".control", "op", "let rshort = -1/i(vshort)", "let rlong = -1/i(vlong)",
            "print rshort rlong", ".endc", ".end", ""]
    log = run("\n".join(deck), folder)
    values = dict(line.split(" = ") for line in log.splitlines() if line.startswith(("rshort =", "rlong =")))
    short, long = float(values["rshort"]), float(values["rlong"])
    per_um = (long - short) / (long_um - short_um)
    return [short_um + (resistance - short) / per_um for resistance in resistances]


def divider_deck(tail, load_l, degeneration_l, frequency):
    period = 1 / frequency
    step = min(period / 50, MAX_STEP)
    stop = 1.5e-9 + 24 * period
    return "\n".join([
        "CML divide-by-2 timing", ".include header.spice",
        LATCH.format(width=RSIL_WIDTH_UM, load_l=load_l, degeneration_l=degeneration_l, wire=WIRE_FF),
        "vcc vcc 0 {vcc}",
        f"vck_p src_p 0 sin({CLOCK_CM} {CLOCK_AMPLITUDE} {frequency})",
        f"vck_n src_n 0 sin({CLOCK_CM} {CLOCK_AMPLITUDE} {frequency} 0 0 180)",
        f"rs_p src_p ck_p {SOURCE_OHM}", f"rs_n src_n ck_n {SOURCE_OHM}",
        f"cw_ck_p ck_p 0 {WIRE_FF}f", f"cw_ck_n ck_n 0 {WIRE_FF}f",
        # tail mirror 1:1 from an ideal source
        f"ibias vcc tb {tail}", "xqref tb tb eref 0 npn13G2 Nx=1",
        f"xrref eref 0 0 rsil w={RSIL_WIDTH_UM}u l={degeneration_l:.3f}u",
        "xmaster sq_n sq_p ck_p ck_n mq_p mq_n tb vcc 0 latch",
        "xslave mq_p mq_n ck_n ck_p sq_p sq_n tb vcc 0 latch",
        # kick the loop out of its balanced state
        ".ic v(mq_p)=2.5 v(mq_n)=2.2",
        ".option method=trap",
        ".control", "set wr_singlescale", "set wr_vecnames",
        f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
        "linearize",
        "wrdata wave.txt v(ck_p)-v(ck_n) v(mq_p)-v(mq_n) v(sq_p)-v(sq_n) v(mq_p)",
        ".endc", ".end", ""])


def crossings(time, signal, rising):
    sign = numpy.sign(signal)
    index = numpy.nonzero(numpy.diff(sign) > 0 if rising else numpy.diff(sign) < 0)[0]
    fraction = signal[index] / (signal[index] - signal[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def delays(time, clock, output, clock_rising):
    """Delay from each output crossing back to the last clock edge that opened the latch."""
    edges = crossings(time, clock, clock_rising)
    result = []
    for edge in numpy.concatenate([crossings(time, output, True), crossings(time, output, False)]):
        earlier = edges[edges < edge]
        if len(earlier):
            result.append(edge - earlier[-1])
    return numpy.array(result)


def measure(tail, swing, load_l, degeneration_l, frequency, tag):
    """Whether it divides, the mean clock-to-Q delay and the single-ended swing of one run."""
    folder = BUILD / f"cml_{tag}"
    run(divider_deck(tail, load_l, degeneration_l, frequency), folder)
    time, clock, master, slave, master_p = read_wrdata(folder / "wave.txt")
    window = time > time[-1] - 16 / frequency
    time, clock, master, slave, master_p = (column[window] for column in (time, clock, master, slave, master_p))
    edges = numpy.sort(numpy.concatenate([crossings(time, slave, True), crossings(time, slave, False)]))
    regular = len(edges) > 8 and numpy.all(numpy.abs(numpy.diff(edges) * frequency - 1) < 0.25)
    measured = master_p.max() - master_p.min()
    divides = regular and abs(len(edges) - 16) <= 1 and measured > swing / 2
    tcq = numpy.concatenate([delays(time, clock, master, True), delays(time, clock, slave, False)])
    return divides, tcq.mean() if len(tcq) else float("nan"), measured


def main():
    rows = []
    for tail_ma in TAILS_MA:
        tail = tail_ma * 1e-3
        loads = [swing_mv * 1e-3 / tail for swing_mv in SWINGS_MV]
        *load_lengths, degeneration_l = rsil_lengths(loads + [DEGENERATION_V / tail])
        for swing_mv, load, load_l in zip(SWINGS_MV, loads, load_lengths):
            swing = swing_mv * 1e-3
            tag = f"{tail_ma}ma_{swing_mv}mv"
            _, tcq_4g, _ = measure(tail, swing, load_l, degeneration_l, 4e9, f"{tag}_4ghz")
            fmax = 0
            for frequency_ghz in FREQUENCIES_GHZ:
                divides, tcq, measured = measure(tail, swing, load_l, degeneration_l, frequency_ghz * 1e9,
                                                 f"{tag}_{frequency_ghz}ghz")
                if frequency_ghz == 8:
                    tcq_8g, swing_8g = tcq, measured
                if not divides:
                    break
                fmax = frequency_ghz
            rows.append((tail_ma, swing_mv, load, tcq_8g * 1e12, fmax, tcq_4g * 1e12, swing_8g * 1e3))
            print(rows[-1], flush=True)
    columns = ["tail_ma", "swing_mv", "r_load_ohm", "tcq_ps_at_8ghz", "fmax_ghz", "tcq_ps_at_4ghz", "swing_at_8ghz_mv"]
    print(write_table("cml_latch", "cml.py", columns, rows, [".2f", ".0f", ".1f", ".2f", ".0f", ".2f", ".0f"]))


if __name__ == "__main__":
    main()
