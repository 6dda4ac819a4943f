"""Current mirror of any kit MOS, with dummies, series units and an optional cascode."""

import dataclasses

from . import kit
from .core import ParameterError, Result, new_layout, unique_name
from .devices import check_cascode, check_count, check_transistor
from .rows import Slot, draw_rows, shared_strips

PLACEMENTS = ("interdigitated", "common_centroid")
MOST_DEVICES = 64


def sequence(inputs, outputs, placement):
    """Unit order along a row: 'A' for an input unit, 'B' for an output unit."""
    if placement == "interdigitated":
        order, placed = [], {"A": 0, "B": 0}
        for _ in range(inputs + outputs):
            side = "A" if outputs == 0 or (inputs and (placed["A"] + 0.5) / inputs <= (placed["B"] + 0.5) / outputs) else "B"
            placed[side] += 1
            order.append(side)
        return order
    if inputs % 2 and outputs % 2:
        raise ParameterError("ratio", (inputs, outputs), "a common-centroid row needs an even unit count on one side at least")
    half = sequence(inputs // 2, outputs // 2, "interdigitated")
    middle = ["A"] * (inputs % 2) + ["B"] * (outputs % 2)
    return half + middle + half[::-1]


def row_orders(ratio, placement, rows):
    """Unit order of each row. Two common-centroid rows hold the second as the first turned end for end."""
    if rows == 1:
        return [sequence(ratio[0], ratio[1], placement)]
    if ratio[0] % 2 or ratio[1] % 2:
        raise ParameterError("ratio", ratio, "two rows need an even unit count on both sides")
    first = sequence(ratio[0] // 2, ratio[1] // 2, "interdigitated")
    return [first, first[::-1] if placement == "common_centroid" else list(first)]


def mirror(device, w, l, fingers=1, ratio=(1, 1), placement="interdigitated", series=1, cascode=False,
           cascode_w=None, cascode_l=None, rows=1, name=None, layout=None):
    """A mirror of ratio[0] input units and ratio[1] output units.

    A unit is `series` kit devices of `fingers` fingers of w x l, joined in series with one gate,
    which gives a longer channel than the kit's 10 um. The ports are IN, OUT and the rail (VSS for
    NMOS, VDD for PMOS). With cascode, a second set of rows stacks a cascode unit on every unit and
    the input side becomes a stacked diode pair, so both lower units see the same drain voltage.
    With rows=2 the units are split over two rows, and common_centroid turns the second row end
    for end, which centres both sides on one point in x and y.
    """
    check_transistor(device, w, l, fingers)
    series = check_count("series", series, 1, 16)
    rows = check_count("rows", rows, 1, 2)
    if (not isinstance(ratio, (tuple, list)) or len(ratio) != 2
            or not all(isinstance(count, int) and not isinstance(count, bool) and count >= 1 for count in ratio)):
        raise ParameterError("ratio", ratio, "must be two whole unit counts of 1 or more")
    if sum(ratio) * series > MOST_DEVICES:
        raise ParameterError("ratio", ratio, f"at most {MOST_DEVICES} devices fit in one mirror, and {series} make a unit")
    if placement not in PLACEMENTS:
        raise ParameterError("placement", placement, f"must be one of {', '.join(PLACEMENTS)}")
    cascode_w, cascode_l = check_cascode(device, w, l, fingers, cascode, cascode_w, cascode_l)
    orders = row_orders(ratio, placement, rows)

    rail = "VSS" if kit.DEVICES[device]["kind"] == "n" else "VDD"
    layout = layout or new_layout()
    cell = layout.create_cell(unique_name(layout, name or f"mirror_{kit.DEVICES[device]['kind']}"))
    lower = {"A": "XA", "B": "XB"} if cascode else {"A": "IN", "B": "OUT"}
    lower_rows = _rows(orders, device, w, l, fingers, series, rail, "M", drains=lower,
                       sources={"A": rail, "B": rail}, gate=lower["A"])
    upper_rows = []
    if cascode:
        upper_rows = _rows(orders, device, cascode_w, cascode_l, fingers, series, rail, "MC",
                           drains={"A": "IN", "B": "OUT"}, sources=lower, gate="IN")
    ports, devices = draw_rows(cell, lower_rows + upper_rows, rail, ("IN", "OUT", rail), apart=[("IN", "OUT")])
    return Result(layout, cell, ports, devices, ("IN", "OUT", rail))


def _rows(orders, device, w, l, fingers, series, rail, prefix, drains, sources, gate):
    """Slots of every row. The devices of a unit sit side by side, chained in the order of the chain."""
    numbered = {"A": 0, "B": 0}
    rows = []
    for number, order in enumerate(orders):
        units = []
        for side in order:
            unit = numbered[side]
            numbered[side] += 1
            chain = []
            for step in range(series):
                source = sources[side] if step == 0 else f"{prefix}{side}{unit}_{step}"
                drain = drains[side] if step == series - 1 else f"{prefix}{side}{unit}_{step + 1}"
                name = f"{prefix}{side}{unit}" + (f"_{step}" if series > 1 else "")
                chain.append(Slot(name, device, w, l, fingers, source=source, drain=drain, gate=gate))
            units.append(chain)
        rows.append(_arrange(units, device, w, l, fingers, rail, f"{prefix}D{number}"))
    return rows


def _arrange(units, device, w, l, fingers, rail, dummy):
    """Chains turned alternately, so that neighbours share the rail or a drain, with a dummy at each end.

    Of the two ways to start, the one that shares more strips is taken. Turning is fixed here and
    not left to the row, so that a symmetric order stays symmetric.
    """
    best = None
    for start in (0, 1):
        slots = [Slot(f"{dummy}L", device, w, l, fingers, dummy=True)]
        for index, chain in enumerate(units):
            turned = (index + start) % 2 == 0
            slots += [dataclasses.replace(slot, flipped=turned) for slot in (chain[::-1] if turned else chain)]
        slots.append(Slot(f"{dummy}R", device, w, l, fingers, dummy=True))
        shared = shared_strips(slots, rail)
        if best is None or shared > best[0]:
            best = (shared, slots)
    return best[1]


def transistor(device, w, l, fingers=1, name=None, layout=None):
    """One device with its source on the rail. Ports D, G and the rail."""
    check_transistor(device, w, l, fingers)
    rail = "VSS" if kit.DEVICES[device]["kind"] == "n" else "VDD"
    layout = layout or new_layout()
    cell = layout.create_cell(unique_name(layout, name or f"{kit.DEVICES[device]['prefix']}_single"))
    rows = [[Slot("M0", device, w, l, fingers, source=rail, drain="D", gate="G")]]
    ports, devices = draw_rows(cell, rows, rail, ("D", "G", rail))
    return Result(layout, cell, ports, devices, ("D", "G", rail))
