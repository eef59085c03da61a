"""LEF view: regenerated equals committed, every pin lies on its layout shape, and a moved pin is caught."""
from gilt_ramp import lef, library, mutate


def test_committed_lef_equals_regenerated():
    library.build_all()
    assert lef.LEF_PATH.read_text() == lef.library_lef(), "views/lef is stale: run `make views`"


def test_lef_pins_on_layout_shapes():
    assert lef.check_pins(lef.LEF_PATH.read_text()) == []


def test_moved_lef_pin_is_caught():
    bad = mutate.move_lef_pin(lef.LEF_PATH.read_text())
    probs = lef.check_pins(bad, ["gr_crlbuf_p1"])
    assert any("gr_crlbuf_p1.Y_N" in p for p in probs), probs
