"""Groups of equal cap_cmim units, common-centroid, inside a closed ring of dummy units."""

import math
import numbers
import re

import klayout.db as db

from . import kit
from .core import Device, ParameterError, Port, Result, box, cut_positions, new_layout, rect, snap, snap_up, unique_name
from .mim import MODEL, check_unit, cmim

# Magic extracts an array of 256 units in two to three minutes
MOST_UNITS = 256
DUMMY = "."
NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*$")
GUARD_CUTS = 3


def check_counts(counts):
    if isinstance(counts, (str, bytes)) or not isinstance(counts, (list, tuple)):
        raise ParameterError("counts", counts, "must be a list of unit counts, one whole number for each group")
    if not counts:
        raise ParameterError("counts", counts, "must name at least one group")
    for count in counts:
        if not isinstance(count, numbers.Integral) or isinstance(count, bool):
            raise ParameterError("counts", counts, f"{count!r} is not a whole number of units")
        if count < 1:
            raise ParameterError("counts", counts, "every group needs at least 1 unit")
    return tuple(int(count) for count in counts)


def check_names(names, counts):
    if names is None:
        if len(counts) > 26:
            raise ParameterError("names", names, "more than 26 groups need names")
        return tuple(chr(ord("A") + index) for index in range(len(counts)))
    if isinstance(names, (str, bytes)) or not isinstance(names, (list, tuple)):
        raise ParameterError("names", names, "must be a list of group names")
    if len(names) != len(counts):
        raise ParameterError("names", names, f"must give one name for each of the {len(counts)} groups")
    for name in names:
        if not isinstance(name, str) or not NAME.match(name):
            raise ParameterError("names", names, f"{name!r} is not a name of letters, digits and _")
    if len(set(names)) != len(names):
        raise ParameterError("names", names, "group names must differ")
    return tuple(names)


def centred(counts):
    """Core rows (bottom first) of group indices and None, each group point-symmetric about the centre.

    Tiles are taken in pairs that mirror through the centre, nearest the centre first, and the
    smallest group goes innermost. A group with an odd count takes the centre tile, so only one
    group may be odd, and the core then has an odd number of rows and columns.
    """
    total = sum(counts)
    odd = [index for index, count in enumerate(counts) if count % 2]
    if len(odd) > 1:
        raise ParameterError("counts", counts, "at most one group may have an odd count, because only one "
                                               "group can take the centre unit")
    columns = math.ceil(math.sqrt(total))
    if odd and columns % 2 == 0:
        columns += 1
    rows = math.ceil(total / columns)
    if odd and rows % 2 == 0:
        rows += 1
    check_size("counts", counts, rows, columns)

    middle = ((rows - 1) / 2, (columns - 1) / 2)
    pairs, seen = [], set()
    for row in range(rows):
        for column in range(columns):
            mirror = (rows - 1 - row, columns - 1 - column)
            if (row, column) in seen:
                continue
            seen.update({(row, column), mirror})
            distance = math.hypot(row - middle[0], column - middle[1])
            angle = math.atan2(row - middle[0], column - middle[1])
            pairs.append((distance, angle, (row, column), mirror))
    pairs.sort()
    centre = [pair for pair in pairs if pair[2] == pair[3]]
    pairs = [pair for pair in pairs if pair[2] != pair[3]]

    grid = [[None] * columns for _ in range(rows)]
    for index in sorted(range(len(counts)), key=lambda index: counts[index]):
        if counts[index] % 2:
            row, column = centre.pop()[2]
            grid[row][column] = index
        for _ in range(counts[index] // 2):
            _, _, first, second = pairs.pop(0)
            grid[first[0]][first[1]] = grid[second[0]][second[1]] = index
    return grid


def patterned(pattern, names, counts):
    """Core rows (bottom first) from rows of names written top row first, '.' for a dummy."""
    if isinstance(pattern, (str, bytes)) or not isinstance(pattern, (list, tuple)) or not pattern:
        raise ParameterError("pattern", pattern, "must be a list of rows, each a string of group names")
    rows = []
    for text in pattern:
        if not isinstance(text, str) or not text.split():
            raise ParameterError("pattern", pattern, f"row {text!r} is not a string of group names")
        rows.append(text.split())
    if len({len(row) for row in rows}) != 1:
        raise ParameterError("pattern", pattern, "every row must hold the same number of units")
    index = {name: number for number, name in enumerate(names)}
    for row in rows:
        for token in row:
            if token != DUMMY and token not in index:
                raise ParameterError("pattern", pattern, f"unknown group name {token}; the groups are "
                                                         f"{', '.join(names)}")
    for name, count in zip(names, counts):
        placed = sum(row.count(name) for row in rows)
        if placed != count:
            raise ParameterError("pattern", pattern, f"places {placed} units of {name}, and counts asks for {count}")
    check_size("pattern", pattern, len(rows), len(rows[0]))
    return [[None if token == DUMMY else index[token] for token in row] for row in reversed(rows)]


def check_size(parameter, value, rows, columns):
    units = (rows + 2) * (columns + 2)
    if units > MOST_UNITS:
        raise ParameterError(parameter, value, f"needs {rows + 2} x {columns + 2} = {units} units with the dummy "
                                               f"ring, over the limit of {MOST_UNITS}")


def straps(grid, names, parameter, value):
    """(tile, tile) pairs of a spanning tree of each group over side-by-side tiles, and each group's first tile."""
    edges, roots = [], {}
    for index, name in enumerate(names):
        tiles = {(row, column) for row, line in enumerate(grid) for column, group in enumerate(line)
                 if group == index}
        root = min(tiles)
        roots[index] = root
        reached, queue = {root}, [root]
        while queue:
            row, column = queue.pop(0)
            for step in ((0, 1), (1, 0), (0, -1), (-1, 0)):
                other = (row + step[0], column + step[1])
                if other in tiles and other not in reached:
                    reached.add(other)
                    queue.append(other)
                    edges.append(((row, column), other))
        if reached != tiles:
            raise ParameterError(parameter, value, f"group {name} is not in one piece, so its units can't be "
                                                  "strapped side by side; give a pattern that keeps it together")
    return edges, roots


def cap_array(counts, w, l, names=None, pattern=None, name=None, layout=None):
    """Groups of counts[i] w x l um cap_cmim units, common-centroid, in a closed ring of dummy units.

    Ports TOP_<name> (each group's top plates, on TopMetal2 over the group's first unit) and
    BOTTOM (every bottom plate and both plates of every dummy, on TopMetal1 at the left edge).
    The bottom plates carry the array's capacitance to the substrate, so BOTTOM goes to the
    low-impedance node.
    """
    counts = check_counts(counts)
    names = check_names(names, counts)
    check_unit(w, l)
    core = centred(counts) if pattern is None else patterned(pattern, names, counts)
    if pattern is None:
        edges, roots = straps(core, names, "counts", counts)
    else:
        edges, roots = straps(core, names, "pattern", pattern)

    # Core inside its ring of dummies, grid[row][column] with row 0 at the bottom
    rows, columns = len(core) + 2, len(core[0]) + 2
    grid = [[None] * columns] + [[None] + line + [None] for line in core] + [[None] * columns]
    edges = [((a[0] + 1, a[1] + 1), (b[0] + 1, b[1] + 1)) for a, b in edges]
    roots = {index: (row + 1, column + 1) for index, (row, column) in roots.items()}

    layout = layout or new_layout()
    cell = layout.create_cell(unique_name(layout, name or "cap_array"))
    pcell, boxes = cmim(layout, w, l)
    plate, top = boxes["Metal5"], boxes["TopMetal1"]

    # Channel between bottom plates: a TopMetal1 guard line with its space to the top plates either side
    guard = kit.rule("topmetal1_width")
    margin = min(top.left - plate.left, plate.right - top.right, top.bottom - plate.bottom, plate.top - top.top)
    gap = snap_up(guard + 2 * max(0.0, kit.rule("topmetal1_space") - margin))
    pitch_x, pitch_y = snap(plate.width() + gap), snap(plate.height() + gap)
    width, height = columns * pitch_x - gap, rows * pitch_y - gap

    def origin(row, column):
        return snap(column * pitch_x - plate.left), snap(row * pitch_y - plate.bottom)

    def centre(row, column):
        x, y = origin(row, column)
        return snap(x + (top.left + top.right) / 2), snap(y + (top.bottom + top.top) / 2)

    for row in range(rows):
        for column in range(columns):
            x, y = origin(row, column)
            cell.insert(db.CellInstArray(pcell.cell_index(), db.Trans(kit.um(x), kit.um(y))))

    # Bottom net: Metal5 filling every channel, a TopMetal1 guard line over it, TopVia1 between
    cut, cut_space = kit.rule("topvia1_size"), kit.rule("topvia1_space")
    run = GUARD_CUTS * cut + (GUARD_CUTS - 1) * cut_space
    for column in range(1, columns):
        left = column * pitch_x - gap
        rect(cell, "Metal5", left, 0, left + gap, height)
        middle = snap(left + gap / 2)
        rect(cell, "TopMetal1", middle - guard / 2, 0, middle + guard / 2, height)
        for row in range(rows):
            _, y = centre(row, column)
            for cut_y in cut_positions(y - run / 2, y + run / 2, cut, cut_space):
                rect(cell, "TopVia1", middle - cut / 2, cut_y, middle + cut / 2, cut_y + cut)
    for row in range(1, rows):
        bottom = row * pitch_y - gap
        rect(cell, "Metal5", 0, bottom, width, bottom + gap)
        middle = snap(bottom + gap / 2)
        rect(cell, "TopMetal1", 0, middle - guard / 2, width, middle + guard / 2)
        for column in range(columns):
            x, _ = centre(row, column)
            for cut_x in cut_positions(x - run / 2, x + run / 2, cut, cut_space):
                rect(cell, "TopVia1", cut_x, middle - cut / 2, cut_x + cut, middle + cut / 2)

    # Dummy top plates: a TopMetal1 tab to the guard line on the core's side
    for row in range(rows):
        for column in range(columns):
            if grid[row][column] is not None:
                continue
            x, y = origin(row, column)
            cx, cy = centre(row, column)
            if row == 0:
                rect(cell, "TopMetal1", cx - guard / 2, y + top.top, cx + guard / 2, y + plate.top + gap / 2)
            elif row == rows - 1:
                rect(cell, "TopMetal1", cx - guard / 2, y + plate.bottom - gap / 2, cx + guard / 2, y + top.bottom)
            elif column == 0:
                rect(cell, "TopMetal1", x + top.right, cy - guard / 2, x + plate.right + gap / 2, cy + guard / 2)
            else:
                rect(cell, "TopMetal1", x + plate.left - gap / 2, cy - guard / 2, x + top.left, cy + guard / 2)

    # Top plates: one TopVia2 and a TopMetal2 pad on every unit, pads of a group strapped
    via = kit.rule("topvia2_size")
    pad = max(kit.rule("topmetal2_width"), via + 2 * kit.rule("topmetal2_topvia2_enclosure"))
    pads = {}
    for row in range(rows):
        for column in range(columns):
            if grid[row][column] is None:
                continue
            cx, cy = centre(row, column)
            rect(cell, "TopVia2", cx - via / 2, cy - via / 2, cx + via / 2, cy + via / 2)
            pads[row, column] = (cx - pad / 2, cy - pad / 2, cx + pad / 2, cy + pad / 2)
            rect(cell, "TopMetal2", *pads[row, column])
    for first, second in edges:
        a, b = pads[first], pads[second]
        rect(cell, "TopMetal2", min(a[0], b[0]), min(a[1], b[1]), max(a[2], b[2]), max(a[3], b[3]))

    ports = [Port(f"TOP_{names[index]}", "TopMetal2", box(pads[roots[index]])) for index in range(len(names))]
    middle = snap((rows // 2) * pitch_y - gap / 2)
    ports.append(Port("BOTTOM", "TopMetal1", box((0, middle - guard / 2, guard, middle + guard / 2))))

    params = {"w": f"{w:g}u", "l": f"{l:g}u"}
    devices = []
    for row in range(rows):
        for column in range(columns):
            index = grid[row][column]
            net = "BOTTOM" if index is None else f"TOP_{names[index]}"
            x, y = origin(row, column)
            mim_box = boxes["MIM"]
            spot = (round(x + (mim_box.left + mim_box.right) / 2, 6), round(y + (mim_box.bottom + mim_box.top) / 2, 6))
            devices.append(Device(f"C{row}_{column}", MODEL, (net, "BOTTOM"), params, spot))
    return Result(layout, cell, ports, devices, tuple(port.name for port in ports))
