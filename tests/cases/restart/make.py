#!/usr/bin/env python3
import os
import sys

# Keep numpy to one BLAS thread. Its pool otherwise starts a spinning thread a core on import,
# and nothing here needs it.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
import numpy as np

VDD = 1.2
EDGE = 0.1e-9
FALL = 2e-9                # the restart's EN falls from here
RISE = 12e-9               # and rises from here, its middle at 12.05 ns
RUN = 100e-9               # the steady run's length, and the restart's after EN's middle

# The steady run oscillates from its start and the restart from EN's middle, 0.6 V peak at 2.4 GHz with an envelope of 5 ns, drawing 2.5 mA,
# with the tail copy's gate 0.3 mV over NB, unless told otherwise. Phase steps and envelope steps
# fall on whole cycles from there.
RUN_DEFAULTS = {"f": 2.4e9, "amplitude": 0.6, "envelope": "rise", "tau": 5e-9, "gain": 1.0,
                "envelope_at": None, "envelope_before": 1.0, "step_at": None, "step_f": None,
                "current": 2.5e-3, "gate_mv": 0.3, "noise": 2e-6, "run": RUN}
HARD = {"envelope": "hard"}


def run(*bases, **changes):
    merged = dict(RUN_DEFAULTS)
    for base in bases:
        merged.update(base)
    return {**merged, **changes}


# The run ends a quarter period after the crossing that closes cycle number count
def cycles_run(f, count):
    return (count + 1.25) / f


# CASES, each a steady run and a restart
CASES = {
    "settles": (run(), run(gate_mv=2.0, current=2.25e-3)),
    "slow_in": (run(), run(tau=20e-9)),
    "slow_out": (run(), run(tau=30e-9)),
    "swing_low_out": (run(), run(HARD, gain=0.947)),
    "swing_low_in": (run(), run(HARD, gain=0.953)),
    "swing_high_out": (run(), run(HARD, gain=1.053)),
    "swing_high_in": (run(), run(HARD, gain=1.047)),
    "frequency_high_out": (run(), run(HARD, f=2.4022e9)),
    "frequency_high_in": (run(), run(HARD, f=2.4018e9)),
    "frequency_low_out": (run(), run(HARD, f=2.3978e9)),
    "frequency_low_in": (run(), run(HARD, f=2.3982e9)),
    "late": (run(), run(HARD, envelope_at=288, envelope_before=0.8, run=160e-9)),
    "dead": (run(), run(envelope="none", noise=3e-4, current=1.0e-3)),
    "settled_32": (run(), run(HARD, envelope_at=29, envelope_before=0.8, run=cycles_run(2.4e9, 60))),
    "settled_31": (run(), run(HARD, envelope_at=30, envelope_before=0.8, run=cycles_run(2.4e9, 60))),
    "envelope_later": (run(), run(HARD, f=2.45e9, step_at=50, step_f=2.4e9, envelope_at=100, envelope_before=0.8)),
    "frequency_later": (run(), run(HARD, f=2.45e9, step_at=100, step_f=2.4e9, envelope_at=50, envelope_before=0.8)),
    "steady_cycles_40": (run(HARD, run=cycles_run(2.4e9, 40)), run()),
    "steady_cycles_39": (run(HARD, run=cycles_run(2.4e9, 39)), run()),
    "steady_settled_32": (run(HARD, envelope_at=9, envelope_before=0.8, run=cycles_run(2.4e9, 40)), run()),
    "steady_settled_31": (run(HARD, envelope_at=10, envelope_before=0.8, run=cycles_run(2.4e9, 40)), run()),
    "steady_dead": (run(envelope="none", noise=3e-4), run()),
    "short": (run(), run(HARD, run=6e-9)),
}


# WAVEFORMS
def time_grid(end, rng):
    # Steps of 2 to 6 ps in a fixed random order, as a transient's steps are never uniform
    steps = rng.uniform(2e-12, 6e-12, int(end / 2e-12))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(t[t < end], end)


def en_wave(t, restart):
    if restart:
        return np.interp(t, [0, FALL, FALL + EDGE, RISE, RISE + EDGE], [VDD, VDD, 0, 0, VDD])
    return np.full_like(t, VDD)


def columns(t, p, origin, rng, restart):
    age = np.maximum(t - origin, 0.0)
    on = t >= origin
    f = p["f"]
    phase = 2 * np.pi * f * age
    if p["step_at"] is not None:
        step = p["step_at"] / f
        after = age >= step
        phase[after] = 2 * np.pi * (p["step_at"] + p["step_f"] * (age[after] - step))
    cycles = phase / (2 * np.pi)
    shape = {
        "hard": lambda: np.ones_like(t),
        "rise": lambda: -np.expm1(-age / p["tau"]),
        "none": lambda: np.zeros_like(t),
    }[p["envelope"]]()
    if p["envelope_at"] is not None:
        shape = shape * np.where(cycles < p["envelope_at"], p["envelope_before"], 1.0)
    d = p["amplitude"] * p["gain"] * shape * on * np.sin(phase)

    noise = rng.uniform(-p["noise"], p["noise"], (2, t.size))
    outp = 1.2 + d / 2 + noise[0]
    outn = 1.2 - d / 2 + noise[1]
    supply = -np.where(on, p["current"], 0.1e-3)
    nb = np.full_like(t, 0.7)
    ng = nb + p["gate_mv"] * 1e-3
    # END falls from VDD at EN's fall to 0.3 V at its rise in the restart, and is 0 in the steady run
    if restart:
        end = np.interp(t, [0, FALL + EDGE / 2, origin, t[-1]], [VDD, VDD, 0.3, 0.3])
    else:
        end = np.zeros_like(t)
    return [outp, outn, en_wave(t, restart), supply, ng, nb, end]


def write(folder, name, p, restart, rng):
    origin = RISE + EDGE / 2 if restart else 0.0
    t = time_grid(origin + p["run"], rng)
    names = ["time", "v(outp)", "v(outn)", "v(en)", "i(vdd1)", "v(x1.ng)", "v(x1.nb)", "v(x1.end)"]
    header = " ".join(f"{vector:<15}" for vector in names)
    np.savetxt(os.path.join(folder, name), np.column_stack([t] + columns(t, p, origin, rng, restart)),
               fmt="% .8e", header=" " + header, comments="")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: make.py FOLDER")
    for case, (steady, restart) in CASES.items():
        folder = os.path.join(sys.argv[1], case)
        os.makedirs(folder, exist_ok=True)
        rng = np.random.default_rng(11)
        write(folder, "steady.txt", steady, False, rng)
        write(folder, "restart.txt", restart, True, rng)
