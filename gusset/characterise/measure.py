"""Waveform measurements"""

from __future__ import annotations

import math
import re
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    """A waveform or an ngspice output that does not give the figure asked for."""


def waveform(time, values, what: str = "waveform") -> tuple[np.ndarray, np.ndarray]:
    """Time and values as arrays, refused unless they are equal, finite vectors of two points or more."""
    time, values = np.asarray(time, float), np.asarray(values, float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise MeasureError(f"the {what} has fewer than two points, or its vectors differ in length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasureError(f"the {what} holds samples that are not finite")
    return time, values


def crossing(time, values, level: float, rising: bool, start: float, stop: float) -> float:
    """The first time in [start, stop] at which the waveform passes level in the given direction."""
    time, values = waveform(time, values)
    inside = np.nonzero((time >= start) & (time <= stop))[0]
    if inside.size < 2:
        raise MeasureError(f"the waveform has fewer than two points between {start:g} and {stop:g} s")
    first, last = max(inside[0] - 1, 0), inside[-1]
    window_time, window = time[first:last + 1], values[first:last + 1]
    below = window < level if rising else window > level
    for i in range(1, window.size):
        if below[i - 1] and not below[i]:
            share = (level - window[i - 1]) / (window[i] - window[i - 1])
            found = window_time[i - 1] + share * (window_time[i] - window_time[i - 1])
            if start <= found <= stop:
                return float(found)
    sense = "rise through" if rising else "fall through"
    raise MeasureError(f"the waveform does not {sense} {level:g} between {start:g} and {stop:g} s")


def transition(time, values, vdd: float, rising: bool, start: float, stop: float,
               lower: float = 0.2, upper: float = 0.8) -> float:
    """The time between the lower and upper thresholds (shares of vdd) of one edge."""
    if not 0 < lower < upper < 1:
        raise MeasureError(f"thresholds {lower} and {upper} are not between 0 and 1 in order")
    first, second = (lower, upper) if rising else (upper, lower)
    begin = crossing(time, values, first * vdd, rising, start, stop)
    end = crossing(time, values, second * vdd, rising, begin, stop)
    return end - begin


def delay(time, output, vdd: float, input_time: float, rising: bool, start: float, stop: float,
          threshold: float = 0.5) -> float:
    """The output's threshold crossing in [start, stop] less the input's at input_time.

    The search starts at the window's start, not at the input's crossing, because a slow input edge into a
    light load can move the output past its threshold first, and the delay is then negative.
    """
    return crossing(time, output, threshold * vdd, rising, start, stop) - input_time


def charge(time, current, start: float, stop: float) -> float:
    """The integral of a current over [start, stop], with its ends interpolated."""
    time, current = waveform(time, current, "current")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"the window {start:g} to {stop:g} s lies outside the run, {time[0]:g} to {time[-1]:g} s")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([np.interp(start, time, current)], current[inside], [np.interp(stop, time, current)]))
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(points)))


def supplied(time, supply_current, vdd: float, start: float, stop: float, load: float = 0.0) -> float:
    """Energy that a supply delivers over a window, less the C V^2 that a rising output leaves in its load.

    ngspice gives a source's current into its positive terminal, so a supply that delivers reads negative.
    """
    return -charge(time, supply_current, start, stop) * vdd - load * vdd * vdd


def energy(delivered: float, static: float, window: float) -> float:
    """Internal energy of an edge: the energy supplied over its window less the static power over the window.

    The static power is the supply power of the state that the edge settles into, at that state's operating
    point. The supply current at the window's end is not used, because the transient's trapezoidal steps leave
    it ringing by microamperes long after the edge, and that times a window of several nanoseconds outweighs
    the energy itself.
    """
    for name, value in (("supplied energy", delivered), ("static power", static), ("window", window)):
        if not math.isfinite(value):
            raise MeasureError(f"the {name} is {value}, not a finite number")
    if not window > 0:
        raise MeasureError(f"the window of {window:g} s is not above zero")
    return delivered - static * window


class Unsettled(MeasureError):
    """An output that has not reached its rail by the end of its window."""


class Coarse(MeasureError):
    """An output edge that spans too few time steps to be measured."""

    def __init__(self, message: str, fastest: float):
        super().__init__(message)
        self.fastest = fastest


def settled(time, values, target: float, tolerance: float, at: float) -> None:
    """Fail unless the waveform lies within tolerance of target at the time given."""
    time, values = waveform(time, values)
    if not time[0] <= at <= time[-1]:
        raise MeasureError(f"{at:g} s lies outside the run, {time[0]:g} to {time[-1]:g} s")
    value = float(np.interp(at, time, values))
    if abs(value - target) > tolerance:
        raise Unsettled(f"the output is {value:.4g} V at {at:g} s, not within {tolerance:g} V of {target:g} V")


def slowest(candidates: list[dict]) -> dict:
    """The candidate with the greatest delay; the first of equals."""
    if not candidates:
        raise MeasureError("no side state was measured")
    best = candidates[0]
    for candidate in candidates[1:]:
        if candidate["delay"] > best["delay"]:
            best = candidate
    return best


def read_raw(path: str | Path) -> dict[str, np.ndarray]:
    """The vectors of a binary ngspice raw file written by `write`, by lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is not there")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{path} has no binary section")
    header = data[:marker].decode("ascii", errors="replace").splitlines()

    # Read the counts and names
    fields = {}
    names = []
    reading = False
    for line in header:
        if reading:
            parts = line.split()
            if len(parts) < 3 or not parts[0].isdigit():
                raise MeasureError(f"{path}: can't read the variable line {line!r}")
            names.append(parts[1].lower())
            continue
        key, _, value = line.partition(":")
        if key.strip() == "Variables":
            reading = True
        else:
            fields[key.strip()] = value.strip()
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: the header lacks its variable or point count") from None
    if "complex" in fields.get("Flags", ""):
        raise MeasureError(f"{path} holds complex data")
    if len(names) != count:
        raise MeasureError(f"{path}: {len(names)} variables are named, not {count}")

    # Read the values
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise MeasureError(f"{path}: {len(body)} bytes of data, not {8 * count * points}")
    values = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{path} holds values that are not finite")
    return {name: values[:, i].copy() for i, name in enumerate(names)}


def printed(output: str, names: list[str]) -> dict[str, float]:
    """Each value that ngspice printed once as "name = number"."""
    found = {}
    for name in names:
        pattern = rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$"
        texts = re.findall(pattern, output, re.MULTILINE | re.IGNORECASE)
        if len(texts) != 1:
            raise MeasureError(f"{name} is printed {len(texts)} times, not once")
        try:
            found[name] = float(texts[0])
        except ValueError:
            raise MeasureError(f"{name} is printed as {texts[0]!r}, not a number") from None
    return found
