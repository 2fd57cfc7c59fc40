import numpy as np
import pytest

from appvelt import checkerboard, patterns

VDD = 1.0
BITS = patterns.BITS


def ramp(time, start, low, high, edge=0.5):
    return low + (high - low) * np.clip((time - start) / edge, 0, 1)


def columns():
    index = {}
    start = 0
    for name, count in checkerboard.GROUPS:
        index[name] = start
        start += count
    return index


def synthetic(accesses, access_ns=None, address_ns=None, arrive_ns=None, enable_ns=6.0, lat_close_ns=28.0,
              wrong=None, lost=None, bump=None):
    """Ideal macro waveforms.

    access_ns, address_ns and arrive_ns map a cycle to the Q settling, address edge and latch
    arrival times after its CLK rise; bump maps a cycle to the height of a pulse on the idle port.
    """
    access_ns = access_ns or {}
    address_ns = address_ns or {}
    arrive_ns = arrive_ns or {}
    bump = bump or {}
    col = columns()
    stop = patterns.rise_ns(accesses[-1].cycle) + checkerboard.SAMPLE_NS + 1.0
    time = np.arange(0.0, stop, 0.05)
    values = np.zeros((time.size, checkerboard.COLUMNS))
    values[:, col["vddp"]] = VDD
    access_type = {}
    values[:, col["vdd"]] = VDD
    word = 0
    row = 0
    for access in accesses:
        rise = patterns.rise_ns(access.cycle)
        after = time >= rise
        for bit in range(4):
            old, new = (row >> bit) & 1, (access.row >> bit) & 1
            values[after, col["aq"] + bit] = ramp(time[after], rise + address_ns.get(access.cycle, 2.0),
                                                  old * VDD, new * VDD)
        row = access.row
        taken = (time >= rise + 1.0) & (time < rise + patterns.HIGH_NS)
        values[taken, col["wrq" if access.write else "rdq"]] = VDD
        pulse = (time >= rise + enable_ns) & (time < rise + patterns.HIGH_NS)
        port = "wwl" if access.write else "rwl"
        idle = "rwl" if access.write else "wwl"
        values[pulse, col["wwle" if access.write else "rwle"]] = VDD
        values[pulse, col[port] + access.row] = VDD
        values[pulse, col[idle] + (access.row + 1) % 16] = bump.get(access.cycle, 0.0)
        cells = slice(col["cell"] + access.row * BITS, col["cell"] + (access.row + 1) * BITS)
        if access.write:
            stored = access.word
            if lost is not None and lost[0] == access.cycle:
                stored ^= 1 << lost[1]
            late = time >= rise + enable_ns
            for bit in range(BITS):
                values[late, cells.start + bit] = ((stored >> bit) & 1) * VDD
            continue

        # latch open from the enable to lat_close_ns
        values[:, col["lat"]] = np.where((time >= rise + enable_ns) & (time < rise + lat_close_ns), VDD,
                                         values[:, col["lat"]])
        closing = (time >= rise + lat_close_ns) & (time < rise + lat_close_ns + 0.5)
        values[closing, col["lat"]] = ramp(time[closing], rise + lat_close_ns, VDD, 0.0)
        read = access.word
        if wrong is not None and wrong[0] == access.cycle:
            read ^= 1 << wrong[1]
        arrive = rise + arrive_ns.get(access.cycle, 10.0)
        settle = rise + access_ns.get(access.cycle, 7.0)
        for bit in range(BITS):
            level = (read >> bit) & 1
            values[after, col["latch"] + bit] = ramp(time[after], arrive, 0.0, level * VDD)
            values[after, col["q"] + bit] = ramp(time[after], settle - 0.25, ((word >> bit) & 1) * VDD,
                                                 level * VDD)
        word = read
    return time, values


def run(accesses=None, **options):
    accesses = accesses or patterns.checkerboard()
    return checkerboard.figures(*synthetic(accesses, **options), accesses)


def reads():
    return [a.cycle for a in patterns.checkerboard() if not a.write]


def writes():
    return [a.cycle for a in patterns.checkerboard() if a.write]


def test_clean_run_gives_known_figures():
    result = run()
    assert result["errors"] == 0
    assert result["t_access_ns"] == pytest.approx(7.0, abs=0.05)
    assert result["aq_gap_ns"] == pytest.approx(6.0 - 2.25, abs=0.05)
    assert result["latch_margin_ns"] == pytest.approx(28.25 - 10.25, abs=0.05)
    assert result["wwl_read_peak_mv"] == pytest.approx(0.0, abs=1.0)
    assert result["rwl_write_peak_mv"] == pytest.approx(0.0, abs=1.0)


def test_wrong_read_bit_is_a_read_error():
    result = run(wrong=(reads()[0], 5))
    assert (result["errors"], result["read_errors"], result["write_errors"]) == (1, 1, 0)


def test_lost_write_is_a_write_error():
    result = run(lost=(writes()[3], 9), wrong=(reads()[3], 9))
    assert (result["errors"], result["read_errors"], result["write_errors"]) == (1, 0, 1)


@pytest.mark.parametrize("fault", ["wrong", "lost"])
def test_run_with_a_wrong_bit_has_no_access_time(fault):
    options = {"wrong": (reads()[2], 3)} if fault == "wrong" else {"lost": (writes()[2], 3), "wrong": (reads()[2], 3)}
    assert run(**options)["t_access_ns"] is None


def test_run_with_every_read_wrong_has_no_access_time():
    accesses = patterns.checkerboard()
    time, values = synthetic(accesses)
    values[:, columns()["q"]:columns()["q"] + BITS] = 0.5 * VDD
    assert checkerboard.figures(time, values, accesses)["t_access_ns"] is None


def test_mid_level_q_is_an_error():
    accesses = patterns.checkerboard()
    time, values = synthetic(accesses)
    read = next(a for a in accesses if not a.write)
    bit = next(b for b in range(BITS) if (read.word >> b) & 1)
    rise = patterns.rise_ns(read.cycle)
    late = (time >= rise + 20) & (time < rise + patterns.PERIOD_NS)
    values[late, columns()["q"] + bit] = 0.6 * VDD
    assert checkerboard.figures(time, values, accesses)["errors"] == 1


@pytest.mark.parametrize("order", [(4.0, 9.0), (9.0, 4.0)])
def test_worst_access_whichever_read_has_it(order):
    result = run(access_ns=dict(zip(reads()[:2], order)))
    assert result["t_access_ns"] == pytest.approx(9.0, abs=0.05)


def test_last_q_edge_is_timed_after_a_glitch():
    accesses = patterns.checkerboard()
    time, values = synthetic(accesses)
    read = [a for a in accesses if not a.write][1]
    bit = next(b for b in range(BITS) if (read.word >> b) & 1)
    rise = patterns.rise_ns(read.cycle)
    column = columns()["q"] + bit
    segment = (time >= rise) & (time < rise + 20)
    values[segment, column] = np.where(time[segment] < rise + 3, 0.0,
                                       np.where(time[segment] < rise + 5, VDD,
                                                np.where(time[segment] < rise + 11.75, 0.0, VDD)))
    result = checkerboard.figures(time, values, accesses)
    assert result["errors"] == 0
    assert result["t_access_ns"] == pytest.approx(11.75, abs=0.05)


@pytest.mark.parametrize("order", [(1.0, 4.5), (4.5, 1.0)])
def test_worst_address_gap_whichever_access_has_it(order):
    result = run(address_ns=dict(zip(writes()[1:3], order)))
    assert result["aq_gap_ns"] == pytest.approx(6.0 - 4.75, abs=0.05)


@pytest.mark.parametrize("order", [(12.0, 21.0), (21.0, 12.0)])
def test_worst_latch_margin_whichever_read_has_it(order):
    result = run(arrive_ns=dict(zip(reads()[2:4], order)))
    assert result["latch_margin_ns"] == pytest.approx(28.25 - 21.25, abs=0.05)


def test_bit_that_never_reaches_the_latch_gives_a_negative_margin():
    accesses = patterns.checkerboard()
    result = run(arrive_ns={reads()[0]: 60.0})
    assert result["latch_margin_ns"] == pytest.approx(28.25 - patterns.PERIOD_NS, abs=0.05)


@pytest.mark.parametrize("order", [(0.05, 0.2), (0.2, 0.05)])
def test_idle_wordline_peaks_whichever_access_has_them(order):
    result = run(bump={**dict(zip(reads()[:2], order)), **dict(zip(writes()[:2], order[::-1]))})
    assert result["wwl_read_peak_mv"] == pytest.approx(200.0, abs=1.0)
    assert result["rwl_write_peak_mv"] == pytest.approx(200.0, abs=1.0)
    assert result["wwl_read_peak_pct"] == pytest.approx(20.0, abs=0.1)


def test_read_wordline_in_a_write_is_not_taken_for_a_write_wordline():
    result = run(bump={writes()[5]: 0.07})
    assert result["rwl_write_peak_mv"] == pytest.approx(70.0, abs=1.0)
    assert result["wwl_read_peak_mv"] == pytest.approx(0.0, abs=1.0)


def test_missing_and_garbled_input_raise(tmp_path):
    with pytest.raises(FileNotFoundError):
        checkerboard.load(tmp_path / "checkerboard.dat")
    (tmp_path / "checkerboard.dat").write_text("0 1 2\n1 2 3\n")
    with pytest.raises(ValueError):
        checkerboard.load(tmp_path / "checkerboard.dat")
    row = " ".join(["1e-9"] + ["nan"] * checkerboard.COLUMNS)
    (tmp_path / "checkerboard.dat").write_text(row + "\n" + row.replace("1e-9", "2e-9", 1) + "\n")
    with pytest.raises(ValueError):
        checkerboard.load(tmp_path / "checkerboard.dat")


def test_truncated_run_raises():
    accesses = patterns.checkerboard()
    time, values = synthetic(accesses)
    keep = time < patterns.rise_ns(accesses[-1].cycle)
    with pytest.raises(ValueError):
        checkerboard.figures(time[keep], values[keep], accesses)


@pytest.mark.parametrize("column", ["rdq", "wrq"])
def test_access_not_taken_fails_the_run(column):
    accesses = patterns.checkerboard()
    time, values = synthetic(accesses)
    target = next(a for a in accesses if a.write == (column == "wrq"))
    rise = patterns.rise_ns(target.cycle)
    values[(time >= rise) & (time < rise + patterns.PERIOD_NS), columns()[column]] = 0.0
    with pytest.raises(checkerboard.BenchFault):
        checkerboard.figures(time, values, accesses)


@pytest.mark.parametrize("column", ["rwle", "wwle", "lat"])
def test_enable_that_never_rises_is_counted(column):
    accesses = patterns.checkerboard()
    time, values = synthetic(accesses)
    target = [a for a in accesses if a.write == (column == "wwle")][4]
    rise = patterns.rise_ns(target.cycle)
    values[(time >= rise) & (time < rise + patterns.PERIOD_NS), columns()[column]] = 0.0
    result = checkerboard.figures(time, values, accesses)
    assert result["missed_enables"] == 1
    assert result["aq_gap_ns"] == pytest.approx(6.0 - 2.25, abs=0.05)


def test_macro_that_never_came_up_fails_the_run():
    accesses = patterns.checkerboard()
    time, values = synthetic(accesses)
    values[:, columns()["vddp"]] = 0.3
    with pytest.raises(checkerboard.BenchFault):
        checkerboard.figures(time, values, accesses)


def test_latch_margin_skips_cells_that_hold_the_wrong_value():
    accesses = patterns.checkerboard()
    first = reads()[0]
    read = next(a for a in accesses if a.cycle == first)
    bit = next(b for b in range(BITS) if (read.word >> b) & 1)
    write = next(a for a in accesses if a.write and a.row == read.row and a.cycle < first)
    result = run(lost=(write.cycle, bit), wrong=(first, bit))
    assert (result["write_errors"], result["read_errors"]) == (1, 0)
    assert result["latch_margin_ns"] == pytest.approx(28.25 - 10.25, abs=0.05)


def test_no_stored_one_gives_no_latch_margin():
    accesses = [patterns.Access(a.cycle, a.write, a.row, 0) for a in patterns.checkerboard()]
    result = run(accesses)
    assert result["errors"] == 0
    assert result["latch_margin_ns"] is None
