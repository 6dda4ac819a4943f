"""Results, ports, netlists and the small drawing steps every primitive uses."""

import dataclasses
import math
from pathlib import Path

import klayout.db as db

from . import kit
from .kit import layer, rule, um


class ParameterError(ValueError):
    """A size or setting a primitive can't draw. Raised before anything is written."""

    def __init__(self, parameter, value, limit):
        self.parameter, self.value, self.limit = parameter, value, limit
        super().__init__(f"{parameter} = {value!r}: {limit}")


@dataclasses.dataclass(frozen=True)
class Port:
    name: str
    layer: str
    box: db.Box


@dataclasses.dataclass(frozen=True)
class Device:
    """One kit device of the netlist; terminals in the model's order (d g s b), centre in um."""

    name: str
    model: str
    terminals: tuple
    params: dict
    centre: tuple = None


@dataclasses.dataclass
class Result:
    """A drawn cell with its ports and its own subcircuit, dummies included."""

    layout: db.Layout
    cell: db.Cell
    ports: list
    devices: list
    port_order: tuple
    labelled: bool = False

    @property
    def name(self):
        return self.cell.name

    def port(self, name):
        for port in self.ports:
            if port.name == name:
                return port
        raise KeyError(f"{self.name} has no port {name}")

    def subcircuit(self):
        lines = [f".subckt {self.name} {' '.join(self.port_order)}"]
        for device in self.devices:
            params = " ".join(f"{key}={value}" for key, value in device.params.items())
            lines.append(f"x{device.name} {' '.join(device.terminals)} {device.model} {params}")
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"

    def write_spice(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(f"* {self.name}, written by alrik\n{self.subcircuit()}")

    def write_gds(self, path):
        """Writes the cell and its children, with the port labels in this cell only."""
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        if not self.labelled:
            for port in self.ports:
                label(self.cell, port.name, port.layer, port.box)
            self.labelled = True
        options = db.SaveLayoutOptions()
        options.add_cell(self.cell.cell_index())
        self.layout.write(str(path), options)


def new_layout():
    layout = db.Layout()
    layout.dbu = kit.DBU
    layout.technology_name = "sg13g2"
    return layout


def unique_name(layout, name):
    if not layout.has_cell(name):
        return name
    index = 1
    while layout.has_cell(f"{name}_{index}"):
        index += 1
    return f"{name}_{index}"


def box(corners):
    """A database box from (left, bottom, right, top) in um."""
    return db.Box(*(um(value) for value in corners))


def rect(cell, name, left, bottom, right, top):
    """A box on a named layer, corners in um."""
    box = db.Box(um(left), um(bottom), um(right), um(top))
    cell.shapes(layer(cell.layout(), name)).insert(box)
    return box


def cut_positions(start, stop, size, space, grid=None):
    """Lower edges of as many cuts of `size` as fit in [start, stop] at `space`, centred on the grid.

    Work in whole grid steps, because snapping each cut on its own can round neighbours
    apart in opposite directions and break the spacing rule by one step.
    """
    grid = grid or rule("grid")

    def steps(value):
        return int(round(value / grid))

    low, high, width, pitch = steps(start), steps(stop), steps(size), steps(size) + steps(space)
    count = max(0, (high - low - width) // pitch + 1)
    if count == 0:
        return []
    first = low + (high - low - (count - 1) * pitch - width) // 2
    return [round((first + i * pitch) * grid, 6) for i in range(count)]


def contacts(cell, left, bottom, right, top):
    """Cont cuts filling a box."""
    size, space = rule("cont_size"), rule("cont_space")
    for x in cut_positions(left, right, size, space):
        for y in cut_positions(bottom, top, size, space):
            rect(cell, "Cont", x, y, x + size, y + size)


def via1(cell, x, y):
    """One Via1 with Metal1 and Metal2 around it, centred on (x, y)."""
    half = rule("via1_size") / 2
    x, y = snap(x), snap(y)
    rect(cell, "Via1", x - half, y - half, x + half, y + half)
    metal1 = half + rule("metal1_via1_endcap")
    metal2 = half + rule("metal2_via1_endcap")
    rect(cell, "Metal1", x - metal1, y - metal1, x + metal1, y + metal1)
    rect(cell, "Metal2", x - metal2, y - metal2, x + metal2, y + metal2)


def cut_rules(cut):
    """(size, space, lower enclosure, upper enclosure) of a cut layer."""
    if cut == "Via1":
        return rule("via1_size"), rule("via1_space"), rule("metal1_via1_endcap"), rule("metal2_via1_endcap")
    if cut == "TopVia1":
        return (rule("topvia1_size"), rule("topvia1_space"), rule("metal5_topvia1_enclosure"),
                rule("topmetal1_topvia1_enclosure"))
    return rule("via_size"), rule("via_space"), rule("metal_via_endcap"), rule("metal_via_endcap")


def metal_least(metal):
    """(width, area) a lone pad on a metal must reach."""
    if metal == "Metal1":
        return rule("metal1_width"), rule("metal1_area")
    if metal == "TopMetal1":
        return rule("topmetal1_width"), 0.0
    return rule("Mn_a"), rule("metal2_area")


def via_stack(cell, x, y, lower, upper, columns=1, rows=1):
    """Cuts from metal `lower` up to metal `upper`, centred on (x, y), with a pad on every metal between.

    Each cut layer gets the largest array of its own pitch that fits the columns x rows of the
    smallest cut, so the stack's footprint does not grow with its height. Returns the pads by metal.
    """
    first, last = kit.METALS.index(lower), kit.METALS.index(upper)
    if first >= last:
        raise ValueError(f"a via stack runs upwards, not from {lower} to {upper}")
    x, y = snap(x), snap(y)
    size, space, _, _ = cut_rules("Via1")
    span_x = columns * size + (columns - 1) * space
    span_y = rows * size + (rows - 1) * space
    pads = {}
    for level in range(first, last):
        cut = kit.CUTS[level]
        size, space, below, above = cut_rules(cut)
        width, height = max(span_x, size), max(span_y, size)
        xs = cut_positions(x - width / 2, x + width / 2, size, space)
        ys = cut_positions(y - height / 2, y + height / 2, size, space)
        for cut_x in xs:
            for cut_y in ys:
                rect(cell, cut, cut_x, cut_y, cut_x + size, cut_y + size)
        extent = (xs[0], ys[0], xs[-1] + size, ys[-1] + size)
        for metal, margin in ((kit.METALS[level], below), (kit.METALS[level + 1], above)):
            box = [extent[0] - margin, extent[1] - margin, extent[2] + margin, extent[3] + margin]
            if metal in pads:
                old = pads[metal]
                box = [min(box[0], old[0]), min(box[1], old[1]), max(box[2], old[2]), max(box[3], old[3])]
            pads[metal] = box
    for metal, box in pads.items():
        least_width, least_area = metal_least(metal)
        width, height = box[2] - box[0], box[3] - box[1]
        grown = max(height, least_width)
        grow_x = snap_up(max(0.0, least_width - width, least_area / grown - width) / 2)
        grow_y = snap_up(max(0.0, least_width - height) / 2)
        box = [snap(box[0] - grow_x), snap(box[1] - grow_y), snap(box[2] + grow_x), snap(box[3] + grow_y)]
        rect(cell, metal, *box)
        pads[metal] = tuple(box)
    return pads


def snap(value, grid=None):
    grid = grid or rule("grid")
    return round(round(value / grid) * grid, 6)


def snap_up(value, grid=None):
    """Up to the next grid point, for a spacing that must not shrink."""
    grid = grid or rule("grid")
    return round(math.ceil(value / grid - 1e-6) * grid, 6)


def label(cell, name, layer_name, box):
    """A port: the pin box and its text on the metal's text and pin layers."""
    layout = cell.layout()
    metal = layer_name.split(".")[0]
    cell.shapes(layer(layout, f"{metal}.pin")).insert(box)
    text = db.Text(name, db.Trans(box.center().x, box.center().y))
    cell.shapes(layer(layout, f"{metal}.text")).insert(text)
    cell.shapes(layer(layout, f"{metal}.pin")).insert(text)


def assemble(name, parts, layout):
    """A new cell of placed results. parts: (result, dx, dy, {port: net}) in um.

    Nets that are not ports get the part's index as prefix, so parts never short by name.
    """
    cell = layout.create_cell(unique_name(layout, name))
    ports, devices, order = [], [], []
    for index, (part, dx, dy, nets) in enumerate(parts):
        shift = db.Trans(um(dx), um(dy))
        cell.insert(db.CellInstArray(part.cell.cell_index(), shift))
        mapping = {port: nets.get(port, port) for port in part.port_order}
        for port in part.ports:
            net = mapping[port.name]
            if all(existing.name != net for existing in ports):
                ports.append(Port(net, port.layer, port.box.transformed(shift)))
        for net in mapping.values():
            if net not in order:
                order.append(net)
        for device in part.devices:
            terminals = tuple(mapping.get(net, f"p{index}_{net}") for net in device.terminals)
            centre = None if device.centre is None else (device.centre[0] + dx, device.centre[1] + dy)
            devices.append(Device(f"{device.name}_{index}", device.model, terminals, device.params, centre))
    return Result(layout, cell, ports, devices, tuple(order))
