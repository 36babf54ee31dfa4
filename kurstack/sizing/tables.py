import contextlib
import io
import math
from pathlib import Path

import numpy as np
from pygmid import Lookup

from ..design import DesignError, device

BOLTZMANN = 1.380649e-23


class Table:
    """gm/ID table of one device at one corner, read through pygmid's Lookup. Quantities are
    per table width; every voltage is a magnitude (source above drain for a pfet)."""

    def __init__(self, path):
        path = Path(path)
        if not path.is_file():
            raise DesignError(f"gm/ID table missing: {path} (run `make devices`)")
        try:
            self.lookup = Lookup(str(path))
        except Exception as error:
            raise DesignError(f"{path}: not a gm/ID table ({error})") from error
        self.path = path
        self.width = float(self.lookup["W"])
        self.kelvin = float(self.lookup["TEMP"])
        self.lengths = [float(length) for length in self.lookup["L"]]
        self.vgs_grid = self.lookup["VGS"]
        self.vds_grid = np.asarray(self.lookup["VDS"], dtype=float)
        self.vsb_grid = np.asarray(self.lookup["VSB"], dtype=float)
        self.vds_max = float(self.vds_grid[-1])
        self.vsb_max = float(self.vsb_grid[-1])
        self.data = {}
        self.cache = {}

    def check(self, length, vds, vsb):
        if not any(math.isclose(length, grid) for grid in self.lengths):
            raise DesignError(f"{self.path.name}: L = {length} um is not a swept length {self.lengths}")
        if not 0 <= vds <= self.vds_max or not -0.05 <= vsb <= self.vsb_max:
            raise DesignError(f"{self.path.name}: Vds = {vds:.3f} V or Vsb = {vsb:.3f} V is off the table")

    def column(self, key, length, vds, vsb):
        """A quantity along the Vgs grid at one swept length, bilinear in Vds and Vsb. This is what
        Lookup's linear interpolation gives on the Vgs and L grid points, found here directly,
        because the sizing asks for some 10^5 columns."""
        self.check(length, vds, vsb)
        vsb = max(vsb, 0.0)
        cached = self.cache.get((key, length, vds, vsb))
        if cached is not None:
            return cached
        if key not in self.data:
            self.data[key] = np.asarray(self.lookup[key], dtype=float)
        plane = self.data[key][self.lengths.index(next(grid for grid in self.lengths if math.isclose(grid, length)))]
        (i, a), (j, b) = self.cell(self.vds_grid, vds), self.cell(self.vsb_grid, vsb)
        values = ((1 - a) * ((1 - b) * plane[:, i, j] + b * plane[:, i, j + 1])
                  + a * ((1 - b) * plane[:, i + 1, j] + b * plane[:, i + 1, j + 1]))
        if len(self.cache) > 100000:
            self.cache.clear()
        self.cache[(key, length, vds, vsb)] = values
        return values

    @staticmethod
    def cell(grid, value):
        """Lower index and weight of a value between two grid points."""
        index = min(max(int(np.searchsorted(grid, value, side="right")) - 1, 0), len(grid) - 2)
        return index, (value - grid[index]) / (grid[index + 1] - grid[index])

    def look_up(self, key, length, vds, vsb):
        """The same column through pygmid's Lookup, which the tests hold column() to."""
        self.check(length, vds, vsb)
        with contextlib.redirect_stdout(io.StringIO()):
            values = self.lookup.look_up(key, VGS=self.vgs_grid, VDS=vds, VSB=max(vsb, 0.0), L=length)
        return np.asarray(values, dtype=float)

    def log_current(self, length, vds, vsb):
        """log(ID) along the Vgs grid. Between swept Vsb the log is interpolated, because the
        current moves exponentially with Vsb below threshold."""
        grid = self.lookup["VSB"]
        vsb = min(max(vsb, 0.0), float(grid[-1]))
        upper = int(np.searchsorted(grid, vsb))
        if upper == 0 or math.isclose(grid[upper], vsb):
            return np.log(np.maximum(self.column("ID", length, vds, float(grid[upper])), 1e-18))
        low, high = float(grid[upper - 1]), float(grid[upper])
        weight = (vsb - low) / (high - low)
        return ((1 - weight) * np.log(np.maximum(self.column("ID", length, vds, low), 1e-18))
                + weight * np.log(np.maximum(self.column("ID", length, vds, high), 1e-18)))

    def current(self, vgs, vds, vsb, length, width):
        """Drain current at a gate voltage, interpolated in log(ID) along Vgs."""
        self.check(length, vds, vsb)
        return float(np.exp(np.interp(vgs, self.vgs_grid, self.log_current(length, vds, vsb)))) * width / self.width

    def vgs(self, current, vds, vsb, length, width):
        """Gate voltage that carries a drain current."""
        self.check(length, vds, vsb)
        column = np.exp(self.log_current(length, vds, vsb)) * width / self.width
        if current <= 0 or current > column[-1]:
            raise DesignError(f"{self.path.name}: {current * 1e6:.3f} uA is out of reach of W = {width:g} um, "
                              f"L = {length:g} um at Vds = {vds:.3f} V")
        rising = np.maximum.accumulate(np.log(column))
        return float(np.interp(math.log(current), rising, self.vgs_grid))

    def point(self, vgs, vds, vsb, length, width):
        """Small-signal figures at a bias."""
        self.check(length, vds, vsb)
        figures = {"id": self.current(vgs, vds, vsb, length, width), "vgs": vgs, "vds": vds, "vsb": vsb}
        for key in ("GM", "GDS", "GMB", "CGG", "CGS", "CGD", "CDG", "CDD", "CGSO", "CGDO", "ISUB"):
            figures[key.lower()] = float(np.interp(vgs, self.vgs_grid, self.column(key, length, vds, vsb))) * width / self.width
        for key in ("VT", "VDSAT"):
            figures[key.lower()] = float(np.interp(vgs, self.vgs_grid, self.column(key, length, vds, vsb)))

        # BSIM4's cgg, cgs and cgd leave out the overlap capacitances, which ngspice gives apart
        source, drain = figures.pop("cgso"), figures.pop("cgdo")
        figures["cgs"] += source
        figures["cgd"] += drain
        figures["cgg"] += source + drain
        return figures

    def width_for(self, current, gm_id, vds, vsb, length):
        """Width that carries a current at a gm/ID."""
        self.check(length, vds, vsb)
        with contextlib.redirect_stdout(io.StringIO()):
            density = float(self.lookup.look_up("ID_W", GM_ID=gm_id, VDS=vds, VSB=max(vsb, 0.0), L=length))
        if not density > 0:
            raise DesignError(f"{self.path.name}: gm/ID = {gm_id} is out of reach at L = {length:g} um")
        return current / density


class Tables:
    def __init__(self, folder):
        self.folder = Path(folder)
        self.cache = {}

    def __call__(self, model, corner, narrow=False):
        key = (device(model, narrow).name, corner)
        if key not in self.cache:
            self.cache[key] = Table(self.folder / f"{key[0]}-{corner}.pkl")
        return self.cache[key]
