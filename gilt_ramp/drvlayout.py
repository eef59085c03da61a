"""Layout checks of the stepwise driver's parts that are not row cells: the tank ladder
(cells/drv_tanks) and the sequencer (gilt_ramp/drvseq.py). Each run reads only its own folder."""
from pathlib import Path

import klayout.db as db

from . import checks
from . import driver_spec as S
from .cells import drv_tanks
from .env import build_dir

TANKS_CDL = Path(drv_tanks.__file__).with_suffix(".cdl")


def tanks_gds():
    return drv_tanks.write()


def check_tanks(gds: Path = None, tag=""):
    """Kit DRC (--no_density), kit LVS against the hand-written schematic, and the MIM area drawn
    (layer MIM 36/0). Magic + netgen is not used here: Magic writes each cmim with a property c=0
    that the schematic cannot match (netgen: "match uniquely with property errors"), so the kit's
    KLayout LVS is the LVS of the ladder."""
    gds = gds or tanks_gds()
    name = drv_tanks.NAME
    res = {"drc": checks.drc(gds, build_dir("drvtanks", f"drc{tag}"), name, mp=1),
           "lvs_klayout": checks.lvs_klayout(gds, TANKS_CDL, name, build_dir("drvtanks", f"lvs{tag}"))}
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(name)
    mim = db.Region(top.begin_shapes_rec(ly.layer(36, 0)))
    res["mim_um2"] = mim.area() * ly.dbu * ly.dbu
    bb = top.bbox()
    res["size_um"] = (bb.width() * ly.dbu, bb.height() * ly.dbu)
    return res
