#!/usr/bin/env python3
import sys

import numpy as np

NAMES = ["L_self", "R_self", "L_p", "R_p", "C_p", "C_ox1", "C_sub1", "R_sub1", "C_ox2", "C_sub2",
         "R_sub2", "C_ox1'", "C_sub1'", "R_sub1'", "L1", "R1", "L2", "R2", "C_d", "R_c", "C_c", "K_m"]


def read_set(path):
    values = {}
    with open(path, encoding="ascii") as handle:
        for number, line in enumerate(handle, start=1):
            line = line.strip()
            if not line or line.startswith("#"):
                continue
            words = line.split()
            if len(words) != 2 or words[0] not in NAMES or words[0] in values:
                raise ValueError(f"{path}:{number}: bad line: {line}")
            values[words[0]] = float(words[1])
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise ValueError(f"{path}: missing {', '.join(missing)}")
    return values


def impedance(p, f):
    # Node names; ground is implicit. Inductors get a branch current each.
    w = 2 * np.pi * f
    resistors, capacitors, inductors = [], [], []

    # Lead, coil A, coil B, lead
    resistors += [("l1", "A", p["R1"]), ("l2", "N", p["R2"])]
    inductors += [("P", "l1", p["L1"]), ("B", "l2", p["L2"])]
    for tag, a, b in (("A", "A", "M"), ("B", "M", "B")):
        inductors += [(a, tag + "1", p["L_self"]), (tag + "2", b, p["L_p"])]
        resistors += [(tag + "1", b, p["R_self"]), (tag + "1", tag + "2", p["R_p"])]
        capacitors += [(a, b, p["C_p"])]

    # Shunts: primed at the outer ports, C_ox2 of each coil at the junction
    for node, sub, cox, csub, rsub in (("A", "SA", "C_ox1'", "C_sub1'", "R_sub1'"),
                                       ("M", "SM1", "C_ox2", "C_sub2", "R_sub2"),
                                       ("M", "SM2", "C_ox2", "C_sub2", "R_sub2"),
                                       ("B", "SB", "C_ox1'", "C_sub1'", "R_sub1'")):
        capacitors += [(node, sub, p[cox]), (sub, "0", p[csub])]
        resistors += [(sub, "0", p[rsub])]
    capacitors += [("A", "B", p["C_d"]), ("SA", "SB", p["C_c"])]
    resistors += [("SA", "SB", p["R_c"]), ("N", "0", 1e12)]

    nodes = sorted({n for item in resistors + capacitors + inductors for n in item[:2]} - {"0"})
    index = {name: i for i, name in enumerate(nodes)}
    size = len(nodes) + len(inductors)
    matrix = np.zeros((size, size), dtype=complex)
    source = np.zeros(size, dtype=complex)

    def admit(a, b, y):
        for x, sign in ((a, 1), (b, -1)):
            if x == "0":
                continue
            for z, other in ((a, 1), (b, -1)):
                if z != "0":
                    matrix[index[x], index[z]] += sign * other * y

    for a, b, r in resistors:
        admit(a, b, 1 / r)
    for a, b, c in capacitors:
        admit(a, b, 1j * w * c)

    # Branch equations V(a) - V(b) - jw L I - jw M I_other = 0; the coils' L_self are coupled by
    # -K_m, because the two coils wind the same way side by side
    coupled = [i for i, item in enumerate(inductors) if item[2] == p["L_self"]]
    mutual = -p["K_m"] * p["L_self"]
    for k, (a, b, inductance) in enumerate(inductors):
        row = len(nodes) + k
        for x, sign in ((a, 1), (b, -1)):
            if x != "0":
                matrix[index[x], row] += sign
                matrix[row, index[x]] += sign
        matrix[row, row] -= 1j * w * inductance
        if k in coupled:
            other = coupled[1] if k == coupled[0] else coupled[0]
            matrix[row, len(nodes) + other] -= 1j * w * mutual

    # One ampere into P and out of N
    source[index["P"]] = 1
    source[index["N"]] = -1
    voltage = np.linalg.solve(matrix, source)
    return voltage[index["P"]] - voltage[index["N"]]


def main():
    if len(sys.argv) < 3:
        sys.exit("pair_check: usage: pair_check.py SET_FILE FREQUENCY_HZ ...")
    try:
        values = read_set(sys.argv[1])
        freqs = [float(word) for word in sys.argv[2:]]
    except (OSError, ValueError) as error:
        sys.exit(f"pair_check: {error}")
    for f in freqs:
        z = impedance(values, f)
        print(f"f = {f:.6e}, re = {z.real:.6e}, im = {z.imag:.6e}")


if __name__ == "__main__":
    main()
