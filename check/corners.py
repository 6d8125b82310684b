#!/usr/bin/env python3
# Corner abutment check

import argparse
import collections
import itertools
import math
import os
import re
import subprocess
import sys
import time
import tomllib
import xml.etree.ElementTree as ElementTree

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TOP = "corners"
SPACING = 10.0
MARGIN = 1.0
DECK = "sky130A/libs.tech/klayout/drc/sky130A_mr.drc"
IMPLANT_RULES = ("nsdm.1", "nsdm.2", "psdm.1", "psdm.2")

# A window holds a cell's shapes within this distance of a corner, inside the cell and past its edges. The widest
# spacing the kit's deck checks between layers of a row cell is nwell.2a (1.27 um), and nwell reaches 0.19 um past
# a cell edge, so shapes of two diagonal cells closer than that both lie within 1.46 um of the junction.
SIDE = 1.5

# Limit how far a cell may draw past its own edges, so that its windows still hold every shape that the deck
# spaces from a diagonal neighbour: nwell by SIDE less its 1.27 um spacing, any other layer by SIDE less 1.0 um,
# above the 0.38 um implant spacing, the widest among the other layers of a row cell
NWELL = (64, 20)
OVERHANG = {NWELL: SIDE - 1.27}
OVERHANG_OTHER = SIDE - 1.0

# List the row orientations at each shared rail, lower row first
RAILS = (
    ("PHI", (("N", "FN"), ("FS", "S"))),
    ("PHIB", (("FS", "S"), ("N", "FN"))),
)

# Map each orientation to a KLayout code and a shift of one cell width or height
ORIENTATIONS = {
    "N": (db.Trans.R0, 0, 0),
    "FS": (db.Trans.M0, 0, 1),
    "FN": (db.Trans.M90, 1, 0),
    "S": (db.Trans.R180, 1, 1),
}

# Name each corner by its offset in cell widths and heights
CORNERS = {
    "lower-left": (0, 0),
    "lower-right": (1, 0),
    "upper-left": (0, 1),
    "upper-right": (1, 1),
}

# Give each place of a quad its row and the corner of its cell that meets the junction
POSITIONS = (
    ("lower-left", 0, "upper-right"),
    ("lower-right", 0, "upper-left"),
    ("upper-left", 1, "lower-right"),
    ("upper-right", 1, "lower-left"),
)

Window = collections.namedtuple("Window", "shapes holders")
Quad = collections.namedtuple("Quad", "index rail windows junction box")


class CheckError(Exception):
    pass


def say(text):
    print(text, flush=True)


def row_cells(config):
    try:
        with open(config, "rb") as stream:
            library = tomllib.load(stream)["library"]
        cells = library["cells"]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise CheckError(f"no row cells in {config}: {error}")
    if not isinstance(cells, list) or not cells or not all(isinstance(cell, str) and cell for cell in cells):
        raise CheckError(f"no row cells in {config}")
    return cells


def lef_size(path, cell):
    if not os.path.isfile(path):
        raise CheckError(f"missing LEF {path}")
    with open(path) as stream:
        text = stream.read()
    macro = re.search(rf"^\s*MACRO\s+{re.escape(cell)}\s*$(.*?)^\s*END\s+{re.escape(cell)}\s*$",
                      text, re.MULTILINE | re.DOTALL)
    if not macro:
        raise CheckError(f"no MACRO {cell} in {path}")
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", macro.group(1), re.MULTILINE)
    try:
        width, height = float(size.group(1)), float(size.group(2))
    except (AttributeError, ValueError):
        raise CheckError(f"no SIZE for {cell} in {path}")
    if not (width > 0 and height > 0):
        raise CheckError(f"SIZE {width} BY {height} for {cell} in {path}")
    return width, height


def read_cell(path, cell):
    if not os.path.isfile(path):
        raise CheckError(f"missing GDS {path}")

    # Read each file into a layout of its own, since Magic repeats subcell names across files
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CheckError(f"unreadable GDS {path}: {error}")
    tops = [top.name for top in layout.top_cells()]
    if tops != [cell]:
        raise CheckError(f"GDS {path} has top cells {tops}, expected [{cell}]")
    if abs(layout.dbu - 0.001) > 1e-9:
        raise CheckError(f"GDS {path}: database unit {layout.dbu}, expected 0.001")
    return layout


def check_overhang(layout, cell, width, height):
    top = layout.top_cell()
    for index in layout.layer_indexes():
        region = db.Region(top.begin_shapes_rec(index))
        if region.is_empty():
            continue
        info = layout.get_info(index)
        layer = (info.layer, info.datatype)
        box = region.bbox().to_dtype(layout.dbu)
        overhang = max(-box.left, box.right - width, -box.bottom, box.top - height)
        limit = OVERHANG.get(layer, OVERHANG_OTHER)
        if overhang > limit + 1e-6:
            raise CheckError(f"{cell}: layer {layer[0]}/{layer[1]} reaches {overhang:.3f} um past the cell's edge, "
                             f"more than the {limit:.2f} um that its corner windows cover")


def cut_windows(layout, width, height):
    top = layout.top_cell()
    size = (round(width / layout.dbu), round(height / layout.dbu))
    side = round(SIDE / layout.dbu)

    # Flatten each layer once, leaving out labels
    layers = {}
    for index in layout.layer_indexes():
        region = db.Region(top.begin_shapes_rec(index))
        if not region.is_empty():
            info = layout.get_info(index)
            layers[(info.layer, info.datatype)] = region

    # Clip each orientation around each of its corners
    windows = {}
    for orientation, (rotation, shift_x, shift_y) in ORIENTATIONS.items():
        trans = db.Trans(rotation, shift_x * size[0], shift_y * size[1])
        placed = {layer: region.transformed(trans) for layer, region in layers.items()}
        for corner, (across, up) in CORNERS.items():
            x, y = across * size[0], up * size[1]
            box = db.Region(db.Box(x - side, y - side, x + side, y + side))
            shapes = {}
            for layer, region in placed.items():
                clipped = (region & box).merged().moved(-x, -y)
                if not clipped.is_empty():
                    shapes[layer] = clipped
            windows[(orientation, corner)] = shapes
    return windows


def same_window(first, second):
    if first.keys() != second.keys():
        return False
    return all((first[layer] ^ second[layer]).is_empty() for layer in first)


def distinct_windows(cells, windows):
    distinct = {}
    for rail, rows in RAILS:
        for position, row, corner in POSITIONS:
            found = []
            for cell in cells:
                for orientation in rows[row]:
                    shapes = windows[cell][(orientation, corner)]
                    match = next((window for window in found if same_window(window.shapes, shapes)), None)
                    if match:
                        match.holders.append((cell, orientation))
                    else:
                        found.append(Window(shapes, [(cell, orientation)]))
            distinct[(rail, position)] = found
    return distinct


def make_quads(distinct, widths, height):
    combinations = []
    for rail, rows in RAILS:
        places = [distinct[(rail, position)] for position, row, corner in POSITIONS]
        combinations += [(rail, chosen) for chosen in itertools.product(*places)]
    columns = math.ceil(math.sqrt(len(combinations)))
    widest = max(widths.values())
    pitch_x = 2 * widest + SPACING
    pitch_y = 2 * height + SPACING

    quads = []
    for index, (rail, chosen) in enumerate(combinations):
        sizes = [widths[window.holders[0][0]] for window in chosen]
        junction = db.DPoint((index % columns) * pitch_x + widest, (index // columns) * pitch_y + height)
        box = db.DBox(junction.x - max(sizes[0], sizes[2]), junction.y - height,
                      junction.x + max(sizes[1], sizes[3]), junction.y + height)
        quads.append(Quad(index, rail, chosen, junction, box))
    return quads


def placements(quad, widths, height):
    for (position, row, corner), window in zip(POSITIONS, quad.windows):
        cell, orientation = window.holders[0]
        x = quad.junction.x - widths[cell] if position.endswith("left") else quad.junction.x
        y = quad.junction.y - height if row == 0 else quad.junction.y
        rotation, shift_x, shift_y = ORIENTATIONS[orientation]
        yield cell, db.DTrans(rotation, x + shift_x * widths[cell], y + shift_y * height)


def compose(sources, quads, widths, height, path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(TOP)

    # Copy each representative's tree in under its own name
    copies = {}
    for quad in quads:
        for window in quad.windows:
            cell = window.holders[0][0]
            if cell not in copies:
                copy = layout.create_cell(cell)
                copy.copy_tree(sources[cell].top_cell())
                copies[cell] = copy.cell_index()

    # Place the quads
    for quad in quads:
        for cell, trans in placements(quad, widths, height):
            top.insert(db.DCellInstArray(copies[cell], trans))

    # Write flat, so that every marker comes back in the top cell's coordinates
    top.flatten(-1, True)
    layout.write(path)


def place_name(holder):
    return f"{holder[0]}/{holder[1]}"


def write_windows(distinct, path):
    with open(path, "w") as stream:
        stream.write("# rail position cell orientation representative\n")
        for (rail, position), found in distinct.items():
            for window in found:
                for cell, orientation in window.holders:
                    stream.write(f"{rail} {position} {cell} {orientation} {place_name(window.holders[0])}\n")


def write_table(quads, path):
    with open(path, "w") as stream:
        stream.write("# index rail lower-left lower-right upper-left upper-right left bottom right top\n")
        for quad in quads:
            box = quad.box
            names = " ".join(place_name(window.holders[0]) for window in quad.windows)
            stream.write(f"{quad.index} {quad.rail} {names} "
                         f"{box.left:.3f} {box.bottom:.3f} {box.right:.3f} {box.top:.3f}\n")


def run_deck(deck, gds, report, folder):
    if not os.path.isfile(deck):
        raise CheckError(f"missing deck {deck}")
    command = ["klayout", "-b", "-r", deck, "-rd", f"input={gds}", "-rd", f"report={report}",
               "-rd", f"top_cell={TOP}", "-rd", f"topcell={TOP}", "-rd", "thr=1", "-rd", "threads=1",
               "-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=1"]
    log = os.path.join(folder, "klayout.log")
    with open(os.path.join(folder, "klayout.log.cmd"), "w") as stream:
        stream.write(" ".join(command) + "\n")
    started = time.monotonic()
    try:
        with open(log, "w") as stream:
            status = subprocess.run(command, cwd=folder, stdout=stream, stderr=subprocess.STDOUT).returncode
    except OSError as error:
        raise CheckError(f"cannot run klayout: {error}")
    elapsed = time.monotonic() - started
    say(f"deck time {elapsed:.1f} s")
    if status != 0:
        raise CheckError(f"klayout exited with {status}, see {log}")


# Read marker values, in um, as polygon, box, edge or edge-pair
NUMBER = r"-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
POINT = re.compile(rf"({NUMBER}),({NUMBER})")
SHAPES = {
    "polygon": re.compile(rf"^\(({NUMBER},{NUMBER};)*{NUMBER},{NUMBER}\)(/\(({NUMBER},{NUMBER};)*{NUMBER},{NUMBER}\))*$"),
    "box": re.compile(rf"^\({NUMBER},{NUMBER};{NUMBER},{NUMBER}\)$"),
    "edge": re.compile(rf"^\({NUMBER},{NUMBER};{NUMBER},{NUMBER}\)$"),
    "edge-pair": re.compile(rf"^\({NUMBER},{NUMBER};{NUMBER},{NUMBER}\)[|/]\({NUMBER},{NUMBER};{NUMBER},{NUMBER}\)$"),
}
OTHER_VALUES = ("float", "text", "string")


def marker_box(value):
    kind, separator, body = value.strip().partition(":")
    kind, body = kind.strip(), body.strip()
    if not separator:
        raise CheckError(f"unparsed marker value '{value}'")
    if kind in OTHER_VALUES:
        return None
    if kind not in SHAPES or not SHAPES[kind].match(body):
        raise CheckError(f"unparsed marker value '{value}'")
    points = [(float(x), float(y)) for x, y in POINT.findall(body)]
    box = db.DBox()
    for x, y in points:
        box += db.DPoint(x, y)
    return box


def read_report(path):
    if not os.path.isfile(path):
        raise CheckError(f"missing report {path}")
    try:
        database = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise CheckError(f"unparsed report {path}: {error}")
    if database.tag != "report-database":
        raise CheckError(f"{path} is no report database")

    # Check the sections
    top = database.findtext("top-cell")
    if top != TOP:
        raise CheckError(f"report {path} has top cell '{top}', expected '{TOP}'")
    categories = database.find("categories")
    items = database.find("items")
    if categories is None or items is None:
        raise CheckError(f"report {path} has no categories or no items")
    rules = {name.text for name in categories.iter("name")}

    # Refuse a report whose deck left out the implant rules, since it would pass on no markers
    absent = [rule for rule in IMPLANT_RULES if rule not in rules]
    if absent:
        raise CheckError(f"report {path} has no rules {' '.join(absent)}")

    # Collect the markers
    markers = []
    for number, item in enumerate(items.findall("item"), 1):
        rule = (item.findtext("category") or "").strip().strip("'")
        cell = (item.findtext("cell") or "").strip()
        if rule not in rules:
            raise CheckError(f"report {path}, item {number}: unknown rule '{rule}'")
        if cell != TOP:
            raise CheckError(f"report {path}, item {number}: marker in cell '{cell}', expected '{TOP}'")
        boxes = [marker_box(value.text or "") for value in item.iter("value")]
        boxes = [box for box in boxes if box is not None]
        if not boxes:
            raise CheckError(f"report {path}, item {number}: {rule} marker without a shape")
        whole = db.DBox()
        for box in boxes:
            whole += box
        markers.append((rule, whole))
    return markers


def find_quad(quads, box):
    for quad in quads:
        if box.inside(quad.box.enlarged(MARGIN, MARGIN)):
            return quad
    return None


def describe(quad):
    places = ", ".join(f"{position} {'|'.join(place_name(holder) for holder in window.holders)}"
                       for (position, row, corner), window in zip(POSITIONS, quad.windows))
    return f"{quad.rail} rail, {places}"


def main():
    parser = argparse.ArgumentParser(description="Run the kit's DRC deck on every 2 x 2 quad of row cells.")
    parser.add_argument("--cells", help="comma-separated row cells (default: the library's)")
    parser.add_argument("--config", default=os.path.join(ROOT, "signoff", "tolas.toml"))
    parser.add_argument("--gds", default=os.path.join(ROOT, "build", "gds"), help="folder of NAME.gds")
    parser.add_argument("--lef", default=os.path.join(ROOT, "lef"), help="folder of NAME.lef")
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "corners"), help="run folder")
    parser.add_argument("--deck", help="DRC deck (default: the kit's, under $PDK_ROOT)")
    parser.add_argument("--report", help="read this report instead of running the deck")
    arguments = parser.parse_args()

    try:
        # Find the cells, their sizes and their layouts
        cells = arguments.cells.split(",") if arguments.cells else row_cells(arguments.config)
        if len(set(cells)) != len(cells) or not all(cells):
            raise CheckError(f"bad cell list {cells}")
        sizes = {cell: lef_size(os.path.join(arguments.lef, f"{cell}.lef"), cell) for cell in cells}
        heights = {size[1] for size in sizes.values()}
        if len(heights) != 1:
            raise CheckError(f"row cells differ in height: {sorted(heights)}")
        height = heights.pop()
        widths = {cell: size[0] for cell, size in sizes.items()}
        sources = {cell: read_cell(os.path.join(arguments.gds, f"{cell}.gds"), cell) for cell in cells}
        say(f"cells: {' '.join(f'{cell} {widths[cell]:g}' for cell in cells)}, height {height:g}")

        # Cut the corner windows and keep the distinct ones at each place of a quad
        for cell in cells:
            check_overhang(sources[cell], cell, widths[cell], height)
        windows = {cell: cut_windows(sources[cell], widths[cell], height) for cell in cells}
        distinct = distinct_windows(cells, windows)
        for (rail, position), found in distinct.items():
            count = sum(len(window.holders) for window in found)
            say(f"{rail} rail, {position}: {count} windows, {len(found)} distinct")
        quads = make_quads(distinct, widths, height)
        total = sum(len(shapes) for shapes in windows.values())
        kept = sum(len(found) for found in distinct.values())
        say(f"{total} windows, {kept} distinct, {len(quads)} quads")

        # Compose the quads in a fresh run folder
        folder = os.path.abspath(arguments.out)
        os.makedirs(folder, exist_ok=True)
        gds = os.path.join(folder, "quads.gds")
        report = os.path.join(folder, "quads.lyrdb")
        for name in ("quads.gds", "quads.txt", "windows.txt", "quads.lyrdb", "klayout.log", "klayout.log.cmd"):
            if os.path.exists(os.path.join(folder, name)):
                os.remove(os.path.join(folder, name))
        compose(sources, quads, widths, height, gds)
        write_windows(distinct, os.path.join(folder, "windows.txt"))
        write_table(quads, os.path.join(folder, "quads.txt"))
        say(f"wrote {len(quads)} quads to {gds}")

        # Run the deck, or take the given report
        if arguments.report:
            report = os.path.abspath(arguments.report)
            say(f"reading {report}")
        else:
            if arguments.deck:
                deck = os.path.abspath(arguments.deck)
            elif os.environ.get("PDK_ROOT"):
                deck = os.path.join(os.environ["PDK_ROOT"], DECK)
            else:
                raise CheckError("PDK_ROOT is not set")
            say(f"running {deck}")
            run_deck(deck, gds, report, folder)

        # Map each marker to its quad
        markers = read_report(report)
        hits = collections.defaultdict(collections.Counter)
        strays = []
        for rule, box in markers:
            quad = find_quad(quads, box)
            if quad is None:
                strays.append((rule, box))
            else:
                hits[quad.index][rule] += 1
    except CheckError as error:
        say(f"error: {error}")
        say("corners: FAIL, cannot run")
        return 1

    # Print the failing quads
    for index in sorted(hits):
        rules = ", ".join(f"{rule} x{count}" for rule, count in sorted(hits[index].items()))
        say(f"quad {index}: {describe(quads[index])}: {rules}")
    for rule, box in strays:
        say(f"marker in no quad: {rule} at {box}")
    say(f"{len(quads)} quads checked, {len(markers)} markers, {len(hits)} quads failing")

    if hits or strays:
        failing = f"{len(hits)} quads" + (f", {len(strays)} markers in no quad" if strays else "")
        say(f"corners: FAIL, {failing}")
        return 1
    say("corners: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
