"""The iip3 bench's tone levels, written into its decks."""

import pytest

from coign import iip3_bench, spice

DECK = "title\n.param ptone=-40\n.param ptone_linear={ptone+10}\n.param atone={ptone}\n"


def test_levels_replace_the_defaults():
    print("a sweep level of -55 dBm and a high-IIP3 level of -42 dBm take the place of both defaults")
    text = iip3_bench.set_levels(DECK, {"SIGNOFF_PTONE": "-55", "SIGNOFF_PTONE_LINEAR": "-42.5"})
    assert ".param ptone=-55\n" in text and ".param ptone_linear=-42.5\n" in text
    assert ".param atone={ptone}" in text


def test_a_level_not_set_keeps_its_default():
    text = iip3_bench.set_levels(DECK, {"SIGNOFF_PTONE": "-30"})
    assert ".param ptone=-30\n" in text and ".param ptone_linear={ptone+10}\n" in text
    assert iip3_bench.set_levels(DECK, {}) == DECK


def test_a_deck_without_exactly_one_line_fails():
    print("a deck with no ptone line, or with two, must not run at a level it was not given")
    with pytest.raises(spice.SimulationError):
        iip3_bench.set_levels("title\n", {"SIGNOFF_PTONE": "-40"})
    with pytest.raises(spice.SimulationError):
        iip3_bench.set_levels(DECK + ".param ptone=-30\n", {"SIGNOFF_PTONE": "-40"})


def test_a_garbled_level_fails():
    with pytest.raises(ValueError):
        iip3_bench.set_levels(DECK, {"SIGNOFF_PTONE": "-4o"})


def test_both_decks_carry_the_level_lines():
    for deck in (iip3_bench.DECK, iip3_bench.MODEL_DECK):
        text = deck.read_text()
        for name in iip3_bench.LEVELS:
            assert text.count(f"\n.param {name}=") == 1, (deck, name)
