# ============================================================================
# hodrin.py  --  behavioural model of the Hodrin modulator
# ============================================================================
"""Gm-C loop, flash, DWA and HRZ DACs in volts, amperes, farads and seconds.

Per side, with v1 = v1p - v1n and v2 = v2p - v2n differential,

    C1 dv1/dt = i_gm1(u) - i_gm3(v2) - g1(v1) v1 - i_dac1(t)
    C2 dv2/dt = i_gm2(v1)            - g2(v2) v2 - i_dac2(t)

with i_gm = Gm x (differential input) for a linear transconductor and the
conductances g written as leaks per cycle, g T / C. Each cycle is cut into
sub-steps and stepped by fourth-order Runge-Kutta. The flash samples v2 at
the rising edge, and the DAC pulses fill the end of the cycle.
"""

import math
import sys
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import dwa_ref  # noqa: E402
import sndr     # noqa: E402

# ----------------------------------------------------------------------------
# Nominal values (architecture, first-cut table)
# ----------------------------------------------------------------------------
PERIOD = 6.25e-9
FS_HZ = 1.0 / PERIOD
OSR = 16
BAND_HZ = FS_HZ / (2 * OSR)
CELLS = 7
STEPS = 16

GM1 = 0.4993e-3
C1 = 9.9e-12
GM2 = 300e-6
C2 = 1.17e-12
GM3 = 12.9e-6
DAC1 = 294e-6
DAC2 = 98e-6
QUANTIZER_FS = 0.15
TAP_STEP = 2 * QUANTIZER_FS / CELLS
INPUT_FS = 0.30


class ModelError(ValueError):
    """A parameter or an input that the model can't run on."""


# ----------------------------------------------------------------------------
# Transfer tables
# ----------------------------------------------------------------------------
class Table:
    """Piecewise-linear y(x) on a uniform grid, held at its end values outside."""

    def __init__(self, x, y, points=401):
        x = np.asarray(x, dtype=float)
        y = np.asarray(y, dtype=float)
        if x.ndim != 1 or x.shape != y.shape or x.size < 2:
            raise ModelError("a table needs two or more (x, y) points of equal length")
        if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
            raise ModelError("a table holds NaN or infinite values")
        order = np.argsort(x)
        x, y = x[order], y[order]
        if np.any(np.diff(x) <= 0):
            raise ModelError("a table's x values must be distinct")
        self.x, self.y = x, y
        grid = np.linspace(x[0], x[-1], points)
        values = np.interp(grid, x, y)
        self.start = float(grid[0])
        self.scale = (points - 1) / float(grid[-1] - grid[0])
        self.last = points - 1
        self.values = [float(v) for v in values]
        self.slopes = [float(v) for v in np.diff(values)] + [0.0]

    def __call__(self, value):
        position = (value - self.start) * self.scale
        if position <= 0.0:
            return self.values[0]
        if position >= self.last:
            return self.values[self.last]
        index = int(position)
        return self.values[index] + (position - index) * self.slopes[index]

    def array(self, values):
        return np.interp(np.asarray(values, dtype=float), self.x, self.y)


def constant(value, span=10.0):
    return Table([-span, span], [value, value], points=2)


def linear(span=10.0):
    return Table([-span, span], [-span, span], points=2)


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------
@dataclass
class Parameters:
    """Physical values of one modulator; the defaults are the ideal loop."""

    period: float = PERIOD
    gm1: float = GM1
    c1: float = C1
    gm2: float = GM2
    c2: float = C2
    gm3: float = GM3
    dac1: float = DAC1
    dac2: float = DAC2
    tap_step: float = TAP_STEP

    # normalised transfers, slope 1 at zero, in volts of input
    gm1_shape: Table = None
    gm3_shape: Table = None

    # leaks per cycle, g T / C, against the integrator's own differential swing
    leak1: Table = None
    leak2: Table = None

    comparator_offsets: tuple = (0.0,) * CELLS
    gm1_offset: float = 0.0
    decision_overdrive: float = 0.0

    # pulse widths, each pulse ending at the rising edge
    dac1_width: float = PERIOD / 2
    dac2_width: float = PERIOD / 2

    dac1_weights: tuple = (1.0,) * CELLS
    dac2_weights: tuple = (1.0,) * CELLS

    # input-referred noise, one-sided V^2/Hz against Hz, a .noise estimate
    noise_hz: tuple = None
    noise_v2_hz: tuple = None

    jitter: float = 0.0
    seed: int = 1

    def __post_init__(self):
        for name in ("period", "gm1", "c1", "gm2", "c2", "gm3", "dac1", "dac2", "tap_step",
                     "dac1_width", "dac2_width"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise ModelError(f"{name} must be a positive finite number, got {value!r}")
        for name in ("dac1_width", "dac2_width"):
            if getattr(self, name) >= self.period:
                raise ModelError(f"{name} of {getattr(self, name)} s does not fit the period")
        for name in ("comparator_offsets", "dac1_weights", "dac2_weights"):
            values = tuple(float(v) for v in getattr(self, name))
            if len(values) != CELLS or not all(math.isfinite(v) for v in values):
                raise ModelError(f"{name} needs {CELLS} finite values")
            setattr(self, name, values)
        for name in ("gm1_offset", "decision_overdrive", "jitter"):
            value = getattr(self, name)
            if not math.isfinite(value) or (name != "gm1_offset" and value < 0):
                raise ModelError(f"{name} of {value!r} is not usable")
        if (self.noise_hz is None) != (self.noise_v2_hz is None):
            raise ModelError("noise needs both its frequencies and its densities")
        if self.noise_hz is not None:
            hz = np.asarray(self.noise_hz, dtype=float)
            density = np.asarray(self.noise_v2_hz, dtype=float)
            if hz.ndim != 1 or hz.shape != density.shape or hz.size < 2:
                raise ModelError("noise needs two or more (Hz, V^2/Hz) points")
            if not (np.all(np.isfinite(density)) and np.all(density >= 0) and np.all(np.diff(hz) > 0)
                    and hz[0] > 0):
                raise ModelError("noise densities must be finite and non-negative at rising frequencies")

    def coefficients(self):
        """The loop's coefficients in the units of tools/ctdt.py (c g, c k1, k2, c b1)."""
        t = self.period
        c = t * self.gm2 * 1.0 / (QUANTIZER_FS * self.c2)
        g = t * self.gm3 * QUANTIZER_FS / self.c1
        k1 = t * self.dac1 / self.c1
        b1 = t * self.gm1 * INPUT_FS / self.c1
        k2 = t * self.dac2 / (QUANTIZER_FS * self.c2)
        return {"cg": c * g, "ck1": c * k1, "k2": k2, "cb1": c * b1}

    def thresholds(self):
        return [(k - 3) * self.tap_step + self.comparator_offsets[k] for k in range(CELLS)]


# ----------------------------------------------------------------------------
# State and result
# ----------------------------------------------------------------------------
@dataclass
class State:
    v1: float = 0.0
    v2: float = 0.0
    pointer: int = 0
    flash: int = 0
    # pulse tails that run past the rising edge, as sub-step fractions
    tail1: tuple = ()
    tail2: tuple = ()
    level1: float = 0.0
    level2: float = 0.0


@dataclass
class Result:
    codes: np.ndarray
    v1: np.ndarray
    v2: np.ndarray
    steps: int
    state: State
    flash: np.ndarray = field(default=None)

    @property
    def y(self):
        return (2.0 * self.codes - 7.0) / 7.0

    def v1_rms(self, first=0, last=None):
        """Continuous rms of v1p - v1n over whole cycles first..last-1."""
        last = len(self.codes) if last is None else last
        trace = self.v1[first * self.steps:last * self.steps + 1]
        squares = trace ** 2
        return math.sqrt(float(np.mean(0.5 * (squares[:-1] + squares[1:]))))


# ----------------------------------------------------------------------------
# Seeded noise and pulse edges
# ----------------------------------------------------------------------------
def noise_sequence(rng, cycles, hz, v2_hz, period=PERIOD):
    """One value a cycle whose one-sided density follows (hz, v2_hz), log-log interpolated."""
    if cycles < 2:
        raise ModelError("noise needs two or more cycles")
    hz = np.asarray(hz, dtype=float)
    density = np.asarray(v2_hz, dtype=float)
    white = rng.standard_normal(cycles)
    spectrum = np.fft.rfft(white)
    frequencies = np.fft.rfftfreq(cycles, period)
    floor = np.maximum(density, 1e-300)
    wanted = np.exp(np.interp(np.log(np.maximum(frequencies, hz[0])), np.log(hz), np.log(floor)))
    # a white sequence of unit variance has a one-sided density of 2 T
    spectrum *= np.sqrt(wanted / (2.0 * period))
    spectrum[0] = 0.0
    return np.fft.irfft(spectrum, cycles)


def pulse_fractions(start, end, steps):
    """Share of each sub-step of this cycle and of the next covered by a pulse from start to end (cycles)."""
    width = 1.0 / steps
    here = [0.0] * steps
    after = []
    first = max(0, int(math.floor(start / width)))
    last = int(math.ceil(end / width))
    for j in range(first, last):
        low, high = j * width, (j + 1) * width
        share = (min(high, end) - max(low, start)) / width
        if share <= 0.0:
            continue
        if j < steps:
            here[j] = share
        else:
            while len(after) <= j - steps:
                after.append(0.0)
            after[j - steps] = share
    return here, after


# ----------------------------------------------------------------------------
# Loop
# ----------------------------------------------------------------------------
class Model:
    def __init__(self, parameters=None, steps=STEPS):
        if steps < 2 or steps % 2:
            raise ModelError("steps per cycle must be even and two or more")
        self.parameters = parameters or Parameters()
        self.steps = steps
        self.rng = np.random.default_rng(self.parameters.seed)

    def drive(self, u, cycles):
        """Input per sub-step in volts, from a scalar, one value a cycle or one a sub-step."""
        steps = self.steps
        u = np.asarray(u, dtype=float)
        if u.ndim == 0:
            if cycles is None:
                raise ModelError("a constant input needs a cycle count")
            drive = np.full(cycles * steps, float(u))
        else:
            if cycles is None:
                if u.size % steps:
                    raise ModelError(f"input of {u.size} values is not whole cycles of {steps} sub-steps")
                cycles = u.size // steps
            if u.size == cycles:
                drive = np.repeat(u, steps)
            elif u.size == cycles * steps:
                drive = u.copy()
            else:
                raise ModelError(f"input of {u.size} values fits neither {cycles} cycles nor their sub-steps")
        if cycles < 1:
            raise ModelError("the run needs one or more cycles")
        if not np.all(np.isfinite(drive)):
            raise ModelError("input holds NaN or infinite values")
        return drive, cycles

    def run(self, u, cycles=None, state=None):
        """Run from state (zero by default) on an input in volts differential.

        Returns the codes, v1p - v1n and v2p - v2n at every sub-step edge and
        the state at the end, from which a later run continues.
        """
        p = self.parameters
        steps = self.steps
        drive, cycles = self.drive(u, cycles)
        state = replace(state) if state is not None else State()
        t = p.period
        h = 1.0 / steps

        # input current into C1, per sub-step
        if p.noise_hz is not None:
            noise = noise_sequence(self.rng, cycles, p.noise_hz, p.noise_v2_hz, t)
            drive = drive + np.repeat(noise, steps)
        drive = drive + p.gm1_offset
        if p.gm1_shape is not None:
            drive = p.gm1_shape.array(drive)
        feed = (drive * (p.gm1 * t / p.c1)).tolist()

        # coefficients per cycle
        a3 = p.gm3 * t / p.c1
        b2 = p.gm2 * t / p.c2
        d1 = p.dac1 * t / p.c1
        d2 = p.dac2 * t / p.c2
        shape3 = p.gm3_shape
        leak1 = p.leak1
        leak2 = p.leak2

        thresholds = p.thresholds()
        overdrive = p.decision_overdrive
        w1 = p.dac1_weights
        w2 = p.dac2_weights
        ideal_cells = all(w == 1.0 for w in w1 + w2)

        # pulse shares, fixed unless the edges jitter
        jitter = p.jitter / t
        start1 = 1.0 - p.dac1_width / t
        start2 = 1.0 - p.dac2_width / t
        share1, spill1 = pulse_fractions(start1, 1.0, steps)
        share2, spill2 = pulse_fractions(start2, 1.0, steps)
        if jitter > 0.0:
            edges = self.rng.standard_normal((cycles, 2)) * jitter

        dwa = dwa_ref.Dwa()
        dwa.pointer = state.pointer
        flash = state.flash
        v1, v2 = state.v1, state.v2
        tail1, tail2 = list(state.tail1), list(state.tail2)
        level1, level2 = state.level1, state.level2

        codes = np.zeros(cycles, dtype=int)
        words = np.zeros(cycles, dtype=int)
        v1_trace = np.zeros(cycles * steps + 1)
        v2_trace = np.zeros(cycles * steps + 1)
        v1_trace[0], v2_trace[0] = v1, v2
        index = 0

        for cycle in range(cycles):
            # flash at the rising edge; a decision slower than ckf keeps the old bit
            word = 0
            for k in range(CELLS):
                margin = v2 - thresholds[k]
                if overdrive and -overdrive < margin < overdrive:
                    bit = flash >> k & 1
                else:
                    bit = margin > 0.0
                if bit:
                    word |= 1 << k
            flash = word
            step = dwa.step(word)
            codes[cycle] = step.dout
            words[cycle] = word

            if ideal_cells:
                y1 = y2 = (2.0 * step.count - CELLS) / CELLS
            else:
                sel = step.sel
                y1 = sum(w1[k] if sel >> k & 1 else -w1[k] for k in range(CELLS)) / CELLS
                y2 = sum(w2[k] if sel >> k & 1 else -w2[k] for k in range(CELLS)) / CELLS

            if jitter > 0.0:
                early, late = edges[cycle]
                share1, spill1 = pulse_fractions(start1 + early, 1.0 + late, steps)
                share2, spill2 = pulse_fractions(start2 + early, 1.0 + late, steps)

            # DAC current per sub-step, with the tail of the last pulse
            pulse1 = [d1 * y1 * s for s in share1]
            pulse2 = [d2 * y2 * s for s in share2]
            for j, s in enumerate(tail1):
                pulse1[j] += d1 * level1 * s
            for j, s in enumerate(tail2):
                pulse2[j] += d2 * level2 * s
            tail1, tail2 = spill1, spill2
            level1, level2 = y1, y2

            for j in range(steps):
                fin = feed[index]
                q1 = pulse1[j]
                q2 = pulse2[j]

                # Runge-Kutta, four stages
                s1 = shape3(v2) if shape3 else v2
                l1 = leak1(v1) if leak1 else 0.0
                l2 = leak2(v2) if leak2 else 0.0
                k1a = fin - a3 * s1 - l1 * v1 - q1
                k1b = b2 * v1 - l2 * v2 - q2

                x1 = v1 + 0.5 * h * k1a
                x2 = v2 + 0.5 * h * k1b
                s1 = shape3(x2) if shape3 else x2
                l1 = leak1(x1) if leak1 else 0.0
                l2 = leak2(x2) if leak2 else 0.0
                k2a = fin - a3 * s1 - l1 * x1 - q1
                k2b = b2 * x1 - l2 * x2 - q2

                x1 = v1 + 0.5 * h * k2a
                x2 = v2 + 0.5 * h * k2b
                s1 = shape3(x2) if shape3 else x2
                l1 = leak1(x1) if leak1 else 0.0
                l2 = leak2(x2) if leak2 else 0.0
                k3a = fin - a3 * s1 - l1 * x1 - q1
                k3b = b2 * x1 - l2 * x2 - q2

                x1 = v1 + h * k3a
                x2 = v2 + h * k3b
                s1 = shape3(x2) if shape3 else x2
                l1 = leak1(x1) if leak1 else 0.0
                l2 = leak2(x2) if leak2 else 0.0
                k4a = fin - a3 * s1 - l1 * x1 - q1
                k4b = b2 * x1 - l2 * x2 - q2

                v1 += h / 6.0 * (k1a + 2.0 * k2a + 2.0 * k3a + k4a)
                v2 += h / 6.0 * (k1b + 2.0 * k2b + 2.0 * k3b + k4b)
                index += 1
                v1_trace[index] = v1
                v2_trace[index] = v2

            if not (math.isfinite(v1) and math.isfinite(v2)):
                raise ModelError(f"the loop state is no longer finite at cycle {cycle}")

        end = State(v1=v1, v2=v2, pointer=dwa.pointer, flash=flash, tail1=tuple(tail1),
                    tail2=tuple(tail2), level1=level1, level2=level2)
        return Result(codes=codes, v1=v1_trace, v2=v2_trace, steps=steps, state=end, flash=words)


# ----------------------------------------------------------------------------
# Stimulus and figures
# ----------------------------------------------------------------------------
def dbfs_to_volts(amplitude_dbfs):
    return INPUT_FS * 10.0 ** (amplitude_dbfs / 20.0)


def sine(amplitude, frequency_hz, phase, cycles, steps=STEPS, first_cycle=0, period=PERIOD):
    """Sine in volts differential, one value a sub-step at the sub-step's middle."""
    if cycles < 1:
        raise ModelError("a sine needs one or more cycles")
    for name, value in (("amplitude", amplitude), ("frequency", frequency_hz), ("phase", phase)):
        if not math.isfinite(value):
            raise ModelError(f"sine {name} {value!r} is not finite")
    times = (first_cycle * steps + np.arange(cycles * steps) + 0.5) * (period / steps)
    return amplitude * np.sin(2.0 * np.pi * frequency_hz * times + phase)


def signal_bin(frequency_hz, points, period=PERIOD):
    """Signal periods in a record of points codes, which must be a whole number."""
    periods = frequency_hz * points * period
    if abs(periods - round(periods)) > 1e-6 or round(periods) < 1:
        raise ModelError(f"{frequency_hz} Hz is not coherent with {points} codes")
    return int(round(periods))


def record_sndr(parameters, amplitude_dbfs, points=8192, bin_=73, settle=256, phase=0.0, steps=STEPS):
    """In-band SNDR of points codes after settle codes of the same sine, in dB."""
    model = Model(parameters, steps)
    frequency = bin_ / (points * parameters.period)
    u = sine(dbfs_to_volts(amplitude_dbfs), frequency, phase, settle + points, steps,
             first_cycle=-settle, period=parameters.period)
    result = model.run(u)
    return sndr.sndr(result.y[settle:], bin_, OSR).sndr_db


def sndr_spread(parameters, amplitude_dbfs, frequency_hz, points, phases=20, settle=64, steps=STEPS):
    """SNDR of one record over start phases spread evenly round the circle."""
    if phases < 2:
        raise ModelError("the spread needs two or more start phases")
    bin_ = signal_bin(frequency_hz, points, parameters.period)
    values = [record_sndr(parameters, amplitude_dbfs, points, bin_, settle, 2.0 * np.pi * k / phases, steps)
              for k in range(phases)]
    values = np.array(values)
    return {"values": values, "min": float(values.min()), "max": float(values.max()),
            "mean": float(values.mean()), "std": float(values.std())}
