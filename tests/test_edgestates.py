import re

import pytest

from tq import edgestates, mash

STATE_LINE = re.compile(r"^(\d+) ([01])s ([01])s ([01])s ([01])s 0 -> (\d+)$")


def read_states(text):
    """Moduli and next states of a states file, in state order."""
    moduli, following = [], []
    for line in text.splitlines():
        if line.startswith("*"):
            continue
        found = STATE_LINE.match(line)
        assert found, f"unparsed line: {line!r}"
        index, p3, p2, p1, p0, target = (int(g) for g in found.groups())
        assert index == len(moduli)
        moduli.append(16 + 8 * p3 + 4 * p2 + 2 * p1 + p0)
        following.append(target)
    return moduli, following


def test_committed_file_is_the_generators():
    assert edgestates.STATES.read_text() == edgestates.states_text()


def test_states_follow_the_mash_in_order():
    moduli, following = read_states(edgestates.states_text())
    frac, reference = edgestates.channel_sequence()
    assert frac == mash.frac_word(2483.5 / 104 - 23)
    length = edgestates.START_UP + edgestates.LENGTH
    assert len(moduli) == length
    starts = [s for s in range(len(reference) - length) if list(reference[s:s + length]) == moduli]
    assert starts, "the states are not a run of the MASH's sequence"
    assert following == list(range(1, length)) + [length - 1]


def test_measured_window_holds_every_modulus():
    moduli, _ = read_states(edgestates.states_text())
    assert set(moduli[edgestates.START_UP:]) == set(range(20, 28))


def test_window_is_the_first_that_holds_them():
    moduli = [23] * 10 + [20, 27] + [23] * 10 + list(range(20, 28))
    assert edgestates.first_window(moduli, length=8, lead=2, lowest=20, highest=27) == len(moduli) - 8
    assert edgestates.first_window(moduli, length=4, lead=2, lowest=23, highest=24) == 23


def test_missing_modulus_raises():
    with pytest.raises(ValueError):
        edgestates.first_window([23, 24, 25] * 20, length=10, lead=0, lowest=20, highest=27)


@pytest.mark.parametrize("modulus, expected", [(16, [0, 0, 0, 0]), (20, [0, 1, 0, 0]), (27, [1, 0, 1, 1]),
                                               (31, [1, 1, 1, 1])])
def test_bits(modulus, expected):
    assert edgestates.bits(modulus) == expected


@pytest.mark.parametrize("modulus", [15, 32])
def test_bits_outside_the_chain_raise(modulus):
    with pytest.raises(ValueError):
        edgestates.bits(modulus)
