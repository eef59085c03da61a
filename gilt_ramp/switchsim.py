"""The driver's switch cells (cells/drv_switch) after Magic extraction, against their Verilog model.

Bench (one ngspice run, one instance of the extracted cell a case, phases and VSS at 0 V, VDD at
VDD): A is held at 0 or VDD, the enables at on (EN_N = VDD, EN_P = 0) or off (EN_N = 0,
EN_P = VDD); B carries one phase line's load (driver_spec.C_LINE) and starts at the opposite level
of A, a full swing (the driver asks a step of VDD / N). After the on-time of a slot at the design
ramp an on switch must bring B within 5 % of A (template swing rule); an off switch must leave B
within 5 % of where it started after the non-overlap time (the longest a line floats in the driver). The Verilog model (tranif1) run by Icarus on the same cases gives the expected
value (z: B floats and must hold). The table adds the on-resistance at mid-rail (A at VDD/2, a 10 mV
step) for the record.
"""
import subprocess
from dataclasses import dataclass
from pathlib import Path

from . import cells
from . import driver_spec as S
from . import template as T
from .env import build_dir, pdk_root, tool
from .sim import CORNERS, SWING, SimError, check_corner_temp, pex_netlist, read_wave, run_ngspice, subckt_pins

LOAD_F = S.C_LINE
T_ON = S.CLK_HIGH_FRACTION * S.slot_time()
T_OFF = S.non_overlap()
CASES = [(a, on) for a in (0, 1) for on in (True, False)]


@dataclass
class SwitchSim:
    name: str
    corner: str
    temp: float
    rows: list            # (A, on, expected, volts, ok)
    r_mid: float

    @property
    def ok(self):
        return all(r[-1] for r in self.rows)

    def table(self):
        lines = [f"{self.name} {self.corner} {self.temp:g} C: on-resistance at mid-rail {self.r_mid / 1e3:.2f} kOhm",
                 "A  switch expected  B volts  result"]
        for a, on, exp, v, ok in self.rows:
            lines.append(f"{a}  {'on ' if on else 'off'}    {exp:8s} {v:7.3f}  {'ok' if ok else 'MISMATCH'}")
        lines.append(f"{self.name}: {'PASS' if self.ok else 'FAIL'}")
        return "\n".join(lines)


def verilog_expect(name, folder: Path):
    tb = [f'`include "{cells.model(name)}"', "module tb;", "  reg a_r, en_n, en_p;", "  wire a, b;",
          "  assign a = a_r;", "  wire p1, p2, p3, p4, vdd, vss;",
          f"  {name} dut (.A(a), .B(b), .EN_N(en_n), .EN_P(en_p), .PHI1(p1), .PHI2(p2), .PHI1B(p3), "
          ".PHI2B(p4), .VDD(vdd), .VSS(vss));", "  initial begin"]
    for a, on in CASES:
        tb.append(f"    a_r = 1'b{a}; en_n = 1'b{int(on)}; en_p = 1'b{int(not on)}; #1 $display(\"case %b\", b);")
    tb += ["    $finish;", "  end", "endmodule"]
    src = folder / "tb.v"
    src.write_text("\n".join(tb) + "\n")
    vvp = folder / "tb.vvp"
    r = subprocess.run([tool("iverilog"), "-g2012", "-o", str(vvp), str(src)], capture_output=True, text=True)
    if r.returncode:
        raise SimError(f"iverilog failed: {r.stderr}")
    r = subprocess.run([tool("vvp"), "-n", str(vvp)], capture_output=True, text=True)
    vals = [l.split()[1] for l in r.stdout.splitlines() if l.startswith("case ")]
    if len(vals) != len(CASES):
        raise SimError(f"Verilog model of {name} gave {len(vals)} values for {len(CASES)} cases")
    return vals


def simulate(name, corner="tt", temp=27, netlist: Path = None, tag="") -> SwitchSim:
    import numpy as np
    temp = check_corner_temp(corner, temp)
    if cells.family(name) != "drv_switch":
        raise SimError(f"{name} is not a driver switch")
    netlist = netlist or pex_netlist(name)
    pins = subckt_pins(netlist, name)
    folder = build_dir("sim", f"{name}_{corner}_{temp:g}{tag}")
    vdd = T.VDD
    lines = [f"* gilt-ramp switch bench: {name}, {corner}, {temp} C",
             f".lib {pdk_root() / 'libs.tech/ngspice/models/cornerMOSlv.lib'} {CORNERS[corner]}",
             f".include {netlist}", f".temp {temp}", ".option method=gear reltol=1e-4",
             f"VVDD VDD 0 {vdd}", "VVSS VSS 0 0", f"VON ON 0 {vdd}", "VOFF OFF 0 0", f"VAH AH 0 {vdd}",
             f"VAM AM 0 {vdd / 2}", f"VBM BM 0 {vdd / 2 + 0.01}"]
    ic = []
    for k, (a, on) in enumerate(CASES):
        conn = {"A": "AH" if a else "VSS", "B": f"b{k}", "EN_N": "ON" if on else "OFF", "EN_P": "OFF" if on else "ON",
                "VDD": "VDD"}
        lines.append(f"X{k} {' '.join(conn.get(p, 'VSS') for p in pins)} {name}")
        lines.append(f"CL{k} b{k} 0 {LOAD_F}")
        ic.append(f"v(b{k})={0 if a else vdd}")
    conn = {"A": "AM", "B": "BM", "EN_N": "ON", "EN_P": "OFF", "VDD": "VDD"}
    lines.append(f"XR {' '.join(conn.get(p, 'VSS') for p in pins)} {name}")
    lines.append(".ic " + " ".join(ic))
    out = folder / "wave.txt"
    save = " ".join(f"v(b{k})" for k in range(len(CASES))) + " i(vbm)"
    lines += [f".tran 0.05n {max(T_ON, T_OFF):.3e} uic", ".control", "set wr_singlescale", "set wr_vecnames", "run",
              f"wrdata {out} {save}", "quit", ".endc", ".end"]
    deck = folder / "switch.cir"
    deck.write_text("\n".join(lines) + "\n")
    run_ngspice(deck)
    w = read_wave(out)
    t = w["time"]
    expect = verilog_expect(name, folder)
    rows = []
    band = SWING * vdd
    for k, (a, on) in enumerate(CASES):
        tk = T_ON if on else T_OFF
        v = float(np.interp(tk, t, w[f"v(b{k})"]))
        exp = expect[k]
        if exp in ("0", "1"):
            ok = abs(v - int(exp) * vdd) <= band
        elif exp == "z":
            ok = abs(v - (0 if a else vdd)) <= band
        else:
            ok = False
        rows.append((a, on, exp, v, ok))
    r_mid = 0.01 / abs(float(w["i(vbm)"][-1]))
    return SwitchSim(name, corner, temp, rows, r_mid)
