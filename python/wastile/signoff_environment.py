import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from wastile.switch_order import Failure  # noqa: E402


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise Failure(f"{name} is not set; the bench runs under signoff")
    return value
