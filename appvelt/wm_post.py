"""Write margin and written flag of one wm testbench run.

benches/wm.sp leaves the probe's write-mode curves in wm_curves.txt and its
transient result in wm_transient.txt: the written flag, the flip time, the low
bitline at the flip, VDDP, and the probe's storage nodes and wordline at the
end of the run. The flag is checked against those end values before it is
printed, so a flag that disagrees with the probe fails the run.
"""

import os
import sys
from pathlib import Path

import numpy as np

from appvelt.margins import read_curves, write_margin

FIELDS = ("written", "t_flip_ns", "vbl_flip_mv", "vddp", "q_end", "qb_end", "wwl_end")

# the wordline counts as closed below this share of VDDP
WORDLINE_CLOSED = 0.1


def read_transient(path):
    fields = Path(path).read_text().split()
    if len(fields) != len(FIELDS):
        raise ValueError(f"{path}: expected {len(FIELDS)} values ({', '.join(FIELDS)}), found {len(fields)}")
    try:
        values = [float(field) for field in fields]
    except ValueError:
        raise ValueError(f"{path}: garbled transient result {fields}") from None
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{path}: the transient result holds NaN or infinite values")
    record = dict(zip(FIELDS, values))
    if record["written"] not in (0.0, 1.0):
        raise ValueError(f"{path}: written is {record['written']}, not 0 or 1")
    if not 0.5 < record["vddp"] < 1.5:
        raise ValueError(f"{path}: VDDP of {record['vddp']} V")

    # the probe is written 0 over 1, so q must end below qb with the wordline closed
    holds_new_data = record["q_end"] < record["qb_end"] and record["wwl_end"] < WORDLINE_CLOSED * record["vddp"]
    if bool(record["written"]) != holds_new_data:
        raise ValueError(f"{path}: written = {record['written']:g} disagrees with the probe's end state "
                         f"(q {record['q_end']:.3f} V, qb {record['qb_end']:.3f} V, wwl {record['wwl_end']:.3f} V)")
    return record


def main(argv):
    folder = Path(argv[1]) if len(argv) > 1 else Path(os.environ.get("SIGNOFF_DIR", "."))
    record = read_transient(folder / "wm_transient.txt")
    low, high, vdd = read_curves(folder / "wm_curves.txt")
    margin_mv = write_margin(low, high, vdd) * 1e3
    print(f"wm_mv = {margin_mv:.2f}")
    print(f"written = {int(record['written'])}")


if __name__ == "__main__":
    main(sys.argv)
