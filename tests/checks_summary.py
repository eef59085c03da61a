"""The "gilt-ramp checks" table printed at the end of `make test`: every test's outcome counted by the
class of check it belongs to, and the damaged copies (mutations, and the removed or garbled inputs of
tests/test_garbled.py) counted as caught or missed. Used by
tests/conftest.py (one pytest process) and by tests/lanes.py (the lanes' outcomes merged)."""

CLASSES = [  # (check class, predicate on the test's node id)
    ("kit DRC (cells between taps, abutment array)", lambda n: "test_library" in n and ("-drc]" in n or "abutment_array_drc" in n)),
    ("kit antenna deck (cells between taps, abutment array)", lambda n: "test_library" in n and ("-antenna]" in n or "abutment_array_antenna" in n)),
    ("LVS KLayout deck", lambda n: "test_library" in n and "lvs_klayout" in n),
    ("LVS Magic + netgen", lambda n: "test_library" in n and "lvs_netgen" in n),
    ("XOR against sg13g2_stdcell (near copies)", lambda n: "test_library" in n and "-xor]" in n),
    ("template checker", lambda n: ("test_library" in n and "-template]" in n) or "test_template" in n),
    ("extracted cells vs Verilog", lambda n: "test_sim" in n and "damaged" not in n),
    ("chain layout and bit streams", lambda n: "test_chain" in n and "damaged" not in n),
    ("Monte Carlo, extracted chain (tt/27, ss/125)", lambda n: "test_montecarlo" in n),
    ("energy sweep (coarse)", lambda n: "test_energy" in n),
    ("views (LEF: pins, metal and cut layers, antenna, classes)", lambda n: "test_views" in n),
    ("views (Liberty: byte-equal, arcs re-simulated)", lambda n: "test_liberty" in n and "sta" not in n),
    ("OpenSTA, phases as clocks", lambda n: "test_liberty" in n and "test_sta" in n),
    ("reference structures", lambda n: "test_reference" in n),
    ("OpenROAD block (structure, kit DRC, LVS)", lambda n: "test_block" in n and "damaged" not in n),
    ("gr_mesh (DRT, kit DRC, antenna, LVS, streams)", lambda n: "test_mesh" in n),
    ("test die (pads, core LVS, pad connections)", lambda n: "test_die" in n and "damaged" not in n),
    ("command line", lambda n: "test_cli" in n),
    ("fresh run folders, test lanes", lambda n: "test_fresh" in n),
    ("unmet-figures list (generated, agrees with reports)", lambda n: "test_figures" in n and "damaged" not in n),
    ("XOR2 column-order search (issue 17, reports/crl_xor2.md)", lambda n: "test_colsearch" in n),
    ("retractile cells and adder (issue 17)", lambda n: "test_adder" in n and "damaged" not in n),
    ("stepwise driver (issue 16: layout DRC/LVS, sequencer, driven chain)", lambda n: "test_driver.py" in n and "damaged" not in n),
]
MUTATION = lambda n: any(k in n for k in ("test_damaged", "test_garbled", "damaged", "moved_lef_pin", "halved_liberty", "removed_lef_cut",
                                         "wrong_antenna", "missing_output_function", "rejects_a_damaged",
                                         "tells_a_changed", "off_the_routing_grid"))


def outcomes(stats):
    """{node id: 'passed' | 'failed'} from a pytest terminal reporter's stats (a failure in setup or
    call counts)."""
    out = {}
    for key in ("passed", "failed", "error"):
        for rep in stats.get(key, []):
            if getattr(rep, "when", "call") in ("call", "setup"):
                if out.get(rep.nodeid) != "failed":
                    out[rep.nodeid] = key if key == "passed" else "failed"
    return out


def table(outcome):
    """The summary lines of a set of outcomes."""
    lines = []
    for name, pred in CLASSES:
        ids = [n for n in outcome if pred(n) and not MUTATION(n)]
        if ids:
            bad = sum(outcome[n] != "passed" for n in ids)
            lines.append(f"{name:48s} {len(ids) - bad:4d} passed {bad:4d} failed")
    muts = [n for n in outcome if MUTATION(n)]
    if muts:
        caught = sum(outcome[n] == "passed" for n in muts)
        lines.append(f"{'damaged copies caught by their check':48s} {caught:4d} caught {len(muts) - caught:4d} missed")
    p = sum(v == "passed" for v in outcome.values())
    lines.append(f"{p} passed, {len(outcome) - p} failed")
    return lines
