# ---------------------------------------------------------------------------
# transferbench.py  Whole-circuit raw transfer over all 2048 codes
# ---------------------------------------------------------------------------
"""The transfer bench: operating points of the whole macro at every raw code,
swept in PARTS ranges of codes at once, then the gap of the sorted transfer.
Run by signoff for each corner.
"""

import os
import sys
from pathlib import Path

from . import decode
from .post import transfer
from .stepbench import ROOT, levels_in_parts

# sweeps at once
PARTS = 4


def main():
    environment = os.environ
    folder = Path(environment["SIGNOFF_DIR"])
    table, _ = decode.read_table(ROOT / "build/decode/table.txt")
    levels = levels_in_parts(folder, environment, table, list(range(decode.CODES)), PARTS)
    lines = [f"{code} {levels[code]:.10e}" for code in range(decode.CODES)]
    (folder / "transfer.dat").write_text("\n".join(lines) + "\n")
    transfer.main(folder)


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        sys.exit(f"transfer bench: {error}")
