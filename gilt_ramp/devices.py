"""Transistors from Magic's sg13g2 device generators (magic::gencell_makecell).

Each device the library uses is listed once in DEVICES; `generate()` runs Magic in batch once
and writes one GDS per device under build/devices/. `load(name)` returns the device's shapes
and its terminals (gate pads, source/drain strips) read back from that GDS. `DeviceSet` does the
same for another table of devices.
"""
import os
import shutil
import subprocess
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from . import template as T
from .env import build_dir, build_lock, magicrc, tool, log

# name: (kit device, finger width um, fingers, gate contact: "top", "bottom" or None)
DEVICES = {
    "n_out": ("sg13_lv_nmos", T.NMOS_FINGER_W, 1, "bottom"),   # n outer strip: gate contact in the n gate row
    "n_in": ("sg13_lv_nmos", T.NMOS_FINGER_W, 1, None),        # n inner strip: poly joined to the outer column
    "p_in": ("sg13_lv_pmos", T.PMOS_FINGER_W, 1, None),        # p inner strip
    "p_out": ("sg13_lv_pmos", T.PMOS_FINGER_W, 1, "top"),      # p outer strip: gate contact in the p gate row
    "nclamp": ("sg13_lv_nmos", T.CLAMP_W, 1, "top"),           # clamp NMOS, gate contact above
    "pclamp": ("sg13_lv_pmos", T.CLAMP_W, 1, "bottom"),        # clamp PMOS, gate contact below
    "nclear": ("sg13_lv_nmos", T.CLEAR_W, 1, "top"),           # pipeline end's clear NMOS
    "pclear": ("sg13_lv_pmos", T.CLEAR_W, 1, "bottom"),        # pipeline end's clear PMOS
    "nrow": ("sg13_lv_nmos", T.CLAMP_W, 1, "bottom"),          # static NMOS, gate contact in the n gate row
    "prow": ("sg13_lv_pmos", T.CLAMP_W, 1, "top"),             # static PMOS, gate contact in the p gate row
}


@dataclass
class Device:
    name: str
    kind: str
    shapes: dict = field(default_factory=dict)   # (layer, datatype) -> db.Region (dbu)
    active: db.Box = None
    strips: list = field(default_factory=list)   # source/drain Metal1 boxes, left to right
    gate_pad: db.Box = None                      # Metal1 box spanning the gate contact pad(s)
    layout: db.Layout = None

    @property
    def is_pmos(self):
        return self.kind.endswith("pmos")


class DeviceSet:
    """A table of devices {name: (kit device, finger width um, fingers, gate contact)} generated
    by Magic into build/<subdir>/, one GDS a device and parameter set (a changed width or contact
    never reads a stale device); `load(name)` reads one back, once a session."""

    def __init__(self, table, subdir, length):
        self.table, self.subdir, self.length = table, subdir, length
        self._cache = {}

    def gds_path(self, name):
        kind, w, nf, contact = self.table[name]
        return build_dir(self.subdir) / f"gr_dev_{name}_w{w}_nf{nf}_{contact or 'none'}.gds"

    def generate(self, force=False):
        """Run Magic once for every device whose GDS is missing. Threads and processes that ask at
        the same time wait for one another (env.build_lock); Magic writes into a
        folder of its own and each GDS is moved into place whole, so a reader never sees a half-
        written file."""
        if not force and all(self.gds_path(n).exists() for n in self.table):
            return
        with build_lock(self.subdir):
            todo = [n for n in self.table if force or not self.gds_path(n).exists()]
            if todo:
                self._run_magic(todo)

    def _run_magic(self, todo):
        work = Path(tempfile.mkdtemp(prefix="gen-", dir=build_dir(self.subdir)))
        try:
            lines = []
            for n in todo:
                kind, w, nf, contact = self.table[n]
                lines += [
                    f"set c [magic::gencell_makecell sg13g2::{kind} w {w} l {self.length} nf {nf} "
                    f"topc {int(contact == 'top')} botc {int(contact == 'bottom')} viasrc 0 viadrn 0 viagate 0 guard 0 doports 0]",
                    f"cellname rename $c gr_dev_{n}",
                    f"load gr_dev_{n}",
                    f"gds write {work / self.gds_path(n).name}",
                ]
            lines.append("quit -noprompt")
            script = work / "gen_devices.tcl"
            script.write_text("\n".join(lines) + "\n")
            log(f"magic: generating {len(todo)} devices")
            r = subprocess.run([tool("magic"), "-dnull", "-noconsole", "-rcfile", str(magicrc()), str(script)],
                               capture_output=True, text=True, cwd=work, timeout=300)
            missing = [n for n in todo if not (work / self.gds_path(n).name).exists()]
            if missing:
                raise RuntimeError(f"magic did not write devices {missing}:\n{r.stdout[-2000:]}\n{r.stderr[-2000:]}")
            for n in todo:
                os.replace(work / self.gds_path(n).name, self.gds_path(n))
        finally:
            shutil.rmtree(work, ignore_errors=True)

    def load(self, name) -> Device:
        if name in self._cache:
            return self._cache[name]
        self.generate()
        ly = db.Layout()
        ly.read(str(self.gds_path(name)))
        top = ly.top_cell()
        dev = Device(name, self.table[name][0])
        dev.layout = ly          # the regions below read from this layout: keep it alive
        for li in ly.layer_indexes():
            info = ly.get_info(li)
            reg = db.Region(top.begin_shapes_rec(li))
            if not reg.is_empty():
                dev.shapes[(info.layer, info.datatype)] = reg
        act = dev.shapes[T.LAYERS["Activ"]]
        dev.active = act.bbox()
        m1 = dev.shapes[T.LAYERS["Metal1"]]
        for poly in m1.each_merged():
            b = poly.bbox()
            if b.top <= dev.active.bottom or b.bottom >= dev.active.top:
                dev.gate_pad = b if dev.gate_pad is None else dev.gate_pad + b   # fingers: union
            else:
                dev.strips.append(b)
        dev.strips.sort(key=lambda b: b.left)
        if (dev.gate_pad is None and self.table[name][3]) or not dev.strips:
            raise RuntimeError(f"device {name}: could not find gate pad and strips")
        self._cache[name] = dev
        return dev


DEVICE_SET = DeviceSet(DEVICES, "devices", T.L)
generate = DEVICE_SET.generate
load = DEVICE_SET.load
