"""Monte Carlo of the extracted chain (kit statistical + mismatch models): every sample at tt/27 C
and ss/125 C keeps its stream and the 5 % hold rule; the draws really vary; a test-only copy of the
model section with the mismatch sigmas scaled up (mutate.scale_mismatch) fails the same check."""
import os
import subprocess
import sys

import pytest

from gilt_ramp import chain, montecarlo, mutate

N = 8
SAMPLES = 10
JOBS = int(os.environ.get("GILT_RAMP_JOBS", os.cpu_count() or 2))


@pytest.fixture(scope="module")
def netlist():
    return chain.extract(N)


@pytest.fixture(scope="module")
def results(netlist):
    return {(c, t): montecarlo.run(c, t, SAMPLES, JOBS, N, netlist, tag="_ci") for c, t in montecarlo.PLAN}


@pytest.mark.parametrize("corner,temp", montecarlo.PLAN)
def test_every_sample_keeps_stream_and_hold(results, corner, temp):
    r = results[(corner, temp)]
    assert len(r.samples) == SAMPLES
    bad = [s for s in r.samples if not s.ok]
    assert not bad, "; ".join(f"sample {s.index} (seed {s.seed}): out {s.out}, {s.hold_violations} hold "
                              f"violations, worst idle {s.idle_where}" for s in bad)


@pytest.mark.parametrize("corner,temp", montecarlo.PLAN)
def test_samples_differ(results, corner, temp):
    margins = {round(s.idle_margin, 6) for s in results[(corner, temp)].samples}
    assert len(margins) > 1, "every sample gave the same margin: the models did not vary"


def test_report_agrees_with_these_samples(results):
    """reports/montecarlo.md (`make montecarlo`, 200 samples, issue 23): CI's samples are its first ones
    (same seeds); none has a smaller margin than the report's worst."""
    probs = montecarlo.report_problems(montecarlo.REPORT.read_text(), list(results.values()))
    assert probs == [], "run `make montecarlo`: " + "; ".join(probs)


def test_damaged_montecarlo_report_is_caught(results):
    """A report whose worst idle margin is larger than a margin these samples show (an earlier chain)."""
    text = montecarlo.REPORT.read_text()
    r = results[("tt", 27)]
    row = next(l for l in text.splitlines() if l.startswith("| tt | 27 | "))
    cols = row.split(" | ")
    low = min(s.idle_margin for s in r.samples) * 1e3
    cols[4] = f"{low + 5:.1f}" + cols[4][len(cols[4].split()[0]):]
    probs = montecarlo.report_problems(text.replace(row, " | ".join(cols)), list(results.values()))
    assert any("its worst idle_margin is" in p for p in probs), probs


def test_damaged_scaled_mismatch_fails_the_check(netlist):
    text = mutate.scale_mismatch(montecarlo.section("tt"))
    r = montecarlo.run("tt", 27, montecarlo.CHUNK, JOBS, N, netlist, tag="_mutant", model_text=text)
    assert any(not s.ok for s in r.samples), [s.idle_where for s in r.samples]


@pytest.mark.parametrize("args,msg", [(["--plan", "xx:27"], "unknown corner"),
                                      (["--plan", "tt:900"], "outside"), (["--samples", "0"], ">= 1")])
def test_bad_input_is_one_clear_error(args, msg):
    r = subprocess.run([sys.executable, "-m", "gilt_ramp.montecarlo", *args], capture_output=True, text=True)
    assert r.returncode == 2 and msg in r.stderr and "Traceback" not in r.stderr, r.stderr
