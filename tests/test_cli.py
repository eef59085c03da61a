import subprocess
import sys
from pathlib import Path

from gilt_ramp import cells


def gr(*args):
    return subprocess.run([sys.executable, "-m", "gilt_ramp.cli", *args], capture_output=True, text=True)


def test_cells_lists_every_cell():
    r = gr("cells")
    assert r.returncode == 0
    assert {l.split()[0] for l in r.stdout.splitlines()} == set(cells.CELLS)


def test_build_prints_gds_path_last():
    r = gr("build", "gr_crlbuf_p1")
    assert r.returncode == 0
    path = Path(r.stdout.strip().splitlines()[-1])
    assert path.suffix == ".gds" and path.exists() and "build" in path.parts


def test_schematic_is_hand_written_cdl():
    r = gr("schematic", "gr_crlnand2_p3")
    path = Path(r.stdout.strip())
    assert r.returncode == 0 and path.exists()
    assert ".SUBCKT gr_crlnand2_p3" in path.read_text()


def test_unknown_cell_is_one_clear_error():
    for cmd in ("build", "schematic", "drc", "lvs"):
        r = gr(cmd, "sg13g2_inv_1")
        assert r.returncode == 2
        assert r.stderr.strip().startswith("gilt-ramp: unknown cell 'sg13g2_inv_1'")
        assert "Traceback" not in r.stderr


def test_regenerated_cell_is_byte_identical(tmp_path):
    from gilt_ramp import cells as C
    a, b = tmp_path / "a.gds", tmp_path / "b.gds"
    C.build("gr_crlnand2_p2").write(a)
    C.build("gr_crlnand2_p2").write(b)
    assert a.read_bytes() == b.read_bytes()
