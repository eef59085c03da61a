"""Every gate fed a removed, cut-short or garbled input reports a failure (issue 26): not a pass, not a
skip, and not a crash of the gate (an exception other than the gate's own error). The inputs: the
first 300 bytes of a freshly built cell's GDS, an empty schematic and a one-pin stub schematic
(tests/cases/*.cdl.invalid), a committed view missing or cut short, a Liberty table with a value that
is not a number, an extraction that wrote no netlist, and a kit folder that is not there (`nokit`).
The kit DRC's own malformed-GDS case is in test_damaged.py."""
import os
import subprocess
import sys

import pytest

from gilt_ramp import checks, lef, liberty, library, mutate, run, sim, sta, template_check
from gilt_ramp.env import REPO, build_dir, fresh_run_dir
from gilt_ramp.sim import SimError

CELL = "gr_crlnand2_p1"
CASES = REPO / "tests" / "cases"
TT = liberty.CORNERS["typ"]


def gr(*args, env=None):
    return subprocess.run([sys.executable, "-m", "gilt_ramp.cli", *args], capture_output=True, text=True,
                          cwd=REPO, env=env)


def one_clear_line(r, code=2):
    """Exit `code`, one line on stderr (after the progress lines), no traceback."""
    lines = [l for l in r.stderr.splitlines() if not l.startswith("[gilt-ramp]")]
    return r.returncode == code and len(lines) == 1 and "Traceback" not in r.stderr


@pytest.fixture(scope="module")
def cut_gds():
    """{cell: the first 300 bytes of its freshly built GDS}."""
    return {n: mutate.truncated_copy(library.build_cell(n), 300) for n in (CELL, "gr_tap")}


# ------------------------------------------------------------------------------------ LVS
@pytest.mark.parametrize("cell", [CELL, "gr_tap"])
def test_truncated_gds_fails_both_lvs(cut_gds, cell):
    """gr_tap: the device-free check (the kit's deck with --net_only, netgen's pin lists)."""
    res = run.lvs_cell(cell, cut_gds[cell], build_dir("tests", "garbled", f"lvs_cut_{cell}"))
    assert not res["klayout"].ok, res["klayout"].detail
    assert not res["netgen"].ok, res["netgen"].detail


@pytest.mark.parametrize("schematic", ["empty.cdl.invalid", "stub_one_pin.cdl.invalid"])
def test_garbled_schematic_fails_both_lvs(schematic):
    res = run.lvs_cell(CELL, library.build_cell(CELL), build_dir("tests", "garbled", f"lvs_{schematic}"),
                       CASES / schematic)
    assert not res["klayout"].ok, res["klayout"].detail
    assert not res["netgen"].ok, res["netgen"].detail


def test_command_line_refuses_a_malformed_or_missing_file(cut_gds):
    """`--gds` / `--schematic` naming a cut-short, missing or unfitting file: one line, exit 2, no tool run."""
    for cmd in ("drc", "lvs", "xor", "template"):
        r = gr(cmd, CELL, "--gds", str(cut_gds[CELL]))
        assert one_clear_line(r) and "not a readable GDS" in r.stderr, (cmd, r.returncode, r.stderr)
    r = gr("lvs", CELL, "--gds", str(CASES / "no_such.gds"))
    assert one_clear_line(r) and "no such file" in r.stderr, r.stderr
    r = gr("lvs", CELL, "--schematic", str(CASES / "empty.cdl.invalid"))
    assert one_clear_line(r) and f"holds no .SUBCKT {CELL}" in r.stderr, r.stderr


# ------------------------------------------------------------------------------------ XOR, template, antenna
def test_truncated_gds_fails_xor_and_template(cut_gds):
    r = checks.xor_kit(cut_gds[CELL], CELL)
    assert not r.ok and "not checked" in r.detail, r.detail
    errs = template_check.check(cut_gds[CELL], CELL)
    assert errs and errs[0].startswith("T0"), errs


def test_truncated_gds_fails_antenna(cut_gds):
    r = checks.antenna(cut_gds[CELL], build_dir("tests", "garbled", "antenna_cut"), CELL)
    assert not r.ok and "wrote no report" in r.detail, r.detail


# ------------------------------------------------------------------------------------ regenerated views
def test_regenerated_lef_comparison_fails_on_a_missing_or_cut_short_file():
    library.build_all()
    regen = lef.library_lef()
    assert lef.compare_committed(lef.LEF_PATH, regen) == []          # the control
    missing = build_dir("tests", "garbled") / "no_such.lef"
    missing.unlink(missing_ok=True)
    probs = lef.compare_committed(missing, regen)
    assert len(probs) == 1 and "missing" in probs[0], probs
    cut = mutate.truncated_copy(lef.LEF_PATH, lef.LEF_PATH.stat().st_size // 2)
    probs = lef.compare_committed(cut, regen)
    assert len(probs) == 1 and "cut short" in probs[0], probs


@pytest.mark.parametrize("corner", list(liberty.CORNERS))
def test_regenerated_liberty_comparison_fails_on_a_missing_or_cut_short_file(corner):
    """Against the committed file as the regenerated one (the byte comparison itself; the
    regeneration is test_liberty.py's)."""
    c = liberty.CORNERS[corner]
    assert liberty.compare_committed(c.path, c.path) == []          # the control
    missing = build_dir("tests", "garbled") / c.path.name
    missing.unlink(missing_ok=True)
    probs = liberty.compare_committed(missing, c.path)
    assert len(probs) == 1 and "missing" in probs[0], probs
    cut = mutate.truncated_copy(c.path, c.path.stat().st_size - 100)
    probs = liberty.compare_committed(cut, c.path)
    assert len(probs) == 1 and "cut short" in probs[0], probs
    probs = liberty.compare_committed(c.path, build_dir("tests", "garbled") / "not_regenerated.lib")
    assert len(probs) == 1 and "did not finish" in probs[0], probs


# ------------------------------------------------------------------------------------ Liberty readers
@pytest.fixture(scope="module")
def garbled_lib():
    """The committed typical Liberty with one entry of gr_crlbuf_p1's Y_N SET delay table not a number."""
    d = fresh_run_dir(build_dir("tests", "garbled", "lib"))
    p = d / TT.path.name
    p.write_text(mutate.liberty_garble_value(TT.path.read_text(), "gr_crlbuf_p1", "Y_N", "cell_rise", "abc"))
    return p


def test_arc_recheck_fails_on_a_value_that_is_not_a_number(garbled_lib):
    """The independent check (gilt_ramp/libcheck.py) reads every table of the named cells before it
    extracts or simulates anything: `liberty recheck` on the garbled file is one line, exit 2, no traceback."""
    r = subprocess.run([sys.executable, "-m", "gilt_ramp.liberty", "recheck", "--cells", "gr_crlbuf_p1",
                        "--lib-dir", str(garbled_lib.parent)], capture_output=True, text=True, cwd=REPO)
    print(r.stdout, r.stderr)
    assert r.returncode == 2 and "Traceback" not in r.stderr, (r.returncode, r.stderr[-2000:])
    assert len(r.stderr.strip().splitlines()) == 1, r.stderr


def test_opensta_fails_on_a_garbled_or_cut_short_liberty(garbled_lib):
    with pytest.raises(SimError, match="did not read"):
        sta.run(8, sta.TR, 1.25 * sta.TR, "typ", lib=garbled_lib, tag="_garbled")
    cut = mutate.truncated_copy(TT.path, TT.path.stat().st_size // 2)
    with pytest.raises(SimError):
        sta.run(8, sta.TR, 1.25 * sta.TR, "typ", lib=cut, tag="_cut")


# ------------------------------------------------------------------------------------ extracted cell
def test_extraction_that_wrote_no_netlist_fails_the_extracted_cell_check(cut_gds):
    """Magic on the cut-short GDS writes no netlist: the netlist an earlier extraction left in the
    same folder is removed rather than simulated, the simulation of the missing netlist is an error,
    and the sweep (the CI check) reports the cell failed without simulating it."""
    out = build_dir("tests", "garbled", "pex")
    net = sim.pex_netlist(CELL, library.build_cell(CELL), out)     # an intact extraction first
    assert net.exists()
    with pytest.raises(SimError, match="wrote no netlist"):
        sim.pex_netlist(CELL, cut_gds[CELL], out)
    assert not net.exists()
    with pytest.raises(SimError, match="no netlist"):
        sim.simulate_cell(CELL, "tt", 27, netlist=net)
    res = sim.sweep([CELL], None, None, points=[("tt", 27.0)], gds={CELL: cut_gds[CELL]})
    assert [(n, ok) for n, c, t, ok, detail, r in res] == [(CELL, False)], res
    assert "wrote no netlist" in res[0][4], res[0][4]


# ------------------------------------------------------------------------------------ the kit
def test_a_kit_folder_that_is_not_there_is_one_clear_error(tmp_path):
    nokit = tmp_path / "nokit"
    nokit.mkdir()
    env = {**os.environ, "PDK_ROOT": str(nokit)}
    for args in (["drc", "gr_crlbuf_p1"], ["lvs", "gr_crlbuf_p1"]):
        r = gr(*args, env=env)
        assert one_clear_line(r), (args, r.returncode, r.stderr)
        assert f"IHP SG13G2 kit not found at {nokit / 'ihp-sg13g2'}" in r.stderr, r.stderr
    r = subprocess.run([sys.executable, "-m", "gilt_ramp.liberty", "recheck", "--cells", "gr_crlbuf_p1"],
                       capture_output=True, text=True, cwd=REPO, env=env)
    assert one_clear_line(r) and "IHP SG13G2 kit not found at" in r.stderr, (r.returncode, r.stderr)
