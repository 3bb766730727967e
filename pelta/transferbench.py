# ---------------------------------------------------------------------------
# transferbench.py  Whole-circuit raw transfer over all 2048 codes
# ---------------------------------------------------------------------------
"""The transfer bench: operating points of the whole macro at every raw code,
swept in PARTS ranges of codes at once, then the gap of the sorted transfer.
Run by signoff for each corner.
"""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import decode
from .post import transfer
from .stepbench import ROOT, operating_levels

# Many operating points of the sweep need gmin stepping since the off state
# was added, so the codes run as PARTS sweeps at once, one thread each and
# each in a folder of its own.
PARTS = 4


def main():
    environment = os.environ
    folder = Path(environment["SIGNOFF_DIR"])
    table, _ = decode.read_table(ROOT / "build/decode/table.txt")
    size = decode.CODES // PARTS
    ranges = [list(range(start, start + size)) for start in range(0, decode.CODES, size)]
    for number in range(len(ranges)):
        (folder / f"part{number}").mkdir(exist_ok=True)
    with ThreadPoolExecutor(len(ranges)) as pool:
        jobs = [pool.submit(operating_levels, folder / f"part{number}", environment, table, codes)
                for number, codes in enumerate(ranges)]
        levels = {}
        for job in jobs:
            levels.update(job.result())

    lines = [f"{code} {levels[code]:.10e}" for code in range(decode.CODES)]
    (folder / "transfer.dat").write_text("\n".join(lines) + "\n")
    transfer.main(folder)


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        sys.exit(f"transfer bench: {error}")
