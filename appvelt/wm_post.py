"""Write margin of one wm-bench run, printed as wm_mv and wm_static_mv.

Run in the bench's run folder after benches/wm.sp, which leaves the probe's
write-mode curves in wm_curves.txt and the transient result in
wm_transient.txt (written, t_flip_ns, vbl_flip_mv, VDDP).
"""

import os
import sys
from pathlib import Path

import numpy as np

from appvelt.margins import read_curves, write_margin


def read_transient(path):
    fields = Path(path).read_text().split()
    if len(fields) != 4:
        raise ValueError(f"{path}: expected written, t_flip_ns, vbl_flip_mv and vddp, found {fields}")
    values = [float(field) for field in fields]
    if not all(np.isfinite(values)) or values[0] not in (0.0, 1.0):
        raise ValueError(f"{path}: garbled transient result {fields}")
    return bool(values[0])


def signed_margin(static_mv, written):
    # a sweep has unlimited time, the write pulse does not
    if written:
        return static_mv
    return -max(abs(static_mv), 1.0)


def main(argv):
    folder = Path(argv[1]) if len(argv) > 1 else Path(os.environ.get("SIGNOFF_DIR", "."))
    low, high, vdd = read_curves(folder / "wm_curves.txt")
    written = read_transient(folder / "wm_transient.txt")
    static_mv = write_margin(low, high, vdd) * 1e3
    print(f"wm_static_mv = {static_mv:.2f}")
    print(f"wm_mv = {signed_margin(static_mv, written):.2f}")


if __name__ == "__main__":
    main(sys.argv)
