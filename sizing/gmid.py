"""gm/ID tables of the kit MOS devices at the tt corner."""

import numpy

from table import BUILD, read_wrdata, write_table
from benches.spice import run

WIDTH_UM = 10.0
DEVICES = {
    "sg13_lv_nmos": dict(lengths=[0.13, 0.26, 0.5, 1.0], vds=0.6, vgs_max=1.2, sign=1),
    "sg13_lv_pmos": dict(lengths=[0.13, 0.26, 0.5, 1.0], vds=0.6, vgs_max=1.2, sign=-1),
    "sg13_hv_nmos": dict(lengths=[0.45, 1.0], vds=1.2, vgs_max=2.5, sign=1),
    "sg13_hv_pmos": dict(lengths=[0.45, 1.0], vds=1.2, vgs_max=2.5, sign=-1),
}
# PSP operating-point values: intrinsic cgg plus the two overlap terms make the whole gate
QUANTITIES = ["ids", "gm", "gds", "cgg", "cgsol", "cgdol"]
STEP = 0.01


def deck(device, lengths, vds, vgs_max, sign):
    lines = [f"gm/ID sweep of {device}", ".include header.spice",
             f"vd d 0 {sign * vds}", "vg g 0 0"]
    names = []
    for index, length in enumerate(lengths):
        lines.append(f"xm{index} d g 0 0 {device} w={WIDTH_UM}u l={length}u ng=1")
        names += [f"@n.xm{index}.n{device}[{quantity}]" for quantity in QUANTITIES]
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              "save " + " ".join(names),
              f"dc vg 0 {sign * vgs_max} {sign * STEP}",
              "wrdata sweep.txt " + " ".join(names), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def sweep(device, lengths, vds, vgs_max, sign):
    folder = BUILD / f"gmid_{device}"
    run(deck(device, lengths, vds, vgs_max, sign), folder)
    data = read_wrdata(folder / "sweep.txt")
    vgs = numpy.abs(data[0])
    rows = []
    for index, length in enumerate(lengths):
        ids, gm, gds, cgg, cgsol, cgdol = numpy.abs(data[1 + index * len(QUANTITIES):][:len(QUANTITIES)])
        gate = cgg + cgsol + cgdol
        for point in range(1, len(vgs)):
            rows.append((length, vgs[point], ids[point] / WIDTH_UM, gm[point] / ids[point],
                         gm[point] / (2 * numpy.pi * gate[point]) / 1e9, gm[point] / gds[point],
                         gate[point] / WIDTH_UM * 1e15))
    return rows


def main():
    columns = ["l_um", "vgs", "id_per_w", "gm_id", "ft_ghz", "gm_gds", "cgg_per_w"]
    formats = [".2f", ".3f", ".4e", ".3f", ".4g", ".4g", ".4f"]
    for device, setting in DEVICES.items():
        path = write_table(f"gmid_{device}", "gmid.py", columns, sweep(device, **setting), formats)
        print(path)


if __name__ == "__main__":
    main()
