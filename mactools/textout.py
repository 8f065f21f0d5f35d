# ============================================================================
# textout.py   write a generated file, or standard output for "-"
# ============================================================================

import sys
from pathlib import Path


def write(text, out):
    if out == "-":
        sys.stdout.write(text)
        return
    path = Path(out)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
