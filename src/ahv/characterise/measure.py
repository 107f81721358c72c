"""Waveform measurements"""

import math


class MeasureError(ValueError):
    """A waveform that does not give the figure asked for."""


def check_wave(times, values):
    if len(times) != len(values) or len(times) < 2:
        raise MeasureError(f"waveform of {len(times)} times and {len(values)} values")
    for time, value in zip(times, values):
        if not (math.isfinite(time) and math.isfinite(value)):
            raise MeasureError("waveform holds a NaN or an infinite value")
    for earlier, later in zip(times, times[1:]):
        if later < earlier:
            raise MeasureError("waveform times run backwards")


def crossing(times, values, level, edge, after=None):
    """Return the first time the wave crosses level in the direction of edge ("rise" or "fall")."""
    check_wave(times, values)
    if edge not in ("rise", "fall"):
        raise MeasureError(f"no such edge {edge!r}")
    start = after if after is not None else times[0]
    for index in range(1, len(times)):
        if times[index] < start:
            continue
        low, high = values[index - 1], values[index]
        crossed = low < level <= high if edge == "rise" else low > level >= high
        if crossed:
            share = (level - low) / (high - low)
            return times[index - 1] + share * (times[index] - times[index - 1])
    raise MeasureError(f"the wave never crosses {level:.4g} V on a {edge}")


def last_crossing(times, values, level, edge):
    """Return the last time the wave crosses level in the direction of edge."""
    check_wave(times, values)
    found = None
    for index in range(1, len(times)):
        low, high = values[index - 1], values[index]
        crossed = low < level <= high if edge == "rise" else low > level >= high
        if crossed:
            share = (level - low) / (high - low)
            found = times[index - 1] + share * (times[index] - times[index - 1])
    if found is None:
        raise MeasureError(f"the wave never crosses {level:.4g} V on a {edge}")
    return found


def delay(times, stimulus, response, vdd, stimulus_edge, response_edge, threshold=0.5):
    """Return the time from the stimulus' threshold crossing to the response's last one.

    A slow ramp into a strong cell can move the output first, so the delay may be negative.
    """
    start = crossing(times, stimulus, threshold * vdd, stimulus_edge)
    end = last_crossing(times, response, threshold * vdd, response_edge)
    settled = response[-1] / vdd
    if (response_edge == "rise" and settled < 0.9) or (response_edge == "fall" and settled > 0.1):
        raise MeasureError(f"the output ends at {settled:.1%} of VDD, short of its rail")
    return end - start


def slew(times, response, vdd, edge, low=0.2, high=0.8):
    """Return the time the response takes between the two thresholds on its last edge."""
    first, second = (low, high) if edge == "rise" else (high, low)
    end = last_crossing(times, response, second * vdd, edge)
    begin = None
    for index in range(len(times) - 1, 0, -1):
        if times[index] > end:
            continue
        previous, value = response[index - 1], response[index]
        crossed = previous < first * vdd <= value if edge == "rise" else previous > first * vdd >= value
        if crossed:
            share = (first * vdd - previous) / (value - previous)
            begin = times[index - 1] + share * (times[index] - times[index - 1])
            break
    if begin is None:
        raise MeasureError(f"the output never crosses {first:.0%} before {second:.0%}")
    return end - begin


def integral(times, values, start=None, stop=None):
    """Return the trapezoid integral of values over [start, stop]."""
    check_wave(times, values)
    start = times[0] if start is None else start
    stop = times[-1] if stop is None else stop
    total = 0.0
    for index in range(1, len(times)):
        left, right = max(times[index - 1], start), min(times[index], stop)
        if right <= left:
            continue
        span = times[index] - times[index - 1]

        def at(time):
            return values[index - 1] + (values[index] - values[index - 1]) * (time - times[index - 1]) / span
        total += 0.5 * (at(left) + at(right)) * (right - left)
    return total
