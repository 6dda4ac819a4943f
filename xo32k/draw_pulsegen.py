"""Draws xo_pulsegen and xo_driver: python3 -m xo32k.draw_pulsegen writes their .sch and .sym files."""

import pathlib

from xo32k.draw import Instance, write

HERE = pathlib.Path(__file__).resolve().parent
PR = "sg13g2_pr"
STD = "sg13g2_stdcells"

PULSEGEN_PORTS = [("VDD", "inout"), ("VSS", "inout"), ("CLK32K", "in"), ("INJ", "in"), ("START", "in"),
                  ("IBP", "inout"), ("VTAP", "in"), ("GP", "out"), ("GV", "out")]
DRIVER_PORTS = [("XI", "inout"), ("XO", "inout"), ("VDDL", "inout"), ("VSS", "inout"), ("GP", "in"), ("GV", "in")]

# kp IREF mirror: the diode and each of the kp output units share one size
MIRROR_W = 0.5
MIRROR_L = 20.0
BOOST_SIDE = 5.0


def mos(kind, name, d, g, s, b, w, l, ng=1):
    model = f"sg13_{kind}"
    return Instance(f"{PR}/{model}.sym", name, {"D": d, "G": g, "S": s, "B": b},
                    {"w": w if isinstance(w, str) else f"{w:g}u", "l": f"{l:g}u", "ng": ng, "m": 1,
                     "model": model, "spiceprefix": "X"})


def mim(name, top, bottom, side):
    return Instance(f"{PR}/cap_cmim.sym", name, {"c0": top, "c1": bottom},
                    {"model": "cap_cmim", "w": side, "l": side, "m": 1, "spiceprefix": "X"})


def cell(kind, name, **pins):
    return Instance(f"{STD}/sg13g2_{kind}.sym", name, pins, {"VDD": "VDD", "VSS": "VSS", "prefix": "sg13g2_"})


def bootstrap(phase, gate, enable_b, bottom):
    top = f"BT{phase}"
    return [
        mim(f"CB{phase}", top, bottom, f"{BOOST_SIDE:g}u"),
        mos("hv_pmos", f"MPC{phase}", "VDD", gate, top, top, 0.5, 0.45),
        mos("hv_pmos", f"MS{phase}", gate, enable_b, top, top, 1.0, 0.45),
        mos("hv_nmos", f"MPD{phase}", gate, enable_b, "VSS", "VSS", 0.5, 0.45),
    ]


def pulsegen():
    output_w = MIRROR_W * 40
    parts = [
        # kp IREF into CPW
        mos("hv_pmos", "MB0", "IBP", "IBP", "VDD", "VDD", MIRROR_W, MIRROR_L),
        mos("hv_pmos", "MK", "KD", "IBP", "VDD", "VDD", "{xo_kp*%g*1e-6}" % MIRROR_W, MIRROR_L, "{xo_kp}"),
        mos("hv_pmos", "MSK", "CPW", "RUNB", "KD", "VDD", 2.0, 0.45),
        mos("hv_nmos", "MCR", "CPW", "RUNB", "VSS", "VSS", 1.0, 0.45),
        mim("CPW", "CPW", "VSS", "{xo_cpw_side}"),

        # comparator tail, switched at its drain so that NB sees no source swing
        mos("hv_pmos", "MTB", "NB", "IBP", "VDD", "VDD", MIRROR_W, MIRROR_L),
        mos("hv_nmos", "MND", "NB", "NB", "VSS", "VSS", 0.5, 2.0),
        mos("hv_nmos", "MNT", "TD", "NB", "VSS", "VSS", 40.0, 2.0, 4),
        mos("hv_nmos", "MNS", "TAIL", "RUN", "TD", "VSS", 2.0, 0.45),

        # pair against the tap
        mos("hv_nmos", "M1", "XD", "VTAP", "TAIL", "VSS", 4.0, 1.0, 2),
        mos("hv_nmos", "M2", "X", "CPW", "TAIL", "VSS", 4.0, 1.0, 2),
        mos("hv_pmos", "MLD", "XD", "XD", "VDD", "VDD", 1.0, 2.0),
        mos("hv_pmos", "MLO", "X", "XD", "VDD", "VDD", 1.0, 2.0),

        # regeneration, all hv: with lv devices here the end of a pulse stopped the time steps at ss_cold
        mos("hv_pmos", "MXR", "X", "RUN", "VDD", "VDD", 0.5, 0.45),
        mos("hv_pmos", "MXDR", "XD", "RUN", "VDD", "VDD", 0.5, 0.45),
        mos("hv_pmos", "MP2", "Z", "X", "VDD", "VDD", 0.5, 0.45),
        mos("hv_nmos", "MN2", "Z", "NB", "VSS", "VSS", 2.0, 2.0),
        mos("hv_nmos", "MZR", "Z", "RUNB", "VSS", "VSS", 0.5, 0.45),
        mos("hv_nmos", "MF", "X", "Z", "F", "VSS", 0.5, 0.45),
        mos("hv_nmos", "MFE", "F", "RUN", "VSS", "VSS", 1.0, 0.45),

        # sequencing, with CLK32K reaching a flip-flop only inside INJ and ARM
        cell("and2_1", "XCLKP", A="CLK32K", B="INJ", X="CLKP"),
        cell("nor2_1", "XCLKV", A="CLK32K", B="ARMB", Y="CLKV"),
        cell("dfrbp_1", "XPP", CLK="CLKP", D="VDD", RESET_B="RSTB", Q="PP", Q_N="PPB"),
        cell("dfrbp_1", "XARM", CLK="PPB", D="VDD", RESET_B="ARMR", Q="ARM", Q_N="ARMB"),
        cell("nor2_1", "XARMR", A="PV", B="START", Y="ARMR"),
        cell("dfrbp_1", "XPV", CLK="CLKV", D="VDD", RESET_B="RSTB", Q="PV", Q_N="PVB"),
        cell("nor2_1", "XRST", A="Z", B="START", Y="RSTB"),
        cell("or2_1", "XRUN", A="PP", B="PV", X="RUN"),
        cell("inv_1", "XRUNB", A="RUN", Y="RUNB"),
        cell("inv_1", "XENP", A="PP", Y="ENBP"),
        cell("inv_1", "XBBP", A="ENBP", Y="BBP"),
        cell("inv_1", "XENV", A="PV", Y="ENBV"),
        cell("inv_1", "XBBV", A="ENBV", Y="BBV"),
    ]
    parts += bootstrap("P", "GP", "ENBP", "BBP")
    parts += bootstrap("V", "GV", "ENBV", "BBV")
    return parts


def driver():
    return [
        mos("hv_nmos", "MU1", "VDDL", "GP", "XI", "VSS", 1.0, 0.45),
        mos("hv_nmos", "MD2", "XO", "GP", "VSS", "VSS", 1.0, 0.45),
        mos("hv_nmos", "MU2", "VDDL", "GV", "XO", "VSS", 1.0, 0.45),
        mos("hv_nmos", "MD1", "XI", "GV", "VSS", "VSS", 1.0, 0.45),
    ]


def main():
    write(HERE, "xo_pulsegen", PULSEGEN_PORTS, pulsegen(), "xo_pulsegen, drawn by xo32k/draw_pulsegen.py")
    write(HERE, "xo_driver", DRIVER_PORTS, driver(), "xo_driver, drawn by xo32k/draw_pulsegen.py")


if __name__ == "__main__":
    main()
