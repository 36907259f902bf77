"""Measurements for the 0.5 V sizing benches.

Reads the waveforms and operating points that an ngspice bench writes, and turns them
into settled levels, delays, slews, energies and leakage. Every function raises
MeasureError on input it cannot read, so a bench that failed never yields a figure.
"""

from dataclasses import dataclass

import numpy as np

from grapl.waves import WaveError as MeasureError
from grapl.waves import read_wrdata  # noqa: F401  (the runner reads waveforms through here)


# operating points

def read_levels(values, vectors, outputs):
    """Operating points of a bench, {vector: {name: value}}, from its RESULT values.

    The bench prints level.VECTOR.NAME for every output and for the currents out of VPWR
    and VPB (IVPWR, IVPB). Every one must be there.
    """
    levels = {}
    for index in vectors:
        levels[index] = {}
        for name in (*outputs, "IVPWR", "IVPB"):
            key = f"level.{index}.{name}"
            if key not in values:
                raise MeasureError(f"no {name} for vector {index}")
            levels[index][name] = values[key]
    return levels


# levels

def level_ok(value, expected, vdd, fraction=0.1):
    """True where value lies within fraction of vdd of the rail that expected names."""
    if expected:
        return value >= (1 - fraction) * vdd
    return value <= fraction * vdd


def level_margin(value, expected, vdd, fraction=0.1):
    """Distance in volts from value to the edge of its 10 % band, negative when outside."""
    if expected:
        return value - (1 - fraction) * vdd
    return fraction * vdd - value


# crossings and integrals

def crossing(time, value, level, start, stop, rising):
    """First time in [start, stop] at which value crosses level in the given sense.

    Linear interpolation between points. Returns None when there is no such crossing.
    """
    if stop <= start:
        raise MeasureError(f"empty window {start} to {stop}")
    inside = np.nonzero((time >= start) & (time <= stop))[0]
    if len(inside) == 0:
        return None
    first = max(inside[0] - 1, 0)
    last = inside[-1]
    for index in range(first, last):
        v0, v1 = value[index], value[index + 1]
        if rising and v0 < level <= v1 or not rising and v0 > level >= v1:
            t0, t1 = time[index], time[index + 1]
            when = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
            if start <= when <= stop:
                return when
    return None


def _inside(time, when):
    """Clamp a time that lies outside the waveform only by rounding."""
    slack = 1e-9 * (time[-1] - time[0])
    if time[0] - slack <= when < time[0]:
        return time[0]
    if time[-1] < when <= time[-1] + slack:
        return time[-1]
    return when


def sample(time, value, when):
    when = _inside(time, when)
    if when < time[0] or when > time[-1]:
        raise MeasureError(f"time {when} outside the waveform ({time[0]} to {time[-1]})")
    return float(np.interp(when, time, value))


def integral(time, value, start, stop):
    """Trapezoidal integral of value over [start, stop], with the ends interpolated."""
    if stop <= start:
        raise MeasureError(f"empty window {start} to {stop}")
    start, stop = _inside(time, start), _inside(time, stop)
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start} to {stop} outside the waveform")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([sample(time, value, start)], value[inside], [sample(time, value, stop)]))
    return float(np.sum((t[1:] - t[:-1]) * (v[1:] + v[:-1]) / 2))


# one input step

@dataclass
class Step:
    pin: str
    rising_input: bool
    before: int
    after: int
    start: float
    ramp: float
    stop: float


@dataclass
class Edge:
    output: str
    rising: bool
    delay: float | None
    slew: float | None
    settled: float
    settled_ok: bool


def measure_edge(wave, step, output, rising, vdd):
    """Delay (input 50 % to output 50 %) and 20-80 % slew of one output edge of a step.

    A missing crossing gives None, which the caller reports as a miss.
    """
    time = wave["time"]
    value = wave[output]
    input_half = step.start + step.ramp / 2
    half = crossing(time, value, vdd / 2, step.start, step.stop, rising)
    low = crossing(time, value, 0.2 * vdd, step.start, step.stop, rising)
    high = crossing(time, value, 0.8 * vdd, step.start, step.stop, rising)

    delay = None if half is None else half - input_half
    slew = None
    if low is not None and high is not None:
        slew = high - low if rising else low - high

    settled = sample(time, value, step.stop)
    return Edge(output, rising, delay, slew, settled, level_ok(settled, rising, vdd))


def step_energy(wave, step, vdd, leakage_after):
    """Energy drawn from VPWR over the step, less the settled state's leakage.

    wave["ivpwr"] is the current out of the VPWR supply, so it is positive when the
    cell draws charge. leakage_after is that supply's settled current in the new state.
    """
    charge = integral(wave["time"], wave["ivpwr"], step.start, step.stop)
    return vdd * (charge - leakage_after * (step.stop - step.start))


# worst cases

def worst_delay(edges):
    """The slowest edge. An edge that never crossed is worse than any that did."""
    if not edges:
        raise MeasureError("no edges to compare")
    missing = [edge for edge in edges if edge.delay is None]
    if missing:
        return missing[0]
    return max(edges, key=lambda edge: edge.delay)


def balance(rise, fall):
    """Ratio of the slower to the faster of two delays, at least 1."""
    if rise is None or fall is None:
        return None
    if rise <= 0 or fall <= 0:
        raise MeasureError(f"delays must be positive to compare ({rise}, {fall})")
    return max(rise, fall) / min(rise, fall)


# hand estimate

def hand_delay(capacitance, vdd, current):
    """First-order 50 % delay of a node of capacitance C driven by a constant current."""
    if capacitance <= 0 or vdd <= 0 or current <= 0:
        raise MeasureError(f"hand delay needs positive C, V and I ({capacitance}, {vdd}, {current})")
    return capacitance * vdd / 2 / current


# A hand figure agrees when the simulation lies within this band of it, which is narrow
# enough to catch a factor of 2 in either direction.
HAND_BAND = (0.7, 1.4)


def agrees(simulated, estimate, band=HAND_BAND):
    if estimate <= 0 or simulated is None or simulated <= 0:
        raise MeasureError(f"cannot compare {simulated} with {estimate}")
    low, high = band
    return low <= simulated / estimate <= high


def swept_delay(capacitance, voltage, current, start, stop):
    """Time for a node of capacitance C to move from start to stop volts, with the
    current at each node voltage taken from a DC sweep (voltage ascending)."""
    if capacitance <= 0:
        raise MeasureError(f"capacitance must be positive ({capacitance})")
    low, high = min(start, stop), max(start, stop)
    if low < voltage[0] or high > voltage[-1] or low == high:
        raise MeasureError(f"{start} to {stop} V is not inside the sweep")
    grid = np.linspace(low, high, 201)
    drive = np.abs(np.interp(grid, voltage, current))
    if np.any(drive <= 0):
        raise MeasureError("the swept current reaches zero inside the swing")
    inverse = 1 / drive
    return float(capacitance * np.sum((grid[1:] - grid[:-1]) * (inverse[1:] + inverse[:-1]) / 2))
