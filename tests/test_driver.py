"""The stepwise power-clock driver (issue 16): its numbers, docs, switch cells and benches."""
import background
import pytest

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
    """The same check on a copy whose decode has two levels of pair a crossed (levels 3 and 4: PHI1's
    switches 3 and 4, PHI1B's 5 and 4)."""
    import re
    from gilt_ramp import drvseq
    from gilt_ramp.env import build_dir
    text = drvseq.VERILOG.read_text()
    rhs = {j: re.search(rf"^    assign lv_a\[{j}\] = (.*);$", text, re.M) for j in (3, 4)}
    assert all(rhs.values())
    text = text.replace(rhs[3].group(0), f"    assign lv_a[3] = {rhs[4].group(1)};__X__")
    text = text.replace(rhs[4].group(0), f"    assign lv_a[4] = {rhs[3].group(1)};").replace(";__X__", ";")
    bad = build_dir("mutants", "drvseq") / "gr_drvseq_crossed.v"
    bad.write_text(text)
    errs = drvseq.trace_errors(drvseq.rtl_trace(S.START_CYCLES + 1, bad, tag="_crossed"))
    assert any(" PHI1: " in e for e in errs), errs


def test_sequencer_energy_per_period_from_its_routed_netlist():
    """OpenSTA's report_power on the routed sequencer (kit Liberty, routed SPEF) with the activity of one
    period of the normal sequence from Icarus on the routed netlist: every part of the power is there
    and adds up to the energy a period that reports/driver.md counts in the driver's loss."""
    from gilt_ramp import drvseq, orfs
    drvseq.build(cores=orfs.ncores())
    r = drvseq.power("typ")
    assert abs(r["dumped_s"] - r["period_s"]) < 1e-12, r
    assert r["internal_w"] > 0 and r["switching_w"] > 0 and r["leakage_w"] > 0, r
    assert abs(r["internal_w"] + r["switching_w"] + r["leakage_w"] - r["total_w"]) <= 1e-3 * r["total_w"], r
    assert r["e_period"] > S.LINES * 2 * S.N_STEPS * S.E_SWITCH / 10, r      # it drives 2 N switch events a line


# ------------------------------------------------------------------------------ the driven chain (ngspice)
# CI cost: the Magic-extracted chain on the extracted driver at the design ramp (100 ns, ngspice's
# KLU; the 5-bit transitions stream: every bit transition once, as the Monte Carlo runs): at tt 27 C
# and ss 125 C from empty tanks (START_CYCLES periods of start-up, the string on, then the stream:
# 12.75 periods each; the settling is read from these runs), the missing-tank copy from preset tanks
# (9 periods), the swapped-enables copy on the stream's first 3 bits (7 periods), and the chain on
# ideal sources: see reports/driver.md "CI cost".
def _stream(name):
    from pathlib import Path
    from gilt_ramp import bits
    return bits.read(Path(__file__).parent / "cases" / f"{name}.bits")


DRIVEN_JOB = "driven chain benches"


@background.job(DRIVEN_JOB, {"test_driver.py"})
def run_driven():
    """The five driven-chain runs, side by side. Started in the background when the session starts
    (tests/background.py), beside the sequencer's ORFS run: they are the longest part of this file."""
    import os
    from concurrent.futures import ThreadPoolExecutor
    from gilt_ramp import chain, driver
    cn, sw = chain.extract(8), driver.switch_netlist()
    short = _stream("transitions")
    empty = dict(tanks_preset=False, lead=S.START_CYCLES)
    jobs = {
        "tt27": lambda: driver.run(short, corner="tt", temp=27, chain_net=cn, sw_net=sw, tag="_ci_tt27", **empty),
        "ss125": lambda: driver.run(short, corner="ss", temp=125, chain_net=cn, sw_net=sw, tag="_ci_ss125", **empty),
        "no_tank": lambda: driver.run(short, chain_net=cn, sw_net=sw, tag="_ci_no_tank",
                                      damage=driver.Damage(no_tank=2)),
        "swap": lambda: driver.run(short[:3], chain_net=cn, sw_net=sw, tag="_ci_swap",
                                   damage=driver.Damage(swap=(("PHI1", 0), ("PHI1", S.N_STEPS)))),
        "ideal": lambda: driver.ideal_energy(S.T_RAMP, "tt", 27, 8, cn, short),
    }
    with ThreadPoolExecutor(max_workers=int(os.environ.get("GILT_RAMP_JOBS", 2))) as pool:
        futs = {k: pool.submit(f) for k, f in jobs.items()}
        return {k: f.result() for k, f in futs.items()}


@pytest.fixture(scope="module")
def driven():
    """The background job's runs, or (when it failed: its error is logged) the runs made here, so
    that a failure is reported by the tests that need them."""
    return background.result(DRIVEN_JOB) or run_driven()


@pytest.mark.parametrize("key", ["tt27", "ss125"])
def test_driven_chain_passes_the_stream(driven, key):
    """From power-up with empty tanks: the start-up, then every bit transition through the chain."""
    r = driven[key]
    assert r.ok, r.chain.table()


def test_tanks_at_least_ten_times_the_measured_load(driven):
    from gilt_ramp import driver
    c = driver.line_load(driven["ideal"][1])
    assert max(c.values()) <= S.C_LINE * 1.02, c
    assert S.tank_c() >= S.TANK_RATIO * S.LINES_ON_LADDER * max(c.values())


@pytest.mark.parametrize("key", ["tt27", "ss125"])
def test_tanks_settle_from_empty(driven, key):
    """From power-up with empty tanks on the extracted chain (the start-up string on for
    START_CYCLES periods, the lines running the normal sequence): every tank within SETTLE_TOL x
    VDD / N of k VDD / N from a period <= SETTLE_CYCLES on, to the end of the run."""
    from gilt_ramp import driver
    tk = driven[key].tanks
    m = driver.settle_cycles(tk, S.N_STEPS)
    assert m is not None and m <= S.SETTLE_CYCLES, {k: [round(x, 3) for x in v] for k, v in tk.items()}


def test_missing_tank_shows_in_the_energy(driven):
    """Tank T2 left out: the lines step two levels at once there. Predicted extra from VDD_DRV:
    C_line (VDD/N)^2 a line transition (2 a cycle, 4 lines); at least half of it must show.
    (Not T{N/2}: a phase and its complement sit on T{N/2} in the same slot, one coming from
    below and one from above, and share their charge directly: without that tank the energy is
    the same, 174.2 vs 174.3 fJ measured. The middle tank can be left out of the ladder.)
    Measured without T2 (tt 27 C, outside pytest): 202.7 vs 171.6 fJ net, +31.1 fJ of 43 predicted."""
    e_ok = driven["tt27"].energy
    e_bad = driven["no_tank"].energy
    extra = 8 * S.C_LINE * (1.2 / S.N_STEPS) ** 2
    d = e_bad["net"] - e_ok["net"]        # from VDD_DRV, less what the tanks gave up in the window
    assert d >= 0.5 * extra, (d, extra)


def test_swapped_switch_controls_fail_the_stream(driven):
    """PHI1's VSS and VDD_DRV enables exchanged (crossed control wires): the stream must fail. Run on
    the stream's first 3 bits (a 0 -> 1 transition among them): the intact driver passes the whole
    stream (test_driven_chain_passes_the_stream), the damaged one fails from its first periods."""
    assert not driven["swap"].ok


# ------------------------------------------------------------------------------ tank ladder layout
@pytest.fixture(scope="module")
def tanks():
    from gilt_ramp import drvlayout
    return drvlayout.check_tanks()


@pytest.mark.parametrize("check", ["drc", "lvs_klayout"])
def test_tank_ladder_clean(tanks, check):
    assert tanks[check].ok, tanks[check].detail


def test_tank_ladder_mim_area_as_stated(tanks):
    assert abs(tanks["mim_um2"] - S.mim_area()) < 1.0
    assert tanks["mim_um2"] <= S.MIM_MAX_CORE_FRACTION * S.DIE_CORE_UM2


def test_damaged_tank_ladder_fails_lvs():
    """One tank's top-plate label moved onto its neighbour (TK3 joined to TK4): kit LVS fails."""
    import klayout.db as db
    from gilt_ramp import drvlayout
    from gilt_ramp.env import build_dir
    gds = drvlayout.tanks_gds()
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.top_cell()
    li = ly.layer(126, 25)
    texts = {s.text_string: s for s in top.shapes(li).each() if s.is_text()}
    texts["TK3"].text = db.Text("TK3", texts["TK4"].text_trans)
    bad = build_dir("mutants", "drvtanks") / "gr_drvtanks_tk3_on_tk4.gds"
    ly.write(str(bad))
    r = drvlayout.check_tanks(bad, tag="_damaged")
    assert not r["lvs_klayout"].ok


# ------------------------------------------------------------------------------ start-up string layout
@pytest.fixture(scope="module")
def divider():
    from gilt_ramp import drvlayout
    return drvlayout.check_divider()


@pytest.mark.parametrize("check", ["drc", "lvs_klayout"])
def test_divider_clean(divider, check):
    assert divider[check].ok, divider[check].detail


def test_divider_resistors_as_stated(divider):
    """The kit's LVS extracts DIV_SEGMENTS rppd of the drawn DIV_W x DIV_L (its netlist of the layout)."""
    assert divider["resistors"] == [(S.DIV_W, S.DIV_L)] * S.DIV_SEGMENTS, divider["resistors"]


def test_damaged_divider_fails_lvs():
    """The Metal1 link between resistors 4 and 5 cut (node D4 split): kit LVS fails."""
    import klayout.db as db
    from gilt_ramp import drvlayout
    from gilt_ramp.cells import drv_divider
    from gilt_ramp.env import build_dir
    ly, top, info = drv_divider.build()
    m1 = ly.layer(*drv_divider.M1)
    x, y, _ = info["nodes"][4]
    cut = db.Region(db.Box(drvlayout.u(x - 0.08), drvlayout.u(y - 1), drvlayout.u(x + 0.08), drvlayout.u(y + 1)))
    region = db.Region(top.shapes(m1)) - cut
    top.shapes(m1).clear()
    top.shapes(m1).insert(region)
    via = ly.layer(*drv_divider.V1)
    gone = [s for s in top.shapes(via).each() if cut.bbox().contains(s.bbox().center())]
    for s in gone:
        top.shapes(via).erase(s)
    bad = build_dir("mutants", "drvdiv") / "gr_drvdiv_d4_cut.gds"
    ly.write(str(bad))
    r = drvlayout.check_divider(bad, tag="_damaged")
    assert not r["lvs_klayout"].ok


@pytest.mark.parametrize("args,msg", [
    (["--steps", "6"], "multiple of 4"), (["--steps", "x"], "not a whole number"), (["--steps", "0"], ">= 1"),
    (["--ramp", "abc"], "not a number"), (["--ramp", "-3"], "between 1 ns"), (["--ramp", "nan"], "between 1 ns"),
    (["--corner", "zz"], "unknown corner"), (["--temp", "900"], "outside the supported")])
def test_driver_cli_bad_arguments_are_one_clear_error(args, msg):
    import subprocess
    import sys
    r = subprocess.run([sys.executable, "-m", "gilt_ramp.cli", "driver", *args], capture_output=True, text=True)
    assert r.returncode == 2 and msg in r.stderr and "Traceback" not in r.stderr, r.stderr
    assert len(r.stderr.strip().splitlines()) == 1, r.stderr


# ------------------------------------------------------------------------------ the whole driver's layout
# gr_driver (gilt_ramp/drvlayout.py): the sequencer macro (ORFS, cached by its inputs; the die's build
# reuses it), 36 switches, the level buses, the tank ladder and the phase-track stub, checked by the
# kit's DRC (--no_density) and LVS against cells/drv_driver/drv_driver.cdl (hand-written). The damaged
# copies: one enable wire moved 0.6 um towards its neighbour (DRC, on a window around the damage
# and, for comparison, the same window of the intact layout), one switch's Via4 onto its line removed
# (LVS, the whole driver). Runtimes: reports/driver.md.
@pytest.fixture(scope="module")
def driver_layout():
    import os
    import time
    from concurrent.futures import ThreadPoolExecutor
    from gilt_ramp import drvlayout
    t0 = time.monotonic()
    path, info = drvlayout.build(cores=int(os.environ.get("GILT_RAMP_JOBS", 2)))
    t_build = time.monotonic() - t0
    with ThreadPoolExecutor(max_workers=2) as pool:
        futs = {k: pool.submit(lambda k=k: drvlayout.check_driver(path, what=(k,))[k]) for k in ("drc", "lvs")}
        res = {k: f.result() for k, f in futs.items()}
    res.update({"path": path, "info": info, "build_s": t_build, "check_s": time.monotonic() - t0 - t_build})
    return res


@pytest.mark.parametrize("check", ["drc", "lvs"])
def test_driver_layout_clean(driver_layout, check):
    assert driver_layout[check].ok, driver_layout[check].detail


def test_driver_layout_as_stated(driver_layout):
    """The switch row holds 4 (N + 1) switches (driver_spec), the stub ends STUB beyond it, and the
    sequencer's pins are where flow/driver/pins.tcl put them (build() raises otherwise)."""
    info = driver_layout["info"]
    assert info["row"]["switches"] == S.LINES * (S.N_STEPS + 1)
    assert abs(info["stub_end"][0] - info["row"]["x_end"] - S.STUB) < 1e-6
    from gilt_ramp import drvseq
    assert drvseq.write_verilog(check=True) == 0


def test_damaged_driver_spacing_fails_drc(driver_layout, tmp_path):
    """en_n[4]'s horizontal Metal3 wire moved 0.60 um up, towards en_n[3]'s (0.96 um pitch: 0.16 um
    apart after the move, the kit's M3.b asks 0.21): M3.b fires in a window around it; the same window
    of the intact layout has no M3.b."""
    import klayout.db as db
    from gilt_ramp import checks, drvlayout
    from gilt_ramp.env import build_dir
    path = driver_layout["path"]
    y = S.seq_pin_y("n", 4)
    x0 = S.SEQ_SIDE + 0.5
    ly = db.Layout()
    ly.read(str(path))
    top = ly.cell(drvlayout.NAME)
    m3 = ly.layer(30, 0)
    hit = [s for s in top.shapes(m3).each() if s.box.bottom < drvlayout.u(y) < s.box.top and s.box.left <= drvlayout.u(x0)
           and s.box.width() > s.box.height()]
    assert len(hit) == 1
    top.shapes(m3).transform(hit[0], db.Trans(0, drvlayout.u(0.60)))
    bad = build_dir("mutants", "drvlayout") / "gr_driver_m3_close.gds"
    ly.write(str(bad))
    win = (S.SEQ_SIDE - 2.0, y - 4.0, S.SEQ_SIDE + 12.0, y + 4.0)
    out = {}
    for tag, src in (("bad", bad), ("ok", path)):
        clip, name = drvlayout.clip(src, win, build_dir("mutants", "drvlayout") / f"clip_{tag}.gds")
        out[tag] = checks.drc(clip, build_dir("mutants", "drvlayout", f"drc_{tag}"), name, mp=1)
    assert "M3.b" in out["bad"].counts, out["bad"].detail
    assert "M3.b" not in out["ok"].counts, out["ok"].detail


def test_damaged_driver_missing_via_fails_lvs(driver_layout):
    """Switch 5 (PHI1 to TK5) loses the Via4 that joins its A terminal to the PHI1 track: kit LVS fails."""
    import klayout.db as db
    from gilt_ramp import drvlayout
    from gilt_ramp.env import build_dir
    info = driver_layout["info"]
    path = driver_layout["path"]
    ly = db.Layout()
    ly.read(str(path))
    top = ly.cell(drvlayout.NAME)
    s = 5
    x1 = info["row"]["x0"] + s * info["row"]["switch_width"]
    y = info["tracks"]["PHI1"]
    win = db.Box(drvlayout.u(x1), drvlayout.u(y - 0.3), drvlayout.u(x1 + info["row"]["switch_width"]), drvlayout.u(y + 0.3))
    v4 = ly.layer(66, 0)
    gone = [sh for sh in top.shapes(v4).each() if win.contains(sh.box.center())]
    assert len(gone) == 1
    top.shapes(v4).erase(gone[0])
    bad = build_dir("mutants", "drvlayout") / "gr_driver_no_via4.gds"
    ly.write(str(bad))
    r = drvlayout.check_driver(bad, tag="_damaged", what=("lvs",))["lvs"]
    assert not r.ok, r.detail
