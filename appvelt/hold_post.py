"""Hold margin of one hold-bench run, printed as hm_mv.

Run in the bench's run folder after benches/hold.sp, which leaves the two
half-cell curves and the supply in hold_curves.txt.
"""

import os
import sys
from pathlib import Path

import numpy as np

from appvelt.margins import hold_margin


def read_curves(path):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 6:
        raise ValueError(f"{path}: expected 6 columns from wrdata, found {data.shape[1]}")
    vin = data[:, 0]
    vdd = float(np.median(data[:, 5]))
    return np.column_stack((vin, data[:, 1])), np.column_stack((vin, data[:, 3])), vdd


def main(argv):
    path = Path(argv[1]) if len(argv) > 1 else Path(os.environ.get("SIGNOFF_DIR", ".")) / "hold_curves.txt"
    first, second, vdd = read_curves(path)
    print(f"hm_mv = {hold_margin(first, second, vdd) * 1e3:.2f}")


if __name__ == "__main__":
    main(sys.argv)
