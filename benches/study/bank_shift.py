#!/usr/bin/env python3
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import banks  # noqa: E402
from waveform import Failure  # noqa: E402

USAGE = ("usage: bank_shift.py --corner CORNER [--header FILE] [--netlists DIR] [--schematic FILE] "
         "[--work DIR]")
UNITS = ("dco_unit_coarse", "dco_unit_fine", "dco_fixed")
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def options(argv):
    values = {"--corner": "", "--header": "", "--netlists": "build/signoff/dco/netlists",
              "--schematic": "build/netlist/dco_core.spice", "--work": "build/bank_shift"}
    while argv:
        if argv[0] not in values or len(argv) < 2:
            raise Failure(USAGE)
        values[argv[0]] = argv[1]
        argv = argv[2:]
    if not values["--corner"]:
        raise Failure(USAGE)
    return values


# The header that signoff writes for the banks bench at this corner
def corner_header(corner, work):
    done = subprocess.run(["signoff", "sim", "signoff/dco.toml", "banks", "--corner", corner], cwd=ROOT,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    header = os.path.join(ROOT, "build", "signoff", "dco.sim.banks", "spec", "banks", corner, "header.spice")
    if done.returncode != 0 or not os.path.isfile(header):
        raise Failure(f"signoff sim of the banks bench at {corner} failed:\n{done.stdout}")
    kept = os.path.join(work, f"header_{corner}.spice")
    shutil.copyfile(header, kept)
    return kept


# The schematic's dco_banks over the units as each was extracted alone
def units_netlist(schematic, netlists, path):
    found = banks.subcircuits(schematic)
    banks.bank_ports(schematic, found)
    parts = [f"* {banks.CELL} of {schematic} over the units extracted alone"]
    for unit in UNITS:
        extracted = banks.subcircuits(os.path.join(netlists, unit + ".spice"))
        if unit not in extracted:
            raise Failure(f"{netlists}/{unit}.spice has no subcircuit {unit}")
        if [port.upper() for port in extracted[unit][1]] != [port.upper() for port in found[unit][1]]:
            raise Failure(f"{netlists}/{unit}.spice: the ports of {unit} differ from the schematic's")
        parts.append("\n".join(extracted[unit][2]))
    parts.append("\n".join(found[banks.CELL][2]))
    with open(path, "w") as handle:
        handle.write("\n".join(parts) + "\n")
    return path


def bench(folder, header, netlist, reference, corner):
    os.makedirs(folder, exist_ok=True)
    environment = dict(os.environ, SIGNOFF_DIR=folder, SIGNOFF_HEADER=header, SIGNOFF_NETLIST=netlist,
                       SIGNOFF_CORNER=corner)
    done = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "banks.py"), "--schematic", reference],
                          cwd=ROOT, env=environment, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if done.returncode != 0:
        raise Failure(f"the banks bench failed in {folder}:\n{done.stdout}")
    figures = {}
    for line in done.stdout.strip().split("\n"):
        match = FIGURE.match(line)
        if not match:
            raise Failure(f"the banks bench printed a line that is not a figure: {line}")
        figures[match.group(1)] = float(match.group(2))
    return figures


def main(argv):
    values = options(argv)
    corner = values["--corner"]
    work = os.path.abspath(os.path.join(ROOT, values["--work"], corner))
    os.makedirs(work, exist_ok=True)
    netlists = os.path.join(ROOT, values["--netlists"])
    schematic = os.path.join(ROOT, values["--schematic"])
    extracted = os.path.join(netlists, banks.CELL + ".spice")
    if not os.path.isfile(extracted):
        raise Failure(f"no extracted bank at {extracted}; run signoff run signoff/dco.toml --only pex first")
    header = values["--header"] or corner_header(corner, work)
    units = units_netlist(schematic, netlists, os.path.join(work, "units.spice"))

    # The units' share against the schematic, then the bank's own wiring against the units
    share = bench(os.path.join(work, "units"), header, units, schematic, corner)
    wiring = bench(os.path.join(work, "wiring"), header, extracted, units, corner)
    for state in banks.STATES:
        print(f"units_{state}_ff = {share[state + '_shift_ff']:.2f}")
        print(f"wiring_{state}_ff = {wiring[state + '_shift_ff']:.2f}")
        print(f"total_{state}_ff = {share[state + '_shift_ff'] + wiring[state + '_shift_ff']:.2f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except Failure as failure:
        print(f"bank_shift: {failure}", file=sys.stderr)
        sys.exit(1)
