"""The stepwise driver's sequencer: two gated ring counters and the level decode of the four lines,
from sg13g2_stdcell cells (Yosys synthesis and ORFS place and route, flow/driver), checked with the
kit's DRC and LVS; its energy per period from OpenSTA's report_power on the routed netlist with the
activity of a gate-level run (power()), and at transistor level in ngspice: the routed netlist with
the kit's cell netlists and the routed net capacitances (spice_energy(), which also checks at
transistor level that no two switches of a line are ever on together).

flow/driver/gr_drvseq.v is generated from gilt_ramp/driver_spec.py (`python -m gilt_ramp.drvseq
verilog`; the tests check it is current). Its behaviour, stated once in driver_spec / docs/driver.md:
  * the slot boundary is the falling edge of the step clock `clk`; each pair of lines (a: PHI1 /
    PHI1B, b: PHI2 / PHI2B) has a ring counter of SLOTS_PER_QUARTER states (a cyclic Gray code) on
    its own gated clock (sg13g2_lgcp_1 on ~clk), clocked only at the boundaries of slots in its
    pair's quarter (driver_spec.active_pair); one quarter flop a pair moves when its ring wraps;
  * the level of a pair's true line is decoded from its ring and direction (driver_spec.sequence());
    the complement's level j is the true line's level N - j, so en[complement, N - j] = en[true, j];
  * en_n = NOR(not level, gated clock), en_p = ~en_n: while clk is low the active pair's switches
    are all off (the non-overlap time), the other pair's are untouched;
  * `start` (start_b its inverse) is high for the first START_CYCLES periods after reset and switches
    the start-up string (cells/drv_divider).
Outputs, index l * (N + 1) + j, lines in template.PHASES order.

  python -m gilt_ramp.drvseq verilog [--check]   write / compare flow/driver/gr_drvseq.v and
                                                 flow/driver/pins.tcl (pin placement, driver_spec)
  python -m gilt_ramp.drvseq all                 ORFS, kit DRC, kit LVS, energy per period (build/drvseq)
  python -m gilt_ramp.drvseq spice               the same at transistor level (ngspice, ~20 min)
"""
import argparse
import json
import re
import sys
from pathlib import Path

from . import checks, orfs
from . import driver_spec as S
from . import template as T
from .env import REPO, build_dir, build_lock, log, pdk_root

FLOW = REPO / "flow" / "driver"
VERILOG = FLOW / "gr_drvseq.v"
PINS = FLOW / "pins.tcl"
CONFIG = FLOW / "config.mk"
DESIGN = "gr_drvseq"
NICK = "driver_gr_drvseq"
C_M3_F_PER_UM = 0.183e-15  # Metal3 wire capacitance (the ORFS platform's set_layer_rc, ihp-sg13g2 setRC.tcl)
# Each enable drives its switch's gate (counted in the driver's gate drive, gilt_ramp/driver.py: not
# here) and its Metal3 wire from the sequencer's edge to the switch (drvlayout.enable_wire_um:
# 7 to 91 um, 1.2 to 17 fF), which power() adds as the port's load.


def gray_ring(q):
    """A cyclic Gray code of q (even) states in m = ceil(log2 q) bits: the first q / 2 states are the
    reflected Gray code of 0 .. q/2 - 1 in m - 1 bits, the second half the same backwards with the
    top bit set. One bit changes a step, the wrap included; the top bit falls only at the wrap
    (state q - 1 to 0). Returns [code of state k]."""
    if q % 2 or q < 2:
        raise ValueError(f"{q} slots a quarter: a cyclic Gray ring needs an even number")
    m = max(1, (q - 1).bit_length())
    g = lambda i: i ^ (i >> 1)          # noqa: E731
    half = q // 2
    return [g(k) if k < half else (1 << (m - 1)) | g(q - 1 - k) for k in range(q)], m


def state_decode(codes, k, m, var):
    """A product of as few of the ring's bits as tell state k from every other state the ring uses
    (the unused codes are don't-cares). A step changes one bit: the product has at most one input
    changing at a time."""
    lits = list(range(m))
    for i in sorted(range(m), reverse=True):
        trial = [x for x in lits if x != i]
        if all(any(((c >> x) & 1) != ((codes[k] >> x) & 1) for x in trial) for j, c in enumerate(codes) if j != k):
            lits = trial
    return " & ".join(f"{'' if (codes[k] >> x) & 1 else '~'}{var}[{x}]" for x in sorted(lits, reverse=True))


def ring_levels(n=S.N_STEPS):
    """Level of a pair's true line in each ring state k (slot k of the pair's quarter), going up and
    going down: up min(k + 1, n), down n - min(k + 1, n); the ring rests in its last state between
    the pair's quarters, on the level the line holds."""
    q = n + int(n * S.HOLD_FRACTION)
    up = [min(k + 1, n) for k in range(q)]
    return up, [n - x for x in up]


def verilog(n=S.N_STEPS) -> str:
    """The sequencer (see the module doc): per pair a Gray ring counter of ceil(log2 Q) flops (Q slots a
    quarter) on a gated clock, one quarter flop clocked by its ring's wrap, the level decode, the
    mask, and a start chain of START_CYCLES + 1 flops clocked once a period."""
    q = n + int(n * S.HOLD_FRACTION)
    codes, m = gray_ring(q)
    lines_ = list(T.PHASES)
    nout = len(lines_) * (n + 1)
    up, down = ring_levels(n)
    last = q - 1
    sc = S.START_CYCLES + 1
    bits = lambda c: f"{m}'b{c:0{m}b}"     # noqa: E731
    v = [f"// {DESIGN}: sequencer of the stepwise power-clock driver, N = {n}, {4 * q} slots a period.",
         "// Generated from gilt_ramp/driver_spec.py by gilt_ramp/drvseq.py: do not edit.",
         f"// Output index l * {n + 1} + j: line l in ({', '.join(lines_)}), level j (0: VSS, {n}: VDD_DRV).",
         "// Pair a = PHI1 / PHI1B, pair b = PHI2 / PHI2B: a complement's level j is its phase's level",
         f"// {n} - j in every slot, so one decoded enable serves both (en_n[PHI1B, {n} - j] = en_n[PHI1, j]).",
         "// The slot boundary is clk's falling edge. At each boundary exactly one pair's ring counter is",
         "// clocked (its quarter's pair): its gated clock (a kit clock gate on ~clk) is high while clk is",
         "// low, and masks every enable of that pair (NOR), so a switch that turns on waits for clk to rise",
         "// while the one it follows is off from the falling edge; the other pair is not clocked and its",
         "// enables do not move.",
         f"module {DESIGN} (",
         "    input  wire clk,", "    input  wire rst_n,",
         f"    output wire [{nout - 1}:0] en_n,", f"    output wire [{nout - 1}:0] en_p,",
         "    output wire start,", "    output wire start_b", ");",
         "    wire clkn;",
         "    sg13g2_inv_1 u_clkn (.A(clk), .Y(clkn));",
         f"    reg [{m - 1}:0] ra, rb;          // Gray rings: slot of the pair's quarter, states 0 .. {last}",
         "    reg qa, qb;                 // quarter (qa qb = 00 01 11 10), each moved by its ring's wrap",
         "    wire gclk_a, gclk_b;",
         f"    wire a_end = {state_decode(codes, last, m, 'ra')};   // ring in its last state",
         f"    wire b_end = {state_decode(codes, last, m, 'rb')};",
         "    wire turn_b = qa ^ qb;      // the pair whose quarter this slot is (1: b)",
         "    wire clock_a = turn_b ? b_end : ~a_end;   // pair a's quarter holds the next slot",
         "    sg13g2_lgcp_1 u_icg_a (.CLK(clkn), .GATE(clock_a), .GCLK(gclk_a));",
         "    sg13g2_lgcp_1 u_icg_b (.CLK(clkn), .GATE(~clock_a), .GCLK(gclk_b));"]
    for x in ("a", "b"):
        v += [f"    always @(posedge gclk_{x} or negedge rst_n)",
              f"        if (!rst_n) r{x} <= {bits(codes[last])};",
              f"        else case (r{x})"]
        for k in range(q):
            v.append(f"            {bits(codes[k])}: r{x} <= {bits(codes[(k + 1) % q])};")
        v += [f"            default: r{x} <= {bits(codes[0])};", "        endcase"]
    v += ["    // the quarter flops move when their ring wraps (its top bit falls: the pair's quarter begins)",
          f"    always @(negedge ra[{m - 1}] or negedge rst_n) if (!rst_n) qa <= 1'b1; else qa <= qb;",
          f"    always @(negedge rb[{m - 1}] or negedge rst_n) if (!rst_n) qb <= 1'b0; else qb <= ~qa;",
          "    wire up_a = ~qa, up_b = qb; // the pair's true line went / goes up in its last / current quarter",
          f"    wire [{q - 1}:0] ka, kb;      // ring state, one-hot"]
    for k in range(q):
        v.append(f"    assign ka[{k}] = {state_decode(codes, k, m, 'ra')}; assign kb[{k}] = {state_decode(codes, k, m, 'rb')};")
    v.append(f"    wire [{n}:0] lv_a, lv_b;      // level of the pair's true line, one-hot")
    for j in range(n + 1):
        for x in ("a", "b"):
            terms = [f"(up_{x} & k{x}[{k}])" for k in range(q) if up[k] == j] + \
                    [f"(~up_{x} & k{x}[{k}])" for k in range(q) if down[k] == j]
            rhs = " | ".join(terms) if terms else "1'b0"
            v.append(f"    assign lv_{x}[{j}] = {rhs};")
    v += [f"    wire [{n}:0] nlv_a = ~lv_a;", f"    wire [{n}:0] nlv_b = ~lv_b;", f"    wire [{n}:0] mk_a, mk_b;"]
    for x, (l_true, l_comp) in (("a", (0, 2)), ("b", (1, 3))):
        for j in range(n + 1):
            v.append(f"    sg13g2_nor2_1 u_mk_{x}{j} (.A(nlv_{x}[{j}]), .B(gclk_{x}), .Y(mk_{x}[{j}]));")
            s1, s2 = l_true * (n + 1) + j, l_comp * (n + 1) + n - j
            # each port its own driver (two ports on one net do not survive place and route / LVS):
            # the NOR drives en_n of the true line, inverters the rest
            v.append(f"    assign en_n[{s1}] = mk_{x}[{j}];")
            v.append(f"    sg13g2_inv_1 u_enp{s1} (.A(mk_{x}[{j}]), .Y(en_p[{s1}]));")
            v.append(f"    sg13g2_inv_1 u_enp{s2} (.A(mk_{x}[{j}]), .Y(en_p[{s2}]));")
            v.append(f"    sg13g2_inv_1 u_enn{s2} (.A(en_p[{s2}]), .Y(en_n[{s2}]));")
    v += [f"    // start: high from reset until the {sc}th rise of up_a (pair a's quarter 0 begins: slot 0 of",
          f"    // each period), i.e. for the first {S.START_CYCLES} periods; it drives the resistor string's switches only.",
          f"    reg [{sc - 1}:0] st;",
          "    always @(posedge up_a or negedge rst_n)",
          f"        if (!rst_n) st <= {sc}'b0; else st <= {{st[{sc - 2}:0], 1'b1}};",
          f"    assign start = ~st[{sc - 1}];", f"    assign start_b = st[{sc - 1}];",
          "endmodule", ""]
    return "\n".join(v)


def pins_tcl(n=S.N_STEPS) -> str:
    """ORFS IO_CONSTRAINTS: every enable pin on the macro's right edge at driver_spec.seq_pin_y (the
    switch row's staircase wiring needs them there), start below the en_n column and start_b above
    the en_p column (they switch the resistor string at the row's end), clk and rst_n on the left edge."""
    nout = len(T.PHASES) * (n + 1)
    x = S.SEQ_SIDE
    lines = ["# Pin placement of the driver's sequencer (ORFS IO_CONSTRAINTS).",
             "# Generated from gilt_ramp/driver_spec.py by gilt_ramp/drvseq.py: do not edit."]
    for kind in ("n", "p"):
        for s in range(nout):
            lines.append(f"place_pin -pin_name {{en_{kind}[{s}]}} -layer Metal3 "
                         f"-location {{{x:g} {S.seq_pin_y(kind, s):g}}} -force_to_die_boundary")
    lines.append(f"place_pin -pin_name clk -layer Metal3 -location {{0 {S.CLK_PIN_Y:g}}} -force_to_die_boundary")
    lines.append(f"place_pin -pin_name rst_n -layer Metal3 -location {{0 {S.RST_PIN_Y:g}}} -force_to_die_boundary")
    for pin, kind in (("start", "n"), ("start_b", "p")):
        lines.append(f"place_pin -pin_name {pin} -layer Metal3 -location {{{x:g} {S.seq_pin_y(kind, nout):g}}} "
                     "-force_to_die_boundary")
    return "\n".join(lines) + "\n"


def config_errors():
    """flow/driver/config.mk's die and core against driver_spec.SEQ_SIDE / SEQ_CORE_MARGIN."""
    text = CONFIG.read_text()
    a, m = S.SEQ_SIDE, S.SEQ_CORE_MARGIN
    want = {"DIE_AREA": f"0 0 {a:g} {a:g}", "CORE_AREA": f"{m:g} {m:g} {a - m:g} {a - m:g}"}
    errs = []
    for k, v in want.items():
        mm = re.search(rf"^export {k}\s*=\s*(.+)$", text, re.M)
        if not mm or mm.group(1).split() != v.split():
            errs.append(f"{CONFIG.name}: {k} is {mm.group(1).strip() if mm else 'missing'}, driver_spec says {v}")
    return errs


def write_verilog(check=False):
    files = {VERILOG: verilog(), PINS: pins_tcl()}
    if check:
        bad = [p for p, text in files.items() if not p.exists() or p.read_text() != text]
        errs = config_errors()
        for p in bad:
            print(f"{p} is out of date with gilt_ramp/driver_spec.py: run `python -m gilt_ramp.drvseq verilog`",
                  file=sys.stderr)
        for e in errs:
            print(e, file=sys.stderr)
        if bad or errs:
            return 1
        print(f"{VERILOG} and {PINS} match gilt_ramp/driver_spec.py")
        return 0
    for p, text in files.items():
        p.write_text(text)
        print(p)
    return 0


# ------------------------------------------------------------------------------ behaviour (Icarus)
def rtl_trace(periods=2, source: Path = None, tag=""):
    """Run the generated Verilog in Icarus: per slot, (start, {line: [j with en_n high at clk high]},
    {line: [j with en_n high while clk low]})."""
    from .env import tool
    import subprocess
    folder = build_dir("drvseq", "rtl" + tag)
    source = source or VERILOG
    n = S.N_STEPS
    nout = 4 * (n + 1)
    tb = folder / "tb.v"
    tb.write_text(f"""`timescale 1ns/1ps
`include "{source}"
module tb; reg clk = 1, rst_n = 1; wire [{nout - 1}:0] en_n, en_p; wire start, start_b;
{DESIGN} dut (.clk(clk), .rst_n(rst_n), .en_n(en_n), .en_p(en_p), .start(start), .start_b(start_b));
integer s;
initial begin
  #1 rst_n = 0;
  #1 rst_n = 1;
  for (s = 0; s < {periods * S.SLOTS_PER_PERIOD}; s = s + 1) begin
    #1 clk = 0; #1 $display("L %b %b %b", start, en_n, en_p);
    #1 clk = 1; #1 $display("H %b %b %b", start, en_n, en_p);
  end
  $finish;
end
endmodule
""")
    vvp = folder / "tb.vvp"
    kit_v = pdk_root() / "libs.ref" / "sg13g2_stdcell" / "verilog"
    r = subprocess.run([tool("iverilog"), "-g2012", "-DFUNCTIONAL", "-o", str(vvp), str(tb), str(kit_v / "sg13g2_stdcell.v"),
                        str(kit_v / "sg13g2_udp.v")], capture_output=True, text=True, cwd=folder)
    if r.returncode:
        raise RuntimeError(f"iverilog: {' '.join(l for l in r.stderr.splitlines() if 'sorry: ifnone' not in l)[-2000:]}")
    r = subprocess.run([tool("vvp"), "-n", str(vvp)], capture_output=True, text=True)
    rows = [l.split() for l in r.stdout.splitlines() if l[:2] in ("L ", "H ")]
    out = []
    for lo, hi in zip(rows[0::2], rows[1::2]):
        def on(bits):
            b = bits[::-1]
            return {ph: [j for j in range(n + 1) if b[l * (n + 1) + j] == "1"] for l, ph in enumerate(T.PHASES)}
        comp_ok = all(a != b for a, b in zip(hi[2], hi[3])) and all(a != b for a, b in zip(lo[2], lo[3]))
        out.append((hi[1] == "1", on(hi[2]), on(lo[2]), comp_ok))
    return out


def trace_errors(tr):
    """What the trace breaks: with clk high exactly the spec's level on for each line (the normal
    sequence from the first slot after reset); with clk low none of the active pair's switches
    (driver_spec.active_pair: the non-overlap) and, for the other pair, the same one switch as in
    the slot before (not interrupted); en_p = ~en_n; start high for the first START_CYCLES periods."""
    seq = S.sequence()
    errs = []
    for s, (start, hi, lo, comp) in enumerate(tr):
        if not comp:
            errs.append(f"slot {s}: en_p not the inverse of en_n")
        if start != (s < S.START_CYCLES * S.SLOTS_PER_PERIOD):
            errs.append(f"slot {s}: start {start}")
        for ph in seq:
            want = seq[ph][s % S.SLOTS_PER_PERIOD]
            if hi[ph] != [want]:
                errs.append(f"slot {s} {ph}: on {hi[ph]} with clk high, spec level {want}")
            if S.pair_of(ph) == S.active_pair(s):
                if lo[ph]:
                    errs.append(f"slot {s} {ph}: on {lo[ph]} with clk low in its pair's quarter (non-overlap)")
            elif s and (lo[ph] != [want] or seq[ph][(s - 1) % S.SLOTS_PER_PERIOD] != want):
                errs.append(f"slot {s} {ph}: on {lo[ph]} with clk low outside its pair's quarter, level {want} kept")
    return errs


# ------------------------------------------------------------------------------ ORFS, DRC, LVS
def work_home() -> Path:
    return build_dir("drvseq", "orfs")


def results() -> Path:
    return orfs.results_dir(work_home(), NICK)


def final_gds() -> Path:
    return results() / "6_final.gds"


def final_odb() -> Path:
    return results() / "6_final.odb"


def _hash():
    files = [f for f in FLOW.glob("*") if f.suffix in (".v", ".sdc", ".tcl", ".mk")]
    files += [REPO / "flow" / "reference" / "pre_detail_route.tcl"]
    return orfs.inputs_hash(files, DESIGN)


def build(cores=2, force=False):
    """ORFS run of the sequencer, cached by its inputs (one run at a time: env.build_lock)."""
    with build_lock("drvseq"):
        stamp = work_home() / "inputs.sha256"
        if not force and final_gds().exists() and stamp.exists() and stamp.read_text() == _hash():
            log(f"drvseq: ORFS result up to date ({final_gds()})")
            return None
        log(f"drvseq: ORFS run of {DESIGN} (NUM_CORES={cores})")
        dt = orfs.run(FLOW / "config.mk", work_home(), cores, final=final_gds(), what=f"ORFS run of {DESIGN}")
        stamp.write_text(_hash())
        log(f"drvseq: ORFS done in {dt:.0f} s")
        return dt


def area():
    return orfs.area(final_odb(), build_dir("drvseq", "area"), ("sg13g2_fill_*", "sg13g2_decap_*"))


def drc():
    return checks.drc(final_gds(), build_dir("drvseq", "drc"), topcell=DESIGN, mp=2)


def lvs():
    kit = pdk_root() / "libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl"
    cdl = orfs.write_cdl(final_odb(), [kit], build_dir("drvseq", "lvs"), DESIGN)
    return checks.lvs_klayout(final_gds(), cdl, DESIGN, build_dir("drvseq", "lvs", "run"))


# ------------------------------------------------------------------------------ energy
KIT_LIB = {"typ": "sg13g2_stdcell_typ_1p20V_25C.lib", "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
           "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}


def activity_vcd(t_ramp=S.T_RAMP, periods=1, tag="") -> tuple:
    """The routed sequencer (ORFS's 6_final.v with the kit's sg13g2_stdcell Verilog models) in Icarus:
    reset, the START_CYCLES start-up periods, then `periods` periods of the normal sequence, dumped
    (VCD) from the first slot of the normal sequence to the end. Returns (vcd path, dumped seconds)."""
    import subprocess
    from .env import tool
    folder = build_dir("drvseq", "power" + tag)
    nout = 4 * (S.N_STEPS + 1)
    ts = S.slot_time(t_ramp) * 1e9
    lo = (1 - S.CLK_HIGH_FRACTION) * ts
    n_start = S.START_CYCLES * S.SLOTS_PER_PERIOD
    n_run = periods * S.SLOTS_PER_PERIOD
    vcd = folder / "activity.vcd"
    tb = folder / "tb.v"
    tb.write_text(f"""`timescale 1ps/1ps
module tb; reg clk = 1, rst_n = 0; wire [{nout - 1}:0] en_n, en_p; wire start, start_b;
{DESIGN} dut (.clk(clk), .rst_n(rst_n), .en_n(en_n), .en_p(en_p), .start(start), .start_b(start_b));
integer s;
initial begin
  #{round(ts * 500)} rst_n = 1;
  #{round(ts * 500)};
  for (s = 0; s < {n_start + n_run}; s = s + 1) begin
    if (s == {n_start}) begin $dumpfile("{vcd}"); $dumpvars(0, dut); end
    clk = 0; #{round(lo * 1000)} clk = 1; #{round((ts - lo) * 1000)};
  end
  $finish;
end
endmodule
""")
    vvp = folder / "tb.vvp"
    kit_v = pdk_root() / "libs.ref" / "sg13g2_stdcell" / "verilog"
    r = subprocess.run([tool("iverilog"), "-g2012", "-DFUNCTIONAL", "-o", str(vvp), str(tb), str(results() / "6_final.v"),
                        str(kit_v / "sg13g2_stdcell.v"), str(kit_v / "sg13g2_udp.v")], capture_output=True, text=True,
                       cwd=folder)
    if r.returncode:
        raise RuntimeError(f"iverilog on the routed sequencer: {r.stderr[-2000:]}")
    vcd.unlink(missing_ok=True)
    r = subprocess.run([tool("vvp"), "-n", str(vvp)], capture_output=True, text=True, cwd=folder)
    if r.returncode or not vcd.exists():
        raise RuntimeError(f"vvp on the routed sequencer: {(r.stdout + r.stderr)[-2000:]}")
    return vcd, n_run * ts * 1e-9


def power(corner="typ", t_ramp=S.T_RAMP, periods=1, tag="") -> dict:
    """Energy of the routed sequencer per period of the normal sequence, from OpenSTA's report_power:
    the kit's sg13g2_stdcell Liberty at that corner (internal, switching and leakage power), the
    routed parasitics (ORFS's 6_final.spef), every enable loaded by its wire to the switch row
    (C_M3_F_PER_UM, drvlayout.enable_wire_um; the switch's gate is the driver's gate drive), and
    the activity of activity_vcd(). (ngspice on the Magic-extracted sequencer, 62,740 elements, was
    tried and dropped: 6.5 ns of its reset simulated in 45 min on one core.)"""
    import subprocess
    from .env import tool
    from .drvlayout import enable_wire_um
    vcd, dur = activity_vcd(t_ramp, periods, tag)
    folder = vcd.parent
    wires = enable_wire_um()
    lib = pdk_root() / "libs.ref" / "sg13g2_stdcell" / "lib" / KIT_LIB[corner]
    script = folder / "power.tcl"
    script.write_text("\n".join([
        f"read_liberty {lib}", f"read_verilog {results() / '6_final.v'}", f"link_design {DESIGN}",
        f"read_sdc {results() / '6_final.sdc'}", f"read_spef {results() / '6_final.spef'}",
        *[f"set_load {C_M3_F_PER_UM * um * 1e12:.6g} [get_ports {{{port}}}]" for port, um in wires.items()],
        f"read_vcd -scope tb/dut {vcd}",
        "report_power -digits 6", "exit"]) + "\n")
    r = subprocess.run([tool("sta"), "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True,
                       cwd=folder, timeout=600)
    (folder / "power.log").write_text(r.stdout + r.stderr)
    m = re.search(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", r.stdout, re.M)
    if r.returncode or not m:
        raise RuntimeError(f"OpenSTA report_power on the sequencer failed; see {folder}/power.log")
    internal, switching, leakage, total = (float(x) for x in m.groups())
    P = S.period(t_ramp)
    return {"e_period": total * P, "internal_w": internal, "switching_w": switching, "leakage_w": leakage,
            "total_w": total, "period_s": P, "dumped_s": dur, "corner": corner, "log": str(folder / "power.log")}


# ------------------------------------------------------------------------------ transistor level
def _spef_caps(spef: Path) -> dict:
    """{net: total capacitance F} of every *D_NET of a SPEF (names through its *NAME_MAP)."""
    text = spef.read_text()
    names = dict(re.findall(r"^\*(\d+)\s+(\S+)\s*$", text.split("*D_NET")[0], re.M))
    unit = 1e-12 if re.search(r"^\*C_UNIT 1 PF", text, re.M) else 1e-15
    out = {}
    for idx, cap in re.findall(r"^\*D_NET\s+\*?(\S+)\s+(\S+)", text, re.M):
        out[names.get(idx, idx).replace("\\", "")] = float(cap) * unit
    return out


def _netlist_instances(verilog_text: str):
    """[(cell, instance, {pin: net})] of a flat gate-level netlist (ORFS's 6_final.v)."""
    out = []
    for m in re.finditer(r"^\s*(sg13g2_\w+)\s+(\\\S+|\S+)\s*\((.*?)\);", verilog_text, re.M | re.S):
        pins = {pn: net.strip().replace("\\", "").strip() for pn, net in re.findall(r"\.(\w+)\s*\(([^()]*)\)", m.group(3))}
        out.append((m.group(1), m.group(2).replace("\\", ""), pins))
    return out


def _spice_name(net: str) -> str:
    return re.sub(r"[^A-Za-z0-9_]", "_", net)


SPICE_GROUPS = {"flops": "the ring and quarter counters and the start chain (sg13g2_dfrbpq_1)",
                "clock gates": "sg13g2_lgcp_1 (internal, and the gated clock nets they drive)",
                "clock inverter": "the step clock inverted (u_clkn and ORFS's clones), with the nets it drives",
                "masks": "the mask NORs (u_mk_*), with the en_n wires of the true lines",
                "outputs": "the output inverters (u_enp*, u_enn*), with the other enable wires",
                "logic": "next-state and level decode, clock-gate enables"}


def spice_group(cell, inst):
    if cell.startswith("sg13g2_dfrbpq"):
        return "flops"
    if cell == "sg13g2_lgcp_1":
        return "clock gates"
    if inst.startswith("u_clkn"):
        return "clock inverter"
    if inst.startswith("u_mk_"):
        return "masks"
    if inst.startswith(("u_enp", "u_enn")):
        return "outputs"
    return "logic"


def spice_energy(t_ramp=S.T_RAMP, corner="tt", temp=25.0, tag="") -> dict:
    """The routed sequencer at transistor level in ngspice: each cell of ORFS's 6_final.v as the kit's
    own SPICE netlist (libs.ref/sg13g2_stdcell/spice), each net's routed capacitance from
    6_final.spef as a lumped capacitor, each enable port loaded by its wire to the switch row
    (drvlayout.enable_wire_um; the switch gates are the driver's gate drive). Reset, one period of
    the sequence, then one period measured: the energy from VDD and from the step clock's source.
    Also checks every line's enables at transistor level with the routed delays: never two of a
    line's en_n above 0.3 V (a switch's NMOS threshold) at the same time."""
    import numpy as np
    from . import sim
    from .drvlayout import enable_wire_um
    res = results()
    cells = _netlist_instances((res / "6_final.v").read_text())
    caps = _spef_caps(res / "6_final.spef")
    kit = pdk_root() / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    order = {m.group(1): m.group(2).split() for m in
             re.finditer(r"^\.subckt\s+(\S+)\s+(.*)$", kit.read_text(), re.M | re.I)}
    folder = build_dir("drvseq", "spice" + tag)
    ts = S.slot_time(t_ramp)
    lo = (1 - S.CLK_HIGH_FRACTION) * ts
    P = S.period(t_ramp)
    n_slots = 2 * S.SLOTS_PER_PERIOD
    t0 = ts                               # reset released at ts / 2, first falling edge at ts
    vdd = T.VDD
    clk = [(0.0, vdd), (ts / 2, vdd)]
    for s in range(n_slots + 1):
        a = t0 + s * ts
        clk += [(a, vdd), (a + 50e-12, 0.0), (a + lo, 0.0), (a + lo + 50e-12, vdd)]
    lines = [f"* {DESIGN} at transistor level: kit cell netlists, routed net capacitances",
             f".lib {pdk_root() / 'libs.tech/ngspice/models/cornerMOSlv.lib'} {sim.CORNERS[corner]}",
             f".include {kit}", f".temp {temp:g}", ".option method=gear reltol=1e-4",
             f"VVDD VDD 0 {vdd}", "VVSS VSS 0 0",
             "VCLK clk 0 PWL(" + " ".join(f"{a:.6e} {v:g}" for a, v in clk) + ")",
             f"VRST rst_n 0 PWL(0 0 {ts / 4:.4e} 0 {ts / 4 + 50e-12:.4e} {vdd})"]
    used = set()
    groups = {g: "VDD_" + g.replace(" ", "_") for g in SPICE_GROUPS}
    lines += [f"V{v} {v} 0 {vdd}" for v in groups.values()]
    for cell, inst, pins in cells:
        if cell not in order:
            raise RuntimeError(f"{cell} is not in the kit's SPICE netlist")
        conn = []
        for p in order[cell]:
            if p == "VDD":
                conn.append(groups[spice_group(cell, inst)])
            elif p == "VSS":
                conn.append(p)
            else:
                net = pins.get(p)
                if net is None:
                    raise RuntimeError(f"{inst}: pin {p} of {cell} unconnected")
                conn.append(_spice_name(net))
                used.add(net)
        lines.append(f"X{_spice_name(inst)} {' '.join(conn)} {cell}")
    wires = enable_wire_um()
    for net in sorted(used):
        c = caps.get(net, 0.0) + C_M3_F_PER_UM * wires.get(net, 0.0)
        if c > 0 and net not in ("clk", "rst_n"):
            lines.append(f"C_{_spice_name(net)} {_spice_name(net)} 0 {c:.4e}")
    nout = 4 * (S.N_STEPS + 1)
    ens = [f"en_n[{s}]" for s in range(nout)]
    out = folder / "wave.txt"
    t_stop = t0 + n_slots * ts
    lines += [f".tran 20p {t_stop:.5e}", ".control", "set wr_singlescale", "set wr_vecnames", "run",
              f"wrdata {out} i(vvdd) i(vclk) v(clk) " + " ".join(f"i(v{v.lower()})" for v in groups.values()) + " " +
              " ".join(f"v({_spice_name(e)})" for e in ens),
              "quit", ".endc", ".end"]
    deck = folder / "seq.cir"
    deck.write_text("\n".join(lines) + "\n")
    secs = sim.run_ngspice(deck)
    w = sim.read_wave(out)
    t = w["time"]
    a, b = t0 + S.SLOTS_PER_PERIOD * ts, t0 + n_slots * ts
    sel = (t >= a) & (t <= b)
    integ = lambda y: float(np.trapezoid(y[sel], t[sel]) if hasattr(np, "trapezoid") else np.trapz(y[sel], t[sel]))  # noqa: E731
    split = {g: integ(-vdd * w[f"i(v{v.lower()})"]) for g, v in groups.items()}
    e_vdd = integ(-vdd * w["i(vvdd)"]) + sum(split.values())
    e_clk = integ(np.maximum(-w["v(clk)"] * w["i(vclk)"], 0.0))
    overlaps = []
    for l, ph in enumerate(T.PHASES):
        on = np.array([w[f"v({_spice_name(f'en_n[{l * (S.N_STEPS + 1) + j}]')})"] > 0.3 for j in range(S.N_STEPS + 1)])
        both = (on.sum(axis=0) > 1) & (t > t0)
        if both.any():
            overlaps.append((ph, float(t[both][0])))
    return {"e_period": e_vdd + e_clk, "e_vdd": e_vdd, "e_clk": e_clk, "split": split, "overlaps": overlaps, "seconds": secs,
            "cells": len(cells), "deck": str(deck)}


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m gilt_ramp.drvseq")
    ap.add_argument("what", choices=("verilog", "build", "all", "spice"))
    ap.add_argument("--check", action="store_true")
    ap.add_argument("--cores", type=int, default=2)
    a = ap.parse_args(argv)
    if a.what == "verilog":
        return write_verilog(a.check)
    build(a.cores)
    if a.what == "build":
        return 0
    if a.what == "spice":
        r = spice_energy()
        print(f"{DESIGN}: {r['e_period'] * 1e15:.1f} fJ a period at transistor level (VDD {r['e_vdd'] * 1e15:.1f}, "
              f"step clock {r['e_clk'] * 1e15:.1f}); enables of a line overlapping: {r['overlaps'] or 'none'}")
        return 0 if not r["overlaps"] else 1
    res = {"area": area()}
    d, l = drc(), lvs()
    res["drc"] = {"ok": d.ok, "detail": d.detail}
    res["lvs"] = {"ok": l.ok, "detail": l.detail}
    print(f"{DESIGN}: DRC {'clean' if d.ok else d.detail}; LVS {'pass' if l.ok else l.detail}")
    res["power"] = power("typ")
    print(f"{DESIGN}: {res['power']['e_period'] * 1e15:.1f} fJ a period (typ, OpenSTA report_power on the routed netlist)")
    (build_dir("drvseq") / "results.json").write_text(json.dumps(res, indent=1, default=str))
    return 0 if d.ok and l.ok else 1


if __name__ == "__main__":
    sys.exit(main())
