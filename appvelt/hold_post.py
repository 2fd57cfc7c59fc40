"""Hold margin of one hold-bench run, printed as hm_mv.

Run in the bench's run folder after benches/hold.sp, which leaves the two
half-cell curves and the supply in hold_curves.txt.
"""

import os
import sys
from pathlib import Path

from appvelt.margins import read_curves, hold_margin


def main(argv):
    path = Path(argv[1]) if len(argv) > 1 else Path(os.environ.get("SIGNOFF_DIR", ".")) / "hold_curves.txt"
    first, second, vdd = read_curves(path)
    print(f"hm_mv = {hold_margin(first, second, vdd) * 1e3:.2f}")


if __name__ == "__main__":
    main(sys.argv)
