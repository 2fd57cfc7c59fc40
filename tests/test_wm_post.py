import numpy as np
import pytest

from appvelt import wm_post

VDD = 1.0
STEP = 0.002


def inverter(trip, high=VDD, low=0.0, width=0.004):
    vin = np.arange(0.0, VDD + STEP / 2, STEP)
    vout = np.interp(vin, [trip - width / 2, trip + width / 2], [high, low])
    return vin, vout


def write_run(folder, low_curve, high_curve, transient):
    vin, out_low = low_curve
    _, out_high = high_curve
    rows = np.column_stack((vin, out_low, vin, out_high, vin, np.full_like(vin, VDD)))
    np.savetxt(folder / "wm_curves.txt", rows)
    (folder / "wm_transient.txt").write_text(transient + "\n")


def figures(capsys):
    printed = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split("=")
        printed[name.strip()] = float(value)
    return printed


WRITTEN = "1 0.31 -118.2 1.0 0.012 0.987 0.003"
NOT_WRITTEN = "0 8.8 95.0 1.0 0.981 0.015 0.002"


def test_write_that_flips(tmp_path, capsys):
    # written node pulled to 0.2 V against its pull-up, the other trips at 0.45 V
    write_run(tmp_path, inverter(0.45, high=0.2), inverter(0.45), WRITTEN)
    wm_post.main(["wm_post", str(tmp_path)])
    printed = figures(capsys)
    assert printed["wm_mv"] == pytest.approx(250, abs=4)
    assert printed["written"] == 1


def test_write_that_fails_keeps_its_sign(tmp_path, capsys):
    # the written node only falls to 0.6 V, so the old state keeps a 0.15 V lobe
    write_run(tmp_path, inverter(0.45, high=0.6), inverter(0.45), NOT_WRITTEN)
    wm_post.main(["wm_post", str(tmp_path)])
    printed = figures(capsys)
    assert printed["wm_mv"] == pytest.approx(-150, abs=4)
    assert printed["written"] == 0


def test_swapped_curves_are_not_a_margin(tmp_path, capsys):
    write_run(tmp_path, inverter(0.45), inverter(0.45, high=0.2), WRITTEN)
    wm_post.main(["wm_post", str(tmp_path)])
    assert figures(capsys)["wm_mv"] < 0


@pytest.mark.parametrize("transient", [
    "0 0.31 -118.2 1.0 0.012 0.987 0.003",
    "1 8.8 95.0 1.0 0.981 0.015 0.002",
    "1 0.31 -118.2 1.0 0.012 0.987 0.6",
])
def test_inverted_written_flag_fails(tmp_path, transient):
    write_run(tmp_path, inverter(0.45, high=0.2), inverter(0.45), transient)
    with pytest.raises(ValueError):
        wm_post.main(["wm_post", str(tmp_path)])


@pytest.mark.parametrize("transient", [
    "1 0.31 -118.2 1.0 0.012 0.987",
    "1 0.31 -118.2 1.0 0.012 0.987 0.003 0.5",
    "",
])
def test_missing_figure_fails(tmp_path, transient):
    write_run(tmp_path, inverter(0.45, high=0.2), inverter(0.45), transient)
    with pytest.raises(ValueError):
        wm_post.main(["wm_post", str(tmp_path)])


def test_missing_curves_fail(tmp_path):
    (tmp_path / "wm_transient.txt").write_text(WRITTEN + "\n")
    with pytest.raises(OSError):
        wm_post.main(["wm_post", str(tmp_path)])


@pytest.mark.parametrize("transient", [
    "1 0.31 abc 1.0 0.012 0.987 0.003",
    "1 0.31 nan 1.0 0.012 0.987 0.003",
    "0.5 0.31 -118.2 1.0 0.012 0.987 0.003",
    "1 0.31 -118.2 0.0 0.012 0.987 0.003",
])
def test_garbled_transient_fails(tmp_path, transient):
    write_run(tmp_path, inverter(0.45, high=0.2), inverter(0.45), transient)
    with pytest.raises(ValueError):
        wm_post.main(["wm_post", str(tmp_path)])


def test_garbled_curves_fail(tmp_path):
    write_run(tmp_path, inverter(0.45, high=0.2), inverter(0.45), WRITTEN)
    lines = (tmp_path / "wm_curves.txt").read_text().splitlines()
    (tmp_path / "wm_curves.txt").write_text("\n".join(lines[:200]) + "\n")
    with pytest.raises(ValueError):
        wm_post.main(["wm_post", str(tmp_path)])
