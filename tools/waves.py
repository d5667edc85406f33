#!/usr/bin/env python3
# ============================================================================
# waves.py  --  edges, sampled codes and window figures of transients
# ============================================================================

import numpy as np


class WaveError(ValueError):
    """A waveform is too short, empty or not finite for the figure asked of it."""


def _checked(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.size < 2 or time.shape != values.shape:
        raise WaveError("time and values must be equal 1-D arrays of two or more points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise WaveError("waveform holds NaN or infinity")
    if np.any(np.diff(time) < 0):
        raise WaveError("time runs backwards")
    return time, values


def crossings(time, values, level, direction):
    """Times where values cross level, rising (+1) or falling (-1), interpolated."""
    time, values = _checked(time, values)
    above = values > level
    if direction > 0:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif direction < 0:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise WaveError("direction must be +1 or -1")
    share = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + share * (time[index + 1] - time[index])


def sample(time, values, at):
    """Values at the given times, interpolated; a time outside the run fails."""
    time, values = _checked(time, values)
    at = np.atleast_1d(np.asarray(at, dtype=float))
    if at.size and (at.min() < time[0] or at.max() > time[-1]):
        raise WaveError(f"sample time outside the run ({time[0]:.4g} to {time[-1]:.4g} s)")
    return np.interp(at, time, values)


def codes(time, bits, at, threshold):
    """Binary codes from bit waveforms (LSB first) sampled at the given times."""
    total = np.zeros(np.size(at), dtype=int)
    for weight, wave in enumerate(bits):
        total += (sample(time, wave, at) > threshold).astype(int) << weight
    return total


def window(time, values, start, stop):
    """The part of a waveform between two times, with at least two points."""
    time, values = _checked(time, values)
    keep = (time >= start) & (time <= stop)
    if keep.sum() < 2:
        raise WaveError(f"fewer than two points between {start:.4g} and {stop:.4g} s")
    return time[keep], values[keep]


def peak_to_peak(time, values, start, stop):
    _, part = window(time, values, start, stop)
    return float(part.max() - part.min())


def average(time, values, start, stop):
    """Time average over the window, by the trapezoid rule."""
    part_time, part = window(time, values, start, stop)
    return float(np.trapezoid(part, part_time) / (part_time[-1] - part_time[0]))


def low_widths(time, values, level, start, stop):
    """Durations of the low phases that both begin and end inside the window."""
    falls = crossings(time, values, level, -1)
    rises = crossings(time, values, level, +1)
    widths = []
    for fall in falls[(falls >= start) & (falls <= stop)]:
        after = rises[rises > fall]
        if after.size and after[0] <= stop:
            widths.append(after[0] - fall)
    if not widths:
        raise WaveError("no whole low phase in the window")
    return np.array(widths)


def setup_margins(time, data, clock, level, start, stop):
    """Setup margin of each cycle whose falling clock edge lies in the window.

    Cycle n runs from rising clock edge n to rising edge n + 1, and every
    data move inside it serves falling edge n. Its margin is that falling
    edge less the last move, negative when the move came after the fall.
    A cycle in which no data line moves has no margin.
    """
    if not len(data):
        raise WaveError("no data lines")
    falls = crossings(time, clock, level, -1)
    rises = crossings(time, clock, level, +1)
    moves = np.sort(np.concatenate([np.concatenate([crossings(time, wave, level, +1),
                                                    crossings(time, wave, level, -1)])
                                    for wave in data]))

    # cycles with both rising edges inside the run
    cycles = []
    for fall in falls[(falls >= start) & (falls <= stop)]:
        before, after = rises[rises < fall], rises[rises > fall]
        if before.size and after.size:
            cycles.append((before[-1], fall, after[0]))
    if not cycles:
        raise WaveError("no falling clock edge in the window between two rising edges")

    margins = []
    for begin, fall, end in cycles:
        inside = moves[(moves >= begin) & (moves < end)]
        if inside.size:
            margins.append(fall - inside[-1])
    return np.array(margins)
