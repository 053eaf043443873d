#!/usr/bin/env python3
import os

import waveform
from waveform import Failure, number

USAGE = "usage: tuning_post.py coarse|fine|finemc|tank [--file NAME]"
FIELDS = {"oscillation": 4, "resonance": 3, "loop": 2, "tank": 4}  # values after the two codes
COARSE_CODES = range(32)
FINE_CODES = range(33)
FINE_ENDS = (0, 31)
FINEMC_COARSE = 16
TANK_FREQUENCY = 2.4e9
# A ringing tank loses more than half its swing between 20 and 30 ns, and one that barely rings
# keeps little of the pulse's
SUSTAINED = 0.5
MIN_SWING = 0.1


# COMMAND LINE
def options(argv):
    if not argv or argv[0] not in ("coarse", "fine", "finemc", "tank"):
        raise Failure(USAGE)
    values = waveform.flags(argv[1:], {"--file": "run.log"}, USAGE)
    folder = os.environ.get("SIGNOFF_DIR") or os.getcwd()
    return argv[0], os.path.join(folder, values["--file"])


# ECHOED RECORDS
# oscillation COARSE FINE MHZ HZ VA VB   transient frequency, and the swing near 20 and near 30 ns
# resonance COARSE FINE MHZ HZ G         zero of Im(1/Z) with the tail biased, and Re(1/Z) there
# loop COARSE FINE G_ON G_OFF            Re(1/Z) at that resonance with the tail on and off
# tank COARSE FINE MHZ HZ G DBDF         zero of Im(1/Z) with the tail off, Re(1/Z) and dIm(1/Z)/df
# The decks split each frequency into whole MHz and the Hz left over, because ngspice's $& prints
# six digits.
def code(text, codes, where):
    if not text.isascii() or not text.isdigit():
        raise Failure(f"{where}: not a code: {text}")
    value = int(text)
    if value not in codes:
        raise Failure(f"{where}: code {value} out of range")
    return value


# Records as {kind: {(coarse, fine): values}}, each given once
def read_lines(path):
    records = {kind: {} for kind in FIELDS}
    for count, line in enumerate(waveform.read_text(path, "log"), start=1):
        words = line.split()
        if not words or words[0] not in FIELDS:
            continue
        kind = words[0]
        where = f"{path}:{count}"
        if len(words) != 3 + FIELDS[kind]:
            raise Failure(f"{where}: {kind} lines need {3 + FIELDS[kind]} fields: {line.strip()}")
        key = (code(words[1], COARSE_CODES, where), code(words[2], FINE_CODES, where))
        values = [number(word, where) for word in words[3:]]
        if kind != "loop":
            megahertz, hertz = values[0], values[1]
            if megahertz != int(megahertz) or not 0 <= hertz < 1e6:
                raise Failure(f"{where}: {megahertz:g} MHz and {hertz:g} Hz is no split frequency")
            values = [megahertz * 1e6 + hertz] + values[2:]
        if key in records[kind]:
            raise Failure(f"{where}: {kind} of coarse {key[0]} and fine {key[1]} given twice")
        records[kind][key] = values
    return records


def need(records, kind, key):
    if key not in records[kind]:
        raise Failure(f"no {kind} line for coarse {key[0]} and fine {key[1]}")
    return records[kind][key]


# Of equal values, the first is kept
def least(pairs):
    best = None
    for where, value in pairs:
        if best is None or value < best[1]:
            best = (where, value)
    return best


def greatest(pairs):
    best = None
    for where, value in pairs:
        if best is None or value > best[1]:
            best = (where, value)
    return best


# FIGURES
def coarse(records):
    for key in ((31, 16), (0, 16)):
        start, end = need(records, "oscillation", key)[1:]
        if not end >= SUSTAINED * start:
            raise Failure(f"no sustained oscillation at coarse {key[0]}: the swing fell from "
                          f"{start:g} to {end:g} V")
        if not end >= MIN_SWING:
            raise Failure(f"no sustained oscillation at coarse {key[0]}: a swing of {end:g} V near 30 ns")
    f_low = need(records, "oscillation", (31, 16))[0]
    f_high = need(records, "oscillation", (0, 16))[0]
    freq = {key: need(records, "resonance", key)[0] for key in
            [(c, k) for c in COARSE_CODES for k in (0, 16, 32)]}
    ranges = [(c, freq[(c, 0)] - freq[(c, 32)]) for c in COARSE_CODES]
    steps = [(c, freq[(c, 16)] - freq[(c + 1, 16)]) for c in COARSE_CODES if c + 1 in COARSE_CODES]
    range_code, fine_range = least(ranges)
    step_code, step = greatest(steps)
    return [
        ("fmin_ghz", f_low / 1e9),
        ("fmax_ghz", f_high / 1e9),
        ("overlap_mhz", (fine_range - step) / 1e6),
        ("fine_range_min_mhz", fine_range / 1e6),
        ("fine_range_min_code", range_code),
        ("coarse_step_max_mhz", step / 1e6),
        ("coarse_step_max_code", step_code),
        ("ac_fmin_ghz", freq[(31, 16)] / 1e9),
        ("ac_fmax_ghz", freq[(0, 16)] / 1e9),
    ]


def fine(records):
    steps = []
    for c in FINE_ENDS:
        freq = [need(records, "resonance", (c, k))[0] for k in FINE_CODES]
        steps += [((c, k), freq[k] - freq[k + 1]) for k in FINE_CODES if k + 1 in FINE_CODES]
    gains = []
    for c in FINE_ENDS:
        g_on, g_off = need(records, "loop", (c, 16))
        if g_off <= 0:
            raise Failure(f"the tank with the tail off has no loss at coarse {c}: G = {g_off:g} S")
        gains.append((c, (g_off - g_on) / g_off))
    (least_code, least_step), (most_code, most_step) = least(steps), greatest(steps)
    gain_code, gain = least(gains)
    return [
        ("step_min_mhz", least_step / 1e6),
        ("step_max_mhz", most_step / 1e6),
        ("monotonic", 1 if least_step > 0 else 0),
        ("loop_gain", gain),
        ("step_min_coarse", least_code[0]),
        ("step_min_fine", least_code[1]),
        ("step_max_coarse", most_code[0]),
        ("step_max_fine", most_code[1]),
        ("loop_gain_coarse", gain_code),
    ]


def finemc(records):
    freq = [need(records, "resonance", (FINEMC_COARSE, k))[0] for k in FINE_CODES]
    steps = [(k, freq[k] - freq[k + 1]) for k in FINE_CODES if k + 1 in FINE_CODES]
    (least_code, least_step), (most_code, most_step) = least(steps), greatest(steps)
    return [
        ("monotonic", 1 if least_step > 0 else 0),
        ("step_min_mhz", least_step / 1e6),
        ("step_max_mhz", most_step / 1e6),
        ("step_min_fine", least_code),
        ("step_max_fine", most_code),
    ]


def tank(records):
    rows = [(c, need(records, "tank", (c, 16))) for c in COARSE_CODES]
    # The code nearest 2.4 GHz, the lower of two as near
    c, (f0, g, slope) = min(rows, key=lambda row: (abs(row[1][0] - TANK_FREQUENCY), row[0]))
    if g <= 0:
        raise Failure(f"the tank at coarse {c} has no loss: G = {g:g} S")
    if slope <= 0:
        raise Failure(f"Im(1/Z) falls with frequency at coarse {c}: {slope:g} S/Hz")
    return [("q", f0 * slope / (2.0 * g)), ("q_code", c), ("q_ghz", f0 / 1e9)]


def main(argv):
    mode, path = options(argv)
    records = read_lines(path)
    figures = {"coarse": coarse, "fine": fine, "finemc": finemc, "tank": tank}[mode](records)
    waveform.print_figures(figures)


if __name__ == "__main__":
    waveform.run("tuning_post", main)
