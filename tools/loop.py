#!/usr/bin/env python3
# ============================================================================
# loop.py  --  time-stepped ideal model of the Hodrin loop
# ============================================================================
"""CT loop with a 3-bit flash and an HRZ DAC, stepped exactly in time.

Each cycle is cut into sub-steps with the input and the DAC held over each,
and every sub-step is the exact solution of the linear loop, so v1 is
continuous and exact between the clock edges. Code j is taken at the j-th
rising edge, the first at t = 0 with every state at zero.
"""

import argparse
import math
import os
import sys
from dataclasses import dataclass

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import ctdt      # noqa: E402
import dwa_ref   # noqa: E402
import sndr      # noqa: E402

LEVELS = 8
CELLS = 7
THRESHOLDS = tuple((2 * k - 6) / 7 for k in range(CELLS))

FS_HZ = 160e6
OSR = 16
BAND_HZ = FS_HZ / (2 * OSR)

WINDOW_FIRST = 65
WINDOW_LAST = 128


def code_to_y(codes):
    return (2.0 * np.asarray(codes, dtype=float) - 7.0) / 7.0


def dc_error_pct(codes, target=0.5):
    """|mean y - target| in % FS, with y = (2n - 7)/7."""
    codes = np.asarray(codes)
    if codes.size == 0:
        raise ValueError("no codes")
    if np.any((codes < 0) | (codes > 7)) or np.any(codes != np.round(codes)):
        raise ValueError("codes must be integers 0..7")
    return 100.0 * abs(float(np.mean(code_to_y(codes))) - target)


# ----------------------------------------------------------------------------
# simulation
# ----------------------------------------------------------------------------

@dataclass
class Result:
    codes: np.ndarray
    y: np.ndarray
    v1: np.ndarray
    v2: np.ndarray
    steps: int

    def v1_rms(self, first=0, last=None):
        """Continuous rms of v1 over whole cycles first..last-1."""
        last = len(self.codes) if last is None else last
        trace = self.v1[first * self.steps:last * self.steps + 1]
        # trapezoid over the sub-steps
        squares = trace ** 2
        return math.sqrt(float(np.mean(0.5 * (squares[:-1] + squares[1:]))))


def simulate(u, cycles=None, steps=16, loop=None, quantizer_gain=1.0,
             gain=None, tau=ctdt.TAU1, mismatch1=None, mismatch2=None,
             offsets=None, rotate=True, leak=None, leak2=0.0):
    """Run the loop for an input held per cycle (or per sub-step).

    u is a scalar, or an array of one value per cycle or per sub-step.
    mismatch1 and mismatch2 are the relative errors of the seven DAC1 and
    DAC2 cells, which then follow the DWA rotation (or the plain thermometer
    order with rotate off). offsets shift the seven thresholds in quantizer
    full scales. leak and leak2 are the losses of v1 and v2 per cycle,
    conductance times T over C, as the int_leak bench prints them; leak
    and gain are two forms of the same v1 loss, so only one may be given.
    """
    if steps < 2 or steps % 2:
        raise ValueError("steps per cycle must be even so the pulse starts on a step")
    if leak is not None and gain is not None:
        raise ValueError("give the v1 loss as leak or as gain, not both")
    if loop is None:
        first = leak if leak is not None else ctdt.leak_rate(gain, tau)
        if first < 0 or leak2 < 0:
            raise ValueError("a leak per cycle can't be negative")
        loop = ctdt.Loop(leak=first, leak2=leak2)
    elif gain is not None or leak is not None or leak2:
        raise ValueError("give the leaks in the loop or as arguments, not both")

    # input per sub-step
    u = np.asarray(u, dtype=float)
    if u.ndim == 0:
        if cycles is None:
            raise ValueError("a constant input needs a cycle count")
        drive = np.full(cycles * steps, float(u))
    else:
        if cycles is None:
            cycles = len(u)
        if len(u) == cycles:
            drive = np.repeat(u, steps)
        elif len(u) == cycles * steps:
            drive = u
        else:
            raise ValueError(f"input of {len(u)} values fits neither {cycles} cycles nor their sub-steps")
    if not np.all(np.isfinite(drive)):
        raise ValueError("input holds NaN or infinite values")

    # exact sub-step
    system = loop.system()
    dt = 1.0 / steps
    transition, from_input = ctdt.propagate(system, loop.input_column(), dt)
    _, from_dac1 = ctdt.propagate(system, np.array([-loop.k1, 0.0]), dt)
    _, from_dac2 = ctdt.propagate(system, np.array([0.0, -loop.k2]), dt)
    p11, p12, p21, p22 = transition.ravel()
    u1, u2 = from_input
    d11, d12 = from_dac1
    d21, d22 = from_dac2

    thresholds = np.array(THRESHOLDS) / quantizer_gain
    if offsets is not None:
        thresholds = thresholds + np.asarray(offsets, dtype=float) / quantizer_gain
    thresholds = [float(level) for level in thresholds]

    weights1 = _weights(mismatch1)
    weights2 = _weights(mismatch2)
    dwa = dwa_ref.Dwa() if (weights1 or weights2) else None

    codes = np.zeros(cycles, dtype=int)
    v1_trace = np.zeros(cycles * steps + 1)
    v2_trace = np.zeros(cycles * steps + 1)
    v1 = v2 = 0.0
    half = steps // 2
    index = 0
    for cycle in range(cycles):
        code = 0
        for level in thresholds:
            if v2 > level:
                code += 1
        codes[cycle] = code

        y1 = y2 = (2.0 * code - 7.0) / 7.0
        if dwa is not None:
            if rotate:
                sel = dwa.step(dwa_ref.thermometer(code)).sel
            else:
                sel = dwa_ref.thermometer(code)
            y1 = _dac_level(sel, weights1, y1)
            y2 = _dac_level(sel, weights2, y2)

        for step in range(steps):
            ui = drive[index]
            if step < half:
                a = u1 * ui
                b = u2 * ui
            else:
                a = u1 * ui + d11 * y1 + d21 * y2
                b = u2 * ui + d12 * y1 + d22 * y2
            v1, v2 = p11 * v1 + p12 * v2 + a, p21 * v1 + p22 * v2 + b
            index += 1
            v1_trace[index] = v1
            v2_trace[index] = v2

    return Result(codes=codes, y=code_to_y(codes), v1=v1_trace, v2=v2_trace, steps=steps)


def _weights(mismatch):
    if mismatch is None:
        return None
    weights = 1.0 + np.asarray(mismatch, dtype=float)
    if weights.shape != (CELLS,):
        raise ValueError(f"mismatch needs {CELLS} cells")
    return [float(weight) for weight in weights]


def _dac_level(sel, weights, ideal):
    if weights is None:
        return ideal
    total = 0.0
    for cell in range(CELLS):
        total += weights[cell] if sel >> cell & 1 else -weights[cell]
    return total / CELLS


# ----------------------------------------------------------------------------
# figures
# ----------------------------------------------------------------------------

def window_mean(u=0.5, first=WINDOW_FIRST, last=WINDOW_LAST, **options):
    """Mean y of codes first..last from power-up and its residue in % FS."""
    result = simulate(u, cycles=last, **options)
    y = result.y[first - 1:last]
    mean = float(np.mean(y))
    return mean, 100.0 * abs(mean - u)


def sine_input(amplitude_dbfs, cycles, signal_cycles):
    """Coherent sine of a whole (prime) number of periods in the record."""
    amplitude = 10.0 ** (amplitude_dbfs / 20.0)
    n = np.arange(cycles)
    return amplitude * np.sin(2.0 * np.pi * signal_cycles * n / cycles)


def sqnr(amplitude_dbfs=-2.0, points=8192, signal_cycles=37, settle=256, **options):
    """Peak in-band SQNR of the loop for one sine, in dB."""
    total = points + settle
    # the settle part runs the same sine so the record starts in steady state
    phase = np.arange(total) - settle
    amplitude = 10.0 ** (amplitude_dbfs / 20.0)
    u = amplitude * np.sin(2.0 * np.pi * signal_cycles * phase / points)
    result = simulate(u, **options)
    return sndr.sndr(result.y[settle:], signal_cycles, OSR).sndr_db


def main(argv=None):
    parser = argparse.ArgumentParser(description="Hodrin ideal loop")
    parser.add_argument("--amplitude", type=float, default=-2.0, help="sine in dBFS")
    parser.add_argument("--quantizer-gain", type=float, default=1.0)
    parser.add_argument("--gain", type=float, default=None, help="first-integrator DC gain")
    args = parser.parse_args(argv)

    mean, residue = window_mean(quantizer_gain=args.quantizer_gain, gain=args.gain)
    peak = sqnr(args.amplitude, quantizer_gain=args.quantizer_gain, gain=args.gain)
    print(f"window_mean_y          = {mean:.6f}")
    print(f"window_residue_pct_fs  = {residue:.4f}")
    print(f"sqnr_db                = {peak:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
