#!/usr/bin/env python3
import math
import os
import sys

# Keep numpy to one BLAS thread. Its pool otherwise starts a spinning thread a core on import,
# and nothing here needs it.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
import numpy as np

PERIOD = 1 / 2.4e9
STEP = 5e-12
VCM = 1.2
AMPLITUDE = 0.5
# A random walk of sigma_t^2 = c t with c = 1.7361e-16 s, -90 dBc/Hz at 1 MHz, or -110 dBc/Hz
# under the factor of 100 in every log
RATE = 1e-9 * 1e12 / 2.4e9 ** 2
SEED = 7

# RECORDS
# Tank at 2400 MHz with G = 4 mS and dB/df = 50 pS/Hz, so Q = 15. The tank density is 4 k T G at
# 300 K, and the pair and the tail have unequal densities of 2, 3 and 5e-22 A^2/Hz.
RECORDS = ["tank 2400 0 0.004 5.00000E-11",
           "density pair_a 2.00000E-22",
           "density pair_b 3.00000E-22",
           "density tail 5.00000E-22",
           f"density tank {4 * 1.380649e-23 * 300 * 4e-3:.5E}",
           "sources 100 300"]


# WAVEFORMS
# One sine a period between the given rising crossings, each of the given peak. Every crossing
# and every peak is a sample of its own, so the crossings and the swing read back exactly.
def waveform(crossings, peaks):
    times, values = [], []
    for start, stop, peak in zip(crossings[:-1], crossings[1:], peaks):
        period = stop - start
        grid = start + np.arange(0.0, period, STEP)
        marks = start + period * np.array([0.25, 0.5, 0.75])
        t = np.unique(np.concatenate((grid, marks)))
        d = peak * np.sin(2 * math.pi * (t - start) / period)
        d[t == start] = 0.0
        d[np.isin(t, marks[1:2])] = 0.0
        times.append(t)
        values.append(d)
    # half a period after the last crossing, so that it is followed by a positive peak
    t = crossings[-1] + PERIOD * np.array([0.0, 0.25, 0.5])
    times.append(t)
    values.append(peaks[-1] * np.array([0.0, 1.0, 0.0]))
    return np.concatenate(times), np.concatenate(values)


def table(t, d):
    lines = [" time              v(outp)           v(outn)          "]
    lines += [f" {a:.10e}  {VCM + b / 2:.10e}  {VCM - b / 2:.10e} " for a, b in zip(t, d)]
    return lines


# Crossings from one period on, with the given deviations of each period. The window opens at
# 1 ns, 0.4 periods after the second crossing, so the counted cycles are len(deviations) - 2.
def crossings(deviations):
    return PERIOD + np.concatenate(([0.0], np.cumsum(PERIOD + np.asarray(deviations))))


def walk(cycles, offsets=0.0):
    generator = np.random.default_rng(SEED)
    steps = generator.normal(0.0, math.sqrt(RATE * PERIOD), cycles + 2)
    noise = generator.normal(0.0, offsets, cycles + 3) if offsets else 0.0
    return crossings(steps) + noise


def case(times, peaks=None):
    if peaks is None:
        peaks = np.full(times.size - 1, AMPLITUDE)
    return table(*waveform(times, peaks))


# Periods of a pattern of 8, (1, -1, -1, 0, -1, 1, 1, 0) times a, stand for the walk: g0 = 0.75 a^2
# and g1 = 0. An alternating pattern of +-b stands for crossing noise: g0 = b^2 and g1 = -b^2. The
# two do not correlate at any lag, so the share (g0 + 2 g1) / g0 is (0.75 a^2 - b^2) / (0.75 a^2 + b^2).
def patterned(share, cycles=1000):
    a = 300e-15
    b = a * math.sqrt(0.75 * (1 - share) / (1 + share))
    walk_part = np.resize(a * np.array([1, -1, -1, 0, -1, 1, 1, 0]), cycles + 2)
    noise_part = np.resize(b * np.array([1, -1]), cycles + 2)
    return crossings(walk_part + noise_part)


# The swing is 2 * AMPLITUDE over the first 16 counted cycles and end times that over the last 16,
# with a straight line between
def fading(end, cycles=300):
    peaks = np.full(cycles + 2, AMPLITUDE)
    peaks[-16:] = end * AMPLITUDE
    inner = np.arange(18, cycles + 2 - 16)
    peaks[inner] = AMPLITUDE * (1 + (end - 1) * (inner - 17) / (cycles + 2 - 16 - 17))
    return case(walk(cycles), peaks)


CASES = {
    "walk": case(walk(1000)),
    # White timing noise of 120 fs rms on every crossing, against 269 fs a period of the walk
    "walk_offsets": case(walk(1000, 120e-15)),
    "cycles_250": case(walk(250)),
    "cycles_249": case(walk(249)),
    "share_51": case(patterned(0.51)),
    "share_49": case(patterned(0.49)),
    "crossing_noise": case(crossings(np.resize(np.array([1, -1]) * 200e-15, 302))),
    "fading_51": fading(0.51),
    "fading_49": fading(0.49),
}

if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: make.py FOLDER")
    for name, lines in CASES.items():
        folder = os.path.join(sys.argv[1], name)
        os.makedirs(folder, exist_ok=True)
        with open(os.path.join(folder, "noise.txt"), "w") as handle:
            handle.write("\n".join(lines) + "\n")
        with open(os.path.join(folder, "run.log"), "w") as handle:
            handle.write("\n".join(RECORDS) + "\n")
