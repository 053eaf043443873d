#!/usr/bin/env python3
import math
import os
import re
import subprocess

import waveform
from waveform import Failure, number

USAGE = "usage: banks.py [--schematic NETLIST] [--sizing REPORT]"
CELL = "dco_banks"
FREQUENCY = 2.4e9
COARSE_UNITS = 31
FINE_UNITS = 32
PORTS = ["P", "N", *(f"C[{k}]" for k in range(4, -1, -1)), *(f"F[{i}]" for i in range(31, -1, -1)), "VDD", "VSS"]
# Control ports at VDD in each state, the others at 0 V
STATES = {
    "off": set(),
    "lsb": {"C[0]"},
    "fine": {"F[0]"},
    "on": {port for port in PORTS if port[0] in "CF"},
}
SIZING_COLUMNS = ("unit", "corner", "C on (fF)", "Q on", "C off (fF)", "step (fF)")
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|simulation\(s\) aborted|Timestep too small|"
                   r"no such command|Unable to open input file|could not find a valid modelname|"
                   r"Too (few|many) parameters for subcircuit|^Undefined parameter|unknown subckt")


def options(argv):
    values = waveform.flags(argv, {"--schematic": "build/netlist/dco_core.spice", "--sizing": "design/sizing.md"}, USAGE)
    told = {}
    for name in ("DIR", "HEADER", "NETLIST", "CORNER"):
        told[name] = os.environ.get(f"SIGNOFF_{name}", "")
        if not told[name]:
            raise Failure(f"SIGNOFF_{name} is not set")
    return values["--schematic"], values["--sizing"], told


# SUBCIRCUITS
# Each .subckt of a netlist as {lower-case name: (name, ports, lines)}, continuation lines joined
def subcircuits(path):
    joined = []
    for line in waveform.read_text(path, "netlist"):
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.strip())
    found, current = {}, None
    for line in joined:
        words = line.split()
        if not words or line.startswith("*"):
            continue
        card = words[0].lower()
        if card == ".subckt":
            if current is not None or len(words) < 2:
                raise Failure(f"{path}: a .subckt within {current[0]}" if current else f"{path}: a .subckt without a name")
            ports = []
            for word in words[2:]:
                if "=" in word or word.lower() == "params:":
                    break
                ports.append(word)
            current = (words[1], ports, [line])
        elif card == ".ends":
            if current is None:
                raise Failure(f"{path}: an .ends without its .subckt")
            current[2].append(".ends")
            if current[0].lower() in found:
                raise Failure(f"{path}: {current[0]} is defined twice")
            found[current[0].lower()] = current
            current = None
        elif current is not None:
            current[2].append(line)
    if current is not None:
        raise Failure(f"{path}: {current[0]} has no .ends")
    return found


def cell_ports(path, found, cell, wanted, what):
    if cell not in found:
        raise Failure(f"{path} has no subcircuit {cell}")
    ports = found[cell][1]
    upper = [port.upper() for port in ports]
    if sorted(upper) != sorted(wanted):
        missing = [port for port in wanted if port not in upper]
        extra = [port for port in ports if port.upper() not in wanted or upper.count(port.upper()) > 1]
        raise Failure(f"{path}: the ports of {cell} are not those of {what}"
                      + (f", missing {' '.join(missing)}" if missing else "") + (f", unknown or repeated {' '.join(extra)}" if extra else ""))
    return ports


def bank_ports(path, found):
    return cell_ports(path, found, CELL, PORTS, "the bank")


# A cell and the subcircuits under it, as one text
def schematic_text(path, found, cell=CELL):
    wanted, todo = [], [cell]
    while todo:
        name = todo.pop(0)
        if name in wanted:
            continue
        wanted.append(name)
        for line in found[name][2][1:-1]:
            if line[:1].lower() == "x":
                todo += [word.lower() for word in line.split()[1:] if word.lower() in found]
    return "\n".join(["* " + cell + " of " + str(path)] + ["\n".join(found[name][2]) for name in reversed(wanted)]) + "\n"


# DECK
def deck(header, netlist, ports, title):
    lines = [f"banks: {title}", f'.include "{header}"', f'.include "{netlist}"', "VDD vdd 0 {vdd}"]
    for state, high in STATES.items():
        nodes = {"P": f"p_{state}", "N": f"n_{state}", "VDD": "vdd", "VSS": "0"}
        lines += [f"VP_{state} p_{state} vdd dc 0 ac 0.5", f"VN_{state} n_{state} vdd dc 0 ac -0.5",
                  " ".join([f"X_{state}", *(nodes.get(port.upper(), "vdd" if port.upper() in high else "0") for port in ports), CELL])]
    lines += [".control", "set num_threads=1", "set numdgt=10", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"]
    # The differential current is half the difference of the currents into P and N. The nodes swing
    # in antiphase about VDD, as the spiral's centre tap holds them, so a capacitance from one node
    # to ground counts a quarter.
    for state in STATES:
        lines += [f"let y_{state} = (i(vn_{state}) - i(vp_{state})) / 2 / (v(p_{state}) - v(n_{state}))",
                  f"let c_{state} = imag(y_{state}) / (2 * pi * {FREQUENCY:g})",
                  f"let g_{state} = real(y_{state})",
                  f"print c_{state} g_{state}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(folder, name, text):
    path = os.path.join(folder, name + ".sp")
    log = os.path.join(folder, name + ".log")
    with open(path, "w") as handle:
        handle.write(text)
    # stdbuf keeps a message on stderr from landing inside a printed number
    try:
        with open(log, "w") as handle:
            done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", name + ".sp"], cwd=folder,
                                  stdout=handle, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    except OSError as error:
        raise Failure(f"cannot run ngspice: {error}") from None
    text = "\n".join(waveform.read_text(log, "log"))
    if done.returncode != 0:
        raise Failure(f"ngspice exited with status {done.returncode}; see {log}")
    for line in text.split("\n"):
        if ERROR.search(line):
            raise Failure(f"ngspice: {line.strip()}; see {log}")
    return log


# Capacitance (F) and conductance (S) of each state from the values that the deck prints
def read_log(path):
    names = {f"{kind}_{state}" for state in STATES for kind in "cg"}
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
        for kind in "cg":
            if f"{kind}_{state}" not in values:
                raise Failure(f"{path}: no value of {kind}_{state}")
        c, g = values[f"c_{state}"], values[f"g_{state}"]
        if c <= 0:
            raise Failure(f"{path}: the bank in state {state} is no capacitor: C = {c:g} F")
        if g <= 0:
            raise Failure(f"{path}: the bank in state {state} has no loss: G = {g:g} S")
        figures[state] = (c, g)
    return figures


# SIZING
# The Bank section's unit table as {(unit, corner): {column: value}} and its fixed capacitor as
# {corner: fF}
def read_sizing(path):
    lines = waveform.read_text(path, "sizing report")
    starts = [index for index, line in enumerate(lines) if line.strip() == "## Bank"]
    if len(starts) != 1:
        raise Failure(f"{path} has {'no' if not starts else 'more than one'} Bank section")
    section = []
    for line in lines[starts[0] + 1:]:
        if line.startswith("## "):
            break
        section.append(line.strip())

    table = []
    for line in section:
        if line.startswith("|"):
            table.append(line)
        elif table:
            break
    if len(table) < 3:
        raise Failure(f"{path}: the Bank section has no unit table")
    header = cells(table[0])
    if missing := [column for column in SIZING_COLUMNS if column not in header]:
        raise Failure(f"{path}: the unit table has no column {', '.join(missing)}")
    if not all(re.fullmatch(r":?-+:?", cell) for cell in cells(table[1])) or len(cells(table[1])) != len(header):
        raise Failure(f"{path}: the unit table's second line is no rule: {table[1]}")
    units = {}
    for line in table[2:]:
        row = cells(line)
        if len(row) != len(header):
            raise Failure(f"{path}: a unit row of {len(row)} cells where the header has {len(header)}: {line}")
        row = dict(zip(header, row))
        key = (row["unit"], row["corner"])
        if key in units:
            raise Failure(f"{path}: the {key[0]} unit at {key[1]} is given twice")
        units[key] = {column: number(row[column], f"{path}: {key[0]} at {key[1]}, {column}")
                      for column in SIZING_COLUMNS[2:]}

    paragraphs = " ".join(line if line else "\n" for line in section).split("\n")
    sentences = [text.strip() for text in paragraphs if text.strip().startswith("The fixed capacitor is")]
    if len(sentences) != 1 or ":" not in sentences[0]:
        raise Failure(f"{path}: the Bank section does not give the fixed capacitor")
    listed = re.split(r"\.(?:\s|$)", sentences[0].split(":", 1)[1])[0]
    fixed = {}
    for value, corner in re.findall(r"(\S+) fF at (\w+)", listed):
        if corner in fixed:
            raise Failure(f"{path}: the fixed capacitor at {corner} is given twice")
        fixed[corner] = number(value.rstrip(","), f"{path}: fixed capacitor at {corner}")
    return units, fixed


def cells(line):
    return [cell.strip() for cell in line.strip().strip("|").split("|")]


# The figures of the sizing for the four states, in fF. The sizing took its unit and fixed figures
# at 2.5 GHz (unit_q_hz in lib/pespiral/dco/design.tcl), where this bench runs at 2.4 GHz. Capacitance
# moves far less than the report's rounding between the two, but Q does not compare, so only C is
# expected.
def expected(path, corner):
    units, fixed = read_sizing(path)
    rows = {}
    for unit in ("coarse LSB", "fine"):
        if (unit, corner) not in units:
            raise Failure(f"{path}: the unit table has no {unit} row at {corner}")
        rows[unit] = units[(unit, corner)]
    if corner not in fixed:
        raise Failure(f"{path}: no fixed capacitor at {corner}")
    coarse, fine = rows["coarse LSB"], rows["fine"]
    off = COARSE_UNITS * coarse["C off (fF)"] + FINE_UNITS * fine["C off (fF)"] + fixed[corner]
    return {
        "off": off,
        "lsb": off + coarse["step (fF)"],
        "fine": off + fine["step (fF)"],
        "on": COARSE_UNITS * coarse["C on (fF)"] + FINE_UNITS * fine["C on (fF)"] + fixed[corner],
    }


def main(argv):
    schematic, sizing, told = options(argv)
    folder = told["DIR"]
    sizing_figures = expected(sizing, told["CORNER"])

    netlist_ports = bank_ports(told["NETLIST"], subcircuits(told["NETLIST"]))
    found = subcircuits(schematic)
    schematic_ports = bank_ports(schematic, found)
    copy = os.path.join(folder, "banks_schematic.spice")
    with open(copy, "w") as handle:
        handle.write(schematic_text(schematic, found))

    bench = read_log(simulate(folder, "banks_netlist", deck(told["HEADER"], told["NETLIST"], netlist_ports,
                                                             f"{CELL} of the bench's netlist")))
    drawn = read_log(simulate(folder, "banks_schematic", deck(told["HEADER"], copy, schematic_ports,
                                                              f"{CELL} of the schematic")))

    figures = []
    for state, (c, g) in bench.items():
        figures += [(f"{state}_ff", c * 1e15), (f"{state}_q", c * 2 * math.pi * FREQUENCY / g)]
    figures += [("lsb_step_ff", (bench["lsb"][0] - bench["off"][0]) * 1e15),
                ("fine_step_ff", (bench["fine"][0] - bench["off"][0]) * 1e15)]
    figures += [(f"{state}_shift_ff", (bench[state][0] - drawn[state][0]) * 1e15) for state in STATES]
    figures += [(f"{state}_sizing_ff", sizing_figures[state]) for state in STATES]
    waveform.print_figures(figures)


if __name__ == "__main__":
    waveform.run("banks", main)
