#!/usr/bin/env python3
import os

# Before numpy, which waveform keeps to one BLAS thread
import waveform
import numpy as np

COPIES = ["lo", "hi"]
MIN_CYCLES = 40
MIN_SETTLED = 32
FINAL_CYCLES = 16
WINDOW = 8
ENVELOPE_BAND = 0.05
FREQUENCY_BAND = 2e6


Failure = waveform.Failure


def vectors(tag):
    return [f"v(outp_{tag})", f"v(outn_{tag})", f"v(x{tag}.tail)", f"i(vdd_{tag})"]


def options(argv):
    values = waveform.flags(argv, {"--en": None, "--file": "startup.txt"},
                            "usage: startup_post.py --en SECONDS [--file NAME]")
    if values["--en"] is None:
        raise Failure("--en SECONDS is required")
    en = waveform.number(values["--en"], "--en")
    folder = os.environ.get("SIGNOFF_DIR") or os.getcwd()
    return en, os.path.join(folder, values["--file"])


# WRDATA TABLE
def read_table(path):
    wanted = [name for tag in COPIES for name in vectors(tag)]
    return waveform.read_table(path, wanted)


def measure(t, waves, tag, en):
    outp, outn, tail, supply = (waves[name] for name in vectors(tag))
    d = outp - outn
    crossings, envelope, windows = waveform.cycles(t, d, WINDOW)
    cycles = max(crossings.size - 1, 0)
    run = t[-1] - en

    settled_from = None
    if cycles >= MIN_CYCLES:
        final_envelope = envelope[-FINAL_CYCLES:].mean()
        final_frequency = FINAL_CYCLES / (crossings[-1] - crossings[-1 - FINAL_CYCLES])
        first = waveform.settled_from(envelope, windows, final_envelope, final_frequency,
                                      ENVELOPE_BAND, FREQUENCY_BAND)
        if cycles - first >= MIN_SETTLED:
            settled_from = first

    # An unsettled copy is judged on its last 16 cycles, and one with no cycle on the run after EN
    if cycles > 0:
        first = settled_from if settled_from is not None else max(cycles - FINAL_CYCLES, 0)
        last = min(cycles, FINAL_CYCLES)
        start, stop = crossings[first], crossings[-1]
        frequency = last / (stop - crossings[-1 - last])
    else:
        start, stop = max(en, t[0]), t[-1]
        frequency = 0.0
    inside = (t >= start) & (t <= stop)

    # Oscillation that was already steady at EN counts as settled at EN
    settle = max(start - en, 0.0) if settled_from is not None else run
    swing = float(d[inside].max() - d[inside].min()) if cycles > 0 else 0.0
    stress = max(np.abs(d[inside]).max(), (outp - tail)[inside].max(), (outn - tail)[inside].max())
    return {
        "settle_ns": settle * 1e9,
        "swing_vpp": swing,
        "current_ma": -waveform.span_mean(t, supply, start, stop) * 1e3,
        "stress_v": float(stress),
        "freq_ghz": frequency / 1e9,
    }


def main(argv):
    en, path = options(argv)
    t, waves = read_table(path)
    if not t[0] <= en < t[-1]:
        raise Failure(f"--en {en:g} s lies outside the run, {t[0]:g} to {t[-1]:g} s")
    figures = {tag: measure(t, waves, tag, en) for tag in COPIES}

    lines = []
    for tag in COPIES:
        lines += [(f"{name}_{tag}", value) for name, value in figures[tag].items()]
    lines += [
        ("settle_ns", max(figures[tag]["settle_ns"] for tag in COPIES)),
        ("swing_vpp", min(figures[tag]["swing_vpp"] for tag in COPIES)),
        ("current_ma", max(figures[tag]["current_ma"] for tag in COPIES)),
        ("stress_v", max(figures[tag]["stress_v"] for tag in COPIES)),
    ]
    waveform.print_figures(lines)


if __name__ == "__main__":
    waveform.run("startup_post", main)
