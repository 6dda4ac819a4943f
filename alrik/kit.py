"""SG13G2 layers, rule values and the SG13_dev PCells."""

import json
import os
import sys
from functools import lru_cache
from pathlib import Path

import klayout.db as db

KIT = "ihp-sg13g2"
DBU = 0.001

# GDS layer and datatype
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
    "Metal4": (50, 0),
    "Metal4.pin": (50, 2),
    "Metal4.text": (50, 25),
    "Metal5": (67, 0),
    "Metal5.pin": (67, 2),
    "Metal5.text": (67, 25),
    "TopMetal1": (126, 0),
    "TopMetal1.pin": (126, 2),
    "TopMetal1.text": (126, 25),
    "TopMetal2": (134, 0),
    "TopMetal2.pin": (134, 2),
    "TopMetal2.text": (134, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Via3": (49, 0),
    "Via4": (66, 0),
    "TopVia1": (125, 0),
    "TopVia2": (133, 0),
    "MIM": (36, 0),
    "Vmim": (129, 0),
    "PWell": (46, 0),
    "NWell": (31, 0),
    "nBuLay": (32, 0),
    "ThickGateOx": (44, 0),
    "Recog.diode": (99, 31),
}

# Metals from the bottom, and the cut above each one
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")
CUTS = ("Via1", "Via2", "Via3", "Via4", "TopVia1")

# Kit rule names (sg13g2_tech.json) behind the values the primitives use
RULES = {
    "cont_size": "Cnt_a",
    "cont_space": "Cnt_b",
    "cont_activ_enclosure": "Cnt_c",
    "cont_poly_enclosure": "Cnt_d",
    "metal1_width": "M1_a",
    "metal1_cont_endcap": "M1_c1",
    "via1_size": "V1_a",
    "metal1_via1_endcap": "V1_c1",
    "metal2_via1_endcap": "Vn_c1",
    "poly_endcap": "Gat_c",
    "poly_space": "Gat_b",
    "poly_activ_space": "Gat_d",
    "cont_poly_activ_space": "Cnt_e",
    "metal1_space": "M1_b",
    "metal1_area": "M1_d",
    "via1_space": "V1_b",
    "metal2_space": "Mn_b",
    "metal2_area": "Mn_d",
    "via_size": "Vn_a",
    "via_space": "Vn_b",
    "metal_via_endcap": "Vn_c1",
    "topvia1_size": "TV1_a",
    "topvia1_space": "TV1_b",
    "metal5_topvia1_enclosure": "TV1_c",
    "topmetal1_topvia1_enclosure": "TV1_d",
    "topmetal1_width": "TM1_a",
    "topmetal1_space": "TM1_b",
    "topvia2_size": "TV2_a",
    "topmetal1_topvia2_enclosure": "TV2_c",
    "topmetal2_topvia2_enclosure": "TV2_d",
    "topmetal2_width": "TM2_a",
    "mim_least_area": "Mim_f",
    "activ_space": "Act_b",
    "nwell_activ_enclosure": "NW_c",
    "nwell_thick_activ_enclosure": "NW_c1",
    "thick_oxide_space": "TGO_e",
    "psd_space": "pSD_b",
    "grid": "grid",
}

# The four MOS families of the kit. prefix names the PCell's limits in the tech table.
DEVICES = {
    "sg13_lv_nmos": {"pcell": "nmos", "prefix": "nmos", "kind": "n", "thick": False},
    "sg13_lv_pmos": {"pcell": "pmos", "prefix": "pmos", "kind": "p", "thick": False},
    "sg13_hv_nmos": {"pcell": "nmosHV", "prefix": "nmosHV", "kind": "n", "thick": True},
    "sg13_hv_pmos": {"pcell": "pmosHV", "prefix": "pmosHV", "kind": "p", "thick": True},
}


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    path = Path(root, KIT)
    if not path.is_dir():
        raise RuntimeError(f"{path} does not exist")
    return path


def ngspice_folder():
    return kit_root() / "libs.tech/ngspice"


def write_spiceinit(folder):
    """A .spiceinit for batch runs in folder: one thread and the kit's compiled models."""
    osdi = sorted((ngspice_folder() / "osdi").glob("*.osdi"))
    if not osdi:
        raise RuntimeError(f"no OSDI models under {ngspice_folder() / 'osdi'}")
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {path}" for path in osdi]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


@lru_cache(maxsize=None)
def tech_params():
    path = kit_root() / "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json"
    return json.loads(path.read_text())["techParams"]


def microns(text):
    """A kit value such as '0.15u' or 0.15, in um."""
    if isinstance(text, (int, float)):
        return float(text)
    text = text.strip()
    scale = {"u": 1.0, "n": 1e-3, "m": 1e3}.get(text[-1:], None)
    return float(text[:-1]) * scale if scale else float(text)


@lru_cache(maxsize=None)
def rule(name):
    """A rule value in um, by our name (RULES) or by the kit's."""
    params = tech_params()
    key = RULES.get(name, name)
    if key not in params:
        raise KeyError(f"the kit has no rule {key}")
    return float(params[key])


def si(text):
    """A kit value with an SI suffix, such as '8p' or '1.5m', as a plain number."""
    if isinstance(text, (int, float)):
        return float(text)
    text = text.strip()
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}.get(text[-1:])
    return float(text[:-1]) * scale if scale else float(text)


def device_limits(device):
    """{'min_w', 'max_w', 'min_l', 'max_l', 'max_fingers'} in um, from the kit's PCell table.

    The widths are per finger: the model hands w / ng to PSP as the finger width, and its
    stated range of 0.15 to 10 um (0.3 to 10 um for hv) is for that finger.
    """
    prefix = DEVICES[device]["prefix"]
    params = tech_params()
    return {
        "min_w": microns(params[f"{prefix}_minW"]),
        "max_w": microns(params[f"{prefix}_maxW"]),
        "min_l": microns(params[f"{prefix}_minL"]),
        "max_l": microns(params[f"{prefix}_maxL"]),
        "max_fingers": int(params[f"{prefix}_maxNG"]),
    }


@lru_cache(maxsize=None)
def pcell_library():
    """Loads SG13_dev into plain Python once."""
    folder = kit_root() / "libs.tech/klayout/python"
    for path in (folder, folder / "pycell4klayout-api/source/python"):
        if str(path) not in sys.path:
            sys.path.insert(0, str(path))
    import sg13g2_pycell_lib  # noqa: F401  registers the library

    library = db.Library.library_by_name("SG13_dev")
    if library is None:
        raise RuntimeError("the kit's SG13_dev PCell library did not load")
    return library


def layer(layout, name):
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype)


def um(value):
    """um to database units, on the grid."""
    return int(round(value / DBU))
