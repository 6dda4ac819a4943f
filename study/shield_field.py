"""Coupling past a shielded route's shields, from a 2D field solve of its cross-section on the kit's stack.

Magic's extraction stops every sidewall and fringe field at the first shape it meets, so it gives
exactly no coupling from a neighbour to a shielded route. The field does reach the route through
the gaps between the shield wires and the planes, and this study puts a number on that. It solves
Laplace's equation on a 10 nm grid over a cross-section of a Metal3 route with its Metal3 shields,
Metal2 and Metal4 planes and a Metal3 aggressor, all held at 0 V except the aggressor at 1 V, and
integrates the flux into the route. Heights and thicknesses come from the kit's ITF file. Every
dielectric is taken as oxide of the ITF's er; the thin nitrides are left out. The substrate, the
top and the sides of the window are at 0 V.

    python3 study/shield_field.py        # about a minute; writes study/results/shield_field.md
"""

import argparse
import re
import sys
import time
from pathlib import Path

import numpy as np

from alrik.kit import kit_root

ITF = "libs.tech/parasitics/itf/sg13g2_typ.itf"
EPSILON_0 = 8.854  # aF/um
STEP = 0.01
WINDOW = (-3.0, 4.0, 7.0)  # left, right, top in um; the substrate is at 0

# Route width, space, shield width, the aggressor's gap to the shield, and whether the shields are
# drawn. Without them the aggressor stays where it is in the test cell.
CASES = [
    ("test cell, no shields", 0.3, 0.24, 0.6, 0.24, False),
    ("least shield", 0.3, 0.21, 0.29, 0.21, True),
    ("test cell", 0.3, 0.24, 0.6, 0.24, True),
    ("wide shield", 0.3, 0.24, 1.0, 0.24, True),
]
AGGRESSOR_WIDTH = 0.3


def stack(path):
    """Bottom and top of Metal1 to Metal5 in um above the substrate, and the oxide's er.

    The ITF lists layers from the top. A conductor sits on the dielectric listed below it and is
    embedded in the one listed above.
    """
    layers = re.findall(r"^\s*(CONDUCTOR|DIELECTRIC)\s+(\w+)\s*\{[^}]*?THICKNESS=([\d.]+)(?:[^}]*?ER=([\d.]+))?",
                        path.read_text(), re.M)
    height, metals, permittivity = 0.0, {}, None
    for kind, name, thickness, er in reversed(layers):
        thickness = float(thickness)
        if kind == "CONDUCTOR":
            metals[name] = (height, height + thickness)
        else:
            height += thickness
            if name == "ox2":
                permittivity = float(er)
    return metals, permittivity


def solve(metals, permittivity, width, space, shield, gap, drawn):
    """Coupling from the aggressor to the route in aF/um, and the iterations taken."""
    left, right, top = WINDOW
    columns, rows = int(round((right - left) / STEP)) + 1, int(round(top / STEP)) + 1
    xs, ys = left + STEP * np.arange(columns), STEP * np.arange(rows)

    def box(x0, x1, metal):
        y0, y1 = metals[metal]
        inside_x = (xs >= x0 - 1e-9) & (xs <= x1 + 1e-9)
        inside_y = (ys >= y0 - 1e-9) & (ys <= y1 + 1e-9)
        return np.outer(inside_y, inside_x)

    half = width / 2
    edge = half + space + shield
    route = box(-half, half, "Metal3")
    aggressor = box(edge + gap, edge + gap + AGGRESSOR_WIDTH, "Metal3")
    held = route | aggressor
    held[0, :] = held[-1, :] = held[:, 0] = held[:, -1] = True
    if drawn:
        for x0, x1, metal in ((half + space, edge, "Metal3"), (-edge, -half - space, "Metal3"),
                              (-edge, edge, "Metal2"), (-edge, edge, "Metal4")):
            held |= box(x0, x1, metal)
    potential = np.where(aggressor, 1.0, 0.0)
    free = ~held

    # Red-black over-relaxation
    rows_index, columns_index = np.indices(potential.shape)
    colours = [free & ((rows_index + columns_index) % 2 == parity) for parity in (0, 1)]
    for iteration in range(1, 40001):
        for colour in colours:
            mean = 0.25 * (np.roll(potential, 1, 0) + np.roll(potential, -1, 0)
                           + np.roll(potential, 1, 1) + np.roll(potential, -1, 1))
            change = np.where(colour, mean - potential, 0.0)
            potential += 1.97 * change
        if iteration % 200 == 0 and np.abs(change).max() < 1e-10:
            break

    # Flux into the route: each grid edge from a free node into it carries that node's potential
    flux = sum((np.roll(potential, shift, axis) * (route & np.roll(free, shift, axis))).sum()
               for axis in (0, 1) for shift in (1, -1))
    return EPSILON_0 * permittivity * flux, iteration


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 study/shield_field.py")
    parser.add_argument("--out", type=Path, default=Path(__file__).parent / "results/shield_field.md")
    args = parser.parse_args(argv)
    metals, permittivity = stack(kit_root() / ITF)
    start = time.time()
    lines = ["# Coupling into a Metal3 route, 2D field solve", "",
             "Made by `python3 study/shield_field.py` from the kit's " + ITF + f" (er {permittivity:g}).",
             f"Metal2 {metals['Metal2'][0]:.2f} to {metals['Metal2'][1]:.2f} um, Metal3 {metals['Metal3'][0]:.2f} to "
             f"{metals['Metal3'][1]:.2f} um, Metal4 {metals['Metal4'][0]:.2f} to {metals['Metal4'][1]:.2f} um above the "
             f"substrate. Grid {STEP * 1000:g} nm; aggressor {AGGRESSOR_WIDTH:g} um wide.", "",
             "| Case | Route width | Space | Shield width | Aggressor gap | Coupling | Iterations |",
             "|---|---|---|---|---|---|---|"]
    for name, width, space, shield, gap, drawn in CASES:
        coupling, iterations = solve(metals, permittivity, width, space, shield, gap, drawn)
        shield_text = f"{shield:g} um" if drawn else "none"
        lines.append(f"| {name} | {width:g} um | {space:g} um | {shield_text} | {gap:g} um | {coupling:.3g} aF/um | "
                     f"{iterations} |")
        print(lines[-1], flush=True)
    lines += ["", f"{len(CASES)} solves in {time.time() - start:.0f} s."]
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
