from gilt_ramp import template as T
from gilt_ramp import template_doc


def test_template_consistent_with_kit_rules():
    assert T.check_consistency()


def test_phase_tracks_never_shared_with_neighbour_row():
    # flipped and unflipped neighbours: the nearest foreign track is beyond Metal3 spacing
    assert T.neighbour_track_spacing() >= T.RULES["M5.b"]
    assert T.phase_edge_clearance() * 2 >= T.RULES["M5.b"]


def test_every_phase_pair_is_complementary():
    for top, bot in T.PHASE_PAIRS.values():
        assert top.rstrip("B") == bot.rstrip("B") and top != bot


def test_docs_template_md_is_generated_from_module():
    assert template_doc.PATH.read_text() == template_doc.render(), "run `make docs`"
