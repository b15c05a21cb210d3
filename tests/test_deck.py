"""Parameter overrides of the deck runner."""
from clockgen.deck import override_deck


def test_override_replaces_the_deck_value():
    lines = ["title\n", ".param enable=0 cpush=200f rail=0\n", ".param force={rail > 0 ? enable : 0}\n"]
    rest = override_deck(lines, {"rail": "0.6"})
    assert lines[1] == ".param enable=0 cpush=200f rail=0.6\n"
    assert lines[2] == ".param force={rail > 0 ? enable : 0}\n"
    assert rest == {}


def test_override_leaves_corner_parameters_to_the_header():
    lines = ["title\n", ".param cpush=200f\n"]
    rest = override_deck(lines, {"vdd": "0.665", "push": "1"})
    assert lines[1] == ".param cpush=200f\n"
    assert rest == {"vdd": "0.665", "push": "1"}
