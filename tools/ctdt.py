#!/usr/bin/env python3
# ============================================================================
# ctdt.py  --  CT loop filter to DT NTF by modified Z
# ============================================================================
"""Exact sampled response of the Hodrin Gm-C loop for an HRZ DAC pulse.

Time is in cycles, v2 in quantizer full scales and v1 in its own scale:

    dv1/dt = b1 u - g v2 - k1 y(t) - leak v1
    dv2/dt = c v1 - k2 y(t) - leak2 v2

Only the products c g, c k1, c b1 and k2 matter, so the routines take and
return those.
"""

import argparse
import math
import sys
from dataclasses import dataclass

import numpy as np

NTF_A1 = 1.98716
NTF_A2 = 1.0
ZERO_RAD = 0.1134

CG = ZERO_RAD ** 2
CK1 = 1.9652
K2 = 3.4850
C_NOMINAL = 2.137

# first integrator C1/Gm1 in cycles (9.9 pF, 0.4993 mS, 6.25 ns)
TAU1 = 9.9e-12 / 0.4993e-3 / 6.25e-9

PULSE_START = 0.5
PULSE_END = 1.0


# ----------------------------------------------------------------------------
# matrix exponential
# ----------------------------------------------------------------------------

def expm(matrix):
    """Matrix exponential by scaling, Taylor series and squaring."""
    matrix = np.asarray(matrix, dtype=float)
    norm = np.max(np.sum(np.abs(matrix), axis=1))
    squarings = max(0, int(math.ceil(math.log2(norm))) + 1) if norm > 0 else 0
    scaled = matrix / (2.0 ** squarings)
    result = np.eye(len(matrix))
    term = np.eye(len(matrix))
    for order in range(1, 30):
        term = term @ scaled / order
        result = result + term
        if np.max(np.abs(term)) < 1e-18:
            break
    for _ in range(squarings):
        result = result @ result
    return result


def propagate(system, column, duration):
    """Return exp(A t) and the integral of exp(A s) ds times column over t."""
    size = len(system)
    augmented = np.zeros((size + 1, size + 1))
    augmented[:size, :size] = system
    augmented[:size, size] = column
    full = expm(augmented * duration)
    return full[:size, :size], full[:size, size]


# ----------------------------------------------------------------------------
# loop description
# ----------------------------------------------------------------------------

@dataclass
class Loop:
    cg: float = CG
    ck1: float = CK1
    k2: float = K2
    cb1: float = None
    leak: float = 0.0
    c: float = C_NOMINAL
    leak2: float = 0.0

    def __post_init__(self):
        if self.cb1 is None:
            self.cb1 = dc_corrected_cb1(self.cg, self.ck1, self.k2)

    @property
    def g(self):
        return self.cg / self.c

    @property
    def k1(self):
        return self.ck1 / self.c

    @property
    def b1(self):
        return self.cb1 / self.c

    def system(self):
        return np.array([[-self.leak, -self.g], [self.c, -self.leak2]])

    def dac_column(self):
        return np.array([-self.k1, -self.k2])

    def input_column(self):
        return np.array([self.b1, 0.0])


def leak_rate(gain, tau):
    """Leak of v1 per cycle for a finite integrator gain and time constant."""
    if gain is None or math.isinf(gain):
        return 0.0
    if gain <= 0 or tau <= 0:
        raise ValueError("integrator gain and time constant must be positive")
    return 1.0 / (gain * tau)


# ----------------------------------------------------------------------------
# sampled responses
# ----------------------------------------------------------------------------

def sampled_filter(loop):
    """Numerators of the DAC and input paths over 1 - a1 z^-1 + a2 z^-2.

    The DAC path is the modified-Z response of the pulse from PULSE_START to
    PULSE_END, the input path the step-invariant response of a held input.
    Both numerators are (n1, n2) of n1 z^-1 + n2 z^-2.
    """
    system = loop.system()
    transition, _ = propagate(system, np.zeros(2), 1.0)

    # pulse charge delivered by the end of the cycle
    _, dac_state = propagate(system, loop.dac_column(), PULSE_END - PULSE_START)
    head, _ = propagate(system, np.zeros(2), 1.0 - PULSE_END)
    dac_state = head @ dac_state
    _, input_state = propagate(system, loop.input_column(), 1.0)

    a1 = np.trace(transition)
    a2 = np.linalg.det(transition)

    def numerator(state):
        return (state[1],
                transition[1, 0] * state[0] - transition[0, 0] * state[1])

    return a1, a2, numerator(dac_state), numerator(input_state)


@dataclass
class Mapping:
    ntf_numerator: tuple
    ntf_denominator: tuple
    dc_gain: float
    half_scale_error_pct: float
    cb1: float
    b1_over_k1: float

    @property
    def a1(self):
        return -self.ntf_numerator[1]

    @property
    def a2(self):
        return self.ntf_numerator[2]


def ntf_of(loop):
    """NTF as numerator and denominator in z^-1, and the DC signal gain."""
    a1, a2, dac, signal = sampled_filter(loop)
    numerator = (1.0, -a1, a2)
    denominator = (1.0, -a1 - dac[0], a2 - dac[1])
    dc_gain = (signal[0] + signal[1]) / sum(denominator)
    return numerator, denominator, dc_gain


def forward(cg=CG, ck1=CK1, k2=K2, cb1=None, gain=None, tau=TAU1, c=C_NOMINAL):
    """Map CT coefficients and a finite first-integrator gain to the DT loop.

    The leak of v1 is v1/(gain tau) per cycle, with tau the integrator time
    constant in cycles that goes with the gain's definition (C1/Gm1 for
    Gm1 Rout1, C1/Gm2 for Gm2 Rout1). The half-scale error is |y - 0.5| in
    % FS.
    """
    loop = Loop(cg=cg, ck1=ck1, k2=k2, cb1=cb1, c=c, leak=leak_rate(gain, tau))
    numerator, denominator, dc_gain = ntf_of(loop)
    return Mapping(ntf_numerator=numerator,
                   ntf_denominator=denominator,
                   dc_gain=dc_gain,
                   half_scale_error_pct=100.0 * abs(0.5 * dc_gain - 0.5),
                   cb1=loop.cb1,
                   b1_over_k1=loop.cb1 / loop.ck1)


def dc_corrected_cb1(cg=CG, ck1=CK1, k2=K2):
    """Input coefficient c b1 = c g / NTF(1), for unit DC signal gain."""
    _, _, unit_gain = ntf_of(Loop(cg=cg, ck1=ck1, k2=k2, cb1=1.0))
    return 1.0 / unit_gain


def inverse(a1=NTF_A1, a2=NTF_A2):
    """CT coefficients (c k1, k2, c g) that realise 1 - a1 z^-1 + a2 z^-2.

    The lossless resonator only reaches a2 = 1.
    """
    if abs(a2 - 1.0) > 1e-9:
        raise ValueError(f"a lossless Gm-C resonator needs a2 = 1, got {a2}")
    if not 0.0 < a1 < 2.0:
        raise ValueError(f"a1 = {a1} puts the NTF zeros off the unit circle")
    cg = math.acos(a1 / 2.0) ** 2

    # numerator is linear in (c k1, k2)
    columns = []
    for ck1, k2 in ((1.0, 0.0), (0.0, 1.0)):
        _, _, dac, _ = sampled_filter(Loop(cg=cg, ck1=ck1, k2=k2, cb1=1.0))
        columns.append(dac)
    matrix = np.array(columns).T
    ck1, k2 = np.linalg.solve(matrix, np.array([-a1, a2]))
    return float(ck1), float(k2), cg


# ----------------------------------------------------------------------------
# command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Hodrin CT-to-DT loop mapping")
    parser.add_argument("--gain", type=float, default=None,
                        help="first-integrator DC gain (default infinite)")
    parser.add_argument("--tau", type=float, default=TAU1,
                        help="first-integrator time constant in cycles")
    args = parser.parse_args(argv)

    ck1, k2, cg = inverse()
    mapping = forward(gain=args.gain, tau=args.tau)
    rows = [
        ("ntf_a1", mapping.a1),
        ("ntf_a2", mapping.a2),
        ("ck1", ck1),
        ("k2", k2),
        ("cg", cg),
        ("cb1", mapping.cb1),
        ("b1_over_k1", mapping.b1_over_k1),
        ("ntf_den_1", mapping.ntf_denominator[1]),
        ("ntf_den_2", mapping.ntf_denominator[2]),
        ("dc_gain", mapping.dc_gain),
        ("half_scale_error_pct", mapping.half_scale_error_pct),
    ]
    for name, value in rows:
        print(f"{name:22s} = {value:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
