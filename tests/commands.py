# =============================================================================
# commands.py  measurement commands run as CI runs them
# =============================================================================

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def command(module, *args):
    return subprocess.run([sys.executable, "-m", f"measure.{module}", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True, timeout=30)


def figures(stdout):
    pairs = (line.split(" = ") for line in stdout.splitlines())
    return {name: float(value) for name, value in pairs}
