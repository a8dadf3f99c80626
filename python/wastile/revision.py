import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from wastile.spice import Failure  # noqa: E402


def commit():
    """The short hash of HEAD, and whether tracked files differ from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True)
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                               text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise Failure(f"git cannot name the commit: {error}")
    return head.stdout.strip() + (" with uncommitted changes" if dirty.stdout.strip() else "")
