#!/usr/bin/env python3
import os
import re

import banks
import waveform
from waveform import Failure, number

USAGE = "usage: core_c.py [--schematic NETLIST]"
CELL = "dco_core"
FREQUENCY = 2.4e9
BIAS = 25e-6  # A into IBIAS, as the other benches feed it
PORTS = ["VDD", "VSS", "IBIAS", "EN", *(f"C[{k}]" for k in range(4, -1, -1)), *(f"F[{i}]" for i in range(31, -1, -1)),
         "OUTP", "OUTN"]
# Control ports at VDD in each state, the others at 0 V
STATES = {
    "off": set(),
    "lsb": {"C[0]"},
    "fine": {"F[0]"},
    "on": {port for port in PORTS if port[:2] in ("C[", "F[")},
}


def options(argv):
    values = waveform.flags(argv, {"--schematic": "build/netlist/dco_core.spice"}, USAGE)
    told = {}
    for name in ("DIR", "HEADER", "NETLIST", "CORNER"):
        told[name] = os.environ.get(f"SIGNOFF_{name}", "")
        if not told[name]:
            raise Failure(f"SIGNOFF_{name} is not set")
    return values["--schematic"], told


def core_ports(path, found):
    return banks.cell_ports(path, found, CELL, PORTS, "the core")


# DECK
# Each state is a copy of the core with EN low and no spiral. OUTP and OUTN sit at VDD through the
# sources, which stand in for the centre tap at DC.
def deck(header, netlist, ports, title):
    lines = [f"core_c: {title}", f'.include "{header}"', f'.include "{netlist}"', "VDD vdd 0 {vdd}"]
    for state, high in STATES.items():
        nodes = {"OUTP": f"p_{state}", "OUTN": f"n_{state}", "VDD": "vdd", "VSS": "0", "IBIAS": f"ibias_{state}", "EN": "0"}
        lines += [f"IB_{state} vdd ibias_{state} {BIAS:g}",
                  f"VP_{state} p_{state} vdd dc 0 ac 0.5", f"VN_{state} n_{state} vdd dc 0 ac -0.5",
                  " ".join([f"X_{state}", *(nodes.get(port.upper(), "vdd" if port.upper() in high else "0") for port in ports), CELL])]
    lines += [".control", "set num_threads=1", "set numdgt=10", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"]
    for state in STATES:
        lines += [f"let y_{state} = (i(vn_{state}) - i(vp_{state})) / 2 / (v(p_{state}) - v(n_{state}))",
                  f"let c_{state} = imag(y_{state}) / (2 * pi * {FREQUENCY:g})",
                  f"print c_{state}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# Capacitance (F) of each state from the values that the deck prints
def read_log(path):
    names = {f"c_{state}" for state in STATES}
    values = {}
    for count, line in enumerate(waveform.read_text(path, "log"), start=1):
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S*)\s*", line)
        if not match or match[1].lower() not in names:
            continue
        name = match[1].lower()
        if name in values:
            raise Failure(f"{path}:{count}: {name} given twice")
        values[name] = number(match[2], f"{path}:{count}")
    figures = {}
    for state in STATES:
        if f"c_{state}" not in values:
            raise Failure(f"{path}: no value of c_{state}")
        if values[f"c_{state}"] <= 0:
            raise Failure(f"{path}: the core in state {state} is no capacitor: C = {values[f'c_{state}']:g} F")
        figures[state] = values[f"c_{state}"]
    return figures


def main(argv):
    schematic, told = options(argv)
    folder = told["DIR"]

    netlist_ports = core_ports(told["NETLIST"], banks.subcircuits(told["NETLIST"]))
    found = banks.subcircuits(schematic)
    schematic_ports = core_ports(schematic, found)
    copy = os.path.join(folder, "core_c_schematic.spice")
    with open(copy, "w") as handle:
        handle.write(banks.schematic_text(schematic, found, CELL))

    bench = read_log(banks.simulate(folder, "core_c_netlist", deck(told["HEADER"], told["NETLIST"], netlist_ports,
                                                                   f"{CELL} of the bench's netlist")))
    drawn = read_log(banks.simulate(folder, "core_c_schematic", deck(told["HEADER"], copy, schematic_ports,
                                                                     f"{CELL} of the schematic")))

    steps = {"off": "off", "on": "on", "lsb_step": "lsb", "fine_step": "fine"}
    extracted, shifts = [], []
    for name, state in steps.items():
        value, schematic_value = bench[state], drawn[state]
        if state != name:
            value, schematic_value = value - bench["off"], schematic_value - drawn["off"]
        extracted.append((f"{name}_ff", value * 1e15))
        shifts.append((f"{state}_shift_ff", (value - schematic_value) * 1e15))
    waveform.print_figures(extracted + shifts)

if __name__ == "__main__":
    waveform.run("core_c", main)
