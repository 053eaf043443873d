#!/usr/bin/env python3
import argparse
import math
import os
import re
import sys

# Keep numpy's BLAS to one thread, so that parallel test workers share the machine fairly
for name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(name, "1")

import numpy as np  # noqa: E402

MU0_OVER_4PI = 1e-4  # nH per um
GRADING = 0.25  # ratio of neighbouring cells toward a split
LAYERS = {"met5": "allm5", "met4": "allm4"}
KIT_LAYERS = {"met5": "m5", "met4": "m4"}
CORNERS = ("nom", "high", "low")
DIRECTIONS = {"+x": (0, 1), "-x": (0, -1), "+y": (1, 1), "-y": (1, -1)}
FIELDS = {"param": 3, "inner_um": 2, "box": 5, "seg": 11, "via": 7, "guard": 5, "port": 5,
          "strap": 7, "shield": 6}
NUMERIC = {"inner_um": (1,), "box": (1, 2, 3, 4), "seg": (3, 4, 5, 6, 7), "via": (2, 3, 4, 5),
           "guard": (1, 2, 3, 4), "port": (3, 4), "strap": (2, 3, 4, 5), "shield": (2, 3, 4, 5)}
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


class InputError(Exception):
    pass


def read_text(path, what):
    try:
        with open(path, encoding="ascii") as handle:
            return handle.read().split("\n")
    except UnicodeDecodeError:
        raise InputError(f"{what} {path} is not a text file")
    except OSError as error:
        raise InputError(f"cannot read the {what} {path}: {error.strerror}")


# TECHNOLOGY FILE
def logical_lines(path):
    raw = read_text(path, "technology file")
    lines = []
    pending = ""
    for line in raw:
        line = line.strip()
        if line.startswith("#"):
            continue
        if line.endswith("\\"):
            pending += line[:-1] + " "
            continue
        lines.append((pending + line).split())
        pending = ""
    return lines


def layer_stack(path):
    # Bottom and thickness in um, from extract style ngspice, default variant only
    lines = logical_lines(path)
    starts = [index for index, words in enumerate(lines) if words == ["extract"]]
    if not starts:
        raise InputError(f"{path}: no extract section")
    found = {}
    in_style = False
    seen_style = False
    active = True
    for words in lines[starts[0] + 1:]:
        if words == ["end"]:
            break
        if not words:
            continue
        if words[0] == "style":
            in_style = len(words) > 1 and words[1] == "ngspice"
            seen_style = seen_style or in_style
            active = True
        elif words[0] == "variants":
            variants = "".join(words[1:])
            active = variants == "*" or "()" in variants.split(",")
        elif words[0] == "height" and in_style and active:
            if len(words) != 4 or not (NUMBER.match(words[2]) and NUMBER.match(words[3])):
                raise InputError(f"{path}: garbled height line: {' '.join(words)}")
            for name in words[1].split(","):
                found[name] = (float(words[2]), float(words[3]))
    if not seen_style:
        raise InputError(f"{path}: no style ngspice in the extract section")
    stack = {}
    for layer, name in LAYERS.items():
        if name not in found:
            raise InputError(f"{path}: no height for {name} in extract style ngspice")
        bottom, thickness = found[name]
        if thickness <= 0:
            raise InputError(f"{path}: thickness of {name} is not positive")
        stack[layer] = (bottom, thickness)
    return stack


# KIT RESISTOR MODELS
def sheet_resistance(folder, corner):
    # Ohm per square at tref, base plus the corner delta (corner_factor is 1 in the corner files)
    path = os.path.join(folder, f"parameters_res_{corner}.spice")
    values = {}
    for number, line in enumerate(read_text(path, "resistor parameters"), start=1):
        text = line.strip()
        found = re.match(r"^\.param\s+sw_sky130_fd_pr__res_generic_(m[45])_rs\s*=(.*)$", text)
        if not found or found.group(1) in values:
            continue

        # The m4 line goes on with a Monte Carlo term after the braces, which is left out
        value = re.match(r"^\s*\{\s*(\S+?)\s*\+\s*corner_factor\s*\*\s*(\S+?)\s*\}\s*(\+.*)?$",
                         found.group(2))
        if not value or not (NUMBER.match(value.group(1)) and NUMBER.match(value.group(2))):
            raise InputError(f"{path}:{number}: garbled sheet resistance: {text}")
        values[found.group(1)] = float(value.group(1)) + float(value.group(2))
    result = {}
    for layer, name in KIT_LAYERS.items():
        key = f"sw_sky130_fd_pr__res_generic_{name}_rs"
        if name not in values:
            raise InputError(f"{path}: no {key}")
        result[layer] = values[name]
    return result


def temperature_terms(folder):
    # tc1, tc2 and tref of each layer's res_generic model
    path = os.path.join(folder, "models_resistors.spice")
    values = {}
    for number, line in enumerate(read_text(path, "resistor models"), start=1):
        text = line.strip()
        where = f"{path}:{number}"
        found = re.match(r"^\.param\s+(tc[12]sky130_fd_pr__res_generic_m[45])\s*=\s*(.*)$", text)
        if found:
            if not NUMBER.match(found.group(2)):
                raise InputError(f"{where}: garbled temperature coefficient: {text}")
            values.setdefault(found.group(1), float(found.group(2)))
            continue
        found = re.match(r"^\.model\s+(sky130_fd_pr__res_generic_m[45])\s+r\s", text)
        if found:
            tref = re.search(r"\stref\s*=\s*(\S+)", text)
            if not tref or not NUMBER.match(tref.group(1)):
                raise InputError(f"{where}: garbled tref: {text}")
            values.setdefault(found.group(1), float(tref.group(1)))
    terms = {}
    for layer, name in KIT_LAYERS.items():
        model = f"sky130_fd_pr__res_generic_{name}"
        for key in ("tc1" + model, "tc2" + model):
            if key not in values:
                raise InputError(f"{path}: no {key}")
        if model not in values:
            raise InputError(f"{path}: no .model {model} with a tref")
        terms[layer] = (values["tc1" + model], values["tc2" + model], values[model])
    return terms


def sheet_at(folder, corner, temp):
    sheets = sheet_resistance(folder, corner)
    terms = temperature_terms(folder)
    result = {}
    for layer, rsh in sheets.items():
        tc1, tc2, tref = terms[layer]
        step = temp - tref
        result[layer] = rsh * (1 + tc1 * step + tc2 * step * step)
    return result


# GEOMETRY FILE
def read_path(path):
    # Wire and marker segments as (axis, sign, low, high, across, width, layer)
    lines = read_text(path, "geometry")
    if lines[0].strip() != "pespiral-geometry 1":
        raise InputError(f"{path}:1: not a pespiral geometry file")
    segments = []
    for number, line in enumerate(lines[1:], start=2):
        where = f"{path}:{number}"
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        key = words[0]
        if key not in FIELDS:
            raise InputError(f"{where}: unknown record '{key}'")
        want = FIELDS[key] + (2 if key == "seg" and words[1:2] == ["marker"] else 0)
        if len(words) != want:
            raise InputError(f"{where}: {key} needs {want} fields, has {len(words)}")
        for index in NUMERIC.get(key, ()):
            if not NUMBER.match(words[index]):
                raise InputError(f"{where}: field {index + 1} is not a number: {line.strip()}")
        if key == "seg":
            segment = read_segment(words, where)
            if segment is not None:
                segments.append(segment)
    if not segments:
        raise InputError(f"{path}: no wire or marker segments, so there is no path from P to N")
    return segments


def read_straps(path):
    # Rectangles (x1, y1, x2, y2) of the met4 strap under the winding. read_path has already held
    # every strap record to its field count and numbers.
    straps = []
    for number, line in enumerate(read_text(path, "geometry")[1:], start=2):
        words = line.split()
        if not words or words[0] != "strap":
            continue
        where = f"{path}:{number}"
        if words[1] != "met4":
            raise InputError(f"{where}: a strap on {words[1]}, not on met4")
        x1, y1, x2, y2 = (float(w) for w in words[2:6])
        if x1 >= x2 or y1 >= y2:
            raise InputError(f"{where}: strap rectangle has no area: {line.strip()}")
        straps.append((x1, y1, x2, y2))
    return straps


def read_segment(words, where):
    kind, layer = words[1], words[2]
    if kind not in ("wire", "marker", "tap"):
        raise InputError(f"{where}: unknown segment kind '{kind}'")
    if layer not in LAYERS:
        raise InputError(f"{where}: unknown layer '{layer}'")
    if words[8] not in DIRECTIONS:
        raise InputError(f"{where}: unknown direction '{words[8]}'")
    width, x1, y1, x2, y2 = (float(word) for word in words[3:8])
    if width <= 0:
        raise InputError(f"{where}: width is not positive")
    axis, sign = DIRECTIONS[words[8]]
    start, end = ((x1, x2), (y1, y2))[axis]
    across = ((y1, y2), (x1, x2))[axis]
    if abs(across[0] - across[1]) > 1e-9 or sign * (end - start) <= 0:
        raise InputError(f"{where}: direction {words[8]} does not match the end points")
    if kind == "tap":
        return None
    return (axis, sign, min(start, end), max(start, end), across[0], width, layer)


# STRAP
def strap_pieces(segment, straps):
    # Stretches (low, high, strapped) of a segment, cut where a strap rectangle holds its centre
    axis, _, low, high, centre, _, layer = segment
    covered = []
    if layer == "met5":
        for x1, y1, x2, y2 in straps:
            lo, hi, k1, k2 = (x1, x2, y1, y2) if axis == 0 else (y1, y2, x1, x2)
            if k1 < centre < k2 and hi > low and lo < high:
                covered.append((max(lo, low), min(hi, high)))
    reach = low
    pieces = []
    for lo, hi in sorted(covered):
        if hi <= reach + 1e-9:
            continue
        if lo > reach + 1e-9:
            pieces.append((reach, lo, False))
        pieces.append((max(lo, reach), hi, True))
        reach = hi
    if high > reach + 1e-9:
        pieces.append((reach, high, False))
    return pieces


def layer_shares(sheets):
    # Current of a strapped stretch in each layer at DC, by sheet conductance
    for layer in KIT_LAYERS:
        if layer not in sheets:
            raise InputError(f"--sheet gives no value for {layer}")
        if not 0 < sheets[layer] < math.inf:
            raise InputError(f"sheet resistance of {layer} is {sheets[layer]:g} ohm, not positive")
    conductance = {layer: 1 / sheets[layer] for layer in KIT_LAYERS}
    total = sum(conductance.values())
    shares = {layer: g / total for layer, g in conductance.items()}
    if not all(math.isfinite(share) for share in shares.values()):
        raise InputError("the sheets of met5 and met4 give no finite split of the current")
    return shares


def strapped(segments, straps, shares):
    # Segments as (axis, sign, low, high, across, width, layer, share of the current). A strapped
    # stretch of met5 gets a met4 twin under it, and the two split the current by shares.
    out = []
    for segment in segments:
        axis, sign, _, _, centre, width, layer = segment
        for low, high, twin in strap_pieces(segment, straps):
            if not twin:
                out.append((axis, sign, low, high, centre, width, layer, 1.0))
                continue
            for name in ("met5", "met4"):
                out.append((axis, sign, low, high, centre, width, name, shares[name]))
    return out


# FILAMENTS
def filaments(segment, stack, across_count, through_count):
    width, layer = segment[5], segment[6]
    bottom, thickness = stack[layer]
    cell_width = width / across_count
    cell_thickness = thickness / through_count
    u = segment[4] - width / 2 + cell_width * (np.arange(across_count) + 0.5)
    z = bottom + cell_thickness * (np.arange(through_count) + 0.5)
    u, z = (grid.ravel() for grid in np.meshgrid(u, z, indexing="ij"))

    # A filament with itself, or a coincident filament of a collinear segment, takes the
    # geometric mean distance of its own sub-rectangle, 0.2235 (a + b), in place of zero.
    own = 0.2235 * (cell_width + cell_thickness)
    return u, z, own


# QUADRATURE
def graded_nodes(low, high, breaks, scale, rule, ratio):
    # The integrand peaks within about one filament distance of a split, so the cells shrink
    # geometrically toward every split until they are no wider than half that distance.
    points = sorted({low, high} | {b for b in breaks if low < b < high})
    nodes, weights = [], []
    for p, q in zip(points[:-1], points[1:]):
        half = (q - p) / 2
        if half <= 1e-12:
            continue
        levels = 0
        if half > scale:
            levels = math.ceil(math.log(half / scale) / math.log(1 / ratio))
        steps = np.concatenate(([0.0], ratio ** np.arange(levels, -1, -1.0)))
        edges = np.concatenate((p + half * steps, (q - half * steps[::-1])[1:]))
        left, right = edges[:-1], edges[1:]
        centre = (left + right) / 2
        size = (right - left) / 2
        nodes.append((centre[:, None] + size[:, None] * rule[0][None, :]).ravel())
        weights.append((size[:, None] * rule[1][None, :]).ravel())
    return np.concatenate(nodes), np.concatenate(weights)


def mutual(first, second, bundles, rule, ratio):
    # Mean over filament pairs, the filaments of a segment sharing its current equally
    u1, z1, own1 = bundles[first]
    u2, z2, own2 = bundles[second]
    distance = np.hypot(u1[:, None] - u2[None, :], z1[:, None] - z2[None, :])
    distance[distance < 1e-9] = (own1 + own2) / 2
    values, counts = np.unique(np.round(distance, 9), return_counts=True)

    # Inner integral along the second filament by the antiderivative of 1/r, outer by quadrature
    low1, high1 = first[2:4]
    low2, high2 = second[2:4]
    x, w = graded_nodes(low1, high1, (low2, high2), values[0] / 2, rule, ratio)
    inner = (np.arcsinh((high2 - x)[None, :] / values[:, None])
             - np.arcsinh((low2 - x)[None, :] / values[:, None]))
    total = counts @ (inner @ w)
    return MU0_OVER_4PI * total / (len(u1) * len(u2))


def inductance(segments, stack, across_count, through_count, order, ratio):
    rule = np.polynomial.legendre.leggauss(order)
    bundles = {segment: filaments(segment, stack, across_count, through_count)
               for segment in set(segments)}
    result = 0.0
    for i, first in enumerate(segments):
        for j in range(i, len(segments)):
            second = segments[j]
            if second[0] != first[0]:
                continue
            weight = first[1] * second[1] * first[7] * second[7]
            term = weight * mutual(first, second, bundles, rule, ratio)
            result += term if j == i else 2 * term
    return result


# COMMAND LINE
class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise InputError(message)


def positive_integer(text):
    if not re.match(r"^[0-9]+$", text) or int(text) < 1:
        raise argparse.ArgumentTypeError(f"not a positive whole number: '{text}'")
    return int(text)


def corner_temperature(text):
    corner, _, temp = text.partition(":")
    if corner not in CORNERS:
        raise argparse.ArgumentTypeError(f"corner '{corner}' is not one of {', '.join(CORNERS)}")
    if not NUMBER.match(temp) or not math.isfinite(float(temp)):
        raise argparse.ArgumentTypeError(f"temperature '{temp}' is not a number")
    return corner, float(temp)


def sheet_list(text):
    sheets = {}
    for item in text.split(","):
        layer, _, value = item.partition("=")
        if layer not in KIT_LAYERS or not NUMBER.match(value) or float(value) < 0:
            raise argparse.ArgumentTypeError(f"not LAYER=OHM with LAYER met5 or met4: '{item}'")
        sheets[layer] = float(value)
    return sheets


def kit_path(given, option, *parts):
    if given is not None:
        return given
    root, pdk = os.environ.get("PDK_ROOT", ""), os.environ.get("PDK", "")
    if not root or not pdk:
        raise InputError(f"PDK_ROOT and PDK must be set, or {option} given")
    return os.path.join(root, pdk, "libs.tech", *(part.replace("PDK", pdk) for part in parts))


def strap_sheets(options):
    # Sheet resistances from --sheet, or the kit's resistor models at one corner and temperature
    if options.sheet is not None:
        return options.sheet
    corner, temp = options.at or ("nom", 27.0)
    return sheet_at(kit_path(options.models, "--models", "combined", "continuous"), corner, temp)


def main(argv):
    parser = Parser(prog="neumann.py",
                    description="Inductance P to N of a pespiral geometry by the Neumann integral.")
    parser.add_argument("geometry")
    parser.add_argument("--across", type=positive_integer, default=6,
                        help="filaments across the width (6)")
    parser.add_argument("--through", type=positive_integer, default=3,
                        help="filaments through the thickness (3)")
    parser.add_argument("--order", type=positive_integer, default=8, help="Gauss points a cell (8)")
    parser.add_argument("--tech", help="Magic technology file (default from PDK_ROOT and PDK)")
    parser.add_argument("--at", type=corner_temperature,
                        help="CORNER:TEMP of the strap's current split, corner nom, high or low "
                             "and temperature in C (nom:27)")
    parser.add_argument("--models", help="folder of the kit's resistor SPICE files")
    parser.add_argument("--sheet", type=sheet_list,
                        help="met5=OHM,met4=OHM for the strap's current split, in place of the kit")
    options = parser.parse_args(argv)
    if options.sheet is not None and options.at is not None:
        raise InputError("--sheet sets the sheet resistance, so --at has no use")

    # A bare winding needs no sheets, so the kit's resistor files are read only for a strapped one
    stack = layer_stack(kit_path(options.tech, "--tech", "magic", "PDK.tech"))
    segments = read_path(options.geometry)
    straps = read_straps(options.geometry)
    shares = layer_shares(strap_sheets(options)) if straps else None
    segments = strapped(segments, straps, shares)
    value = inductance(segments, stack, options.across, options.through, options.order, GRADING)
    if not math.isfinite(value) or value <= 0:
        raise InputError(f"{options.geometry}: inductance came out as {value}")
    print(f"L_nH = {value:.6f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except InputError as error:
        print(f"neumann: {error}", file=sys.stderr)
        sys.exit(1)
