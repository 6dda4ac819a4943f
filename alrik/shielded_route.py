"""Route on one metal between shield wires on the same metal and shield planes on the metals below and above."""

import math
import numbers

import klayout.db as db

from . import kit
from .core import ParameterError, Port, Result, cut_rules, new_layout, rect, snap, unique_name
from .devices import check_grid, check_net, check_number

# Default shield width. Magic's extraction sees no coupling past a shield at all, but field leaks
# in through the gaps between the shield wire and the planes and falls about tenfold for every
# 0.4 um of shield it has to pass (study/shield_field.py). At 0.6 um a neighbour couples about 0.2 aF/um.
SHIELD_WIDTH = 0.6

# Our names of each metal's width and space rules: least width, least space, then the wide-line
# spaces as (wider than, space) pairs
METAL_RULES = {
    "Metal1": ("M1_a", "M1_b", (("M1_e_w", "M1_e"), ("M1_f_w", "M1_f"))),
    "TopMetal1": ("TM1_a", "TM1_b", ()),
}
METALN_RULES = ("Mn_a", "Mn_b", (("Mn_e_w", "Mn_e"), ("Mn_f_w", "Mn_f")))


def least_width(metal):
    return kit.rule(METAL_RULES.get(metal, METALN_RULES)[0])


def least_space(metal, widest):
    """Space the kit asks between two long parallel lines on `metal` when the wider one is `widest` um wide."""
    _, space, wide = METAL_RULES.get(metal, METALN_RULES)
    least = kit.rule(space)
    for over, wide_space in wide:
        if widest > kit.rule(over) + 1e-9:
            least = max(least, kit.rule(wide_space))
    return least


def plane_metals(metal):
    """(metal below or None, metal above or None)."""
    index = kit.METALS.index(metal)
    below = kit.METALS[index - 1] if index > 0 else None
    above = kit.METALS[index + 1] if index + 1 < len(kit.METALS) else None
    return below, above


def shield_cuts(metal):
    """(cut, size, space, enclosure on the shield's metal, enclosure on the plane's metal) for each plane."""
    index = kit.METALS.index(metal)
    below, above = plane_metals(metal)
    cuts = []
    if below:
        size, space, lower, upper = cut_rules(kit.CUTS[index - 1])
        cuts.append((kit.CUTS[index - 1], size, space, upper, lower))
    if above:
        size, space, lower, upper = cut_rules(kit.CUTS[index])
        cuts.append((kit.CUTS[index], size, space, lower, upper))
    return cuts


def least_shield_width(metal):
    """Narrowest shield wire that holds its cuts with the endcap enclosure on both sides, on a 10 nm step."""
    widths = [least_width(metal)] + [size + 2 * max(own, plane) for _, size, _, own, plane in shield_cuts(metal)]
    return even(max(widths))


def least_via_pitch(metal):
    """Pitch that keeps cuts on the two legs of a bend their space apart."""
    return even(max(2 * (size + space) for _, size, space, _, _ in shield_cuts(metal)))


def even(value):
    """Up to a multiple of two grid steps, so that a centred wire has its edges on the grid."""
    step = 2 * kit.rule("grid")
    return round(math.ceil(value / step - 1e-6) * step, 6)


def check_metal(metal):
    if not isinstance(metal, str) or metal not in kit.METALS:
        raise ParameterError("metal", metal, f"must be one of {', '.join(kit.METALS)}")
    return metal


def check_points(points):
    """Grid points of a Manhattan route, with repeated directions merged."""
    if isinstance(points, (str, bytes)) or not hasattr(points, "__len__"):
        raise ParameterError("points", points, "must be a list of (x, y) points in um")
    if len(points) < 2:
        raise ParameterError("points", points, f"a route needs at least 2 points, and has {len(points)}")
    grid = kit.rule("grid")
    checked = []
    for index, point in enumerate(points):
        if isinstance(point, (str, bytes)) or not hasattr(point, "__len__") or len(point) != 2:
            raise ParameterError("points", points, f"point {index} must be an (x, y) pair in um")
        for value in point:
            if not isinstance(value, numbers.Real) or isinstance(value, bool) or not math.isfinite(value):
                raise ParameterError("points", points, f"point {index} must hold two finite numbers in um")
            if abs(value / grid - round(value / grid)) > 1e-6:
                raise ParameterError("points", points, f"point {index} must be on the {grid * 1000:g} nm grid")
        checked.append((snap(point[0]), snap(point[1])))

    merged = [checked[0]]
    for index, (start, end) in enumerate(zip(checked, checked[1:])):
        if start == end:
            raise ParameterError("points", points, f"segment {index} has no length")
        if start[0] != end[0] and start[1] != end[1]:
            raise ParameterError("points", points, f"segment {index} from {start} to {end} is diagonal; "
                                 "segments must be horizontal or vertical")
        if len(merged) >= 2:
            before = direction(merged[-2], merged[-1])
            now = direction(start, end)
            if before == now:
                merged[-1] = end
                continue
            if before == (-now[0], -now[1]):
                raise ParameterError("points", points, f"segment {index} turns back on the one before")
        merged.append(end)
    return merged


def direction(start, end):
    return (sign(end[0] - start[0]), sign(end[1] - start[1]))


def sign(value):
    return (value > 0) - (value < 0)



def check_even(parameter, value):
    step = 2 * kit.rule("grid")
    if abs(value / step - round(value / step)) > 1e-6:
        raise ParameterError(parameter, value, f"must be a multiple of {step * 1000:g} nm, so that its edges fall on the grid")
    return value


def segment_distance(first, second):
    """Least distance between two axis-parallel segments."""
    (ax0, ay0), (ax1, ay1) = first
    (bx0, by0), (bx1, by1) = second
    dx = max(0.0, max(min(ax0, ax1), min(bx0, bx1)) - min(max(ax0, ax1), max(bx0, bx1)))
    dy = max(0.0, max(min(ay0, ay1), min(by0, by1)) - min(max(ay0, ay1), max(by0, by1)))
    return math.hypot(dx, dy)


def offset(points, distance):
    """The route's centre line moved `distance` um to its left, for Manhattan points with 90 degree bends."""
    normals = []
    for start, end in zip(points, points[1:]):
        dx, dy = direction(start, end)
        normals.append((-dy, dx))
    moved = []
    for index, (x, y) in enumerate(points):
        nx, ny = 0, 0
        for normal in {normals[max(0, index - 1)], normals[min(len(normals) - 1, index)]}:
            nx, ny = nx + normal[0], ny + normal[1]
        moved.append((snap(x + distance * nx), snap(y + distance * ny)))
    return moved


def along(points, pitch, margin):
    """Points at `pitch` along a polyline, centred, at least `margin` from its ends."""
    lengths = [abs(end[0] - start[0]) + abs(end[1] - start[1]) for start, end in zip(points, points[1:])]
    total = sum(lengths)
    count = int(math.floor((total - 2 * margin) / pitch + 1e-9)) + 1 if total >= 2 * margin else 0
    first = (total - (count - 1) * pitch) / 2
    placed = []
    for index in range(count):
        distance = first + index * pitch
        for (start, end), length in zip(zip(points, points[1:]), lengths):
            if distance <= length + 1e-9:
                dx, dy = direction(start, end)
                placed.append((snap(start[0] + dx * distance), snap(start[1] + dy * distance)))
                break
            distance -= length
    return placed


def path_region(layout, points, width):
    path = db.Path([db.Point(kit.um(x), kit.um(y)) for x, y in points], kit.um(width))
    return db.Region(path)


def wire(cell, metal, points, width):
    """A Manhattan wire of `width` um along `points`, flush with its end points."""
    region = path_region(cell.layout(), points, width)
    cell.shapes(kit.layer(cell.layout(), metal)).insert(region)
    return region


def shielded_route(points, metal="Metal3", width=None, space=None, shield_width=None, via_pitch=5.0, net="ROUTE",
                   shield_net="SHIELD", name=None, layout=None):
    """A route of `width` um along `points` on `metal`, shielded on every side by `shield_net`.

    A shield wire of `shield_width` runs on each side at `space`, and planes cover the whole band
    on the metals below and above where the kit has them. Cuts at `via_pitch` along both shield
    wires tie them to the planes. The shields and planes end flush with the route, so the route's
    ends (ports `net` at both ends) are free for a lead on the same metal. Port `shield_net` sits
    on the left shield at the first point. The width and space default to the least the kit allows,
    and the shield width to SHIELD_WIDTH or the least that holds the cuts, whichever is wider.
    """
    metal = check_metal(metal)
    points = check_points(points)
    least = least_width(metal)
    width = least if width is None else width
    check_even("width", check_number("width", width, low=least))
    shield_least = least_shield_width(metal)
    shield_width = max(shield_least, SHIELD_WIDTH) if shield_width is None else shield_width
    check_even("shield_width", check_number("shield_width", shield_width, low=shield_least))
    space_least = least_space(metal, max(width, shield_width))
    space = space_least if space is None else space
    if check_number("space", space) < space_least - 1e-9:
        raise ParameterError("space", space, f"must be at least {space_least:g} um on {metal} beside lines of "
                             f"{max(width, shield_width):g} um")
    check_even("space", space)
    pitch_least = least_via_pitch(metal)
    check_grid("via_pitch", check_number("via_pitch", via_pitch, low=pitch_least))
    net = check_net("net", net)
    shield_net = check_net("shield_net", shield_net)
    if shield_net.lower() == net.lower():
        raise ParameterError("shield_net", shield_net, f"must differ from the route's net {net}")

    band = width + 2 * space + 2 * shield_width
    segments = list(zip(points, points[1:]))
    for first in range(len(segments)):
        for second in range(first + 2, len(segments)):
            gap = segment_distance(segments[first], segments[second])
            if gap < band - 1e-9:
                raise ParameterError("points", points, f"segments {first} and {second} are {gap:g} um apart, and "
                                     f"segments that do not meet must be a shield band of {band:g} um apart")

    # Cuts along each shield's centre line
    side = width / 2 + space + shield_width / 2
    lines = [offset(points, side), offset(points, -side)]
    cuts = []
    for cut, size, _, own, plane in shield_cuts(metal):
        margin = size / 2 + max(own, plane)
        for line in lines:
            placed = along(line, via_pitch, margin)
            if not placed:
                raise ParameterError("points", points, f"the route is too short to hold one {cut} "
                                     f"({2 * margin:g} um of shield)")
            cuts += [(cut, size, x, y) for x, y in placed]

    # Drawing
    layout = layout or new_layout()
    cell = layout.create_cell(unique_name(layout, name or "shielded_route"))
    wire(cell, metal, points, width)
    shields = path_region(layout, points, band) - path_region(layout, points, width + 2 * space)
    cell.shapes(kit.layer(layout, metal)).insert(shields)
    for plane in plane_metals(metal):
        if plane:
            wire(cell, plane, points, max(band, even(least_width(plane))))
    for cut, size, x, y in cuts:
        rect(cell, cut, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    # Ports
    ports = []
    for end, towards in ((points[0], points[1]), (points[-1], points[-2])):
        dx, dy = direction(end, towards)
        x, y = end[0] + dx * width / 2, end[1] + dy * width / 2
        ports.append(Port(net, metal, square(x, y, width)))
    ports.append(Port(shield_net, metal, square(*lines[0][0], shield_width, towards=direction(*points[:2]))))
    return Result(layout, cell, ports, [], (net, shield_net))


def square(x, y, side, towards=None):
    """A side x side box centred on (x, y), or, with a direction, starting at (x, y) and running that way."""
    if towards:
        x, y = x + towards[0] * side / 2, y + towards[1] * side / 2
    half = side / 2
    return db.Box(kit.um(x - half), kit.um(y - half), kit.um(x + half), kit.um(y + half))
