#!/usr/bin/env python3
import os

# Before numpy, which waveform keeps to one BLAS thread
import waveform
import numpy as np
from startup_post import ENVELOPE_BAND, FINAL_CYCLES, FREQUENCY_BAND, MIN_CYCLES, MIN_SETTLED, WINDOW

# The restart benches write two runs of one copy: steady.txt, with EN high throughout, whose last
# cycles are the steady state, and restart.txt, the same copy enabled at its operating point with
# EN then low for a while and high again. The restart is judged against the steady state, with the
# start-up bench's tolerances.
VECTORS = ["v(outp)", "v(outn)", "v(en)", "i(vdd1)", "v(x1.ng)", "v(x1.nb)", "v(x1.end)"]
EN_SWING = 0.5  # V, the least that EN must move, and the least it may fall to in the steady run

Failure = waveform.Failure


def options(argv):
    values = waveform.flags(argv, {"--steady": "steady.txt", "--restart": "restart.txt"},
                            "usage: restart_post.py [--steady NAME] [--restart NAME]")
    folder = os.environ.get("SIGNOFF_DIR") or os.getcwd()
    return os.path.join(folder, values["--steady"]), os.path.join(folder, values["--restart"])


# EN'S EDGES
# The times at which EN crosses half its range upward and downward
def edges(t, en, path):
    if en.max() - en.min() < EN_SWING:
        raise Failure(f"{path}: EN moves by {en.max() - en.min():g} V, less than {EN_SWING:g} V")
    level = (en.max() + en.min()) / 2.0
    above = en > level

    def crossing(i):
        return float(t[i] + (level - en[i]) * (t[i + 1] - t[i]) / (en[i + 1] - en[i]))

    rising = [crossing(i) for i in np.flatnonzero(~above[:-1] & above[1:])]
    falling = [crossing(i) for i in np.flatnonzero(above[:-1] & ~above[1:])]
    return bool(above[0]), rising, falling


# The steady run holds EN high throughout
def steady_en(en, path):
    if en.min() < EN_SWING:
        raise Failure(f"{path}: EN must stay high in the steady run, not fall to {en.min():g} V")


# The edges of a restart: EN high at the start, falling once and then rising once
def restart_edges(t, en, path):
    high, rising, falling = edges(t, en, path)
    if not high or len(rising) != 1 or len(falling) != 1 or falling[0] > rising[0]:
        raise Failure(f"{path}: EN must start high, fall once and then rise once, not start "
                      f"{'high' if high else 'low'}, fall {len(falling)} and rise {len(rising)} times")
    return falling[0], rising[0]


# FIGURES
# The swing, current, frequency and gate offset over the last span seconds of a run
def final(t, waves, span):
    d = waves["v(outp)"] - waves["v(outn)"]
    stop = t[-1]
    start = stop - span
    inside = t >= start
    _, crossings = waveform.rising_crossings(t[inside], d[inside])
    gate = waves["v(x1.ng)"] - waves["v(x1.nb)"]
    return {
        "swing_vpp": float(d[inside].max() - d[inside].min()),
        "current_ma": -waveform.span_mean(t, waves["i(vdd1)"], start, stop) * 1e3,
        "freq_hz": (crossings.size - 1) / (crossings[-1] - crossings[0]) if crossings.size > 1 else 0.0,
        "gate_mv": waveform.span_mean(t, gate, start, stop) * 1e3,
    }


# The steady run's settling against its own last cycles, from the run's start, and its envelope and
# frequency there
def steady(t, waves, path):
    d = waves["v(outp)"] - waves["v(outn)"]
    crossings, envelope, windows = waveform.cycles(t, d, WINDOW)
    cycles = max(crossings.size - 1, 0)
    if cycles < MIN_CYCLES:
        raise Failure(f"{path}: the steady run has {cycles} cycles, fewer than {MIN_CYCLES}")
    target = envelope[-FINAL_CYCLES:].mean()
    frequency = FINAL_CYCLES / (crossings[-1] - crossings[-1 - FINAL_CYCLES])
    first = waveform.settled_from(envelope, windows, target, frequency, ENVELOPE_BAND, FREQUENCY_BAND)
    if cycles - first < MIN_SETTLED:
        raise Failure(f"{path}: the steady run is settled for {cycles - first} cycles at its end, "
                      f"fewer than {MIN_SETTLED}, so it gives no steady state")
    return target, frequency, crossings[first] - t[0]


# The time from EN's rise until the restart stays within the bands of the steady state to the end
# of the run, for at least MIN_SETTLED cycles; a restart that never does gets the run's length after EN
def settle(t, waves, rise, target, frequency):
    after = t >= rise
    d = (waves["v(outp)"] - waves["v(outn)"])[after]
    crossings, envelope, windows = waveform.cycles(t[after], d, WINDOW)
    cycles = max(crossings.size - 1, 0)
    if cycles >= MIN_SETTLED:
        first = waveform.settled_from(envelope, windows, target, frequency, ENVELOPE_BAND, FREQUENCY_BAND)
        if cycles - first >= MIN_SETTLED:
            return max(crossings[first] - rise, 0.0)
    return t[-1] - rise


def main(argv):
    steady_path, restart_path = options(argv)
    t1, steady_waves = waveform.read_table(steady_path, VECTORS)
    t2, restart_waves = waveform.read_table(restart_path, VECTORS)
    steady_en(steady_waves["v(en)"], steady_path)
    fall, rise = restart_edges(t2, restart_waves["v(en)"], restart_path)

    target, frequency, steady_settle = steady(t1, steady_waves, steady_path)
    span = FINAL_CYCLES / frequency
    if t2[-1] - rise < span:
        raise Failure(f"{restart_path}: the run ends {t2[-1] - rise:g} s after EN rises, within {FINAL_CYCLES} cycles")
    reference = final(t1, steady_waves, span)
    restart = final(t2, restart_waves, span)

    waveform.print_figures([
        ("settle_ns", settle(t2, restart_waves, rise, target, frequency) * 1e9),
        ("swing_ratio", restart["swing_vpp"] / reference["swing_vpp"]),
        ("current_ratio", restart["current_ma"] / reference["current_ma"]),
        ("freq_offset_mhz", (restart["freq_hz"] - reference["freq_hz"]) / 1e6 if restart["freq_hz"] else 0.0),
        ("oscillates", int(restart["freq_hz"] > 0)),
        ("gate_offset_mv", restart["gate_mv"]),
        ("end_at_rise_v", float(np.interp(rise, t2, restart_waves["v(x1.end)"]))),
        ("en_low_ns", (rise - fall) * 1e9),
        ("steady_settle_ns", steady_settle * 1e9),
        ("steady_swing_vpp", reference["swing_vpp"]),
        ("steady_current_ma", reference["current_ma"]),
        ("steady_freq_ghz", reference["freq_hz"] / 1e9),
        ("steady_gate_offset_mv", reference["gate_mv"]),
    ])


if __name__ == "__main__":
    waveform.run("restart_post", main)
