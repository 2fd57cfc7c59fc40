import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def script(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "scripts" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_core_netlist_matches_its_generator():
    netlist = script("netlist")
    assert (ROOT / "spice" / "core.sp").read_text() == netlist.core()
    assert (ROOT / "spice" / "appvelt.sp").read_text() == netlist.appvelt()


def test_access_benches_match_their_generator():
    benches = script("benches")
    assert (ROOT / "benches" / "checkerboard.sp").read_text() == benches.checkerboard()
    assert (ROOT / "benches" / "power.sp").read_text() == benches.power()


def test_wake_and_review_benches_match_their_generator():
    benches = script("benches")
    assert (ROOT / "benches" / "wake.sp").read_text() == benches.wake()
    for name, build in benches.REVIEW.items():
        assert (ROOT / "benches" / f"{name}.sp").read_text() == build()


def test_input_benches_match_their_generator():
    generator = script("input_bench")
    assert (ROOT / "benches" / "inputs.sp").read_text() == generator.deck("write")
    assert (ROOT / "benches" / "read_inputs.sp").read_text() == generator.deck("read")
