import math
import re
from pathlib import Path

import numpy as np

from . import ngspice, stress
from .design import DesignError
from .rawfile import read_raw

SPOTS = {"1khz": 1e3, "1mhz": 1e6}
PAIR = re.compile(r"\.xinput\.xm[12]_")
TRANSISTOR = re.compile(r"onoise\.m\.(.+)\.m[a-z0-9_]+")
BOLTZMANN = 1.380649e-23

# A cut transistor is bounded by ten times 4kT·gds between its drain and its source, which is its
# own channel noise at Vds = 0, and the bound must stay under the audit's tolerance on the output
# power. The AC points of the bound run lie at the noise run's grid points 10 and 40.
EXCESS = 10
TOLERANCE = 1e-6
AC_POINTS = {"1khz": 10, "1mhz": 40}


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


def spot_totals(path):
    vectors = read_raw(path)
    return {label: vectors["onoise_spectrum"][spot(vectors, frequency)] for label, frequency in SPOTS.items()}


def instance(contribution):
    """The flattened instance path of a transistor's contribution."""
    found = TRANSISTOR.fullmatch(contribution)
    if not found:
        raise DesignError(f"{contribution} is not a transistor's contribution")
    return found.group(1)


def flattened(netlists, top_line):
    """Every kit device that one top-level instance line reaches, with its flattened nets."""
    design = stress.Design()
    for path in netlists:
        stress.read_netlist(design, path)
    design.top = [stress.element(top_line, "bench", True)]
    devices, _ = stress.flatten(design, stress.load_limits())
    return {device.name: device for device in devices}


def bound(deck, contribution, nets, temp_c, totals, run_dir, source, output):
    """The share of the output power that a cut transistor could add at each spot: the
    transimpedance from its drain and source to the output, squared, times EXCESS·4kT·gds. The
    deck's input source is silenced and a unit AC current is injected across the device."""
    control = ["op", f"let gds_cut = {contribution.replace('onoise.', '@', 1)}[gds]", "print gds_cut",
               "ac dec 10 100 100meg"]
    for label, index in AC_POINTS.items():
        control += [f"let z_{label} = mag(v({output})[{index}])", f"let f_{label} = real(frequency[{index}])",
                    f"print z_{label} f_{label}"]
    cards = [line.strip().lower() for line in deck.splitlines()]
    if cards.count(".control") != 1 or cards.count(".endc") != 1:
        raise DesignError(f"{run_dir}: the deck needs one control section to replace")
    lines, inside = [], False
    for line in deck.splitlines():
        if line.strip().lower() == ".control":
            inside = True
            lines += [f"iinject {nets['d']} {nets['s']} dc 0 ac 1", ".control", *control]
        elif line.strip().lower() == ".endc":
            inside = False
            lines.append(line)
        elif not inside:
            lines.append(re.sub(r"\bac 1\s*$", "ac 0", line) if line.split()[:1] == [source] else line)
    values = ngspice.printed(ngspice.run("\n".join(lines) + "\n", run_dir))
    missing = [name for name in ["gds_cut", *(f"{kind}_{label}" for label in SPOTS for kind in "zf")]
               if name not in values]
    if missing:
        raise DesignError(f"{run_dir}: the bound run printed no {', '.join(missing)}")
    for label, frequency in SPOTS.items():
        if not math.isclose(values[f"f_{label}"], frequency, rel_tol=1e-3):
            raise DesignError(f"{run_dir}: the AC point for {label} lies at {values[f'f_{label}']:g} Hz")
    density = EXCESS * 4 * BOLTZMANN * (temp_c + 273.15) * values["gds_cut"]
    return {label: values[f"z_{label}"] ** 2 * density / total ** 2 for label, total in totals.items()}


def bounded(shares):
    return bool(shares) and all(math.isfinite(share) and share < TOLERANCE for share in shares.values())


def deck_parts(deck):
    """The top-level instance line of the device under test and the deck's last .temp."""
    top = [line for line in deck.splitlines() if line.lower().startswith("xdut ")]
    temps = re.findall(r"^\.temp\s+(\S+)", deck, re.M | re.I)
    if len(top) != 1 or not temps:
        raise DesignError("the noise deck needs one xdut line and a .temp card")
    return top[0], float(temps[-1])


def absolute_includes(deck, folder):
    """The deck with each relative .include made absolute, so that it runs from another folder."""
    def absolute(found):
        path = Path(found.group(2).strip("\"'"))
        return f"{found.group(1)}{path if path.is_absolute() else (Path(folder) / path).resolve()}"

    return re.sub(r"^(\.include\s+)(\S+)\s*$", absolute, deck, flags=re.M | re.I)


def bound_cuts(raw, cut, deck_path, netlists, run_dir, source="vinp", output="out"):
    """The bound of every cut transistor of the audit, as {contribution: shares}; a cut that is not
    a transistor (a sum that does not add up) gets no bound."""
    deck_path = Path(deck_path)
    if not deck_path.is_file():
        raise DesignError(f"noise deck not found: {deck_path}")
    deck = absolute_includes(deck_path.read_text(), deck_path.parent)
    top_line, temp_c = deck_parts(deck)
    devices = flattened(netlists, top_line)
    totals = spot_totals(raw)
    shares = {}
    for contribution in cut:
        if not TRANSISTOR.fullmatch(contribution):
            continue
        path = instance(contribution)
        if path not in devices:
            raise DesignError(f"{contribution}: no device {path} in {', '.join(map(str, netlists))}")
        shares[contribution] = bound(deck, contribution, devices[path].nets, temp_c, totals,
                                     Path(run_dir) / path, source, output)
    return shares


def main(args):
    if args.deck and not args.netlist:
        raise DesignError("a deck to bound the cuts needs the netlists of its cells")
    figures, cut = audit(args.raw)
    if cut and args.deck:
        shares = bound_cuts(args.raw, cut, args.deck, args.netlist, Path(args.raw).parent / "bounds")
        for contribution, share in shares.items():
            if bounded(share):
                print(f"bounded: {contribution} at {share['1khz']:.3g} (1 kHz) and {share['1mhz']:.3g} (1 MHz) "
                      f"of the output power")
                cut.remove(contribution)
    for name, value in figures.items():
        if name.startswith("pair_"):
            print(f"{name} = {value:.6g}")
    print(f"cut_contributions = {len(cut)}")
    for device in cut:
        print(f"cut: {device}")
    return 1 if cut else 0
