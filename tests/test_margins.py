from pathlib import Path

import numpy as np
import pytest

from appvelt import hold_post
from appvelt.margins import hold_margin, write_margin

CASES = Path(__file__).parent / "cases"
VDD = 1.0
STEP = 0.002


def inverter(trip, high=VDD, low=0.0, width=0.004):
    # near-ideal inverter: output falls from high to low across trip
    vin = np.arange(0.0, VDD + STEP / 2, STEP)
    vout = np.interp(vin, [trip - width / 2, trip + width / 2], [high, low])
    return np.column_stack((vin, vout))


def smooth_inverter(trip, gain=12.0):
    vin = np.linspace(0.0, VDD, 401)
    vout = VDD / (1 + np.exp(gain * (vin - trip) / VDD * 4))
    return np.column_stack((vin, vout))


# hold margin

def test_symmetric_cell_gives_its_square():
    # both lobes are squares of side min(trip, vdd - trip)
    margin = hold_margin(inverter(0.4), inverter(0.4), VDD)
    assert margin == pytest.approx(0.4, abs=0.004)


def test_smaller_lobe_is_reported_in_both_orders():
    # lobes of 0.5 and 0.3 V: the cell holds only as well as its smaller lobe
    first = hold_margin(inverter(0.3), inverter(0.5), VDD)
    second = hold_margin(inverter(0.5), inverter(0.3), VDD)
    assert first == pytest.approx(0.3, abs=0.004)
    assert second == pytest.approx(0.3, abs=0.004)


def test_smooth_curves_match_a_brute_force_square():
    a, b = smooth_inverter(0.45), smooth_inverter(0.52)
    margin = hold_margin(a, b, VDD)

    # largest axis-aligned square of each lobe, with one corner on the first curve
    f = lambda v: np.interp(v, a[:, 0], a[:, 1])
    g = lambda u: np.interp(u, b[:, 0], b[:, 1])
    sides = np.linspace(0, VDD / 2, 2001)
    upper = lower = 0.0
    for v in np.linspace(0, VDD, 1001):
        u = f(v)
        fits = v + sides <= g(u + sides)
        upper = max(upper, np.max(sides[fits], initial=0.0))
        fits = v - sides >= g(u - sides)
        lower = max(lower, np.max(sides[fits], initial=0.0))
    assert margin == pytest.approx(min(upper, lower), abs=0.002)
    assert abs(upper - lower) > 0.02


def test_monostable_cell_has_no_margin():
    # the first half-cell cannot raise its output above 0.35 V, so one state is left
    weak = inverter(0.9, high=0.35)
    assert hold_margin(weak, inverter(0.5), VDD) == 0.0


# write margin

def test_write_that_flips_gives_the_gap():
    # written half-cell pulled to 0.2 V against its pull-up, the other trips at 0.45 V
    margin = write_margin(inverter(0.45, high=0.2), inverter(0.45), VDD)
    assert margin == pytest.approx(0.25, abs=0.004)


def test_failing_write_is_negative():
    # the written node only falls to 0.6 V, so the old state keeps a 0.15 V lobe
    margin = write_margin(inverter(0.45, high=0.6), inverter(0.45), VDD)
    assert margin == pytest.approx(-0.15, abs=0.004)


def test_swapped_curves_do_not_pass():
    margin = write_margin(inverter(0.45), inverter(0.45, high=0.2), VDD)
    assert margin < 0


def test_hold_curves_are_no_write():
    # a cell in hold keeps both states, so a write would fail
    assert write_margin(inverter(0.4), inverter(0.4), VDD) == pytest.approx(-0.4, abs=0.004)


# broken input

def test_truncated_sweep_fails():
    short = inverter(0.4)[:300]
    with pytest.raises(ValueError):
        hold_margin(short, inverter(0.4), VDD)
    with pytest.raises(ValueError):
        hold_margin(short, inverter(0.4))
    with pytest.raises(ValueError):
        write_margin(inverter(0.45, high=0.2), short, VDD)


def test_truncated_file_fails():
    with pytest.raises(ValueError):
        hold_post.main(["hold_post", str(CASES / "hold_curves_truncated.txt")])


def test_full_file_reads(capsys):
    hold_post.main(["hold_post", str(CASES / "hold_curves_tt.txt")])
    value = float(capsys.readouterr().out.split("=")[1])
    assert 200 < value < 450


@pytest.mark.parametrize("damage", ["nan", "shuffled", "rising", "columns", "text"])
def test_garbled_input_fails(damage):
    curve = inverter(0.4)
    if damage == "nan":
        curve[100, 1] = np.nan
    elif damage == "shuffled":
        curve = curve[np.random.default_rng(1).permutation(len(curve))]
    elif damage == "rising":
        curve[:, 1] = curve[::-1, 1]
    elif damage == "columns":
        curve = np.column_stack((curve, curve[:, 1]))
    else:
        curve = [["0.0", "x"]] * 50
    with pytest.raises(ValueError):
        hold_margin(curve, inverter(0.4), VDD)


def test_written_node_pinned_below_ground():
    # a strong pass gate holds the written node at -50 mV whatever its input
    pinned = inverter(0.45, high=-0.05, low=-0.05)
    assert write_margin(pinned, inverter(0.45), VDD) == pytest.approx(0.5, abs=0.004)


@pytest.mark.parametrize("trip_low, trip_high, floor, side", [
    (0.45, 0.45, 0.5, 0.45),
    (0.30, 0.45, 0.5, 0.30),
    (0.45, 0.60, 0.7, 0.40),
])
def test_only_the_old_state_left(trip_low, trip_high, floor, side):
    # the written node cannot fall below floor, so the new state is gone and the old
    # lobe spans u from trip_high to vdd and v from 0 to trip_low
    stuck = inverter(trip_low, low=floor)
    margin = write_margin(stuck, inverter(trip_high), VDD)
    assert margin == pytest.approx(-side, abs=0.004)


def test_only_the_old_state_left_both_orders():
    # a narrower lobe on either side gives the smaller square, never the grid's edge
    wide = write_margin(inverter(0.45, low=0.5), inverter(0.30), VDD)
    narrow = write_margin(inverter(0.30, low=0.5), inverter(0.45), VDD)
    assert wide == pytest.approx(-0.45, abs=0.004)
    assert narrow == pytest.approx(-0.30, abs=0.004)


# curves traced by a ramp

def ramp_traced(curve, ripple=1e-4):
    # the ramp's first steps bunch to a tenth of a millivolt, with sub-millivolt ripple on the output
    dense = np.linspace(0.0, 0.01, 41)
    vin = np.concatenate((dense, curve[:, 0][curve[:, 0] > 0.01]))
    vout = np.interp(vin, curve[:, 0], curve[:, 1])
    vout[:41] += ripple * np.where(np.arange(41) % 2, 1.0, -1.0)
    return np.column_stack((vin, vout))


def test_ramp_ripple_keeps_the_known_margin():
    margin = write_margin(inverter(0.45, high=0.2), ramp_traced(inverter(0.45, high=VDD - 0.001)), VDD)
    assert margin == pytest.approx(0.25, abs=0.004)


def test_ramp_ripple_in_both_curves_and_orders():
    low, high = ramp_traced(inverter(0.45, high=0.2)), ramp_traced(inverter(0.45, high=VDD - 0.001))
    assert write_margin(low, high, VDD) == pytest.approx(0.25, abs=0.004)
    assert write_margin(high, low, VDD) < 0


def test_real_rise_still_fails():
    # a 30 mV bump over 20 mV of input is no ripple, so the curve is refused
    bumped = inverter(0.45)
    bumped[(bumped[:, 0] > 0.70) & (bumped[:, 0] < 0.72), 1] += 0.03
    with pytest.raises(ValueError):
        write_margin(inverter(0.45, high=0.2), bumped, VDD)
