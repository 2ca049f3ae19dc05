"""Current density, fT and beta of npn13G2 (Nx = 1) at the tt corner."""

import numpy

from table import BUILD, read_wrdata, write_table
from benches.spice import run

# mask emitter of one npn13G2 stripe, 0.07 um x 0.90 um, from the model file's header
EMITTER_UM2 = 0.07 * 0.90
VCE = 1.0
IC_TARGETS = numpy.logspace(numpy.log10(10e-6), numpy.log10(10e-3), 61)


def bench(control):
    return "\n".join([
        "npn13G2 sweep at Vce 1.0 V", ".include header.spice",
        f"vc c 0 {VCE}", "vb b 0 0.8 ac 1", "xq1 c b 0 0 npn13G2 Nx=1",
        ".control", "set wr_singlescale", "set wr_vecnames", *control, ".endc", ".end", ""])


def bias_points():
    folder = BUILD / "hbt_dc"
    run(bench(["dc vb 0.6 1.25 0.0005", "wrdata dc.txt i(vc) i(vb)"]), folder)
    vbe, ic, ib = read_wrdata(folder / "dc.txt")
    ic, ib = -ic, -ib
    vbe_targets = numpy.interp(numpy.log(IC_TARGETS), numpy.log(ic), vbe)
    return vbe_targets, numpy.interp(vbe_targets, vbe, ic), numpy.interp(vbe_targets, vbe, ib)


def transit_frequencies(vbe_targets):
    """fT = f*|h21| near fT/10 (or |h21| = beta/3 where beta is low), with the beta pole taken out."""
    folder = BUILD / "hbt_ac"
    control = []
    for index, vbe in enumerate(vbe_targets):
        control += [f"alter vb dc={vbe:.6f}", "ac dec 20 1e6 1e12", f"wrdata ac_{index}.txt i(vc) i(vb)"]
    run(bench(control), folder)
    result = []
    for index in range(len(vbe_targets)):
        frequency, ic_re, ic_im, ib_re, ib_im = read_wrdata(folder / f"ac_{index}.txt")
        h21 = numpy.abs((ic_re + 1j * ic_im) / (ib_re + 1j * ib_im))
        beta = h21[0]
        pick = numpy.argmin(numpy.abs(numpy.log(h21 / min(10, beta / 3))))
        result.append(frequency[pick] / numpy.sqrt(1 / h21[pick] ** 2 - 1 / beta ** 2))
    return numpy.array(result)


def main():
    vbe, ic, ib = bias_points()
    beta = ic / ib
    ft = transit_frequencies(vbe)
    rows = [(current * 1e3, voltage, current * 1e3 / EMITTER_UM2, transit / 1e9, gain)
            for current, voltage, transit, gain in zip(ic, vbe, ft, beta)]
    print(write_table("hbt_npn13g2", "hbt.py", ["ic_ma", "vbe", "jc_ma_per_um2", "ft_ghz", "beta"],
                      rows, [".4g", ".4f", ".4g", ".4g", ".4g"]))
    peak = numpy.argmax(ft)
    print(f"peak fT {ft[peak] / 1e9:.0f} GHz at {ic[peak] * 1e3:.3g} mA, {ic[peak] * 1e3 / EMITTER_UM2:.3g} mA/um2")


if __name__ == "__main__":
    main()
