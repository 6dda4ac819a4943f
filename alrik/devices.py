"""Checks of device, size, grid and counts that every primitive runs before it draws."""

import math
import numbers
import re

from . import kit
from .core import ParameterError


def check_device(device, kinds=("n", "p")):
    """A kit MOS name, of one of the given kinds."""
    allowed = [name for name, info in kit.DEVICES.items() if info["kind"] in kinds]
    if device not in allowed:
        raise ParameterError("device", device, f"must be one of {', '.join(allowed)}")
    return device


def check_number(parameter, value, low=None, high=None, unit="um"):
    """A finite real number within [low, high]. NaN and infinity never pass."""
    if not isinstance(value, numbers.Real) or isinstance(value, bool):
        raise ParameterError(parameter, value, f"must be a number in {unit}")
    if not math.isfinite(value):
        raise ParameterError(parameter, value, f"must be a finite number in {unit}")
    if low is not None and value < low - 1e-9:
        raise ParameterError(parameter, value, f"must be at least {low:g} {unit}")
    if high is not None and value > high + 1e-9:
        raise ParameterError(parameter, value, f"must be at most {high:g} {unit}")
    return float(value)


def check_grid(parameter, value):
    grid = kit.rule("grid")
    if abs(value / grid - round(value / grid)) > 1e-6:
        raise ParameterError(parameter, value, f"must be on the {grid * 1000:g} nm grid")
    return value


def check_size(device, parameter, value, kind):
    """kind is 'w' (per finger) or 'l'. Limits come from the kit's PCell table."""
    check_number(parameter, value)
    limits = kit.device_limits(device)
    low, high = limits[f"min_{kind}"], limits[f"max_{kind}"]
    if value < low - 1e-9:
        raise ParameterError(parameter, value, f"is under the kit minimum of {low} um for {device}")
    if value > high + 1e-9:
        raise ParameterError(parameter, value, f"is over the kit maximum of {high} um for {device}")
    return check_grid(parameter, float(value))


def check_count(parameter, value, low, high):
    """A whole number from low to high."""
    if not isinstance(value, numbers.Integral) or isinstance(value, bool) or not low <= value <= high:
        raise ParameterError(parameter, value, f"must be a whole number from {low} to {high}")
    return int(value)


def check_fingers(device, parameter, value):
    return check_count(parameter, value, 1, kit.device_limits(device)["max_fingers"])


def check_transistor(device, w, l, fingers, prefix=""):
    """Device, finger width, length and finger count of one kit device."""
    check_device(device)
    check_size(device, f"{prefix}w", w, "w")
    check_size(device, f"{prefix}l", l, "l")
    check_fingers(device, f"{prefix}fingers", fingers)


def check_cascode(device, w, l, fingers, cascode, cascode_w, cascode_l):
    """The cascode's size, which defaults to the lower device's. Returns (cascode_w, cascode_l)."""
    if not isinstance(cascode, bool):
        raise ParameterError("cascode", cascode, "must be True or False")
    cascode_w = w if cascode_w is None else cascode_w
    cascode_l = l if cascode_l is None else cascode_l
    if cascode:
        check_transistor(device, cascode_w, cascode_l, fingers, prefix="cascode_")
    return cascode_w, cascode_l


def check_net(parameter, net):
    """A plain net name: a letter or _, then letters, digits or _."""
    if not isinstance(net, str) or not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", net):
        raise ParameterError(parameter, net, "must be a plain net name (a letter or _, then letters, digits or _)")
    return net
