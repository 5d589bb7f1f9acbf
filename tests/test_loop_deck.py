import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import loop  # noqa: E402

SCHEMATIC = """.subckt bipolar_core avdd vss ptat ref bias
XMF pg3 d1 base vss sg13_hv_nmos w=2u l=1u ng=2
XMF3 pg4 d3 base3 vss sg13_hv_nmos w=2u l=1u ng=2
XMN1 d1 gcas c1 vss sg13_hv_nmos w=2u l=1u ng=2
.ends
"""

EXTRACTED = """.subckt other a b
X1 pg3 d1 base vss sg13_hv_nmos w=1u l=1u
.ends
.subckt bipolar_core avdd vss ptat ref bias
X7 base d1 pg3 vss sg13_hv_nmos ad=0.19p
+ w=1u l=1u
X8 d3 gcas c3 vss sg13_hv_nmos w=1u l=1u
X9 pg3 d1 base vss sg13_hv_nmos w=1u l=1u
X10 pg4 d3 base3 vss sg13_hv_nmos w=1u l=1u
X11 pg3 d1 base avdd sg13_hv_pmos w=1u l=1u
.ends
"""


def test_followers_of_the_schematic():
    assert loop.followers(SCHEMATIC, "d1", {"pg3", "base"}) == ["xmf"]
    assert loop.followers(SCHEMATIC, "d3", {"pg4", "base3"}) == ["xmf3"]


def test_followers_of_an_extracted_core_in_either_order():
    assert loop.followers(EXTRACTED, "d1", {"pg3", "base"}) == ["x7", "x9"]
    assert loop.followers(EXTRACTED, "d3", {"pg4", "base3"}) == ["x10"]


def test_missing_follower_fails():
    with pytest.raises(loop.DeckError):
        loop.followers(SCHEMATIC.replace("XMF3 pg4 d3", "XMF3 pg4 d1"), "d3", {"pg4", "base3"})
    with pytest.raises(loop.DeckError):
        loop.followers("", "d1", {"pg3", "base"})


def test_deck_puts_every_finger_off_below_the_marker():
    template = "* title\nXcore a b c d e bipolar_core\n.control\n* FOLLOWERS OFF\nop\n.endc\n"
    text = loop.deck(template, EXTRACTED, "header.spice", "cells.spice")
    lines = text.splitlines()
    assert lines[:3] == ["* title", ".include header.spice", ".include cells.spice"]
    at = lines.index("* FOLLOWERS OFF")
    assert lines[at + 1:at + 4] == ["alter @n.xptat.x7.nsg13_hv_nmos[mult]=1e-9",
                                    "alter @n.xptat.x9.nsg13_hv_nmos[mult]=1e-9",
                                    "alter @n.xctat.x10.nsg13_hv_nmos[mult]=1e-9"]
    assert lines[at + 4] == "op"


def test_deck_without_marker_fails():
    with pytest.raises(loop.DeckError):
        loop.deck("* title\n.control\nop\n.endc\n", EXTRACTED, "h", "n")


def test_deck_puts_the_nodesets_before_the_control_section():
    template = "* loop\nr1 a 0 1k\n.control\n* FOLLOWERS OFF\nop\n.endc\n.end\n"
    text = loop.deck(template, SCHEMATIC, "header.spice", "cells.spice", [".nodeset v(xptat.pg2)=2.0"])
    lines = text.splitlines()
    assert lines[lines.index(".control") - 1] == ".nodeset v(xptat.pg2)=2.0"
