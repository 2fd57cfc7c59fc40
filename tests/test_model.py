from pathlib import Path

import numpy as np
import pytest

from appvelt.margins import hold_margin
from appvelt.model import Cell, Device, DrainLevels, read_delay, stack_current, threshold_sigma, transfer_curve
from appvelt.model_bench import (delvto_values, device_line, drain_levels, flip_level_fit, read_tables,
                                 subcircuits, write_deck)

CASES = Path(__file__).parent / "cases"
VDD = 1.0
GRID = np.linspace(-0.3, 1.3, 81)


def bilinear(conductance, gate_term, node_term):
    # current into the node, conductance * gate_term(vg) * node_term(vn), exact for a bicubic spline
    current = conductance * np.outer(gate_term(GRID), node_term(GRID))
    return Device(GRID, GRID, current)


def linear_cell(up, down):
    pull_up = bilinear(up, lambda vg: VDD - vg, lambda vn: VDD - vn)
    pull_down = bilinear(-down, lambda vg: vg, lambda vn: vn)
    no_pass = Device(GRID, GRID, np.zeros((len(GRID), len(GRID))))
    return pull_up, pull_down, no_pass


def trip_point(curve):
    return float(np.interp(0.0, curve[:, 0] - curve[:, 1], curve[:, 0]))


# transfer curve

def test_matched_linear_devices_give_a_straight_line():
    # up (1 - vin)(1 - vout) = down vin vout with up = down gives vout = 1 - vin
    curve = transfer_curve(*linear_cell(2e-6, 2e-6), VDD, 0.0)
    assert np.allclose(curve[:, 1], VDD - curve[:, 0], atol=1e-6)
    assert trip_point(curve) == pytest.approx(0.5, abs=1e-4)


@pytest.mark.parametrize("ratio, trip", [(4.0, 2 / 3), (0.25, 1 / 3)])
def test_unequal_devices_trip_at_the_closed_form(ratio, trip):
    # the trip point of a pull-up ratio times the pull-down is sqrt(r) / (1 + sqrt(r))
    curve = transfer_curve(*linear_cell(ratio * 1e-6, 1e-6), VDD, 0.0)
    assert trip_point(curve) == pytest.approx(trip, abs=1e-4)


def test_threshold_shift_moves_the_curve_by_its_size():
    # a pull-down weakened by 50 mV sees its gate 50 mV lower
    pull_up, pull_down, no_pass = linear_cell(1e-6, 1e-6)
    pull_up_only = bilinear(1e-6, lambda vg: np.full_like(vg, 0.5), lambda vn: VDD - vn)
    shifted = transfer_curve(pull_up_only, pull_down, no_pass, VDD, 0.0, (0.0, 0.05, 0.0))
    vin = shifted[:, 0]
    expected = 0.5 / (0.5 + (vin - 0.05))
    inside = vin > 0.2
    assert np.allclose(shifted[inside, 1], expected[inside], atol=1e-5)


def test_sample_rows_match_single_curves():
    devices = linear_cell(3e-6, 1e-6)
    shifts = np.array([[0.0, 0.02, -0.03], [0.01, -0.04, 0.0], [0.0, 0.0, 0.0]])
    vin, rows = transfer_curve(*devices, VDD, 0.0, tuple(shifts))
    for index in range(3):
        single = transfer_curve(*devices, VDD, 0.0, tuple(shifts[:, index]))
        assert np.allclose(rows[index], single[:, 1], atol=1e-9)


def test_unequal_half_cells_in_both_orders():
    # the weaker half-cell sets the hold margin whichever side it is on
    devices = linear_cell(1e-6, 1e-6)
    weak = transfer_curve(*devices, VDD, 0.0, (0.0, 0.1, 0.0))
    strong = transfer_curve(*devices, VDD, 0.0)
    first = hold_margin(weak, strong, VDD)
    second = hold_margin(strong, weak, VDD)
    assert first == pytest.approx(second, abs=1e-3)
    assert first < hold_margin(strong, strong, VDD)


def test_no_balance_inside_the_table_fails():
    # a leak into the node that nothing inside the table's range can sink
    _, _, no_pass = linear_cell(1e-6, 1e-6)
    leak = Device(GRID, GRID, np.full((len(GRID), len(GRID)), 1e-9))
    with pytest.raises(ValueError):
        transfer_curve(leak, no_pass, no_pass, VDD, 0.0)


# pass gate at a drain level

def pass_gate_to(level):
    # a conductance of 1 uS from the node to a drain at level
    return Device(GRID, GRID, 1e-6 * np.outer(np.ones_like(GRID), level - GRID))


def test_drain_level_between_tables_is_exact_for_a_linear_device():
    levels = DrainLevels([-0.1, 0.0, 0.1], [pass_gate_to(level) for level in (-0.1, 0.0, 0.1)])
    node = np.array([0.2, 0.5])
    assert np.allclose(levels.at(0.04)(1.0, node), 1e-6 * (0.04 - node), rtol=1e-6)


def test_drain_levels_one_a_sample():
    levels = DrainLevels([-0.1, 0.0, 0.1], [pass_gate_to(level) for level in (-0.1, 0.0, 0.1)])
    node = np.tile([0.2, 0.5, 0.8], (3, 1))
    drawn = np.array([-0.07, 0.0, 0.09])
    assert np.allclose(levels.at(drawn)(1.0, node), 1e-6 * (drawn[:, None] - node), rtol=1e-6)


def test_written_node_follows_its_drain_level():
    # a pass gate against an equal pull-up to vdd settles halfway between the drain level and vdd
    pull_up = bilinear(1e-6, lambda vg: np.ones_like(vg), lambda vn: VDD - vn)
    off = Device(GRID, GRID, np.zeros((len(GRID), len(GRID))))
    levels = DrainLevels([-0.1, 0.0], [pass_gate_to(level) for level in (-0.1, 0.0)])
    vin, vout = transfer_curve(pull_up, off, levels.at(np.array([-0.1, -0.03])), VDD, VDD, (0.0, 0.0, np.zeros(2)))
    assert np.allclose(vout[:, 0], [(VDD - 0.1) / 2, (VDD - 0.03) / 2], atol=1e-6)


def test_drain_level_outside_the_tables_fails():
    levels = DrainLevels([-0.1, 0.0], [pass_gate_to(level) for level in (-0.1, 0.0)])
    with pytest.raises(ValueError):
        levels.at(np.array([-0.05, 0.02]))
    with pytest.raises(ValueError):
        DrainLevels([0.0, -0.1], [pass_gate_to(level) for level in (0.0, -0.1)])


def test_drawn_level_follows_the_slope_of_its_own_device():
    # a slope of 5 mV per sigma on the other half-cell's pass gate only, and no residual
    slopes = np.zeros((2, 3))
    slopes[1, 2] = 0.005
    sigmas = {"pull_up": 0.02, "pull_down": 0.03, "pass_gate": 0.05}
    shifts, levels = Cell({}, VDD, VDD, sigmas, (-0.03, slopes, 0.0)).draw(200, 3)
    assert np.allclose(levels, -0.03 + 0.005 * shifts[:, 1, 2] / 0.05)
    assert np.std(shifts[:, 0, 0]) == pytest.approx(0.02, rel=0.15)


@pytest.mark.parametrize("nominal, mean", [(-0.0345, -0.0296), (-0.0296, -0.0345)])
def test_drain_grid_covers_the_nominal_level_and_the_spread(nominal, mean):
    grid = drain_levels(nominal, mean, 0.0124)
    assert np.allclose(np.diff(grid), 0.01)
    assert grid[0] <= min(nominal, mean - 5 * 0.0124) and grid[-1] >= max(nominal, mean + 5 * 0.0124)
    assert grid[0] > min(nominal, mean - 5 * 0.0124) - 0.01


# write runs of the bench

HEADER = "* tt vdd=1.0\n.param MC_MM_SWITCH=0\n.option seed=1\n.temp 27\n"


def probe_netlist(path):
    path.write_text(NETLIST.replace("RX OUT VSS 1", "XPG BL WWL OUT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\nRX OUT VSS 1"))


def test_level_run_turns_mismatch_on_and_ends_after_the_transient(tmp_path, monkeypatch):
    (tmp_path / "header.spice").write_text(HEADER)
    probe_netlist(tmp_path / "cells.spice")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    nominal = write_deck(tmp_path / "cells.spice").splitlines()
    drawn = write_deck(tmp_path / "cells.spice", seed=1001).splitlines()
    assert ".param MC_MM_SWITCH=0" in nominal and ".option seed=1" in nominal
    assert ".param MC_MM_SWITCH=1" in drawn and ".option seed=1001" in drawn
    end = next(index for index, line in enumerate(drawn) if "> wm_transient.txt" in line)
    assert drawn[end + 1] == 'echo "delvto xp1.xpu $&@m.xp1.xpu.msky130_fd_pr__pfet_01v8[delvto]"'
    assert drawn[end + 6] == 'echo "delvto xp2.xpg $&@m.xp2.xpg.msky130_fd_pr__nfet_01v8[delvto]"'
    assert drawn[end + 7] == "quit"
    assert nominal.count("quit") == 1 and not any(line.lstrip().startswith("tran 50u") for line in drawn[:end])


def test_level_run_needs_a_mismatch_switch(tmp_path, monkeypatch):
    (tmp_path / "header.spice").write_text("* tt vdd=1.0\n.temp 27\n")
    probe_netlist(tmp_path / "cells.spice")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    with pytest.raises(ValueError):
        write_deck(tmp_path / "cells.spice", seed=1001)


def test_threshold_shifts_read_from_the_log():
    log = "delvto xp1.xpu 1.98e-01\nother 3\ndelvto xp1.xpd -8.6e-02\n"
    assert np.allclose(delvto_values(log, ["xp1.xpd", "xp1.xpu"]), [-0.086, 0.198])
    with pytest.raises(RuntimeError):
        delvto_values(log, ["xp1.xpu", "xp1.xpg"])


def flip_records(shifts, levels):
    return [{"vbl_flip_mv": level * 1e3, "delvto": shift} for shift, level in zip(shifts, levels)]


def test_flip_level_fit_recovers_slopes_in_sigmas():
    # the pfet's shift weakens it when negative, so its slope changes sign; sigmas of 20 and 50 mV
    rng = np.random.default_rng(4)
    shifts = rng.normal(0.0, 1.0, (24, 6)) * [0.02, 0.05, 0.05, 0.02, 0.05, 0.05]
    levels = -0.03 + 0.2 * shifts[:, 5] + 0.1 * shifts[:, 0]
    intercept, slopes, residual = flip_level_fit(flip_records(shifts, levels), np.zeros(6),
                                                 {"pull_up": 0.02, "pull_down": 0.05, "pass_gate": 0.05},
                                                 {"pull_up": -1.0, "pull_down": 1.0, "pass_gate": 1.0})
    assert intercept == pytest.approx(-0.03, abs=1e-9)
    assert np.allclose(slopes, [[-0.002, 0, 0], [0, 0, 0.01]], atol=1e-9)
    assert residual == pytest.approx(0.0, abs=1e-9)


def test_flip_level_fit_needs_enough_runs():
    shifts = np.random.default_rng(4).normal(0.0, 0.02, (10, 6))
    with pytest.raises(ValueError):
        flip_level_fit(flip_records(shifts, np.zeros(10)), np.zeros(6),
                       {"pull_up": 0.02, "pull_down": 0.02, "pass_gate": 0.02},
                       {"pull_up": -1.0, "pull_down": 1.0, "pass_gate": 1.0})


# read delay

def test_constant_current_discharge():
    # 20 fF through 0.3 V at 1 uA takes 6 ns
    levels = np.linspace(0.2, 1.0, 9)
    delay = read_delay(levels, np.full(9, 1e-6), 20e-15, 0.7, 1.0)
    assert delay == pytest.approx(6e-9, rel=1e-6)


def test_resistive_discharge():
    # a current g V gives C / g ln(precharge / trip)
    levels = np.linspace(0.2, 1.0, 801)
    delay = read_delay(levels, 1e-6 * levels, 20e-15, 0.5, 1.0)
    assert delay == pytest.approx(20e-9 * np.log(2), rel=1e-4)


def test_stack_of_linear_devices():
    # access g (vbl - vn) and driver g vn split the bitline level, so the stack carries g vbl / 2
    access = [Device(GRID, GRID, 1e-6 * np.outer(np.ones_like(GRID), level - GRID)) for level in (0.5, 1.0)]
    driver = Device(GRID, GRID, -1e-6 * np.outer(np.ones_like(GRID), GRID))
    current = stack_current(access, driver, [0.5, 1.0], 1.0, 1.0)
    assert np.allclose(current, [[0.25e-6, 0.5e-6]], rtol=1e-6)


def test_delay_needs_the_trip_inside_the_table():
    with pytest.raises(ValueError):
        read_delay(np.linspace(0.5, 1.0, 6), np.full(6, 1e-6), 20e-15, 0.3, 1.0)
    with pytest.raises(ValueError):
        read_delay(np.linspace(0.2, 1.0, 9), np.zeros(9), 20e-15, 0.5, 1.0)


# threshold fit

def subthreshold_copies(sigma, copies=400, seed=3):
    gate = np.linspace(0.0, 1.0, 201)
    shifts = np.random.default_rng(seed).normal(0.0, sigma, copies)
    return gate, 1e-7 * np.exp((gate[:, None] - 0.5 - shifts) / 0.04), np.std(shifts, ddof=1)


def test_threshold_sigma_recovers_the_draw():
    gate, currents, drawn = subthreshold_copies(0.03)
    assert threshold_sigma(gate, currents, 0.7) == pytest.approx(drawn, rel=1e-3)


def test_threshold_sigma_refuses_a_dead_copy():
    gate, currents, _ = subthreshold_copies(0.03)
    currents[:, 5] = 1e-12
    with pytest.raises(ValueError):
        threshold_sigma(gate, currents, 0.7)


# tables from the device sweep

def write_table(path, names, gate, node):
    rows = []
    for vg in gate:
        for vn in node:
            currents = [-(index + 1) * 1e-6 * vg * (1 - vn) for index in range(len(names))]
            values = [vg, vn] + currents
            rows.append([item for value in values for item in (vn, value)])
    np.savetxt(path, rows)


def test_table_reads_back(tmp_path):
    gate, node = np.linspace(0, 1, 6), np.linspace(-0.1, 1, 5)
    write_table(tmp_path / "tables.txt", ["a", "b"], gate, node)
    devices = read_tables(tmp_path / "tables.txt", ["a", "b"])
    assert devices["b"](np.array([0.6]), np.array([0.175]))[0] == pytest.approx(2e-6 * 0.6 * 0.825, rel=1e-6)


def test_missing_table_fails(tmp_path):
    with pytest.raises(ValueError):
        read_tables(tmp_path / "tables.txt", ["a", "b"])


@pytest.mark.parametrize("case", ["model_tables_garbled.txt", "model_tables_truncated.txt",
                                  "model_tables_columns.txt"])
def test_garbled_table_fails(case):
    with pytest.raises(ValueError):
        read_tables(CASES / case, ["a", "b"])


# devices taken from the netlist

NETLIST = """.subckt halfcell IN OUT BL WWL VDD VSS
XPU OUT IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPD OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
RX OUT VSS 1
.ends halfcell
"""


def test_device_keeps_its_sizes_on_new_nodes():
    line = device_line(subcircuits(NETLIST), "halfcell", "XPU", "xpull_up", "d", "g", "s", "b")
    assert line == "xpull_up d g s b sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26"


def test_missing_device_fails():
    with pytest.raises(ValueError):
        device_line(subcircuits(NETLIST), "halfcell", "XPG", "xpass", "d", "g", "s", "b")
    with pytest.raises(ValueError):
        device_line(subcircuits(NETLIST), "cell8t", "XRA", "xaccess", "d", "g", "s", "b")

