#!/usr/bin/env python3
import os
import sys

# Keep numpy to one BLAS thread. Its pool otherwise starts a spinning thread a core on import,
# and nothing here needs it.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
import numpy as np

EN = 5e-9

# A copy holds steady from EN unless told otherwise: 0.5 V peak at 2.5 GHz
STEADY = {"f": 2.5e9, "amplitude": 0.5, "start": 0.0, "envelope": "hard", "tau": None,
          "step_at": None, "step_f": None, "step_gain": 1.0,
          "vcm": 1.2, "tail": 0.3, "tail_ripple": 0.0, "current": 2.0e-3, "current_ripple": 0.0,
          "noise": 2e-6}
RISE = {"f": 2.4e9, "amplitude": 0.6, "envelope": "rise", "tau": 5e-9, "tail": 0.35, "tail_ripple": 0.04,
        "current": 2.5e-3, "current_ripple": 0.8e-3}


def copy(*bases, **changes):
    merged = dict(STEADY)
    for base in bases:
        merged.update(base)
    return {**merged, **changes}


# The run ends a quarter period after the crossing that closes cycle number count
def cycles_end(f, count):
    return EN + (count + 1.25) / f


# CASES
CASES = {
    "rise": (EN + 60e-9, copy(RISE), copy(RISE, f=2.5e9)),
    "late": (EN + 70e-9, copy(RISE, start=10e-9), copy(RISE, f=2.5e9, start=10e-9)),
    "dead": (EN + 30e-9,
             copy(envelope="none", current=1.8e-3, tail=0.5, noise=3e-4),
             copy(amplitude=1.6, tail=0.5, current=2.6e-3)),
    "steps_a": (EN + 50e-9, copy(RISE, step_at=72, step_f=2.45e9), copy(RISE, f=2.45e9, step_at=60, step_f=2.4e9)),
    "steps_b": (EN + 50e-9, copy(RISE, f=2.45e9, step_at=72, step_f=2.4e9), copy(RISE, step_at=60, step_f=2.45e9)),
    "unequal_a": (EN + 60e-9,
                  copy(RISE, tau=6e-9, amplitude=0.7, tail=0.2, tail_ripple=0.0, current=2.0e-3),
                  copy(RISE, f=2.5e9, tau=3e-9, amplitude=0.4, tail=0.4, tail_ripple=0.0, current=3.2e-3)),
    "unequal_b": (EN + 60e-9,
                  copy(RISE, f=2.5e9, tau=3e-9, amplitude=0.4, tail=0.4, tail_ripple=0.0, current=3.2e-3),
                  copy(RISE, tau=6e-9, amplitude=0.7, tail=0.2, tail_ripple=0.0, current=2.0e-3)),
    "envelope_over": (cycles_end(2.4e9, 60), copy(f=2.4e9, step_at=20, step_gain=1 / 0.947), copy()),
    "envelope_under": (cycles_end(2.4e9, 60), copy(f=2.4e9, step_at=20, step_gain=1 / 0.953), copy()),
    "frequency_over": (cycles_end(2.4e9, 60), copy(f=2.4e9, step_at=20, step_f=2.4022e9), copy()),
    "frequency_under": (cycles_end(2.4e9, 60), copy(f=2.4e9, step_at=20, step_f=2.4018e9), copy()),
    "cycles_40": (cycles_end(2.4e9, 40), copy(f=2.4e9), copy(f=2.4e9)),
    "cycles_39": (cycles_end(2.4e9, 39), copy(f=2.4e9), copy(f=2.4e9)),
    "settled_32": (cycles_end(2.4e9, 60), copy(f=2.4e9, step_at=29, step_gain=1.1), copy()),
    "settled_31": (cycles_end(2.4e9, 60), copy(f=2.4e9, step_at=30, step_gain=1.1), copy()),
    "floor_over": (cycles_end(2.4e9, 60), copy(f=2.4e9, amplitude=1.1e-3), copy()),
    "floor_under": (cycles_end(2.4e9, 60), copy(f=2.4e9, amplitude=0.9e-3), copy()),
    "growing": (cycles_end(2.4e9, 120), copy(f=2.4e9, amplitude=0.2, envelope="grow", tau=69.4e-9), copy()),
    "falling": (cycles_end(2.4e9, 120), copy(f=2.4e9, amplitude=0.6, envelope="fall", tau=20e-9), copy()),
}


# WAVEFORMS
def time_grid(end, rng):
    # Steps of 1 to 3 ps in a fixed random order, as a transient's steps are never uniform
    steps = rng.uniform(1e-12, 3e-12, int(end / 1e-12))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(t[t < end], end)


def waveform(t, p, rng):
    origin = EN + p["start"]
    age = np.maximum(t - origin, 0.0)
    on = t >= origin

    # Phase and gain follow the step, which falls on a rising crossing of the first frequency
    phase = 2 * np.pi * p["f"] * age
    gain = np.ones_like(t)
    if p["step_at"] is not None:
        step = p["step_at"] / p["f"]
        after = age >= step
        phase[after] = 2 * np.pi * (p["step_at"] + (p["step_f"] or p["f"]) * (age[after] - step))
        gain[after] = p["step_gain"]

    shape = {
        "hard": lambda: np.ones_like(t),
        "rise": lambda: -np.expm1(-age / p["tau"]),
        "grow": lambda: np.exp(age / p["tau"]),
        "fall": lambda: np.exp(-age / p["tau"]),
        "none": lambda: np.zeros_like(t),
    }[p["envelope"]]()
    envelope = p["amplitude"] * shape * gain * on
    d = envelope * np.sin(phase)

    noise = rng.uniform(-p["noise"], p["noise"], (2, t.size))
    outp = p["vcm"] + d / 2 + noise[0]
    outn = p["vcm"] - d / 2 + noise[1]
    tail = p["tail"] + p["tail_ripple"] * envelope / p["amplitude"] * np.sin(phase) ** 2
    supply = -(p["current"] + p["current_ripple"] * np.cos(2 * phase)) * on
    return [outp, outn, tail, supply]


def write(folder, end, lo, hi):
    rng = np.random.default_rng(7)
    t = time_grid(end, rng)
    columns = [t]
    names = ["time"]
    for tag, p in (("lo", lo), ("hi", hi)):
        columns += waveform(t, p, rng)
        names += [f"v(outp_{tag})", f"v(outn_{tag})", f"v(x{tag}.tail)", f"i(vdd_{tag})"]
    os.makedirs(folder, exist_ok=True)
    header = " ".join(f"{name:<15}" for name in names)
    np.savetxt(os.path.join(folder, "startup.txt"), np.column_stack(columns), fmt="% .8e", header=" " + header,
               comments="")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: make.py FOLDER")
    for name, (end, lo, hi) in CASES.items():
        write(os.path.join(sys.argv[1], name), end, lo, hi)
