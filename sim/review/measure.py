"""Waveform measurements for the review cases: charge, energy, crossings and settled levels.

Waveforms come from ngspice `wrdata` with `wr_singlescale` and `wr_vecnames` set, so the
file holds one time column and one column per vector, under a header of names. Every
function raises MeasureError rather than return a guess when its input cannot serve.
"""

import math

import numpy as np


from grapl.waves import WaveError as MeasureError
from grapl.waves import read_wrdata  # noqa: F401  (the benches read waveforms through here)


def _clip(time, values, start, stop):
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g}..{stop:g} s is outside {time[0]:g}..{time[-1]:g} s")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return t, v


def integral(time, values, start, stop):
    t, v = _clip(time, values, start, stop)
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2)


def charge(time, current, start, stop):
    """Charge that a current delivers over a window, in C."""
    return integral(time, current, start, stop)


def energy(time, voltage, current, start, stop):
    """Energy that a source at VOLTAGE delivering CURRENT gives over a window, in J."""
    return integral(time, voltage * current, start, stop)


def crossing(time, values, level, edge, after=None):
    """First time after AFTER at which VALUES cross LEVEL on a rising or falling edge."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be rise or fall, not {edge!r}")
    begin = time[0] if after is None else after
    for index in range(1, len(time)):
        if time[index] <= begin:
            continue
        low, high = values[index - 1], values[index]
        hit = low < level <= high if edge == "rise" else low > level >= high
        if hit:
            fraction = (level - low) / (high - low)
            return float(time[index - 1] + fraction * (time[index] - time[index - 1]))
    raise MeasureError(f"no {edge} through {level:g} after {begin:g} s")


def settled_level(time, values, start, stop, tolerance, quiet=0.25):
    """Level at the end of a held vector, the time it took to settle, and whether it did.

    A node counts as settled when it stays within TOLERANCE of its end value for at least
    the last QUIET fraction of the hold. Otherwise the hold ran out first.
    """
    t, v = _clip(time, values, start, stop)
    final = float(v[-1])
    away = np.nonzero(np.abs(v - final) > tolerance)[0]
    settle = 0.0 if len(away) == 0 else float(t[away[-1] + 1] - start)
    return final, settle, settle <= (1 - quiet) * (stop - start)


def rail_error(level, expected, vdd):
    """Distance of a level from the rail that the logic value asks for, in V."""
    if expected not in (0, 1):
        raise MeasureError(f"expected logic value {expected!r}")
    if not math.isfinite(level):
        raise MeasureError("level is not finite")
    return abs(level - expected * vdd)


def worst(entries, key):
    """Entry with the greatest KEY; ties keep the first."""
    entries = list(entries)
    if not entries:
        raise MeasureError("nothing to pick the worst from")
    best = entries[0]
    for entry in entries[1:]:
        if key(entry) > key(best):
            best = entry
    return best
