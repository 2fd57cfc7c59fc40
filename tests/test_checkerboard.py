import numpy as np
import pytest

from appvelt import checkerboard, patterns

VDD = 1.0


def ramp(time, start, low, high, edge=0.5):
    return low + (high - low) * np.clip((time - start) / edge, 0, 1)


def synthetic(accesses, access_ns=None, enable_ns=6.0, address_ns=2.0, wrong=None, bump=0.0):
    """Ideal macro waveforms: Q settles access_ns after each read's CLK rise."""
    access_ns = access_ns or {}
    stop = patterns.stop_ns(accesses)
    time = np.arange(0.0, stop, 0.1)
    values = np.zeros((time.size, checkerboard.COLUMNS))
    q = values[:, 1:17]
    wwl = values[:, 17:33]
    rwl = values[:, 33:49]
    aq = values[:, 49:53]
    wwle = values[:, 53]
    rwle = values[:, 54]
    values[:, 55] = VDD
    values[:, 56] = VDD
    word = 0
    row = 0
    for access in accesses:
        rise = patterns.rise_ns(access.cycle)
        for bit in range(4):
            old, new = (row >> bit) & 1, (access.row >> bit) & 1
            segment = time >= rise
            aq[segment, bit] = ramp(time[segment], rise + address_ns, old * VDD, new * VDD)
        row = access.row
        enable = wwle if access.write else rwle
        pulse = (time >= rise + enable_ns) & (time < rise + patterns.HIGH_NS)
        enable[pulse] = VDD
        line = wwl if access.write else rwl
        line[pulse, access.row] = VDD
        if not access.write:
            wwl[pulse, (access.row + 1) % 16] = bump
            settle = rise + access_ns.get(access.cycle, 7.0)
            stored = access.word
            if wrong is not None and wrong[0] == access.cycle:
                stored ^= 1 << wrong[1]
            for bit in range(16):
                segment = time >= rise
                q[segment, bit] = ramp(time[segment], settle - 0.25, ((word >> bit) & 1) * VDD,
                                       ((stored >> bit) & 1) * VDD)
            word = stored
    return time, values


def test_clean_run_gives_known_figures():
    accesses = patterns.checkerboard()
    result = checkerboard.figures(*synthetic(accesses), accesses)
    assert result["errors"] == 0
    assert result["t_access_ns"] == pytest.approx(7.0, abs=0.15)
    assert result["aq_gap_ns"] == pytest.approx(6.0 - 2.25, abs=0.15)
    assert result["wwl_read_peak_mv"] == pytest.approx(0.0, abs=1.0)


def test_wrong_bit_is_counted_once():
    accesses = patterns.checkerboard()
    read = next(a for a in accesses if not a.write)
    result = checkerboard.figures(*synthetic(accesses, wrong=(read.cycle, 5)), accesses)
    assert result["errors"] == 1


@pytest.mark.parametrize("order", [(4.0, 9.0), (9.0, 4.0)])
def test_worst_access_whichever_read_has_it(order):
    accesses = patterns.checkerboard()
    reads = [a.cycle for a in accesses if not a.write][:2]
    slow = dict(zip(reads, order))
    result = checkerboard.figures(*synthetic(accesses, access_ns=slow), accesses)
    assert result["t_access_ns"] == pytest.approx(9.0, abs=0.15)


def test_write_wordline_in_reads_is_reported():
    accesses = patterns.checkerboard()
    result = checkerboard.figures(*synthetic(accesses, bump=0.05), accesses)
    assert result["wwl_read_peak_mv"] == pytest.approx(50.0, abs=1.0)
    assert result["rwl_write_peak_mv"] == pytest.approx(0.0, abs=1.0)


def test_missing_and_garbled_input_raise(tmp_path):
    with pytest.raises(FileNotFoundError):
        checkerboard.load(tmp_path / "checkerboard.dat")
    (tmp_path / "checkerboard.dat").write_text("0 1 2\n1 2 3\n")
    with pytest.raises(ValueError):
        checkerboard.load(tmp_path / "checkerboard.dat")


def test_truncated_run_raises():
    accesses = patterns.checkerboard()
    time, values = synthetic(accesses)
    keep = time < patterns.rise_ns(accesses[-1].cycle)
    with pytest.raises(ValueError):
        checkerboard.figures(time[keep], values[keep], accesses)


def test_access_without_enable_is_counted():
    accesses = patterns.checkerboard()
    time, values = synthetic(accesses)
    read = next(a for a in accesses if not a.write)
    rise = patterns.rise_ns(read.cycle)
    values[(time >= rise) & (time < rise + patterns.PERIOD_NS), 54] = 0.0
    result = checkerboard.figures(time, values, accesses)
    assert result["missed_enables"] == 1
