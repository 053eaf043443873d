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
DENSITIES = ("pair_a", "pair_b", "tail", "tank")
VECTORS = ("v(outp)", "v(outn)")
USAGE = "usage: noise_post.py --from SECONDS [--file NAME] [--log NAME]"
Failure = waveform.Failure
number = waveform.number
read_text = waveform.read_text


def options(argv):
    values = waveform.flags(argv, {"--from": None, "--file": "noise.txt", "--log": "run.log"}, USAGE)
    if values["--from"] is None:
        raise Failure(f"--from SECONDS is required ({USAGE})")
    start = number(values["--from"], "--from")
    folder = os.environ.get("SIGNOFF_DIR") or os.getcwd()
    return start, os.path.join(folder, values["--file"]), os.path.join(folder, values["--log"])


# ECHOED RECORDS
# tank MHZ HZ G DBDF     resonance with the tail off, split as whole MHz and the Hz left over,
#                        with Re(1/Z) and dIm(1/Z)/df there
# density NAME VALUE     one-sided current noise density in A^2/Hz
# sources FACTOR KELVIN  the factor on every source density, and the bench temperature
def read_log(path):
    records = {"tank": None, "sources": None, "density": {}}
    for count, line in enumerate(read_text(path, "log"), start=1):
        words = line.split()
        if not words or words[0] not in records:
            continue
        kind = words[0]
        where = f"{path}:{count}"
        if kind == "density":
            if len(words) != 3 or words[1] not in DENSITIES:
                raise Failure(f"{where}: a density line needs a name of {', '.join(DENSITIES)} "
                              f"and a value: {line.strip()}")
            if words[1] in records["density"]:
                raise Failure(f"{where}: density {words[1]} given twice")
            value = number(words[2], where)
            if value < 0:
                raise Failure(f"{where}: density {words[1]} is negative: {value:g}")
            records["density"][words[1]] = value
            continue
        fields = {"tank": 5, "sources": 3}[kind]
        if len(words) != fields:
            raise Failure(f"{where}: {kind} lines need {fields} fields: {line.strip()}")
        if records[kind] is not None:
            raise Failure(f"{where}: {kind} line given twice")
        records[kind] = [number(word, where) for word in words[1:]]

    for kind in ("tank", "sources"):
        if records[kind] is None:
            raise Failure(f"no {kind} line in {path}")
    for name in DENSITIES:
        if name not in records["density"]:
            raise Failure(f"no density {name} in {path}")

    megahertz, hertz, conductance, slope = records["tank"]
    if megahertz != int(megahertz) or not 0 <= hertz < 1e6:
        raise Failure(f"{megahertz:g} MHz and {hertz:g} Hz is no split frequency")
    if conductance <= 0:
        raise Failure(f"the tank with the tail off has no loss: G = {conductance:g} S")
    if slope <= 0:
        raise Failure(f"Im(1/Z) falls with frequency at the resonance: {slope:g} S/Hz")
    factor, kelvin = records["sources"]
    if factor <= 0 or kelvin <= 0:
        raise Failure(f"a factor of {factor:g} and a temperature of {kelvin:g} K")
    if records["density"]["tank"] <= 0:
        raise Failure("the tank has no noise density")
    return {
        "resonance": megahertz * 1e6 + hertz,
        "conductance": conductance,
        "slope": slope,
        "factor": factor,
        "kelvin": kelvin,
        "density": records["density"],
    }


# WRDATA TABLE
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


def measure(t, d, start):
    if not t[0] <= start < t[-1]:
        raise Failure(f"--from {start:g} s lies outside the run, {t[0]:g} to {t[-1]:g} s")
    inside = t >= start
    index, crossings = rising_crossings(t[inside], d[inside])
    index += np.flatnonzero(inside)[0]
    cycles = crossings.size - 1
    if cycles < MIN_CYCLES:
        raise Failure(f"{max(cycles, 0)} cycles after {start:g} s, fewer than {MIN_CYCLES}")

    swings = np.array([d[a:b + 1].max() - d[a:b + 1].min() for a, b in zip(index[:-1], index[1:])])
    first, last = swings[:EDGE_CYCLES].mean(), swings[-EDGE_CYCLES:].mean()
    if not last >= SUSTAINED * first:
        raise Failure(f"no sustained oscillation: the swing fell from {first:g} to {last:g} V")

    # Half the period variance at least must be diffusion, or the cancellation carries the figure
    periods = np.diff(crossings)
    variance, long_run = diffusion(periods)
    if not variance > 0 or long_run < MIN_SHARE * variance:
        raise Failure(f"the phase diffusion does not stand clear of the crossing noise: "
                      f"{long_run:g} s^2 of a period variance of {variance:g} s^2")
    period = float(periods.mean())
    return {
        "cycles": cycles,
        "frequency": 1.0 / period,
        "swing": float(swings.mean()),
        "rate": long_run / period,
        "share": long_run / variance,
    }


def main(argv):
    start, table, log = options(argv)
    records = read_log(log)
    t, d = read_table(table)
    wave = measure(t, d, start)

    f0 = wave["frequency"]
    factor = records["factor"]
    # L = f0^2 c / df^2 for white noise, less the factor on every density
    pn = 10.0 * math.log10(f0 ** 2 * wave["rate"] / OFFSET ** 2) - 10.0 * math.log10(factor)

    # Leeson: L = 2 F k T / P (f0 / (2 Q df))^2 with P = A^2 / (2 R). A drain source of either device of
    # the pair reaches the tank at a quarter of its density at the balanced point, and the tail's
    # source does so too once the pair commutates it.
    density = records["density"]
    noise_factor = 1.0 + (density["pair_a"] + density["pair_b"] + density["tail"]) / (4.0 * density["tank"])
    q = records["resonance"] * records["slope"] / (2.0 * records["conductance"])
    power = (wave["swing"] / 2.0) ** 2 * records["conductance"] / 2.0
    leeson = 10.0 * math.log10(2.0 * noise_factor * BOLTZMANN * records["kelvin"] / power
                               * (f0 / (2.0 * q * OFFSET)) ** 2)

    figures = [
        ("pn_1mhz_dbc", pn),
        ("leeson_1mhz_dbc", leeson),
        ("f0_ghz", f0 / 1e9),
        ("swing_vpp", wave["swing"]),
        ("cycles", wave["cycles"]),
        ("jitter_fs", math.sqrt(wave["rate"] / f0 / factor) * 1e15),
        ("diffusion_share", wave["share"]),
        ("noise_factor", noise_factor),
        ("q", q),
        ("factor", factor),
    ]
    waveform.print_figures(figures)


if __name__ == "__main__":
    waveform.run("noise_post", main)
