import math
import re

import numpy as np

from .design import DesignError
from .rawfile import read_raw

SPOTS = {"1khz": 1e3, "1mhz": 1e6}
PAIR = re.compile(r"\.xinput\.xm[12]_")


def parts(vectors):
    """Each device's output density and its generators. ngspice names a generator after its device,
    with '.' or '_' and the generator's name."""
    names = {name for name in vectors if name.startswith("onoise") and name != "onoise_spectrum"}
    found = {}
    for name in sorted(names):
        cuts = [index for index, letter in enumerate(name) if letter in "._"]
        owner = next((name[:index] for index in reversed(cuts) if name[:index] in names), None)
        if owner is None:
            found.setdefault(name, [])
        else:
            found.setdefault(owner, []).append(name)
    return found


def spot(vectors, frequency):
    grid = vectors["frequency"]
    index = int(np.argmin(np.abs(np.log(grid / frequency))))
    if not math.isclose(grid[index], frequency, rel_tol=1e-3):
        raise DesignError(f"the noise run has no point at {frequency:g} Hz")
    return index


def audit(path):
    """Input-referred density at the spot frequencies, the pair's share of it, and every device
    whose contribution is cut: a generator that is not a finite, non-negative density (the kit
    gives a fully-on nfet_g5v0d10v5 negative thermal noise, which ngspice writes as nan), or
    generators whose power does not add up to the device's."""
    vectors = read_raw(path)
    for name in ("frequency", "inoise_spectrum", "onoise_spectrum"):
        if name not in vectors:
            raise DesignError(f"{path}: no vector {name}")
    devices = parts(vectors)
    if not devices:
        raise DesignError(f"{path}: no device contributions; run noise with points per summary")
    figures, cut = {}, set()
    for label, frequency in SPOTS.items():
        index = spot(vectors, frequency)
        total = vectors["onoise_spectrum"][index]
        gain = total / vectors["inoise_spectrum"][index]
        power = 0.0
        for device, generators in devices.items():
            density = vectors[device][index]
            pieces = [vectors[name][index] for name in generators]
            if not all(math.isfinite(value) and value >= 0 for value in [density, *pieces]):
                cut.add(device)
            elif generators and not math.isclose(sum(value ** 2 for value in pieces), density ** 2, rel_tol=1e-6):
                cut.add(device)
            power += density ** 2 if math.isfinite(density) else 0.0
        if not math.isclose(power, total ** 2, rel_tol=1e-6):
            cut.add(f"sum at {frequency:g} Hz")
        pair = sum(vectors[device][index] ** 2 for device in devices if PAIR.search(device))
        figures[f"en_{label}_nv"] = vectors["inoise_spectrum"][index] * 1e9
        figures[f"pair_en_{label}_nv"] = math.sqrt(pair) / gain * 1e9
    return figures, sorted(cut)


def main(args):
    figures, cut = audit(args.raw)
    for name, value in figures.items():
        if name.startswith("pair_"):
            print(f"{name} = {value:.6g}")
    print(f"cut_contributions = {len(cut)}")
    for device in cut:
        print(f"cut: {device}")
    return 1 if cut else 0
