#!/usr/bin/env python3
import math
import os

# Before numpy, which waveform keeps to one BLAS thread
import waveform
import numpy as np

BOLTZMANN = 1.380649e-23
OFFSET = 1e6  # Hz
MIN_CYCLES = 250
EDGE_CYCLES = 16
SUSTAINED = 0.5
MIN_SHARE = 0.5
PUSH_WINDOW = 10e-9  # s, at the end of each pushing run
PUSH_CYCLES = 20
SAME_CURRENT = 0.01  # IBIAS 5 % either side moves the tail current by 10 %
# Each code's oscillation must lie in its window, in Hz
CODES = {"near": (2.395e9, 2.405e9), "upper": (2.45e9, 2.50e9)}
DENSITIES = ("pair_a", "pair_b", "tail", "tank")
SIDES = ("low", "high")
VECTORS = ("v(outp)", "v(outn)")
PUSH_VECTORS = ("v(outp)", "v(outn)", "i(vct)")
USAGE = "usage: noise_post.py --from SECONDS [--log NAME]"
Failure = waveform.Failure
number = waveform.number
read_text = waveform.read_text


def options(argv):
    values = waveform.flags(argv, {"--from": None, "--log": "run.log"}, USAGE)
    if values["--from"] is None:
        raise Failure(f"--from SECONDS is required ({USAGE})")
    start = number(values["--from"], "--from")
    folder = os.environ.get("SIGNOFF_DIR") or os.getcwd()
    return start, folder, os.path.join(folder, values["--log"])


# ECHOED RECORDS
# Every record but sources names its code, near or upper, as its second word.
# code CODE COARSE FINE
# tank CODE MHZ HZ G DBDF      resonance with the tail off, split as whole MHz and the Hz left over,
#                              with Re(1/Z) and dIm(1/Z)/df there
# density CODE NAME VALUE      one-sided current noise density at the resonance, A^2/Hz
# current CODE TOTAL OWN       the tail current's density at 1 MHz and the tail device's own part
#                              of it, A^2/Hz
# resistor CODE NAME R G2      a bias resistor that .noise takes as noiseless: its value in ohm and
#                              the squared gain from a current across it to the tail current at 1 MHz
# sources CODE FACTOR KELVIN   the factor on every source density, and the bench temperature
FIELDS = {"code": 4, "tank": 6, "density": 4, "current": 4, "resistor": 5, "sources": 4}
SINGLE = ("code", "tank", "current", "sources")


def read_log(path):
    records = {code: {"density": {}, "resistor": {}} for code in CODES}
    for count, line in enumerate(read_text(path, "log"), start=1):
        words = line.split()
        if not words or words[0] not in FIELDS:
            continue
        kind = words[0]
        where = f"{path}:{count}"
        if len(words) != FIELDS[kind]:
            raise Failure(f"{where}: {kind} lines need {FIELDS[kind]} fields: {line.strip()}")
        code = words[1]
        if code not in CODES:
            raise Failure(f"{where}: a {kind} line needs a code of {', '.join(CODES)}: {line.strip()}")
        found = records[code]
        if kind in SINGLE:
            if kind in found:
                raise Failure(f"{where}: {kind} line of {code} given twice")
            found[kind] = [number(word, where) for word in words[2:]]
            continue

        name = words[2]
        if kind == "density" and name not in DENSITIES:
            raise Failure(f"{where}: a density line needs a name of {', '.join(DENSITIES)}: {line.strip()}")
        if name in found[kind]:
            raise Failure(f"{where}: {kind} {name} of {code} given twice")
        values = [number(word, where) for word in words[3:]]
        if any(value < 0 for value in values):
            raise Failure(f"{where}: {kind} {name} of {code} is negative: {' '.join(words[3:])}")
        found[kind][name] = values[0] if kind == "density" else values

    for code, found in records.items():
        for kind in SINGLE:
            if kind not in found:
                raise Failure(f"no {kind} line of {code} in {path}")
        for name in DENSITIES:
            if name not in found["density"]:
                raise Failure(f"no density {name} of {code} in {path}")
        check(code, found)
    first, second = (sorted(found["resistor"]) for found in records.values())
    if first != second:
        raise Failure(f"the resistors differ between the codes: {' '.join(first) or 'none'} "
                      f"against {' '.join(second) or 'none'}")
    return records


def check(code, found):
    coarse, fine = found["code"]
    if coarse != int(coarse) or not 0 <= coarse <= 31 or fine != int(fine) or not 0 <= fine <= 32:
        raise Failure(f"{code}: coarse {coarse:g} and fine {fine:g} is no code")
    megahertz, hertz, conductance, slope = found["tank"]
    if megahertz != int(megahertz) or not 0 <= hertz < 1e6:
        raise Failure(f"{code}: {megahertz:g} MHz and {hertz:g} Hz is no split frequency")
    if conductance <= 0:
        raise Failure(f"{code}: the tank with the tail off has no loss: G = {conductance:g} S")
    if slope <= 0:
        raise Failure(f"{code}: Im(1/Z) falls with frequency at the resonance: {slope:g} S/Hz")
    factor, kelvin = found["sources"]
    if factor <= 0 or kelvin <= 0:
        raise Failure(f"{code}: a factor of {factor:g} and a temperature of {kelvin:g} K")
    if found["density"]["tank"] <= 0:
        raise Failure(f"{code}: the tank has no noise density")
    total, own = found["current"]
    if total < 0 or own < 0:
        raise Failure(f"{code}: a negative density of the tail current: {total:g} and {own:g} A^2/Hz")
    if own > total:
        raise Failure(f"{code}: the tail device's own part, {own:g} A^2/Hz, exceeds the tail current's "
                      f"density of {total:g} A^2/Hz")
    for name, (resistance, gain) in found["resistor"].items():
        if resistance <= 0:
            raise Failure(f"{code}: resistor {name} of {resistance:g} ohm")


# WRDATA TABLES
def read_table(path):
    t, waves = waveform.read_table(path, VECTORS)
    return t, waves[VECTORS[0]] - waves[VECTORS[1]]


rising_crossings = waveform.rising_crossings


# PHASE DIFFUSION
# The crossing times wander as a random walk, sigma_t^2 = c t, so the periods are uncorrelated
# with variance c T0. White timing noise on each crossing (integration steps, interpolation) adds
# 2 s^2 to the period variance g0 and -s^2 to the lag-1 covariance g1, so it cancels in g0 + 2 g1.
# A linear trend in the periods, a frequency that still settles, is taken off first.
def diffusion(periods):
    k = np.arange(periods.size)
    rest = periods - np.polyval(np.polyfit(k, periods, 1), k)
    variance = float(np.dot(rest, rest)) / rest.size
    covariance = float(np.dot(rest[1:], rest[:-1])) / rest.size
    return variance, variance + 2.0 * covariance


def measure(code, t, d, start):
    if not t[0] <= start < t[-1]:
        raise Failure(f"{code}: --from {start:g} s lies outside the run, {t[0]:g} to {t[-1]:g} s")
    inside = t >= start
    index, crossings = rising_crossings(t[inside], d[inside])
    index += np.flatnonzero(inside)[0]
    cycles = crossings.size - 1
    if cycles < MIN_CYCLES:
        raise Failure(f"{code}: {max(cycles, 0)} cycles after {start:g} s, fewer than {MIN_CYCLES}")

    swings = np.array([d[a:b + 1].max() - d[a:b + 1].min() for a, b in zip(index[:-1], index[1:])])
    first, last = swings[:EDGE_CYCLES].mean(), swings[-EDGE_CYCLES:].mean()
    if not last >= SUSTAINED * first:
        raise Failure(f"{code}: no sustained oscillation: the swing fell from {first:g} to {last:g} V")

    # Half the period variance at least must be diffusion, or the cancellation carries the figure
    periods = np.diff(crossings)
    variance, long_run = diffusion(periods)
    if not variance > 0 or long_run < MIN_SHARE * variance:
        raise Failure(f"{code}: the phase diffusion does not stand clear of the crossing noise: "
                      f"{long_run:g} s^2 of a period variance of {variance:g} s^2")
    period = float(periods.mean())
    return {
        "cycles": cycles,
        "frequency": 1.0 / period,
        "swing": float(swings.mean()),
        "rate": long_run / period,
        "share": long_run / variance,
    }


# PUSHING
# The mean frequency and the mean tail current over the last 10 ns of a run. The current is
# averaged over whole cycles, from the first rising crossing in the window to the last, so that
# its ripple at 2 f0 stays out of the mean.
def push_point(path):
    t, waves = waveform.read_table(path, PUSH_VECTORS)
    start = t[-1] - PUSH_WINDOW
    if start < t[0]:
        raise Failure(f"{path} runs {t[-1] - t[0]:g} s, less than the window of {PUSH_WINDOW:g} s")
    inside = t >= start
    d = waves["v(outp)"] - waves["v(outn)"]
    _, crossings = rising_crossings(t[inside], d[inside])
    cycles = crossings.size - 1
    if cycles < PUSH_CYCLES:
        raise Failure(f"{path}: {max(cycles, 0)} cycles in the last {PUSH_WINDOW:g} s, fewer than {PUSH_CYCLES}")

    a, b = crossings[0], crossings[-1]
    between = (t > a) & (t < b)
    grid = np.concatenate(([a], t[between], [b]))
    current = np.interp(grid, t, waves["i(vct)"])
    mean = float(np.sum((current[1:] + current[:-1]) * np.diff(grid)) / 2.0 / (b - a))
    return cycles / (b - a), mean


def pushing(code, folder):
    (f_low, i_low), (f_high, i_high) = (push_point(os.path.join(folder, f"push_{code}_{side}.txt"))
                                        for side in SIDES)
    if abs(i_high - i_low) < SAME_CURRENT * abs(i_high + i_low) / 2.0:
        raise Failure(f"{code}: the pushing runs drew the same current, {i_low:g} and {i_high:g} A")
    push = (f_high - f_low) / (i_high - i_low)
    if push == 0:
        raise Failure(f"{code}: both pushing runs oscillated at {f_low:g} Hz")
    return push


def figures_of(code, records, folder, start):
    t, d = read_table(os.path.join(folder, f"noise_{code}.txt"))
    wave = measure(code, t, d, start)
    f0 = wave["frequency"]
    low, high = CODES[code]
    if not low <= f0 <= high:
        raise Failure(f"{code}: the oscillation at {f0 / 1e9:.6g} GHz lies outside "
                      f"{low / 1e9:g} to {high / 1e9:g} GHz")

    # White: L = f0^2 c / df^2, less the factor on every density
    factor, kelvin = records["sources"]
    white = 10.0 * math.log10(f0 ** 2 * wave["rate"] / OFFSET ** 2) - 10.0 * math.log10(factor)

    # Tail: the tail current's noise at the offset moves the frequency through the pushing,
    # L = push^2 S / (2 df^2). The transient's INT source already carries the tail device's own
    # noise, so that part is taken off, and the resistors that .noise leaves out are added.
    push = pushing(code, folder)
    total, own = records["current"]
    resistors = sum(4.0 * BOLTZMANN * kelvin * gain / resistance
                    for resistance, gain in records["resistor"].values())
    density = total - own + resistors
    if not density > 0:
        raise Failure(f"{code}: the tail current has no noise besides the tail device's own")
    tail = 10.0 * math.log10(push ** 2 * density / (2.0 * OFFSET ** 2))
    both = 10.0 * math.log10(10.0 ** (white / 10.0) + 10.0 ** (tail / 10.0))

    # Leeson: L = 2 F k T / P (f0 / (2 Q df))^2 with P = A^2 / (2 R). A drain source of either device of
    # the pair reaches the tank at a quarter of its density at the balanced point, and the tail's
    # source does so too once the pair commutates it.
    densities = records["density"]
    megahertz, hertz, conductance, slope = records["tank"]
    noise_factor = 1.0 + (densities["pair_a"] + densities["pair_b"] + densities["tail"]) / (4.0 * densities["tank"])
    q = (megahertz * 1e6 + hertz) * slope / (2.0 * conductance)
    power = (wave["swing"] / 2.0) ** 2 * conductance / 2.0
    leeson = 10.0 * math.log10(2.0 * noise_factor * BOLTZMANN * kelvin / power * (f0 / (2.0 * q * OFFSET)) ** 2)

    coarse, fine = records["code"]
    return both, [
        ("total_dbc", both),
        ("white_dbc", white),
        ("tail_dbc", tail),
        ("f0_ghz", f0 / 1e9),
        ("push_mhz_ma", push / 1e9),
        ("current_a2hz", total),
        ("own_a2hz", own),
        ("resistors_a2hz", resistors),
        ("leeson_dbc", leeson),
        ("swing_vpp", wave["swing"]),
        ("cycles", wave["cycles"]),
        ("jitter_fs", math.sqrt(wave["rate"] / f0 / factor) * 1e15),
        ("diffusion_share", wave["share"]),
        ("noise_factor", noise_factor),
        ("q", q),
        ("factor", factor),
        ("coarse", int(coarse)),
        ("fine", int(fine)),
    ]


def main(argv):
    start, folder, log = options(argv)
    records = read_log(log)
    totals, figures = [], []
    for code in CODES:
        both, own = figures_of(code, records[code], folder, start)
        totals.append(both)
        figures += [(f"{code}_{name}", value) for name, value in own]
    waveform.print_figures([("pn_1mhz_dbc", max(totals))] + figures)


if __name__ == "__main__":
    waveform.run("noise_post", main)
