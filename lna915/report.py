"""Figures printed by the command benches."""

import math
import numbers
import os


def emit(name, value, unit_scale=1.0):
    """Print "name = value" with value multiplied by unit_scale, e.g. emit("bw_mhz", 34.2e6, 1e-6)."""
    if value is None:
        raise ValueError(f"{name}: no value")
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name}: {value!r} is not a real number")
    number = float(value) * float(unit_scale)
    if not math.isfinite(number):
        raise ValueError(f"{name}: value is {number}")
    print(f"{name} = {number:.6g}", flush=True)
    return number


def cpu_seconds():
    """CPU time of this process and its finished children, user plus system."""
    times = os.times()
    return times.user + times.system + times.children_user + times.children_system
