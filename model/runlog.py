# Pixel parameters in a run log

import math
import re

from .deadtime import ParameterError, Pixel

# attribute, printed name, unit in SI
PRINTED = (
    ("excess_bias", "excess_bias_v", 1.0),
    ("spad_resistance", "spad_resistance_kohm", 1e3),
    ("spad_capacitance", "spad_capacitance_ff", 1e-15),
    ("anode_capacitance", "anode_capacitance_ff", 1e-15),
    ("armed_level", "armed_level_v", 1.0),
    ("discriminator_trip", "discriminator_trip_v", 1.0),
    ("discriminator_delay", "discriminator_delay_ps", 1e-12),
    ("latch_delay", "latch_delay_ps", 1e-12),
    ("hold_capacitance", "hold_capacitance_ff", 1e-15),
    ("hold_precharge", "hold_precharge_v", 1.0),
    ("hold_trip", "hold_trip_v", 1.0),
    ("copy_current", "copy_current_ua", 1e-6),
    ("receiver_delay", "receiver_delay_ps", 1e-12),
    ("timer_start_delay", "timer_start_delay_ps", 1e-12),
    ("timer_capacitance", "timer_capacitance_ff", 1e-15),
    ("timer_precharge", "timer_precharge_v", 1.0),
    ("timer_trip", "timer_trip_v", 1.0),
    ("timer_current", "timer_current_ua", 1e-6),
    ("timer_stop_delay", "timer_stop_delay_ps", 1e-12),
    ("busy_delay", "busy_delay_ps", 1e-12),
    ("recharge_resistance", "recharge_resistance_kohm", 1e3),
    ("release_delay", "release_delay_ps", 1e-12),
    ("relatch_delay", "relatch_delay_ps", 1e-12),
)

LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def format_parameters(pixel):
    """Lines 'name = value' in the printed units."""
    return [f"{name} = {getattr(pixel, attribute) / unit:.6g}" for attribute, name, unit in PRINTED]


def read_figures(lines):
    """{name: value} of every 'name = number' line; a name given twice must agree."""
    figures = {}
    for number, line in enumerate(lines, 1):
        match = LINE.match(line)
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise ParameterError(f"line {number}: {name} is not a number ({text[:30]!r})") from None
        if not math.isfinite(value):
            raise ParameterError(f"line {number}: {name} is not finite")
        if name in figures and figures[name] != value:
            raise ParameterError(f"line {number}: {name} given twice, {figures[name]:g} and {value:g}")
        figures[name] = value
    return figures


def pixel_from_figures(figures):
    missing = [name for _, name, _ in PRINTED if name not in figures]
    if missing:
        raise ParameterError(f"no value for {', '.join(missing)}")
    return Pixel(**{attribute: figures[name] * unit for attribute, name, unit in PRINTED})


def read_pixel(path):
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise ParameterError(f"{path}: cannot read ({error.strerror})") from None
    try:
        return pixel_from_figures(read_figures(lines))
    except ParameterError as error:
        raise ParameterError(f"{path}: {error}") from None
