"""LEF view: regenerated equals committed; the LEF agrees with the layout on every metal and cut layer
(pins on their nets, every shape covered, nothing extra), antenna areas and cell classes; a moved
pin, a removed cut (pin port or OBS), a wrong antenna area and a wrong class are each caught."""
import pytest

from gilt_ramp import lef, library, mutate


def test_committed_lef_equals_regenerated():
    library.build_all()
    assert lef.compare_committed() == []


def test_lef_agrees_with_layout():
    assert lef.check(lef.LEF_PATH.read_text()) == []


def test_lef_describes_every_cut_layer():
    text = lef.LEF_PATH.read_text()
    for cut in lef.CUTS:
        assert f"LAYER {cut} ;" in text, f"no {cut} shape anywhere in the LEF"


def test_moved_lef_pin_is_caught():
    bad = mutate.move_lef_pin(lef.LEF_PATH.read_text())
    probs = lef.check(bad, ["gr_crlbuf_p1"])
    assert any("gr_crlbuf_p1.Y_N" in p for p in probs), probs


@pytest.mark.parametrize("cut", list(lef.CUTS))
def test_removed_lef_cut_is_caught(cut):
    """The issue-15 trial: a router not told about a cell's via drops its own next to it."""
    bad = mutate.remove_lef_cut(lef.LEF_PATH.read_text(), "gr_crlbuf_p3", cut)
    probs = lef.check(bad, ["gr_crlbuf_p3"])
    assert any(f"{cut} shapes of the layout missing from the LEF" in p for p in probs), probs


def test_wrong_antenna_area_and_class_are_caught():
    text = lef.LEF_PATH.read_text()
    m = lef.parse(text)
    gate = m["gr_crlnand2_p1"]["antenna"]["A_N"]["gate"]
    a = text.index("  PIN A_N", text.index("MACRO gr_crlnand2_p1"))
    i = text.index(f"ANTENNAGATEAREA {gate:.4f} ;", a)
    bad = text[:i] + f"ANTENNAGATEAREA {gate / 2:.4f} ;" + text[i + len(f"ANTENNAGATEAREA {gate:.4f} ;"):]
    assert any("gr_crlnand2_p1.A_N: ANTENNAGATEAREA" in p for p in lef.check(bad, ["gr_crlnand2_p1"]))
    t = text.index("MACRO gr_tap")
    bad = text[:t] + text[t:].replace("CLASS CORE WELLTAP ;", "CLASS CORE ;", 1)
    assert any("gr_tap: CLASS CORE, expected CORE WELLTAP" in p for p in lef.check(bad, ["gr_tap"]))


def test_antenna_data_on_every_signal_pin():
    for name, mac in lef.parse(lef.LEF_PATH.read_text()).items():
        for pin in mac["pins"]:
            if pin in lef.POWER:
                continue
            a = mac["antenna"].get(pin, {})
            if name.startswith("gr_drvsw") and pin in ("A", "B", "EN_N", "EN_P"):   # driver switch: A, B on
                kind = "gate" if pin.startswith("EN_") else "diff"                      # diffusion, EN_* gates
                assert a.get(kind, 0) > 0, f"{name}.{pin}: no ANTENNA{kind.upper()}AREA"
                continue
            if pin.startswith("Y") or pin == "Q":
                assert a.get("diff", 0) > 0, f"{name}.{pin}: output without ANTENNADIFFAREA"
            elif pin.startswith(("A", "B", "C", "RA", "RB")) or pin == "IN":
                assert a.get("gate", 0) > 0, f"{name}.{pin}: input without ANTENNAGATEAREA"


def test_signal_pins_on_the_routing_grid():
    """Every signal pin offers a point on a routing track of the ORFS platform's tech LEF, on every
    layer whose pitch the template repeats (vertical pitch | site width, horizontal pitch | row height)."""
    allowed, off = lef.grid_report(lef.LEF_PATH.read_text())
    print("layers on a grid the template repeats:", allowed)
    assert off == {}, off


def test_pin_off_the_routing_grid_is_caught():
    bad = mutate.lef_pin_between_tracks(lef.LEF_PATH.read_text(), "gr_crlbuf_p1", "A_N")
    assert lef.grid_report(bad)[1] == {"gr_crlbuf_p1": ["A_N"]}
