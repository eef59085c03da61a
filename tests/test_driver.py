"""The stepwise power-clock driver (issue 16): its numbers, docs, switch cells and benches."""
from gilt_ramp import die, driver_doc
from gilt_ramp import driver_spec as S


def test_driver_spec_consistent():
    assert S.check_consistency()


def test_docs_driver_md_is_generated_from_module():
    assert driver_doc.PATH.read_text() == driver_doc.render(), "run `make docs`"


def test_die_core_as_stated():
    assert S.DIE_CORE_UM2 == die.CORE * die.CORE


def test_tanks_at_least_ten_times_the_load_they_serve():
    assert S.tank_c() >= S.TANK_RATIO * S.tank_load()


def test_complement_walks_the_ladder_in_the_opposite_order():
    seq = S.sequence()
    for a, b in (("PHI1", "PHI1B"), ("PHI2", "PHI2B")):
        assert all(x + y == S.N_STEPS for x, y in zip(seq[a], seq[b]))
    # every line: levels change by at most one a slot (stepwise), each ramp visits every level once
    for ph, lv in seq.items():
        for x, y in zip(lv, lv[1:] + lv[:1]):
            assert abs(x - y) <= 1, ph


def test_damaged_spec_is_caught():
    import pytest
    with pytest.raises(ValueError):
        S.sequence(6)


def test_damaged_driver_numbers_are_caught(monkeypatch):
    import pytest
    text = driver_doc.render()
    monkeypatch.setattr(S, "TANK_SIDE", 30.0)        # tanks below 10 x the load
    with pytest.raises(ValueError):
        S.check_consistency()
    monkeypatch.setattr(S, "TANK_SIDE", 68.5)        # a changed number: the committed doc is stale
    assert driver_doc.render() != text


def test_damaged_switch_fails_after_extraction():
    """A switch whose enable labels are exchanged (EN_N <-> EN_P), extracted by Magic like the intact
    cell, is off when the model says on: the switch bench fails."""
    from gilt_ramp import library, mutate, sim, switchsim
    from gilt_ramp.env import build_dir
    cell = S.SWITCH_CELL
    bad = mutate.swap_pin_labels(library.build_cell(cell), cell, "EN_N", "EN_P")
    net = sim.pex_netlist(cell, bad, build_dir("mutants", "pex", f"{cell}_swap_en"))
    r = switchsim.simulate(cell, "tt", 27, netlist=net, tag="_swap_en")
    assert not r.ok, r.table()


# ------------------------------------------------------------------------------ sequencer (RTL)
def test_sequencer_verilog_generated_from_spec():
    from gilt_ramp import drvseq
    assert drvseq.VERILOG.read_text() == drvseq.verilog(), "run `python -m gilt_ramp.drvseq verilog`"


def test_sequencer_rtl_follows_the_sequence_with_non_overlap():
    """Icarus on the generated Verilog over START_CYCLES + 2 periods: with clk high exactly the switch
    of the spec's level is on for each line; with clk low at most that one (never two: non-overlap);
    en_p is en_n inverted; start is high for the first START_CYCLES periods only."""
    from gilt_ramp import drvseq
    assert drvseq.trace_errors(drvseq.rtl_trace(S.START_CYCLES + 2)) == []


def test_damaged_sequencer_is_caught():
    """The same check on a copy whose decode has two enables of PHI1 crossed (levels 3 and 4)."""
    from gilt_ramp import drvseq
    from gilt_ramp.env import build_dir
    text = drvseq.VERILOG.read_text()
    n1 = 4 * (S.N_STEPS + 1) - 1
    old = "    assign en_n = sel & "
    assert old in text
    text = text.replace(old, f"    wire [{n1}:0] selx = {{sel[{n1}:5], sel[3], sel[4], sel[2:0]}};\n"
                             "    assign en_n = selx & ")
    bad = build_dir("mutants", "drvseq") / "gr_drvseq_crossed.v"
    bad.write_text(text)
    errs = drvseq.trace_errors(drvseq.rtl_trace(2, bad, tag="_crossed"))
    assert any("PHI1" in e for e in errs), errs
