#!/usr/bin/env python3
# ============================================================================
# sndr.py  --  in-band SNDR and harmonics of a coherent record
# ============================================================================
"""Hann-windowed FFT of a coherently sampled record.

The record must hold a whole number of signal periods (a prime number of
them), so the Hann window puts the whole tone into the signal bin and its two
neighbours.
"""

import sys
from dataclasses import dataclass

import numpy as np

SIGNAL_SIDE = 1
FLOOR_SIDE = 4
DC_BINS = 2
MIN_POINTS = 64


@dataclass
class Spectrum:
    sndr_db: float
    signal_bin: int
    signal_power: float
    noise_power: float
    band_bin: int
    harmonics_dbc: dict
    floors_dbc: dict

    @property
    def hd3_dbc(self):
        return self.harmonics_dbc.get(3)


def power_spectrum(samples):
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size == 0:
        raise ValueError("record is empty or not one-dimensional")
    if samples.size < MIN_POINTS:
        raise ValueError(f"record of {samples.size} points is shorter than {MIN_POINTS}")
    if not np.all(np.isfinite(samples)):
        raise ValueError("record holds NaN or infinite values")
    window = np.hanning(samples.size + 1)[:-1]
    spectrum = np.fft.rfft((samples - np.mean(samples)) * window)
    return np.abs(spectrum) ** 2


def band_edge(points, osr):
    if osr < 1:
        raise ValueError(f"oversampling ratio {osr} below 1")
    return int(points // (2 * osr))


def peak_bin(samples, osr=1):
    """Largest bin in band above the DC bins."""
    power = power_spectrum(samples)
    band = band_edge(len(samples), osr)
    if band <= DC_BINS:
        raise ValueError("band holds no bin above DC")
    return DC_BINS + int(np.argmax(power[DC_BINS:band + 1]))


def _tone_bins(centre, limit):
    return [k for k in range(centre - SIGNAL_SIDE, centre + SIGNAL_SIDE + 1) if 0 <= k <= limit]


def _fold(k, points):
    k = k % points
    return points - k if k > points // 2 else k


def sndr(samples, signal_bin=None, osr=1, harmonics=(2, 3, 5)):
    """SNDR in the band up to fs/(2 osr), in dB, with harmonics in dBc.

    signal_bin is the number of signal periods in the record. Without it the
    largest in-band bin is taken.
    """
    samples = np.asarray(samples, dtype=float)
    power = power_spectrum(samples)
    points = samples.size
    band = band_edge(points, osr)
    if signal_bin is None:
        signal_bin = peak_bin(samples, osr)
    if signal_bin != int(signal_bin):
        raise ValueError(f"signal bin {signal_bin} is not a whole number")
    signal_bin = int(signal_bin)
    if not DC_BINS + SIGNAL_SIDE <= signal_bin <= band - SIGNAL_SIDE:
        raise ValueError(f"signal bin {signal_bin} outside the band {DC_BINS + SIGNAL_SIDE}..{band - SIGNAL_SIDE}")

    # signal and in-band noise plus distortion
    signal_bins = _tone_bins(signal_bin, len(power) - 1)
    signal_power = float(np.sum(power[signal_bins]))
    noise_bins = [k for k in range(DC_BINS, band + 1) if k not in signal_bins]
    noise_sum = float(np.sum(power[noise_bins]))
    # stand in the mean noise for the bins under the tone
    noise_power = noise_sum * (band + 1 - DC_BINS) / len(noise_bins)
    if signal_power <= 0.0:
        raise ValueError("no signal power in the signal bins")
    if noise_power <= 0.0:
        raise ValueError("no noise power in band")

    levels = {}
    floors = {}
    taken = set(signal_bins)
    centres = {order: _fold(order * signal_bin, points) for order in harmonics}
    for centre in centres.values():
        taken |= set(_tone_bins(centre, len(power) - 1))
    for order, centre in centres.items():
        bins = _tone_bins(centre, len(power) - 1)
        if set(bins) & set(signal_bins) or centre < DC_BINS:
            continue
        levels[order] = 10.0 * np.log10(float(np.sum(power[bins])) / signal_power)
        floors[order] = _floor_dbc(power, centre, taken, signal_power, len(bins))

    return Spectrum(sndr_db=10.0 * np.log10(signal_power / noise_power),
                    signal_bin=signal_bin,
                    signal_power=signal_power,
                    noise_power=noise_power,
                    band_bin=band,
                    harmonics_dbc=levels,
                    floors_dbc=floors)


def _floor_dbc(power, centre, taken, signal_power, width):
    """Noise of the bins around a harmonic, scaled to the harmonic's own width.

    The neighbours are the FLOOR_SIDE bins on each side that hold no tone and
    no DC, so a harmonic can be told from the floor it sits on.
    """
    near = [k for k in range(centre - FLOOR_SIDE - SIGNAL_SIDE, centre + FLOOR_SIDE + SIGNAL_SIDE + 1)
            if DC_BINS <= k < len(power) and k not in taken]
    if not near:
        raise ValueError(f"no free bins around bin {centre}")
    return 10.0 * np.log10(float(np.mean(power[near])) * width / signal_power)


def main(argv=None):
    import argparse
    parser = argparse.ArgumentParser(description="SNDR of a record, one value per line")
    parser.add_argument("record")
    parser.add_argument("--bin", type=int, default=None)
    parser.add_argument("--osr", type=float, default=16)
    args = parser.parse_args(argv)
    result = sndr(np.loadtxt(args.record), args.bin, args.osr)
    print(f"sndr_db = {result.sndr_db:.3f}")
    if result.hd3_dbc is not None:
        print(f"hd3_dbc = {result.hd3_dbc:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
