import pickle
from pathlib import Path

import numpy as np

from . import ngspice
from .design import DEVICES, DesignError, device, header


# operating-point parameters of the kit's BSIM4 cards, as pygmid names them
QUANTITIES = {"ID": "id", "GM": "gm", "GDS": "gds", "GMB": "gmbs", "VT": "vth", "VDSAT": "vdsat",
              "CGG": "cgg", "CGS": "cgs", "CGD": "cgd", "CDG": "cdg", "CDD": "cdd", "CGSO": "cgso", "CGDO": "cgdo",
              "ISUB": "isub"}


def grid(stop, step):
    return np.round(np.arange(0.0, stop + step / 2, step), 6)


def run_name(device_name, corner_name, length):
    return f"{device_name}-{corner_name}-{length:g}"


def parse_run_name(name):
    try:
        device_name, corner_name, length = name.split("-")
        return device(device_name), corner_name, float(length)
    except ValueError as error:
        raise DesignError(f"not a sweep run name: {name}") from error


def run_names(corners):
    return [run_name(dev.name, corner.name, length)
            for dev in DEVICES.values() for corner in corners for length in dev.lengths]


def deck(dev, corner, length):
    sign = -1 if dev.polarity == "p" else 1
    vectors = " ".join(f"{dev.instance}[{quantity}]" for quantity in QUANTITIES.values())
    sweep = (f"dc vg 0 {sign * dev.vgs_max:g} {sign * dev.vgs_step:g} "
             f"vd 0 {sign * dev.vgs_max:g} {sign * dev.vds_step:g}")
    lines = [
        f"* {dev.name} at L = {length:g} um, corner {corner.name}",
        header(corner).rstrip(),
        "vd d 0 0",
        "vg g 0 0 ac 1",
        "vb b 0 0",
        f"xm d g 0 b {dev.model} w={dev.width:g} l={length:g} nf=1",
        "hn nout 0 vd 1",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {vectors}",
    ]
    for index, vsb in enumerate(grid(dev.vsb_max, dev.vsb_step)):
        lines += [f"alter vb dc = {-sign * vsb:g}", sweep, f"wrdata vsb{index}.txt {vectors}", "destroy all"]

    # drain-current noise at a few gate voltages, body on source
    lines += ["delete all", "alter vb dc = 0", f"alter vd dc = {sign * dev.noise_vds:g}"]
    for index, vgs in enumerate(dev.noise_vgs):
        lines += [
            f"alter vg dc = {sign * vgs:g}",
            "op",
            f"echo noise{index}_id = $&{dev.instance}[id]",
            f"echo noise{index}_gm = $&{dev.instance}[gm]",
            "noise v(nout) vg dec 1 1k 1g",
            "setplot previous",
            "let low = onoise_spectrum[0]",
            "let middle = onoise_spectrum[3]",
            "let high = onoise_spectrum[6]",
            f"echo noise{index}_low = $&low",
            f"echo noise{index}_middle = $&middle",
            f"echo noise{index}_high = $&high",
            "destroy all",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_wrdata(path, count):
    lines = Path(path).read_text().splitlines()
    if len(lines) < 2:
        raise DesignError(f"{path}: no sweep data")
    names = lines[0].split()
    try:
        rows = np.array([[float(value) for value in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise DesignError(f"{path}: unparsed sweep line") from error
    if rows.ndim != 2 or rows.shape[0] != count or rows.shape[1] != len(names):
        raise DesignError(f"{path}: expected {count} rows of {len(names)} columns")
    return {name: rows[:, index] for index, name in enumerate(names)}


def parse_noise(text, dev):
    """Drain-current noise density (A^2/Hz) at 1 kHz, 1 MHz and 1 GHz with id and gm, at each noise bias."""
    values = ngspice.printed(text)
    points = []
    for index, vgs in enumerate(dev.noise_vgs):
        try:
            current, gm, low, middle, high = (abs(values[f"noise{index}_{key}"])
                                              for key in ("id", "gm", "low", "middle", "high"))
        except KeyError as error:
            raise DesignError(f"noise point {index} of {dev.name} not printed: {error}") from error
        points.append((vgs, current, gm, low ** 2, middle ** 2, high ** 2))
    return np.array(points)


def sweep(name, out_dir, corners):
    dev, corner_name, length = parse_run_name(name)
    by_name = {corner.name: corner for corner in corners}
    if corner_name not in by_name:
        raise DesignError(f"unknown corner {corner_name}")
    corner = by_name[corner_name]
    run_dir = Path(out_dir) / "runs" / name
    text = ngspice.run(deck(dev, corner, length), run_dir)

    vgs = grid(dev.vgs_max, dev.vgs_step)
    vds = grid(dev.vgs_max, dev.vds_step)
    vsb = grid(dev.vsb_max, dev.vsb_step)
    table = {key: np.zeros((len(vgs), len(vds), len(vsb))) for key in QUANTITIES}
    for index in range(len(vsb)):
        columns = read_wrdata(run_dir / f"vsb{index}.txt", len(vgs) * len(vds))
        for key, quantity in QUANTITIES.items():
            column = f"{dev.instance}[{quantity}]"
            if column not in columns:
                raise DesignError(f"{name}: {column} missing from the sweep")
            table[key][:, :, index] = columns[column].reshape(len(vds), len(vgs)).T

    # magnitudes for both polarities; capacitances from ngspice are negative off the diagonal, and
    # CDG is the drain's share of the gate charge, which the kit's cards set at 40 % (xpart = 0)
    for key in ("ID", "GM", "GDS", "GMB", "VT", "VDSAT", "ISUB"):
        table[key] = np.abs(table[key])
    for key in ("CGS", "CGD", "CDG"):
        table[key] = -table[key]
    part = Path(out_dir) / "parts" / f"{name}.npz"
    part.parent.mkdir(parents=True, exist_ok=True)
    np.savez_compressed(part, VGS=vgs, VDS=vds, VSB=vsb, NOISE=parse_noise(text, dev), **table)
    return part


def merge(out_dir, corners):
    """One pygmid table a device and corner, from the parts of every length."""
    out_dir = Path(out_dir)
    written = []
    for dev in DEVICES.values():
        for corner in corners:
            parts = []
            for length in dev.lengths:
                path = out_dir / "parts" / f"{run_name(dev.name, corner.name, length)}.npz"
                if not path.is_file():
                    raise DesignError(f"sweep part missing: {path}")
                parts.append(np.load(path))
            first = parts[0]
            data = {
                "INFO": f"{dev.model}, corner {corner.name}, W = {dev.width:g} um, nf = 1",
                "CORNER": corner.process,
                "TEMP": np.array(corner.kelvin),
                "NFING": 1,
                "W": dev.width,
                "L": np.array(dev.lengths),
                "VGS": first["VGS"],
                "VDS": first["VDS"],
                "VSB": first["VSB"],
                "NOISE": np.stack([part["NOISE"] for part in parts]),
            }
            for key in QUANTITIES:
                data[key] = np.stack([part[key] for part in parts])
            target = out_dir / f"{dev.name}-{corner.name}.pkl"
            with target.open("wb") as stream:
                pickle.dump(data, stream)
            written.append(target)
    return written
