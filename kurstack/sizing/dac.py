from ..design import DesignError
from .core import XHIGH_SHEET, xhigh_resistance

BITS = 5
STEPS = 2 ** BITS - 1


def span(mean_mv, sigma_mv, sigmas):
    """Trim range: the mean's magnitude plus so many sigma."""
    return abs(mean_mv) + sigmas * sigma_mv


def step(span_mv):
    """Code step, two units of correction: 31 steps cover twice the range."""
    return 2 * span_mv / STEPS


class _Typical:
    res = "typ"


def typical_resistance(width, length):
    return xhigh_resistance(width, length, _Typical)


def resistance_ratios(width, length, corners):
    """The replica resistor at each corner against its typical value."""
    return {corner.name: xhigh_resistance(width, length, corner) / typical_resistance(width, length)
            for corner in corners}


def resistor_length(resistance, width):
    """res_xhigh_po length of a typical resistance, the inverse of xhigh_resistance."""
    effective = width - 0.056 - 0.0672 * max(0.69 - width, 0.0)
    body = resistance - 2 * 188.2 / (effective + 1.41)
    length = round(body * effective / XHIGH_SHEET["typ"] + 0.0592, 2)
    if length < 0.5:
        raise DesignError(f"the trim replica needs {resistance:.0f} Ohm, under the shortest resistor")
    return length


def replica_voltage(unit_correction_mv, diode_units, fingers):
    """Gate voltage (mV) across the replica of one pair finger for a unit correction: the
    replica's difference current is fingers times smaller than gm1's for the same voltage, and is
    shared by the unit diode's units."""
    return unit_correction_mv * diode_units * fingers


def supply_ua(replica_tail_ua, gate_ua, unit_na, diode_units, code=2 ** (BITS - 1)):
    """Current that the DAC adds to VDDH at a code: the replica's tail and gate current, its
    difference current into the unit diode, and the load current that the sinks on LA draw
    through both mirror devices."""
    if not 0 <= code <= STEPS:
        raise DesignError(f"trim code {code} is outside 0 to {STEPS}")
    on_la = STEPS - code
    return replica_tail_ua + gate_ua + (diode_units + 2 * on_la) * unit_na * 1e-3
