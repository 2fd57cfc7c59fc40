"""Figures of the whole-macro checkerboard run, read from the waveforms it wrote.

Run as ``python3 -m appvelt.checkerboard [FOLDER]`` after the bench; FOLDER
defaults to $SIGNOFF_DIR.
"""

import os
import sys
from pathlib import Path

import numpy as np

from appvelt import patterns

SAMPLE_NS = 45.0
TAKEN_NS = 10.0
GROUPS = (("q", patterns.BITS), ("latch", patterns.BITS), ("lat", 1), ("wwl", patterns.ROWS),
          ("rwl", patterns.ROWS), ("aq", 4), ("wwle", 1), ("rwle", 1), ("wrq", 1), ("rdq", 1), ("vddp", 1),
          ("vdd", 1),
          ("cell", patterns.ROWS * patterns.BITS))
COLUMNS = sum(count for _, count in GROUPS)


class BenchFault(RuntimeError):
    """The stimulus did not do what the bench meant, so no figure is made."""


def probes(instance="x1"):
    """Node names in the order of GROUPS, as the bench saves and writes them."""
    core = f"{instance}.xcore"
    names = [f"v(q{b})" for b in range(patterns.BITS)]
    names += [f"v({core}.xsense{b}.l)" for b in range(patterns.BITS)]
    names += [f"v({core}.lat)"]
    names += [f"v({core}.wwl{r})" for r in range(patterns.ROWS)]
    names += [f"v({core}.rwl{r})" for r in range(patterns.ROWS)]
    names += [f"v({core}.aq{b})" for b in range(4)]
    names += [f"v({core}.wwle)", f"v({core}.rwle)"]
    names += [f"v({core}.xctrl.xtiming.wrq)", f"v({core}.xctrl.xtiming.rdq)"]
    names += [f"v({core}.vddp)", "v(vdd)"]
    names += [f"v({core}.xcol{b}.xr{r}_Q)" for r in range(patterns.ROWS) for b in range(patterns.BITS)]
    return names


def load(path):
    """Time in ns and one column a probe, from wrdata with a single time scale."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: the bench wrote no waveforms")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 1 + COLUMNS:
        raise ValueError(f"{path}: expected {1 + COLUMNS} columns, found {data.shape[1]}")
    time = data[:, 0] * 1e9
    values = data[:, 1:]
    if not np.all(np.isfinite(data)) or np.any(np.diff(time) <= 0):
        raise ValueError(f"{path}: non-finite values or time not increasing")
    return time, values


def split(values):
    waves = {}
    index = 0
    for name, count in GROUPS:
        waves[name] = values[:, index:index + count]
        index += count
    return waves


def crossings(time, signal, level):
    """Times at which signal crosses level, and whether each crossing is rising."""
    above = signal > level
    edges = np.nonzero(above[1:] != above[:-1])[0]
    fraction = (level - signal[edges]) / (signal[edges + 1] - signal[edges])
    return time[edges] + fraction * (time[edges + 1] - time[edges]), above[edges + 1]


def value_at(time, signal, when):
    return float(np.interp(when, time, signal))


def first_rise(time, signal, level, start, stop):
    window = (time >= start) & (time < stop)
    edges, rising = crossings(time[window], signal[window], level)
    edges = edges[rising]
    return float(edges[0]) if edges.size else None


def figures(time, values, accesses):
    if time[-1] < patterns.rise_ns(accesses[-1].cycle) + SAMPLE_NS:
        raise ValueError("waveforms end before the last access was sampled")
    waves = split(values)
    vdd = float(np.median(waves["vdd"][:, 0]))
    start = patterns.rise_ns(accesses[0].cycle)
    vddp = float(np.median(waves["vddp"][time >= start, 0]))
    if vddp < 0.9 * vdd:
        raise BenchFault(f"VDDP is at {vddp:.3f} V during the accesses, the macro never came up")
    half = vddp / 2

    read_errors = 0
    write_errors = 0
    access_ns = None
    margin_ns = np.inf
    wwl_in_reads = 0.0
    rwl_in_writes = 0.0
    gap_ns = np.inf
    missed = 0
    for access in accesses:
        rise = patterns.rise_ns(access.cycle)
        end = rise + patterns.PERIOD_NS
        window = (time >= rise) & (time < end)
        line = (waves["wwl"] if access.write else waves["rwl"])[:, access.row]
        enable = (waves["wwle"] if access.write else waves["rwle"])[:, 0]
        taken = (waves["wrq"] if access.write else waves["rdq"])[:, 0]
        if value_at(time, taken, rise + TAKEN_NS) < half:
            kind = "write" if access.write else "read"
            raise BenchFault(f"ctrl did not take the {kind} of row {access.row} at {rise:g} ns")

        # an access that ctrl took but whose wordline never opened is a design failure, seen in the data
        enabled = first_rise(time, enable, half, rise, rise + patterns.HIGH_NS)
        opened = first_rise(time, line, 0.9 * vddp, rise, end)
        if enabled is None or opened is None:
            missed += 1

        # the port that must stay shut
        if access.write:
            rwl_in_writes = max(rwl_in_writes, float(waves["rwl"][window].max()))
        else:
            wwl_in_reads = max(wwl_in_reads, float(waves["wwl"][window].max()))

        # worst gap from the last address edge of this access to its enable
        if enabled is not None:
            last_address = rise
            for bit in range(4):
                edges, _ = crossings(time[window], waves["aq"][window, bit], half)
                edges = edges[edges < rise + patterns.HIGH_NS]
                if edges.size:
                    last_address = max(last_address, float(edges[-1]))
            gap_ns = min(gap_ns, enabled - last_address)

        if access.write:
            continue
        closed, rising = crossings(time[window], waves["lat"][window, 0], half)
        closed = closed[~rising]
        closed = float(closed[0]) if closed.size else None
        sample = rise + SAMPLE_NS
        for bit in range(patterns.BITS):
            expected = (access.word >> bit) & 1
            stored = value_at(time, waves["cell"][:, access.row * patterns.BITS + bit], rise) > vdd / 2
            level = value_at(time, waves["q"][:, bit], sample)
            wrong = (level > vdd / 2) != bool(expected) or 0.1 * vdd < level < 0.9 * vdd
            if wrong:
                if stored != bool(expected):
                    write_errors += 1
                else:
                    read_errors += 1

            # the last Q edge before the sample is the one that sets the read word
            edges, rising = crossings(time[window], waves["q"][window, bit], vdd / 2)
            keep = edges < sample
            edges, rising = edges[keep], rising[keep]
            if edges.size and rising[-1] == bool(expected):
                access_ns = max(access_ns or 0.0, float(edges[-1]) - rise)

            # a stored 1 must be in the latch before LAT falls; one that never arrives counts from the cycle end
            if expected and stored and closed is not None:
                arrived = first_rise(time, waves["latch"][:, bit], half, opened or rise, end)
                margin_ns = min(margin_ns, closed - (arrived if arrived is not None else end))
        if closed is None:
            missed += 1

    # a read that returns a wrong bit has no access time, so a run with one has no read-access figure
    if read_errors + write_errors:
        access_ns = None
    if not np.isfinite(gap_ns):
        raise BenchFault("no enable rose in any access, so the address gap has no figure")
    return {
        "errors": read_errors + write_errors,
        "read_errors": read_errors,
        "write_errors": write_errors,
        "t_access_ns": access_ns,
        "latch_margin_ns": margin_ns if np.isfinite(margin_ns) else None,
        "wwl_read_peak_mv": wwl_in_reads * 1e3,
        "rwl_write_peak_mv": rwl_in_writes * 1e3,
        "wwl_read_peak_pct": 100 * wwl_in_reads / vddp,
        "rwl_write_peak_pct": 100 * rwl_in_writes / vddp,
        "aq_gap_ns": gap_ns,
        "missed_enables": missed,
    }


NO_FIGURE = {
    "t_access_ns": "a read returned a wrong bit",
    "latch_margin_ns": "no read of a stored 1",
}


def main(argv):
    folder = Path(argv[1]) if len(argv) > 1 else Path(os.environ["SIGNOFF_DIR"])
    time, values = load(folder / "checkerboard.dat")
    for name, value in figures(time, values, patterns.checkerboard()).items():
        if value is None:
            print(f"{name}: {NO_FIGURE[name]}, so no figure", file=sys.stderr)
        else:
            print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv)
