#!/usr/bin/env python3
import argparse
import math
import os
import sys

# Keep numpy's BLAS to one thread, so that parallel test workers share the machine fairly
for name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(name, "1")

import numpy as np  # noqa: E402
from neumann import (NUMBER, InputError, Parser, corner_temperature, kit_path,  # noqa: E402
                     layer_stack, positive_integer, read_path, read_straps, sheet_at, sheet_list,
                     strap_pieces)

MU0_OVER_4PI = 1e-4  # nH per um
GRADING = 0.8  # share of the cosine in the cell spacing, the rest uniform
NEAR = 10.0  # exact mean distance below this many cell sizes, centre distance beyond
CHUNK = 512  # rows of the inductance matrix filled at a time


# CROSS-SECTION
def graded_edges(low, high, count):
    # Cells shrink toward both ends, where skin and edge currents crowd
    s = np.linspace(0.0, 1.0, count + 1)
    share = (1 - GRADING) * s + GRADING * (1 - np.cos(np.pi * s)) / 2
    edges = low + (high - low) * share
    edges[0], edges[-1] = low, high
    return edges


def cells(width, bottom, thickness, across, through, centre):
    # Centre and size of each cell, across the width by through the thickness
    u_edges = graded_edges(centre - width / 2, centre + width / 2, across)
    z_edges = graded_edges(bottom, bottom + thickness, through)
    u = (u_edges[:-1] + u_edges[1:]) / 2
    z = (z_edges[:-1] + z_edges[1:]) / 2
    du = np.diff(u_edges)
    dz = np.diff(z_edges)
    grids = np.meshgrid(u, z, indexing="ij"), np.meshgrid(du, dz, indexing="ij")
    return tuple(grid.ravel() for pair in grids for grid in pair)


def round_cells(radius, count):
    # Square cells of a count x count grid over the diameter, kept where the centre is inside
    size = 2 * radius / count
    centres = -radius + size * (np.arange(count) + 0.5)
    u, z = (grid.ravel() for grid in np.meshgrid(centres, centres, indexing="ij"))
    inside = np.hypot(u, z) < radius
    u, z = u[inside], z[inside]
    return u, z, np.full(u.size, size), np.full(u.size, size)


# GEOMETRIC MEAN DISTANCE
def corner_function(x, y):
    # Fourth antiderivative of ln r, twice in x and twice in y, even in both
    x, y = np.abs(x), np.abs(y)
    square = x * x + y * y
    log = np.log(np.where(square > 0, square, 1.0))
    return ((-x ** 4 / 48 + x * x * y * y / 8 - y ** 4 / 48) * log
            + (x ** 3 * y * np.arctan2(y, x) + x * y ** 3 * np.arctan2(x, y)) / 6
            - 25 * x * x * y * y / 48)


def log_gmd(u1, z1, du1, dz1, u2, z2, du2, dz2):
    # ln of the geometric mean distance of two parallel rectangles, exact
    total = 0.0
    for su, (p, q) in ((1, (du1 / 2, -du2 / 2)), (-1, (-du1 / 2, -du2 / 2)),
                       (-1, (du1 / 2, du2 / 2)), (1, (-du1 / 2, du2 / 2))):
        x = u1 - u2 + p - q
        for sz, (r, s) in ((1, (dz1 / 2, -dz2 / 2)), (-1, (-dz1 / 2, -dz2 / 2)),
                           (-1, (dz1 / 2, dz2 / 2)), (1, (-dz1 / 2, dz2 / 2))):
            total = total + su * sz * corner_function(x, z1 - z2 + r - s)
    return total / (du1 * dz1 * du2 * dz2)


def distances(u, z, du, dz):
    # Pairwise distance of cells, exact mean distance for near pairs
    centre = np.hypot(u[:, None] - u[None, :], z[:, None] - z[None, :])
    size = np.maximum(du, dz)
    near = centre < NEAR * np.maximum(size[:, None], size[None, :])
    i, j = np.nonzero(near)
    result = centre.copy()
    result[i, j] = np.exp(log_gmd(u[i], z[i], du[i], dz[i], u[j], z[j], du[j], dz[j]))
    return result


# PARTIAL INDUCTANCE
def grover(u, d):
    return u * np.arcsinh(u / d) - np.sqrt(u * u + d * d)


def partial_inductance(start, end, distance):
    # nH, filaments along one axis spanning [start, end], signs left to the caller
    n = start.size
    result = np.empty((n, n))
    for low in range(0, n, CHUNK):
        rows = slice(low, min(n, low + CHUNK))
        d = distance[rows]
        a1, a2 = start[rows, None], end[rows, None]
        b1, b2 = start[None, :], end[None, :]
        result[rows] = MU0_OVER_4PI * (grover(a2 - b1, d) - grover(a1 - b1, d)
                                       - grover(a2 - b2, d) + grover(a1 - b2, d))
    return result


# WINDING
# STRAP
def strapped(segments, straps):
    # Segments cut where a strap's rectangle holds their centre line. A strapped stretch of met5
    # gets a met4 twin under it; the two share an owner, so their filaments are all in parallel.
    # Every other stretch is an owner of its own, and owners are in series.
    out = []
    owner = 0
    for segment in segments:
        axis, sign, _, _, centre, width, layer = segment
        for lo, hi, twin in strap_pieces(segment, straps):
            out.append((axis, sign, lo, hi, centre, width, layer, owner))
            if twin:
                out.append((axis, sign, lo, hi, centre, width, "met4", owner))
            owner += 1
    return out


class Block:
    # Filaments of every segment along one axis, and the matrices that do not change with frequency
    def __init__(self, segments, stack, across, through):
        self.segments = segments
        keys = sorted({(s[4], s[5], s[6]) for s in segments})
        sections = {}
        for key in keys:
            centre, width, layer = key
            bottom, thickness = stack[layer]
            sections[key] = cells(width, bottom, thickness, across, through, centre)
        per = across * through

        # Cells of every cross-section once, then one row of cells a filament
        u, z, du, dz = (np.concatenate([sections[key][k] for key in keys]) for k in range(4))
        cell_distance = distances(u, z, du, dz)
        first = {key: per * k for k, key in enumerate(keys)}
        index = np.concatenate([first[(s[4], s[5], s[6])] + np.arange(per) for s in segments])
        start = np.repeat([s[2] for s in segments], per)
        end = np.repeat([s[3] for s in segments], per)
        sign = np.repeat([float(s[1]) for s in segments], per)
        inductance = partial_inductance(start, end, cell_distance[np.ix_(index, index)])
        self.inductance = inductance * sign[:, None] * sign[None, :]
        self.length = end - start
        self.area = du[index] * dz[index]
        self.layer = np.repeat([s[6] for s in segments], per)
        owners = sorted({s[7] for s in segments})
        rank = {key: k for k, key in enumerate(owners)}
        self.owners = len(owners)
        self.owner = np.repeat([rank[s[7]] for s in segments], per)

    def impedance(self, rho, omega):
        # Ohm, series impedance of the segments of this block, all carrying the same current
        resistance = np.array([rho[layer] for layer in self.layer]) * self.length / self.area
        if not np.isfinite(resistance).all():
            # LAPACK gives no defined answer on an infinite entry, so the result is marked instead
            return complex(math.nan, math.nan)
        matrix = self.inductance * (1j * omega * 1e-9)
        matrix[np.diag_indices_from(matrix)] += resistance
        incidence = np.zeros((self.owner.size, self.owners))
        incidence[np.arange(self.owner.size), self.owner] = 1.0
        admittance = incidence.T @ np.linalg.solve(matrix, incidence)
        return np.sum(np.linalg.inv(admittance))


def blocks(segments, stack, across, through):
    return [Block([s for s in segments if s[0] == axis], stack, across, through)
            for axis in (0, 1) if any(s[0] == axis for s in segments)]


def dc_resistance(segments, sheets):
    # Layers of one owner are in parallel, owners in series
    conductance = {}
    for s in segments:
        conductance[s[7]] = conductance.get(s[7], 0.0) + s[5] / ((s[3] - s[2]) * sheets[s[6]])
    return sum(1 / g for g in conductance.values())


# COMMAND LINE
def positive_number(text):
    if not NUMBER.match(text) or not 0 < float(text) < math.inf:
        raise argparse.ArgumentTypeError(f"not a positive number: '{text}'")
    return float(text)


def check(value, where, what):
    if not math.isfinite(value):
        raise InputError(f"{where}: {what} is not finite ({value})")
    return value


def solve_winding(options):
    stack = layer_stack(kit_path(options.tech, "--tech", "magic", "PDK.tech"))
    segments = strapped(read_path(options.geometry), read_straps(options.geometry))
    if options.sheet is not None:
        if options.at:
            raise InputError("--sheet sets the sheet resistance, so --at has no use")
        points = [(None, None, options.sheet)]
        missing = sorted({s[6] for s in segments} - set(options.sheet))
        if missing:
            raise InputError(f"--sheet gives no value for {missing[0]}")
    else:
        models = kit_path(options.models, "--models", "combined", "continuous")
        points = [(corner, temp, sheet_at(models, corner, temp))
                  for corner, temp in options.at or [("nom", 27.0)]]

    parts = blocks(segments, stack, options.across, options.through)
    lines = []
    for corner, temp, sheets in points:
        rho = {layer: sheet * stack[layer][1] for layer, sheet in sheets.items()}
        label = "" if corner is None else f"corner={corner} temp={temp:g} "
        where = f"{options.geometry} {label}".strip()
        rdc = check(dc_resistance(segments, sheets), where, "DC resistance")
        for frequency in options.freq:
            omega = 2 * math.pi * frequency
            point = f"{where} f_hz={frequency:g}"
            try:
                total = sum(part.impedance(rho, omega) for part in parts)
            except np.linalg.LinAlgError:
                raise InputError(f"{point}: the filament impedance matrix is singular")
            r = check(total.real, point, "resistance")
            l_nh = check(total.imag / omega * 1e9, point, "inductance")
            lines.append(f"{label}f_hz={frequency:.6g} rdc_ohm={rdc:.7g} r_ohm={r:.7g} "
                         f"l_nh={l_nh:.7g}")
    return lines


def solve_round_wire(options):
    # One straight round wire along x, rho in ohm m, sizes in um
    if options.rho is None or options.length is None:
        raise InputError("--round-wire needs --length and --rho")
    u, z, du, dz = round_cells(options.round_wire, options.across)
    length = options.length
    start, end = np.zeros(u.size), np.full(u.size, length)
    inductance = partial_inductance(start, end, distances(u, z, du, dz))
    resistance = options.rho * 1e6 * length / (du * dz)
    rdc = check(1 / np.sum(1 / resistance), "round wire", "DC resistance")
    lines = []
    for frequency in options.freq:
        omega = 2 * math.pi * frequency
        matrix = inductance * (1j * omega * 1e-9)
        matrix[np.diag_indices_from(matrix)] += resistance
        where = f"round wire f_hz={frequency:g}"
        try:
            total = 1 / np.sum(np.linalg.solve(matrix, np.ones(u.size)))
        except np.linalg.LinAlgError:
            raise InputError(f"{where}: the filament impedance matrix is singular")
        r = check(total.real, where, "resistance")
        l_nh = check(total.imag / omega * 1e9, where, "inductance")
        lines.append(f"f_hz={frequency:.6g} rdc_ohm={rdc:.7g} r_ohm={r:.7g} l_nh={l_nh:.7g}")
    return lines


def main(argv):
    parser = Parser(prog="peec.py",
                    description="AC series resistance and inductance P to N of a pespiral geometry "
                                "by a filament (PEEC) solve.")
    parser.add_argument("geometry", nargs="?")
    parser.add_argument("--freq", type=positive_number, action="append", required=True,
                        help="frequency in Hz, repeatable")
    parser.add_argument("--at", type=corner_temperature, action="append",
                        help="CORNER:TEMP, corner nom, high or low and temperature in C (nom:27)")
    parser.add_argument("--across", type=positive_integer,
                        help="filaments across the width (16), or across the round wire (40)")
    parser.add_argument("--through", type=positive_integer, default=4,
                        help="filaments through the thickness (4)")
    parser.add_argument("--tech", help="Magic technology file (default from PDK_ROOT and PDK)")
    parser.add_argument("--models", help="folder of the kit's resistor SPICE files")
    parser.add_argument("--sheet", type=sheet_list,
                        help="met5=OHM,met4=OHM at every temperature, in place of the kit")
    parser.add_argument("--round-wire", type=positive_number, metavar="RADIUS_UM",
                        help="solve one straight round wire of this radius instead")
    parser.add_argument("--length", type=positive_number, help="round wire length, um")
    parser.add_argument("--rho", type=positive_number, help="round wire resistivity, ohm m")
    options = parser.parse_args(argv)

    # Lines are printed only once every point has solved, so a failure leaves stdout empty
    with np.errstate(all="ignore"):
        if options.round_wire is not None:
            unused = [label for name, label in (("geometry", "geometry file"), ("at", "--at"),
                                                ("sheet", "--sheet"), ("tech", "--tech"),
                                                ("models", "--models"))
                      if getattr(options, name) is not None]
            if unused:
                raise InputError(f"--round-wire takes no {unused[0]}")
            options.across = options.across or 40
            lines = solve_round_wire(options)
        else:
            if options.geometry is None:
                raise InputError("no geometry file given")
            if options.length is not None or options.rho is not None:
                raise InputError("--length and --rho go with --round-wire only")
            options.across = options.across or 16
            lines = solve_winding(options)
    print("\n".join(lines))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except InputError as error:
        print(f"peec: {error}", file=sys.stderr)
        sys.exit(1)
