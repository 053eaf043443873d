import math
import re
import sys

# Keep numpy to one BLAS thread. Its pool otherwise starts a spinning thread a core on import,
# and nothing here needs it.
import os
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
import numpy as np

NOISE_FLOOR = 1e-3  # V, peak of v(outp) - v(outn)
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


class Failure(Exception):
    pass


# COMMAND LINE AND OUTPUT
# Fills a copy of the defaults from --NAME VALUE pairs; an unknown flag or a missing value fails
def flags(argv, defaults, usage):
    values = dict(defaults)
    words = list(argv)
    while words:
        word = words.pop(0)
        if word not in values or not words:
            raise Failure(f"{usage}, not '{word}'")
        values[word] = words.pop(0)
    return values


def number(text, where):
    # float() takes underscores and words such as inf, which ngspice never prints
    if not NUMBER.fullmatch(text):
        raise Failure(f"{where}: not a number: {text}")
    value = float(text)
    if not math.isfinite(value):
        raise Failure(f"{where}: not a number: {text}")
    return value


def read_text(path, what):
    try:
        with open(path, encoding="ascii", errors="replace") as handle:
            return handle.read().splitlines()
    except OSError:
        raise Failure(f"no {what} {path}") from None


# Each figure as "name = value", six digits for a float
def print_figures(figures):
    for name, value in figures:
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


# Runs main on the arguments; a Failure is printed under the script's name with exit status 1
def run(name, main):
    try:
        main(sys.argv[1:])
    except Failure as failure:
        print(f"{name}: {failure}", file=sys.stderr)
        sys.exit(1)


# WRDATA TABLE
# Returns the time and each wanted vector, by name
def read_table(path, wanted):
    lines = read_text(path, "waveform file")
    numbered = [(number, line.split()) for number, line in enumerate(lines, start=1) if line.strip()]
    if not numbered:
        raise Failure(f"{path} is empty")
    names = numbered[0][1]
    for name in wanted:
        count = names.count(name)
        if count != 1:
            raise Failure(f"{path} has {'no' if count == 0 else 'more than one'} vector {name}")

    rows = []
    for number, words in numbered[1:]:
        if len(words) != len(names):
            raise Failure(f"{path}:{number}: {len(words)} values in a row of {len(names)} vectors")
        # float() takes underscores and words such as inf, which wrdata never prints
        if not all(NUMBER.fullmatch(word) for word in words):
            raise Failure(f"{path}:{number}: not a number in: {' '.join(words)}")
        row = [float(word) for word in words]
        if not all(np.isfinite(row)):
            raise Failure(f"{path}:{number}: not a number in: {' '.join(words)}")
        rows.append(row)
    if len(rows) < 2:
        raise Failure(f"{path} has fewer than two rows")

    data = np.array(rows)
    steps = np.flatnonzero(np.diff(data[:, 0]) <= 0)
    if steps.size:
        raise Failure(f"{path}:{numbered[steps[0] + 2][0]}: time does not increase")
    return data[:, 0], {name: data[:, names.index(name)] for name in wanted}


# CROSSINGS
# A crossing counts only once d has been below -floor and then rises above +floor, and the last
# upward zero between the two is taken, so noise around zero never starts a cycle.
def rising_crossings(t, d):
    outside = np.flatnonzero(np.abs(d) > NOISE_FLOOR)
    positive = d[outside] > 0
    arrivals = outside[1:][positive[1:] & ~positive[:-1]]
    upward = np.flatnonzero((d[:-1] <= 0) & (d[1:] > 0))
    if arrivals.size == 0:
        return np.empty(0, dtype=int), np.empty(0)
    index = upward[np.searchsorted(upward, arrivals) - 1]
    return index, t[index] - d[index] * (t[index + 1] - t[index]) / (d[index + 1] - d[index])


# CYCLES
# Each whole cycle's envelope, half its peak to peak between two rising crossings, and the frequency
# over each run of window cycles
def cycles(t, d, window):
    index, crossings = rising_crossings(t, d)
    if crossings.size < 2:
        return crossings, np.empty(0), np.empty(0)
    starts = index[:-1] + 1
    stop = index[-1] + 1
    envelope = (np.maximum.reduceat(d[:stop], starts) - np.minimum.reduceat(d[:stop], starts)) / 2.0
    windows = window / (crossings[window:] - crossings[:-window])
    return crossings, envelope, windows


# The first cycle from which every envelope lies within envelope_band (a fraction) of envelope and
# every window's frequency within frequency_band (Hz) of frequency, to the end of the run
def settled_from(envelopes, windows, envelope, frequency, envelope_band, frequency_band):
    off_envelope = np.flatnonzero(np.abs(envelopes - envelope) > envelope_band * envelope)
    off_frequency = np.flatnonzero(np.abs(windows - frequency) > frequency_band)
    return max(off_envelope[-1] + 1 if off_envelope.size else 0,
               off_frequency[-1] + 1 if off_frequency.size else 0)


# The mean of y from start to stop by the trapezoid rule, the ends interpolated
def span_mean(t, y, start, stop):
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, y)], y[inside], [np.interp(stop, t, y)]))
    return float(np.sum((values[1:] + values[:-1]) * np.diff(times)) / 2.0 / (stop - start))
