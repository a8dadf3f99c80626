import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from wastile.spice import Failure  # noqa: E402


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise Failure(f"{name} is not set; the bench runs under signoff")
    return value


def supply_voltage(floor=0.0):
    """SIGNOFF_VDD as a number, refused unless it is finite and above floor (V)."""
    text = environment("SIGNOFF_VDD")
    try:
        vdd = float(text)
    except ValueError:
        vdd = math.nan
    if not math.isfinite(vdd) or vdd <= floor:
        raise Failure(f"SIGNOFF_VDD '{text}' is not a supply above {floor:g} V")
    return vdd
