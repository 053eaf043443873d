#!/usr/bin/env python3
import math
import os
import sys

COARSE_CODES = range(32)
FINE_CODES = range(33)

# LC BAND
# 1 nH across 2.8 pF, with 0.1 pF a coarse code and 10 fF a fine code
INDUCTANCE = 1e-9
BASE_C = 2.8e-12
COARSE_C = 0.1e-12
FINE_C = 0.01e-12


def capacitance(coarse, fine):
    return BASE_C + coarse * COARSE_C + fine * FINE_C


def lc(coarse, fine):
    return 1 / (2 * math.pi * math.sqrt(INDUCTANCE * capacitance(coarse, fine)))


# NGSPICE TEXT
HEADER = ["", "Note: Compatibility modes selected: hs a", "", "", "Circuit: * run at tt, 1.2 v, 27 c", ""] + \
    ["option SCALE: Scale is set to 1e-06 for instance and model parameters"] * 4


ANALYSIS = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", "",
            "Using SPARSE 1.3 as Direct Linear Solver",
            "Note: Starting dynamic gmin stepping", "Note: Dynamic gmin stepping completed", ""]


def analysis(measures):
    return ANALYSIS + ["No. of Data Rows : 441"] + [f"{name:<20}=  {value:e}" for name, value in measures]


def window(name, value, start, stop):
    return f"{name:<20}=  {value:e} from=  {start:e} to=  {stop:e}"


def transient(swing):
    lines = ["Reset re-loads circuit * run at tt, 1.2 v, 27 c", ""] + HEADER[4:] + ANALYSIS
    lines += ["Initial Transient Solution", "--------------------------", "",
              "Node                                   Voltage",
              "----                                   -------"]
    lines += [f"{name:<38}{value:>9}" for name, value in
              (("sup", "1.2"), ("outp", "1.19386"), ("outn", "1.19364"), ("x1.tail", "0.464352"),
               ("vf16#branch", "0"), ("vsup#branch", "-6.57927e-05"))]
    return lines + ["", "", "No. of Data Rows : 6418", f"{'ta':<20}=  {2.026101e-08:e}",
                    f"{'tb':<20}=  {2.776019e-08:e}", window("va", swing[0], 20e-9, 22e-9),
                    window("vb", swing[1], 29e-9, 31e-9)]


# A frequency as ngspice's $& prints it, whole MHz and the Hz left over to six digits
def split(frequency):
    megahertz = math.floor(frequency / 1e6)
    hertz = f"{frequency - megahertz * 1e6:.6g}"
    if float(hertz) >= 1e6:
        raise ValueError(f"{frequency} Hz prints as {megahertz} MHz and {hertz} Hz")
    return f"{megahertz} {hertz}"


def record(kind, coarse, fine, *values):
    return f"{kind} {coarse} {fine} " + " ".join(values)


# Peak-to-peak swing near 20 ns and near 30 ns of the two transients
LIVE = {31: (1.31, 1.3), 0: (2.15, 2.14)}


# LOGS OF EACH MODE
def coarse_log(resonance, oscillation, swings=LIVE):
    lines = list(HEADER)
    for c in COARSE_CODES:
        for k in (0, 16, 32):
            f = resonance(c, k)
            lines += analysis([("fz", f), ("gz", -9.9e-3)])
            lines.append(record("resonance", c, k, split(f), "-0.0099"))
    for c in (31, 0):
        start, end = swings[c]
        lines += transient(swings[c])
        lines.append(record("oscillation", c, 16, split(oscillation(c)), f"{start:.6g}", f"{end:.6g}"))
    return lines + ["Note: Simulation executed from .control section "]


def fine_log(resonance, loops):
    lines = list(HEADER)
    for c in (0, 31):
        for k in FINE_CODES:
            f = resonance(c, k)
            lines += analysis([("fz", f), ("gz", -9.9e-3)])
            lines.append(record("resonance", c, k, split(f), "-0.0099"))
            if k == 16:
                g_on, g_off = loops[c]
                lines += analysis([("goff", g_off)])
                lines.append(record("loop", c, k, f"{g_on:.6g}", f"{g_off:.6g}"))
    return lines + ["Note: Simulation executed from .control section "]


def tank_log(rows):
    lines = list(HEADER)
    for c in COARSE_CODES:
        f, g, slope = rows(c)
        lines += analysis([("fz", f), ("gz", g), ("dz", slope)])
        lines.append(record("tank", c, 16, split(f), f"{g:.6g}", f"{slope:.5E}"))
    return lines + ["Note: Simulation executed from .control section "]


def finemc_log(resonance):
    lines = list(HEADER)
    for k in FINE_CODES:
        f = resonance(16, k)
        lines += analysis([("fz", f), ("gz", -9.9e-3)])
        lines.append(record("resonance", 16, k, split(f), "-0.0099"))
    return lines + ["Note: Simulation executed from .control section "]


# STRAIGHT BANDS
# Coarse: 3000 MHz less 30 MHz a coarse code and 1.5 MHz a fine code, with some points moved by
# whole MHz
def straight_coarse(moves, swings=LIVE):
    def resonance(c, k):
        return 3000e6 - 30e6 * c - 1.5e6 * k + moves.get((c, k), 0) * 1e6
    return coarse_log(resonance, lambda c: resonance(c, 16) - 10e6, swings)


# Fine: 2900 MHz at coarse 0 and 2100 MHz at coarse 31, falling 2 MHz a fine code unless a step
# is given in Hz
def straight_fine(steps, loops):
    base = {0: 2900e6, 31: 2100e6}

    def resonance(c, k):
        return base[c] - sum(steps.get((c, j), 2e6) for j in range(k))
    return fine_log(resonance, loops)


# Tank: 7 MHz a coarse code through top at code 20, G of 2 mS and 0.1 mS a code, dB/df of
# 50 pS/Hz and 1 pS/Hz a code
def straight_tank(top, slope=-7e6):
    return tank_log(lambda c: (top + slope * (c - 20), 2e-3 + 1e-4 * c, 5e-11 + 1e-12 * c))


# The loop gain (G_off - G_on) / G_off is 4 and 5.5
LOOP_A = {0: (-6e-3, 2e-3), 31: (-9e-3, 2e-3)}
LOOP_B = {0: (-9e-3, 2e-3), 31: (-6e-3, 2e-3)}

# CASES
CASES = {
    "coarse_lc": coarse_log(lc, lambda c: 0.99 * lc(c, 16)),
    "fine_lc": fine_log(lc, {0: (-9.9e-3, 3.3e-3), 31: (-6e-3, 2.4e-3)}),
    # Parallel LC: dB/df = 4 pi C at resonance
    "tank_lc": tank_log(lambda c: (lc(c, 16), 1.6e-3 + 5e-5 * c, 4 * math.pi * capacitance(c, 16))),
    "coarse_ends_a": straight_coarse({(0, 32): 4, (31, 32): 2, (0, 16): 2, (31, 16): -4}),
    "coarse_ends_b": straight_coarse({(0, 32): 2, (31, 32): 4, (0, 16): 4, (31, 16): -2}),
    "fine_ends_a": straight_fine({(0, 10): 1.2e6, (31, 20): 1.5e6, (31, 25): 2.9e6, (0, 5): 2.6e6}, LOOP_A),
    "fine_ends_b": straight_fine({(31, 7): 1.2e6, (0, 20): 1.5e6, (0, 28): 2.9e6, (31, 5): 2.6e6}, LOOP_B),
    "fine_reversed": straight_fine({(31, 12): -0.5e6}, LOOP_A),
    "fine_flat": straight_fine({(0, 12): 0.0}, LOOP_A),
    "fine_small": straight_fine({(0, 12): 1e3}, LOOP_A),
    "tank_above": straight_tank(2403e6),
    "tank_below": straight_tank(2404e6),
    "tank_tie": straight_tank(2403.5e6),
    "tank_tie_rising": straight_tank(2396.5e6, slope=7e6),
    # Swings at half, just under half and a hundredth of the swing near 20 ns
    "coarse_half": straight_coarse({}, {31: (1.2, 0.6), 0: (2.0, 1.0)}),
    "coarse_falling_31": straight_coarse({}, {31: (1.2, 0.588), 0: (2.0, 1.0)}),
    "coarse_falling_0": straight_coarse({}, {31: (1.2, 0.6), 0: (2.0, 0.98)}),
    "coarse_ringing": straight_coarse({}, {31: (0.0128, 0.000128), 0: (0.0064, 0.000064)}),
    # One mismatch sample at coarse 16: the LC band, and 2400 MHz falling 2 MHz a code but rising
    # 0.3 MHz from fine 20 to 21
    "finemc_lc": finemc_log(lc),
    "finemc_reversed": finemc_log(lambda c, k: 2400e6 - 2e6 * k + (2.3e6 if k >= 21 else 0)),
}

if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: make.py FOLDER")
    for name, lines in CASES.items():
        folder = os.path.join(sys.argv[1], name)
        os.makedirs(folder, exist_ok=True)
        with open(os.path.join(folder, "run.log"), "w") as handle:
            handle.write("\n".join(lines) + "\n")
