#!/usr/bin/env python3
import math
import os
import sys

# Keep numpy to one BLAS thread. Its pool otherwise starts a spinning thread a core on import,
# and nothing here needs it.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
import numpy as np

FREQUENCIES = {"near": 2.4e9, "upper": 2.475e9}
STEP = 5e-12
VCM = 1.2
AMPLITUDE = 0.5
# A random walk of sigma_t^2 = c t with c = 1.7361e-16 s, -90 dBc/Hz at 1 MHz, or -110 dBc/Hz
# under the factor of 100 in every log
RATE = 1e-9 * 1e12 / 2.4e9 ** 2
SEED = 7
BOLTZMANN = 1.380649e-23

# PUSHING RUNS
# 30 ns each, at the frequency and mean tail current of each side, so the pushing is -20 MHz/mA
# at near and -24 MHz/mA at upper. The current carries a ripple of 0.5 mA at 2 f0, which a mean
# over whole cycles leaves out.
PUSH_RUN = 30e-9
RIPPLE = 0.5e-3
PUSHES = {"near": {"low": (2.4025e9, 2.8e-3), "high": (2.3975e9, 3.05e-3)},
          "upper": {"low": (2.478e9, 2.8e-3), "high": (2.472e9, 3.05e-3)}}


# RECORDS
# Tank at 2400 MHz (near) and 2475 MHz (upper) with G = 4 mS and dB/df = 50 pS/Hz, so Q = 15 at
# near. The tank density is 4 k T G at 300 K, and the pair and the tail have unequal densities of
# 2, 3 and 5e-22 A^2/Hz. The tail current has 2e-19 A^2/Hz at 1 MHz, 1e-21 of it the tail
# device's own. Each resistor is a (name, R, G2) of both codes.
def records(current=None, resistors=()):
    current = current or {}
    lines = []
    for code, coarse, fine in (("near", 7, 16), ("upper", 2, 32)):
        total, own = current.get(code, (2e-19, 1e-21))
        lines += [f"code {code} {coarse} {fine}",
                  f"tank {code} {FREQUENCIES[code] / 1e6:.0f} 0 0.004 5.00000E-11",
                  f"density {code} pair_a 2.00000E-22",
                  f"density {code} pair_b 3.00000E-22",
                  f"density {code} tail 5.00000E-22",
                  f"density {code} tank {4 * BOLTZMANN * 300 * 4e-3:.5E}",
                  f"current {code} {total:.5E} {own:.5E}"]
        lines += [f"resistor {code} {name} {resistance:.5E} {gain:.5E}" for name, resistance, gain in resistors]
        lines.append(f"sources {code} 100 300")
    return lines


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
    period = crossings[-1] - crossings[-2]
    t = crossings[-1] + period * np.array([0.0, 0.25, 0.5])
    times.append(t)
    values.append(peaks[-1] * np.array([0.0, 1.0, 0.0]))
    return np.concatenate(times), np.concatenate(values)


def table(t, d, current=None):
    if current is None:
        lines = [" time              v(outp)           v(outn)          "]
        return lines + [f" {a:.10e}  {VCM + b / 2:.10e}  {VCM - b / 2:.10e} " for a, b in zip(t, d)]
    lines = [" time              v(outp)           v(outn)           i(vct)           "]
    return lines + [f" {a:.10e}  {VCM + b / 2:.10e}  {VCM - b / 2:.10e}  {c:.10e} "
                    for a, b, c in zip(t, d, current)]


# Crossings from one period on, with the given deviations of each period. The window opens at
# 1 ns, after the second crossing, so the counted cycles are len(deviations) - 2.
def crossings(deviations, frequency=2.4e9):
    period = 1.0 / frequency
    return period + np.concatenate(([0.0], np.cumsum(period + np.asarray(deviations))))


def walk(cycles, offsets=0.0, frequency=2.4e9):
    generator = np.random.default_rng(SEED)
    steps = generator.normal(0.0, math.sqrt(RATE / frequency), cycles + 2)
    noise = generator.normal(0.0, offsets, cycles + 3) if offsets else 0.0
    return crossings(steps, frequency) + noise


def case(times, peaks=None):
    if peaks is None:
        peaks = np.full(times.size - 1, AMPLITUDE)
    return table(*waveform(times, peaks))


# Periods of a pattern of 8, (1, -1, -1, 0, -1, 1, 1, 0) times a, stand for the walk: g0 = 0.75 a^2
# and g1 = 0. An alternating pattern of +-b stands for crossing noise: g0 = b^2 and g1 = -b^2. The
# two do not correlate at any lag, so the share (g0 + 2 g1) / g0 is (0.75 a^2 - b^2) / (0.75 a^2 + b^2).
# Each pattern sums to zero, so the mean period is 1 / frequency within 2 a / cycles.
def patterned(share, cycles=1000, frequency=2.4e9):
    a = 300e-15
    b = a * math.sqrt(0.75 * (1 - share) / (1 + share))
    walk_part = np.resize(a * np.array([1, -1, -1, 0, -1, 1, 1, 0]), cycles + 2)
    noise_part = np.resize(b * np.array([1, -1]), cycles + 2)
    return crossings(walk_part + noise_part, frequency)


# The swing is 2 * AMPLITUDE over the first 16 counted cycles and end times that over the last 16,
# with a straight line between
def fading(end, cycles=300):
    peaks = np.full(cycles + 2, AMPLITUDE)
    peaks[-16:] = end * AMPLITUDE
    inner = np.arange(18, cycles + 2 - 16)
    peaks[inner] = AMPLITUDE * (1 + (end - 1) * (inner - 17) / (cycles + 2 - 16 - 17))
    return case(walk(cycles), peaks)


def push_table(frequency, current, run=PUSH_RUN):
    period = 1.0 / frequency
    times = 0.2e-9 + period * np.arange(int((run - 0.2e-9) / period))
    t, d = waveform(times, np.full(times.size - 1, AMPLITUDE))
    ripple = RIPPLE * np.sin(4 * math.pi * (t - times[0]) / period)
    return table(t, d, current + ripple)


# A case is a dict of file name to lines; what it leaves out comes from the walk of 300 cycles and
# the records above
def complete(files):
    full = {"run.log": records(),
            "noise_near.txt": SHORT_WALKS["near"],
            "noise_upper.txt": SHORT_WALKS["upper"]}
    for code, side in PUSH_TABLES:
        full[f"push_{code}_{side}.txt"] = PUSH_TABLES[code, side]
    full.update(files)
    return {name: lines for name, lines in full.items() if lines is not None}


SHORT_WALKS = {code: case(walk(300, frequency=frequency)) for code, frequency in FREQUENCIES.items()}
PUSH_TABLES = {(code, side): push_table(*PUSHES[code][side]) for code in PUSHES for side in PUSHES[code]}


# Each window's edges, 0.1 MHz inside and outside
def windows():
    edges = {"near": (2.395e9, 2.405e9), "upper": (2.45e9, 2.50e9)}
    found = {}
    for code, (low, high) in edges.items():
        for edge, name, sign in ((low, "low", 1), (high, "high", -1)):
            for where, shift in (("inside", sign * 1e5), ("outside", -sign * 1e5)):
                found[f"{code}_{name}_{where}"] = complete(
                    {f"noise_{code}.txt": case(patterned(0.9, 304, edge + shift))})
    return found


CASES = {
    "walk": complete({"noise_near.txt": case(walk(1000)),
                      "noise_upper.txt": case(walk(1000, frequency=FREQUENCIES["upper"]))}),
    # White timing noise of 120 fs rms on every crossing, against 269 fs a period of the walk
    "walk_offsets": complete({"noise_near.txt": case(walk(1000, 120e-15))}),
    "cycles_250": complete({"noise_near.txt": case(walk(250))}),
    "cycles_249": complete({"noise_near.txt": case(walk(249))}),
    "share_51": complete({"noise_near.txt": case(patterned(0.51))}),
    "share_49": complete({"noise_near.txt": case(patterned(0.49))}),
    "crossing_noise": complete({"noise_near.txt": case(crossings(np.resize(np.array([1, -1]) * 200e-15, 302)))}),
    "fading_51": complete({"noise_near.txt": fading(0.51)}),
    "fading_49": complete({"noise_near.txt": fading(0.49)}),
    # The tail part of a hand value: the tail device's own part and two resistors
    "tail": complete({"run.log": records({"near": (2e-19, 5e-20), "upper": (1e-19, 1e-21)},
                                         [("irb", 1e4, 1e3), ("irc", 5e4, 4e4)])}),
    # The tail current ten times as noisy at one code, so that code is the worse
    "near_worse": complete({"run.log": records({"near": (2e-18, 1e-21)})}),
    "upper_worse": complete({"run.log": records({"upper": (2e-18, 1e-21)})}),
    "push_equal": complete({"push_near_high.txt": push_table(2.3975e9, 2.8e-3)}),
    # Currents 1.01 % and 0.99 % apart, either side of the least difference of 1 %
    "push_apart_101": complete({"push_near_high.txt": push_table(2.3975e9, 2.8e-3 * 1.0101)}),
    "push_apart_099": complete({"push_near_high.txt": push_table(2.3975e9, 2.8e-3 * 1.0099)}),
    # Both runs at one frequency
    "push_flat": complete({"push_near_high.txt": push_table(2.4025e9, 3.05e-3)}),
    # 1.9 GHz holds 18 cycles in the last 10 ns, 2.05 GHz 19 and 2.06 GHz 20
    "push_slow": complete({"push_upper_low.txt": push_table(1.9e9, 2.8e-3)}),
    "push_cycles_19": complete({"push_upper_low.txt": push_table(2.05e9, 2.8e-3)}),
    "push_cycles_20": complete({"push_upper_low.txt": push_table(2.06e9, 2.8e-3)}),
    "push_short": complete({"push_near_low.txt": push_table(2.4025e9, 2.8e-3, 9e-9)}),
    "no_push": complete({"push_upper_high.txt": None}),
    "no_upper": complete({"noise_upper.txt": None}),
    **windows(),
}

if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: make.py FOLDER")
    for name, files in CASES.items():
        folder = os.path.join(sys.argv[1], name)
        os.makedirs(folder, exist_ok=True)
        for file, lines in files.items():
            with open(os.path.join(folder, file), "w") as handle:
                handle.write("\n".join(lines) + "\n")
