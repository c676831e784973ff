import math

import numpy as np


class MissingTime(Exception):
    pass


def _vectors(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or value.ndim != 1:
        raise ValueError(f"time and value must be one-dimensional, got shapes {time.shape} and {value.shape}")
    if time.size != value.size:
        raise ValueError(f"time has {time.size} points but value has {value.size}")
    if time.size < 2:
        raise ValueError(f"time has {time.size} points, at least 2 are needed")
    return time, value


def _finite(name, number):
    if not math.isfinite(number):
        raise ValueError(f"{name} is not finite: {number}")


def crossing(time, value, level: float, rising: bool, after: float) -> float:
    """First crossing of level in the given direction at or after `after`, interpolated linearly."""
    time, value = _vectors(time, value)
    _finite("level", level)
    _finite("after", after)
    direction = "rising" if rising else "falling"
    what = f"{direction} crossing of {level:.6g} V at or after {after:.6g} s"

    # window from the segment holding `after` to the end
    first = max(int(np.searchsorted(time, after, side="left")) - 1, 0)
    window_time = time[first:]
    window_value = value[first:]
    bad = ~(np.isfinite(window_time) & np.isfinite(window_value))
    if bad.any():
        at = window_time[int(np.argmax(bad))]
        raise MissingTime(f"no {what}: non-finite sample at {at:.6g} s")
    if np.any(np.diff(window_time) <= 0):
        raise ValueError("time is not strictly increasing")

    start_value = window_value[:-1]
    end_value = window_value[1:]
    if rising:
        candidates = np.nonzero((start_value < level) & (end_value >= level))[0]
    else:
        candidates = np.nonzero((start_value > level) & (end_value <= level))[0]
    for index in candidates:
        t0, t1 = window_time[index], window_time[index + 1]
        v0, v1 = start_value[index], end_value[index]
        found = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        if found >= after:
            return float(found)
    raise MissingTime(f"no {what}")


def transition(time, value, low: float, high: float, rising: bool, after: float, derate: float,
               before: float = float("inf")) -> float:
    """Time between the slew thresholds, low then high when rising, high then low when falling, over derate.

    Both crossings must lie at or after `after` and at or before `before`; a crossing past `before` is missing.
    """
    _finite("low", low)
    _finite("high", high)
    _finite("derate", derate)
    if not low < high:
        raise ValueError(f"low threshold {low} V is not below high threshold {high} V")
    if derate <= 0:
        raise ValueError(f"derate must be positive, got {derate}")
    if rising:
        start = crossing(time, value, low, True, after)
        end = crossing(time, value, high, True, start)
    else:
        start = crossing(time, value, high, False, after)
        end = crossing(time, value, low, False, start)
    if end > before:
        raise MissingTime(f"slew ends at {end:.6g} s, past the window's end at {before:.6g} s")
    return (end - start) / derate


def error_ratio(reduced: float, full: float, relative: float = 0.05, floor: float = 2e-12) -> float:
    for name, number in (("reduced", reduced), ("full", full), ("relative", relative), ("floor", floor)):
        _finite(name, number)
    if relative < 0 or floor <= 0:
        raise ValueError(f"relative must not be negative and floor must be positive, got {relative} and {floor}")
    return abs(reduced - full) / max(relative * abs(full), floor)


def worst(items: dict) -> tuple:
    if not items:
        raise ValueError("no values to choose the worst from")
    for key, number in items.items():
        if not math.isfinite(number):
            raise ValueError(f"value of {key} is not finite: {number}")
    key = max(items, key=lambda name: items[name])
    return key, float(items[key])
