"""Monte Carlo of the Magic-extracted chain with the kit's statistical and mismatch models.

Model sections (read from the kit's cornerMOSlv.lib at run time, written under build/; nothing of
the kit is copied into the repo):
  tt : the kit's `mos_tt_stat` section (global process variation, sg13g2_moslv_stat.lib) with the
       device models of `mos_tt_mismatch` (per-device local mismatch: sg13g2_moslv_mismatch.lib
       and sg13g2_moslv_mod_mismatch.lib) in place of the nominal sg13g2_moslv_mod.lib:
       global + local variation;
  ss (and ff, sf, fs): the kit's `mos_<corner>_mismatch` section: the corner is the global
       worst case already, so local mismatch only.
Each sample redraws every gauss()/agauss() of these sections (ngspice `mc_source` reloads the
circuit); several samples run in one ngspice process, chunks of samples in parallel processes,
each chunk with its own seed (stated in the report, so any sample can be re-run). A sample whose
transient aborts is re-run once, the same draw, at a finer time step (_retry).

A sample passes when the chain's output stream equals its input and no box breaks the swing/hold
rule of gilt_ramp/chain.py (idle wires within 5 % of VDD of rest, driven wires within 5 % of the
rail). The hold margin of a sample is the smallest distance from that 5 % limit over every idle
wire of every box and bit (chain.hold_margins); nothing here changes the rule.

The stream (tests/cases/transitions.bits) holds every bit transition (0->0, 0->1, 1->1, 1->0).
Node names come from chain.topology() through chain.bench()/hold_margins(), never from a layout.
"""
import argparse
import json
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

from . import bits as bitsmod
from . import chain, figures, mutate, sim
from . import template as T
from .env import REPO, SetupError, build_dir, fresh_run_dir, log, pdk_root, tool

STREAM = REPO / "tests" / "cases" / "transitions.bits"
CORNER_SECTIONS = {"tt": ("mos_tt_stat", "mos_tt_mismatch"), "ss": (None, "mos_ss_mismatch"),
                   "ff": (None, "mos_ff_mismatch"), "sf": (None, "mos_sf_mismatch"),
                   "fs": (None, "mos_fs_mismatch")}
SEED = 20261216          # base seed; chunk k uses SEED + 1000 * k + a corner offset
CHUNK = 5                # samples a ngspice process
PLAN = (("tt", 27.0), ("ss", 125.0))


class MCError(ValueError):
    pass


def models_dir() -> Path:
    return pdk_root() / "libs.tech/ngspice/models"


def kit_section(name: str) -> str:
    """The body of one .LIB section of the kit's cornerMOSlv.lib."""
    text = (models_dir() / "cornerMOSlv.lib").read_text()
    m = re.search(rf"^\.LIB\s+{name}\s*$(.*?)^\.ENDL\s+{name}\s*$", text, re.M | re.S | re.I)
    if not m:
        raise SetupError(f"section {name} not found in the kit's cornerMOSlv.lib")
    return m.group(1)


def _absolute_includes(body: str) -> str:
    return re.sub(r"^(\s*\.include\s+)(\S+)", lambda m: f"{m.group(1)}{models_dir() / m.group(2)}", body,
                  flags=re.M | re.I)


def section(corner: str) -> str:
    """The text of the model section of one corner (see the module doc)."""
    if corner not in CORNER_SECTIONS:
        raise MCError(f"unknown corner '{corner}'; known corners: {', '.join(CORNER_SECTIONS)}")
    stat, mism = CORNER_SECTIONS[corner]
    if stat is None:
        body = kit_section(mism)
    else:
        body = kit_section(stat)
        mm_incl = [l for l in kit_section(mism).splitlines() if re.match(r"\s*\.include", l, re.I)]
        body, n = re.subn(r"^\s*\.include\s+sg13g2_moslv_mod\.lib\s*$", "\n".join(mm_incl), body,
                          flags=re.M | re.I)
        if n != 1:
            raise SetupError(f"the kit's {stat} section does not include sg13g2_moslv_mod.lib once")
    return f"* gilt-ramp Monte Carlo models, corner {corner}: {stat or ''} {mism} of the kit's cornerMOSlv.lib\n" \
           + _absolute_includes(body) + "\n"


@dataclass
class Sample:
    index: int
    seed: int
    ok: bool
    out: str
    hold_violations: int
    idle_margin: float            # V: smallest distance of an idle wire from the 5 % limit
    idle_where: str
    driven_margin: float          # V: the same for the driven wires
    driven_where: str


@dataclass
class CornerResult:
    corner: str
    temp: float
    samples: list = field(default_factory=list)
    seconds: float = 0.0          # wall time
    cpu_seconds: float = 0.0      # summed ngspice time

    @property
    def passed(self):
        return sum(s.ok for s in self.samples)

    @property
    def pass_rate(self):
        return self.passed / len(self.samples) if self.samples else 0.0

    def worst(self, attr="idle_margin"):
        return min(self.samples, key=lambda s: getattr(s, attr))


def _chunk(netlist, corner, temp, stream, first, count, seed, folder, t_ramp, stages, model_text):
    """One ngspice process: `count` samples, each a fresh draw (mc_source), wave files per sample."""
    folder = fresh_run_dir(folder)       # read only this run's waveforms and log
    lib = folder / "models.lib"
    lib.write_text(model_text)
    lines, save, t_stop, step, _ = chain.bench(stream, stages, t_ramp, netlist, [f".include {lib}"], temp)
    save = [s for s in save if s.startswith("v(")]
    lines += [f".tran {step:.4e} {t_stop:.5e}", ".control", "set wr_singlescale", "set wr_vecnames",
              f"setseed {seed}", "mc_source", "set k = 0", f"dowhile $k < {count}", "  echo gr-mc-sample $k", "  run",
              f"  wrdata sample_$k {' '.join(save)}", "  destroy all", "  let kk = $k + 1",
              "  set k = \"$&kk\"", f"  if $k < {count}", "    mc_source", "  end", "end", "quit", ".endc", ".end"]
    deck = folder / "mc.cir"
    deck.write_text("\n".join(lines) + "\n")
    sim.spiceinit(folder)
    t = time.time()
    r = subprocess.run([tool("ngspice"), "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=7200)
    secs = time.time() - t
    text = r.stdout + r.stderr
    (folder / "ngspice.log").write_text(text)
    if r.returncode != 0 or "gr-mc-sample" not in text:
        raise sim.SimError(f"ngspice failed on {deck} (exit {r.returncode}); see {folder}/ngspice.log")
    return _judge(folder, text, count, first, seed, stream, corner, temp, stages, t_ramp, secs), secs


def _judge(folder, text, count, first, seed, stream, corner, temp, stages, t_ramp, secs):
    """The samples of one finished chunk from its log (text) and wave files."""
    # a sample whose transient aborted (timestep too small) is a failed sample, not a failed run
    segs = {int(m.group(1)): m.end() for m in re.finditer(r"gr-mc-sample (\d+)", text)}
    bounds = sorted(segs.items(), key=lambda kv: kv[1])
    aborted = set()
    for i, (k, start) in enumerate(bounds):
        end = bounds[i + 1][1] if i + 1 < len(bounds) else len(text)
        if "simulation(s) aborted" in text[start:end]:
            aborted.add(k)
    out = []
    for k in range(count):
        if k not in segs:
            raise sim.SimError(f"ngspice stopped before sample {k}; see {folder}/ngspice.log")
        w = sim.read_wave(folder / f"sample_{k}")
        run = chain.evaluate(stream, w, corner, temp, stages, t_ramp, secs / count)
        th = t_ramp / 4
        marg = chain.hold_margins(run, w, w["time"], th)
        idle = min((m for m in marg if "(idle)" in m[2]), key=lambda m: m[4], default=("-", -1, "-", float("nan"), -1.0))
        drv = min((m for m in marg if "(driven)" in m[2]), key=lambda m: m[4], default=("-", -1, "-", float("nan"), -1.0))
        note = ""
        if k in aborted:
            # the same draw (same seed, same number of redraws) again at a 4x finer time step: an abort
            # of the integrator is not a verdict on the circuit; a second abort is a failed sample
            t_abort = w["time"][-1]
            w2 = _retry(folder, k, seed)
            if w2 is None:
                note = f" (transient aborted at {t_abort * 1e9:.1f} ns, and again at a 4x finer step)"
            else:
                aborted.discard(k)
                w = w2
                run = chain.evaluate(stream, w, corner, temp, stages, t_ramp, secs / count)
                marg = chain.hold_margins(run, w, w["time"], th)
                idle = min((m for m in marg if "(idle)" in m[2]), key=lambda m: m[4])
                drv = min((m for m in marg if "(driven)" in m[2]), key=lambda m: m[4])
                note = f" (re-run at a 4x finer step after an abort at {t_abort * 1e9:.1f} ns)"
        out.append(Sample(first + k, seed, run.ok and k not in aborted, "".join(run.out), len(run.hold),
                          idle[4], f"{idle[0]} bit {idle[1]} {idle[2]} at {idle[3]:.4f} V{note}",
                          drv[4], f"{drv[0]} bit {drv[1]} {drv[2]} at {drv[3]:.4f} V"))
    return out


RETRY_STEP = 4          # an aborted sample is re-run once at this many times finer a time step


def _retry(folder, k, seed):
    """Sample k of a chunk again, alone, at a finer time step; its waveform, or None on a second abort."""
    deck = (folder / "mc.cir").read_text().splitlines()
    i = next(n for n, l in enumerate(deck) if l.startswith(".tran "))
    _, step, stop = deck[i].split()
    wr = next(l for l in deck if l.strip().startswith("wrdata ")).strip().replace("sample_$k", f"retry_{k}")
    lines = deck[:i] + [f".tran {float(step) / RETRY_STEP:.4e} {stop}", ".control", "set wr_singlescale",
                        "set wr_vecnames", f"setseed {seed}"] + ["mc_source"] * (k + 1) + \
        ["run", wr, "quit", ".endc", ".end"]
    d = folder / f"retry_{k}.cir"
    out, logf = folder / f"retry_{k}", folder / f"retry_{k}.log"
    if d.exists() and d.read_text() == "\n".join(lines) + "\n" and out.exists() and logf.exists() \
            and logf.stat().st_mtime >= d.stat().st_mtime and "simulation(s) aborted" not in logf.read_text():
        return sim.read_wave(out)        # this chunk's retry, already run (collect() after the run)
    d.write_text("\n".join(lines) + "\n")
    if out.exists():
        out.unlink()
    r = subprocess.run([tool("ngspice"), "-b", d.name], cwd=folder, capture_output=True, text=True, timeout=7200)
    (folder / f"retry_{k}.log").write_text(r.stdout + r.stderr)
    if r.returncode != 0 or "simulation(s) aborted" in r.stdout + r.stderr or not out.exists():
        return None
    return sim.read_wave(out)


def collect(corner, temp, since: float, stages=8, tag="", t_ramp=None) -> CornerResult:
    """The finished chunks of a run still going (or stopped): every chunk folder whose deck was
    written after `since` (epoch s) and whose ngspice log is complete, judged from its files."""
    t_ramp = t_ramp or chain.DEFAULT_RAMP
    stream = bitsmod.read(STREAM)
    base = build_dir("montecarlo", f"chain{stages}_{corner}_{temp:g}{tag}")
    res = CornerResult(corner, temp)
    for d in sorted(base.glob("chunk*")):
        deck, logf = d / "mc.cir", d / "ngspice.log"
        if not (deck.exists() and logf.exists()) or deck.stat().st_mtime < since \
                or logf.stat().st_mtime < deck.stat().st_mtime:
            continue
        text = logf.read_text(errors="replace")
        seed = int(re.search(r"^setseed (\d+)", deck.read_text(), re.M).group(1))
        count = int(re.search(r"^dowhile \$k < (\d+)", deck.read_text(), re.M).group(1))
        res.samples += _judge(d, text, count, int(d.name[5:]) * CHUNK, seed, stream, corner, temp, stages,
                              t_ramp, 0.0)
    res.samples.sort(key=lambda s: s.index)
    return res


def run(corner="tt", temp=27.0, samples=200, jobs=2, stages=8, netlist=None, stream=None, tag="",
        model_text=None, t_ramp=None, progress=True) -> CornerResult:
    """samples Monte Carlo samples of the extracted chain at one corner and temperature.
    model_text: the model section (default section(corner)); a damaged copy may pass another."""
    temp = sim.check_corner_temp(corner, temp)
    if corner not in CORNER_SECTIONS:
        raise MCError(f"unknown corner '{corner}'")
    if samples < 1:
        raise MCError("samples must be >= 1")
    t_ramp = t_ramp or chain.DEFAULT_RAMP
    stream = stream or bitsmod.read(STREAM)
    netlist = netlist or chain.extract(stages)
    model_text = model_text or section(corner)
    base = build_dir("montecarlo", f"chain{stages}_{corner}_{temp:g}{tag}")
    offset = {"tt": 0, "ss": 1, "ff": 2, "sf": 3, "fs": 4}[corner] * 100 + int(temp + 100)
    chunks = [(i, min(CHUNK, samples - i)) for i in range(0, samples, CHUNK)]
    res = CornerResult(corner, temp)
    t0 = time.time()
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futs = [pool.submit(_chunk, netlist, corner, temp, stream, first, n, SEED + 1000 * (first // CHUNK) + offset,
                            base / f"chunk{first // CHUNK:03d}", t_ramp, stages, model_text)
                for first, n in chunks]
        for f in as_completed(futs):
            out, secs = f.result()
            res.samples += out
            res.cpu_seconds += secs
            if progress:
                log(f"montecarlo {corner} {temp:g} C{tag}: {len(res.samples)}/{samples} samples, "
                    f"{sum(not s.ok for s in res.samples)} failed, {time.time() - t0:.0f} s")
    res.samples.sort(key=lambda s: s.index)
    res.seconds = time.time() - t0
    (base / "samples.json").write_text(json.dumps({"corner": corner, "temp": temp, "seconds": res.seconds,
                                                    "cpu_seconds": res.cpu_seconds, "jobs": jobs,
                                                    "samples": [s.__dict__ for s in res.samples]}, indent=1))
    return res


def load(corner, temp, stages=8, tag="", wall_s=None) -> CornerResult:
    """A finished run back from its samples.json (to report corners run by separate processes).
    wall_s: the wall time, for a file that does not hold it."""
    p = build_dir("montecarlo", f"chain{stages}_{corner}_{temp:g}{tag}") / "samples.json"
    if not p.exists():
        raise MCError(f"no finished Monte Carlo run at {p}")
    d = json.loads(p.read_text())
    rows = d["samples"] if isinstance(d, dict) else d
    res = CornerResult(corner, temp, [Sample(**r) for r in rows])
    res.seconds = d.get("seconds", 0.0) if isinstance(d, dict) else (wall_s or 0.0)
    res.cpu_seconds = d.get("cpu_seconds", 0.0) if isinstance(d, dict) else 0.0
    return res


def histogram(results, path=None) -> Path:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    path = path or build_dir("pictures") / "montecarlo.png"
    band = sim.SWING * T.VDD
    fig, ax = plt.subplots(1, len(results), figsize=(6 * len(results), 4), squeeze=False)
    for a, r in zip(ax[0], results):
        a.hist([s.idle_margin * 1e3 for s in r.samples], bins=30, label="idle wires", alpha=0.8)
        a.hist([s.driven_margin * 1e3 for s in r.samples], bins=30, label="driven wires", alpha=0.6)
        a.axvline(0, color="r", lw=1)
        a.set_xlabel(f"worst margin to the 5 % limit ({band * 1e3:.0f} mV), mV")
        a.set_ylabel("samples")
        a.set_title(f"{r.corner} {r.temp:g} C: {r.passed}/{len(r.samples)} pass", fontsize=9)
        a.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(path, dpi=90)
    plt.close(fig)
    return path


def _pct(v):
    return 100 * v / T.VDD


REPORT = REPO / "reports" / "montecarlo.md"


def report_problems(text, results) -> list:
    """reports/montecarlo.md (`make montecarlo`, 200 samples a point) against the first samples that CI
    draws itself (tests/test_montecarlo.py: the same seeds, so they are samples of the report's run):
    each point CI runs has its row; no CI sample has a smaller hold margin than the report's worst
    (the worst is the least over all the report's samples); a CI sample that is the report's worst
    sample gives its margin, seed and wire exactly."""
    probs = []
    for r in results:
        row = next((l for l in text.splitlines() if l.startswith(f"| {r.corner} | {r.temp:g} | ")), None)
        if row is None:
            probs.append(f"reports/montecarlo.md: no row {r.corner} {r.temp:g} C")
            continue
        cols = [c.strip() for c in row.strip().strip("|").split("|")]
        n = int(cols[2])
        for attr, mcol, wcol in (("idle_margin", 4, 5), ("driven_margin", 6, 7)):
            worst = float(cols[mcol].split()[0])
            m = re.match(r"sample (\d+) \(seed (\d+)\): (.*)$", cols[wcol])
            for smp in r.samples:
                got = getattr(smp, attr) * 1e3
                where = smp.idle_where if attr == "idle_margin" else smp.driven_where
                if smp.index >= n:
                    probs.append(f"reports/montecarlo.md: {r.corner} {r.temp:g} C has {n} samples, this run sample "
                                 f"{smp.index}")
                elif m and int(m.group(1)) == smp.index:
                    if (int(m.group(2)), f"{got:.1f}", m.group(3)) != (smp.seed, f"{worst:.1f}", where):
                        probs.append(f"reports/montecarlo.md: {r.corner} {r.temp:g} C: its worst {attr} is sample "
                                     f"{smp.index} (seed {m.group(2)}) at {worst:.1f} mV, {m.group(3)}; this run: "
                                     f"seed {smp.seed}, {got:.1f} mV, {where}")
                elif round(got, 1) < worst:
                    probs.append(f"reports/montecarlo.md: {r.corner} {r.temp:g} C: its worst {attr} is {worst:.1f} mV, "
                                 f"this run's sample {smp.index} (seed {smp.seed}) has {got:.1f} mV")
    return probs


def report(results, stages, png, path=None, asked=None, note="") -> Path:
    path = path or REPORT
    band = sim.SWING * T.VDD
    stream = "".join(map(str, bitsmod.read(STREAM)))
    lines = ["# gilt-ramp Monte Carlo of the extracted chain", "",
             f"Generated by `make montecarlo` (gilt_ramp/montecarlo.py): gr_chain{stages}, Magic C extraction "
             f"(pre_layout=0), ramp {chain.DEFAULT_RAMP * 1e9:g} ns, stream `{stream}` "
             "(tests/cases/transitions.bits: every bit transition). Models: tt = the kit's mos_tt_stat "
             "(global process variation) with the mos_tt_mismatch device models (local mismatch of every "
             "device); ss = the kit's mos_ss_mismatch (the ss corner plus local mismatch). A sample passes when "
             "the output equals the input and no wire breaks the 5 % swing/hold rule. Hold margin: the smallest "
             f"distance of any idle wire, any box, any bit from the 5 % limit ({band * 1e3:.0f} mV); the driven "
             "margin is the same for the driven wires. " + (note + " " if note else "") + "Sample i is draw i mod "
             f"{CHUNK} of the ngspice process seeded with its seed (setseed, then mc_source per draw). A sample whose "
             f"transient aborts (timestep too small) is re-run once, the same draw, at a {RETRY_STEP}x finer time "
             "step; a second abort counts as a failure.", "",
             "| corner | T C | samples | stream pass rate | worst idle margin mV | worst idle wire "
             "| worst driven margin mV | worst driven wire | wall s | ngspice wall s a sample |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for r in results:
        wi, wd = r.worst("idle_margin"), r.worst("driven_margin")
        lines.append(f"| {r.corner} | {r.temp:g} | {len(r.samples)} | {r.passed}/{len(r.samples)} "
                     f"({100 * r.pass_rate:.1f} %) | {wi.idle_margin * 1e3:.1f} "
                     f"(idle excursion {_pct(band - wi.idle_margin):.2f} % of VDD) | sample {wi.index} "
                     f"(seed {wi.seed}): {wi.idle_where} | {wd.driven_margin * 1e3:.1f} | sample {wd.index} (seed {wd.seed}): "
                     f"{wd.driven_where} | {r.seconds:.0f} | "
                     + (f"{r.cpu_seconds / max(1, len(r.samples)):.1f} |" if r.cpu_seconds else "n/a |"))
    short = [r for r in results if asked and len(r.samples) < asked]
    if short:
        lines += ["", "**Incomplete:** " + "; ".join(f"{r.corner} {r.temp:g} C has {len(r.samples)} of the {asked} "
                                                     "samples asked" for r in short)
                  + " (run stopped before the end; `make montecarlo` runs them all)."]
    rerun = [(r, s) for r in results for s in r.samples if "re-run" in s.idle_where or "again" in s.idle_where]
    lines += ["", f"Samples re-run after an integrator abort: {len(rerun)}" + "".join(
        f"\n- {r.corner} {r.temp:g} C sample {s.index} (seed {s.seed}): {'pass' if s.ok else 'FAIL'}, "
        f"{s.idle_where}" for r, s in rerun)]
    fails = [(r, s) for r in results for s in r.samples if not s.ok]
    lines += ["", f"Failing samples: {len(fails)}" + "".join(
        f"\n- {r.corner} {r.temp:g} C sample {s.index} (seed {s.seed}): out {s.out}, {s.hold_violations} hold "
        f"violations, worst idle {s.idle_where}" for r, s in fails[:20]), "",
             f"Histogram of the worst margins: {png.relative_to(REPO) if png.is_relative_to(REPO) else png}.", "",
             "Damaged copy (tests/test_montecarlo.py): the kit's local-mismatch sigmas (the *_mm parameters of "
             f"sg13g2_moslv_mismatch.lib) scaled by {mutate.MISMATCH_SCALE:g} in a test-only copy of the model "
             "section (gilt_ramp/mutate.py scale_mismatch): the same check fails."]
    ss = next((r for r in results if r.corner == "ss" and r.temp == 125.0), None)
    full = ss is not None and len(ss.samples) >= 200
    lines += ["", figures.table({"14.mc_pass": round(100 * ss.pass_rate, 1) if full else None})]
    path.write_text("\n".join(lines) + "\n")
    return path


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m gilt_ramp.montecarlo")
    ap.add_argument("--samples", type=int, default=200)
    ap.add_argument("--plan", nargs="+", default=[f"{c}:{t:g}" for c, t in PLAN],
                    help="corner:temperature pairs (default tt:27 ss:125)")
    ap.add_argument("--stages", type=int, default=8)
    ap.add_argument("--jobs", type=int, default=os.cpu_count() or 2)
    ap.add_argument("--report", action="store_true")
    ap.add_argument("--note", default="", help="a sentence for the report (e.g. which chain the runs saw)")
    ap.add_argument("--from-runs", action="store_true",
                    help="no simulation: report the plan's finished runs (their samples.json)")
    ap.add_argument("--wall", nargs="*", default=[], help="corner:temp=seconds, wall time of a run whose file lacks it")
    ap.add_argument("--collect-since", type=float, default=None,
                    help="with --from-runs: judge the finished chunks of runs started after this epoch time "
                         "(runs still going or stopped)")
    a = ap.parse_args(argv)
    try:
        plan = []
        for p in a.plan:
            c, _, t = p.partition(":")
            if c not in CORNER_SECTIONS:
                raise MCError(f"unknown corner '{c}'; known corners: {', '.join(CORNER_SECTIONS)}")
            plan.append((c, sim.check_corner_temp(c, t or 27)))
        if a.samples < 1:
            raise MCError("--samples must be >= 1")
        if a.stages < 1:
            raise MCError("--stages must be >= 1")
    except (MCError, sim.SimError) as e:
        print(f"montecarlo: {e}", file=sys.stderr)
        return 2
    results = []
    if a.from_runs:
        walls = {w.split("=")[0]: float(w.split("=")[1]) for w in a.wall}
        try:
            if a.collect_since is not None:
                results = [collect(c, t, a.collect_since, a.stages) for c, t in plan]
                for r in results:
                    r.seconds = walls.get(f"{r.corner}:{r.temp:g}", 0.0)
            else:
                results = [load(c, t, a.stages, wall_s=walls.get(f"{c}:{t:g}")) for c, t in plan]
        except MCError as e:
            print(f"montecarlo: {e}", file=sys.stderr)
            return 2
        plan = []
    else:
        net = chain.extract(a.stages)
    for c, t in plan:
        log(f"montecarlo: {a.samples} samples at {c} {t:g} C, {CHUNK} a ngspice process, {a.jobs} jobs")
        results.append(run(c, t, a.samples, a.jobs, a.stages, net))
    png = histogram(results)
    for r in results:
        wi = r.worst("idle_margin")
        print(f"montecarlo {r.corner} {r.temp:g} C: {r.passed}/{len(r.samples)} pass, worst idle margin "
              f"{wi.idle_margin * 1e3:.1f} mV ({wi.idle_where}), {r.seconds:.0f} s")
    if a.report:
        print(report(results, a.stages, png, asked=a.samples, note=a.note))
    print(f"histogram: {png}")
    return 0 if all(r.passed == len(r.samples) for r in results) else 1


if __name__ == "__main__":
    sys.exit(main())
