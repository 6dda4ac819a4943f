"""Current mirror of sg13_lv_nmos or sg13_lv_pmos, with dummies and an optional cascode."""

from . import kit
from .core import ParameterError, Result, new_layout, unique_name
from .rows import Slot, draw_rows

PLACEMENTS = ("interdigitated", "common_centroid")


def check_device(device):
    if device not in kit.DEVICES:
        raise ParameterError("device", device, f"must be one of {', '.join(kit.DEVICES)}")


def check_size(device, parameter, value, kind):
    """kind is 'w' or 'l'. Limits come from the kit's PCell table."""
    limits = kit.device_limits(device)
    low, high = limits[f"min_{kind}"], limits[f"max_{kind}"]
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        raise ParameterError(parameter, value, "must be a number in um")
    if value < low - 1e-9:
        raise ParameterError(parameter, value, f"is under the kit minimum of {low} um for {device}")
    if value > high + 1e-9:
        raise ParameterError(parameter, value, f"is over the kit maximum of {high} um for {device}")
    if abs(value / 0.005 - round(value / 0.005)) > 1e-6:
        raise ParameterError(parameter, value, "must be on the 5 nm grid")


def check_fingers(device, parameter, value):
    most = kit.device_limits(device)["max_fingers"]
    if not isinstance(value, int) or isinstance(value, bool) or not 1 <= value <= most:
        raise ParameterError(parameter, value, f"must be a whole number from 1 to {most}")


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


def mirror(device, w, l, fingers=1, ratio=(1, 1), placement="interdigitated", series=1, cascode=False,
           cascode_w=None, cascode_l=None, name=None, layout=None):
    """A mirror of ratio[0] input units and ratio[1] output units.

    A unit is `series` kit devices of `fingers` fingers of w x l, joined in series with one gate,
    which gives a longer channel than the kit's 10 um. The ports are IN, OUT and the rail (VSS for
    NMOS, VDD for PMOS). With cascode, a second row stacks a cascode unit on every unit and the
    input side becomes a stacked diode pair, so both lower units see the same drain voltage.
    """
    check_device(device)
    check_size(device, "w", w, "w")
    check_size(device, "l", l, "l")
    check_fingers(device, "fingers", fingers)
    if not isinstance(series, int) or isinstance(series, bool) or not 1 <= series <= 16:
        raise ParameterError("series", series, "must be a whole number from 1 to 16")
    if (not isinstance(ratio, (tuple, list)) or len(ratio) != 2
            or not all(isinstance(count, int) and not isinstance(count, bool) and count >= 1 for count in ratio)):
        raise ParameterError("ratio", ratio, "must be two whole unit counts of 1 or more")
    if sum(ratio) * series > 64:
        raise ParameterError("ratio", ratio, f"at most 64 devices fit in one row, and {series} make a unit")
    if placement not in PLACEMENTS:
        raise ParameterError("placement", placement, f"must be one of {', '.join(PLACEMENTS)}")
    cascode_w = w if cascode_w is None else cascode_w
    cascode_l = l if cascode_l is None else cascode_l
    if cascode:
        check_size(device, "cascode_w", cascode_w, "w")
        check_size(device, "cascode_l", cascode_l, "l")
    order = sequence(ratio[0] * series, ratio[1] * series, placement)

    rail = "VSS" if kit.DEVICES[device]["kind"] == "n" else "VDD"
    layout = layout or new_layout()
    cell = layout.create_cell(unique_name(layout, name or f"mirror_{kit.DEVICES[device]['kind']}"))
    lower = {"A": "XA", "B": "XB"} if cascode else {"A": "IN", "B": "OUT"}
    rows = [_row(device, w, l, fingers, order, series, rail, "M", drains=lower, sources={"A": rail, "B": rail},
                 gate=lower["A"])]
    if cascode:
        rows.append(_row(device, cascode_w, cascode_l, fingers, order, series, rail, "MC",
                         drains={"A": "IN", "B": "OUT"}, sources=lower, gate="IN"))
    ports, devices = draw_rows(cell, rows, rail, ("IN", "OUT", rail))
    return Result(layout, cell, ports, devices, ("IN", "OUT", rail))


def _row(device, w, l, fingers, order, series, rail, prefix, drains, sources, gate):
    """Devices of a side are chained into units in the order they are placed."""
    slots = [Slot(f"{prefix}DL", device, w, l, fingers, dummy=True)]
    placed = {"A": 0, "B": 0}
    for index, side in enumerate(order):
        unit, step = divmod(placed[side], series)
        placed[side] += 1
        chain = f"{prefix}{side}{unit}_"
        source = sources[side] if step == 0 else f"{chain}{step}"
        drain = drains[side] if step == series - 1 else f"{chain}{step + 1}"
        slots.append(Slot(f"{prefix}{side}{index}", device, w, l, fingers, source=source, drain=drain, gate=gate))
    slots.append(Slot(f"{prefix}DR", device, w, l, fingers, dummy=True))
    return slots


def transistor(device, w, l, fingers=1, name=None, layout=None):
    """One device with its source on the rail. Ports D, G and the rail."""
    check_device(device)
    check_size(device, "w", w, "w")
    check_size(device, "l", l, "l")
    check_fingers(device, "fingers", fingers)
    rail = "VSS" if kit.DEVICES[device]["kind"] == "n" else "VDD"
    layout = layout or new_layout()
    cell = layout.create_cell(unique_name(layout, name or f"{kit.DEVICES[device]['prefix']}_single"))
    rows = [[Slot("M0", device, w, l, fingers, source=rail, drain="D", gate="G")]]
    ports, devices = draw_rows(cell, rows, rail, ("D", "G", rail))
    return Result(layout, cell, ports, devices, ("D", "G", rail))
