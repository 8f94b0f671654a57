"""gm/ID tables of the sg13_hv MOS devices from ngspice DC sweeps."""

import argparse
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import kitsim  # noqa: E402

DEVICES = {
    "nmos": {"model": "sg13_hv_nmos", "lengths": [0.45, 0.5, 1.0, 2.0, 4.0, 8.0]},
    "pmos": {"model": "sg13_hv_pmos", "lengths": [0.4, 0.5, 1.0, 2.0, 4.0, 8.0]},
}
WIDTH_UM = 10.0
VDS = 1.0
COLUMNS = ["l_um", "vgs", "id_per_um", "gm_id", "gm_gds", "ft_hz", "cgg_per_um", "vdsat"]


def sweep_deck(kind, length_um, corner, temp):
    """Gate sweep at |VDS| = 1 V, source and bulk at the rail."""
    model = DEVICES[kind]["model"]
    name = f"@n.xm1.n{model}"
    if kind == "nmos":
        device = f"XM1 d g 0 0 {model} w={WIDTH_UM}u l={length_um}u"
        supplies = f"Vd d 0 {VDS}\nVg g 0 0"
    else:
        device = f"XM1 d g s s {model} w={WIDTH_UM}u l={length_um}u"
        supplies = f"Vs s 0 0\nVd d 0 {-VDS}\nVg g 0 0"
    return f"""gm/ID sweep {kind} L={length_um}u
{kitsim.header(corner, temp)}
{supplies}
{device}
.save {name}[ids] {name}[gm] {name}[gds] {name}[cgg] {name}[vdss]
.control
dc Vg 0 {"2.0" if kind == "nmos" else "-2.0"} {"0.01" if kind == "nmos" else "-0.01"}
wrdata sweep.txt {name}[ids] {name}[gm] {name}[gds] {name}[cgg] {name}[vdss]
.endc
.end
"""


def parse_sweep(path):
    """Columns of ngspice wrdata: scale and value for every vector."""
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 10:
        raise ValueError(f"{path}: expected 10 columns, got {data.shape}")
    return data[:, 0], data[:, 1::2]


def table_rows(vgs, values, length_um):
    """Derived gm/ID columns, one row for each gate voltage above 1 nA."""
    ids, gm, gds, cgg, vdsat = (np.abs(values[:, k]) for k in range(5))
    keep = ids > 1e-9 * WIDTH_UM
    gm_id = gm[keep] / ids[keep]
    return np.column_stack([
        np.full(keep.sum(), length_um),
        np.abs(vgs[keep]),
        ids[keep] / WIDTH_UM,
        gm_id,
        gm[keep] / np.maximum(gds[keep], 1e-30),
        gm[keep] / (2 * np.pi * np.maximum(cgg[keep], 1e-30)),
        cgg[keep] / WIDTH_UM,
        vdsat[keep],
    ])


def write_table(path, rows):
    header = ",".join(COLUMNS)
    np.savetxt(path, rows, delimiter=",", header=header, comments="", fmt="%.6g")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/tables")
    parser.add_argument("--corner", default="tt", choices=sorted(kitsim.CORNERS))
    parser.add_argument("--temp", type=float, default=27.0)
    args = parser.parse_args(argv)

    out = pathlib.Path(args.out)
    for kind, spec in DEVICES.items():
        rows = []
        for length in spec["lengths"]:
            folder = out / "runs" / f"{kind}_{args.corner}_{length}u"
            kitsim.run(sweep_deck(kind, length, args.corner, args.temp), folder)
            vgs, values = parse_sweep(folder / "sweep.txt")
            rows.append(table_rows(vgs, values, length))
        path = out / f"sg13_hv_{kind}_{args.corner}_{args.temp:g}C.csv"
        write_table(path, np.vstack(rows))
        print(f"wrote {path}")


if __name__ == "__main__":
    main()


def load_table(path):
    """Rows of a written table as a dict of columns."""
    path = pathlib.Path(path)
    if not path.exists():
        raise FileNotFoundError(f"{path}: run make tables first")
    with open(path) as handle:
        header = handle.readline().strip().split(",")
    if header != COLUMNS:
        raise ValueError(f"{path}: unexpected header {header}")
    data = np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
    return {name: data[:, k] for k, name in enumerate(COLUMNS)}


def lookup(table, length_um, gm_id, column):
    """Value of column at a given L and gm/ID, on the strong side of the gm/ID peak."""
    rows = table["l_um"] == length_um
    if not rows.any():
        raise ValueError(f"no rows for L = {length_um} um")
    curve = table["gm_id"][rows]
    values = table[column][rows]
    peak = int(np.argmax(curve))
    curve, values = curve[peak:], values[peak:]
    if not curve[-1] <= gm_id <= curve[0]:
        raise ValueError(f"gm/ID {gm_id} outside {curve[-1]:.3g} to {curve[0]:.3g} at L = {length_um} um")
    return float(np.interp(gm_id, curve[::-1], values[::-1]))
