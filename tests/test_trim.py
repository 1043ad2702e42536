import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from varbank import trim  # noqa: E402


def mirrored(text):
    return text[::-1]


# map written code 0 first: (chosen, low, high)
CASES = {
    "11000000": (0, 0, 1),
    "00000011": (6, 6, 7),
    "00000000": (None, None, None),
    "11111111": (3, 0, 7),
    "10111011": (3, 2, 4),
    "11011101": (4, 3, 5),
    "00011111": (5, 3, 7),
    "11111000": (2, 0, 4),
}


@pytest.mark.parametrize("text", sorted(CASES))
def test_review_maps(text):
    chosen, low, high = CASES[text]
    assert trim.choose_code(text) == chosen
    assert trim.window_low(text) == low
    assert trim.window_high(text) == high


@pytest.mark.parametrize("text", sorted(CASES))
def test_mirror_moves_the_window(text):
    chosen, low, high = CASES[text]
    mirror = mirrored(text)
    if chosen is None:
        assert trim.choose_code(mirror) is None
        return
    assert trim.window_low(mirror) == 7 - high
    assert trim.window_high(mirror) == 7 - low
    assert trim.choose_code(mirror) == (14 - high - low) // 2


def test_middle_rounds_down():
    assert trim.choose_code("01100000") == 1
    assert trim.choose_code("00000110") == 5


def test_tie_goes_to_the_higher_run():
    assert trim.choose_code("11011000") == 3
    assert trim.choose_code("00011011") == 6
    assert trim.choose_code("11100111") == 6
    assert trim.chosen_window("10000001") == (7, 7)


def test_register_bit_k_is_code_k():
    assert trim.pass_map_from_bits(0b00000011) == trim.pass_map_from_text("11000000")
    assert trim.choose_code(0b11111000) == 5
    assert trim.choose_code(0b00011111) == 2
    assert trim.choose_code(0) is None


def test_neighbours_inside_the_range():
    results = {2: True, 3: True, 4: True}
    assert trim.neighbour_fails(3, results) == 0
    assert trim.neighbour_fails(3, {2: False, 3: True, 4: True}) == 1
    assert trim.neighbour_fails(3, {2: True, 3: True, 4: False}) == 1
    assert trim.neighbour_fails(3, {2: False, 3: False, 4: False}) == 3


def test_missing_neighbour_counts_as_failing():
    assert trim.neighbour_fails(0, {0: True, 1: True}) == 1
    assert trim.neighbour_fails(7, {6: True, 7: True}) == 1
    assert trim.neighbour_fails(0, {0: True, 1: False}) == 2
    assert trim.neighbour_fails(7, {6: False, 7: True}) == 2


def test_review_edge_maps_end_to_end():
    low_map = trim.pass_map_from_text("11000000")
    chosen = trim.choose_code(low_map)
    results = {code: low_map[code] for code in range(8)}
    assert trim.neighbour_fails(chosen, results) == 1
    high_map = trim.pass_map_from_text("00000011")
    chosen = trim.choose_code(high_map)
    results = {code: high_map[code] for code in range(8)}
    assert trim.neighbour_fails(chosen, results) == 1


@pytest.mark.parametrize("garbled", ["1100000", "110000000", "1100000x", "11 00000", "", None, 256, -1, 1.5, True,
                                     [True] * 7, [1, 1, 0, 0, 0, 0, 0, 0]])
def test_garbled_map_is_rejected(garbled):
    with pytest.raises(ValueError):
        trim.choose_code(garbled)


@pytest.mark.parametrize("chosen, results", [
    (3, {2: True, 4: True}),
    (3, {2: True, 3: "1", 4: True}),
    (8, {7: True}),
    (-1, {0: True}),
    (None, {}),
])
def test_garbled_neighbour_results_are_rejected(chosen, results):
    with pytest.raises(ValueError):
        trim.neighbour_fails(chosen, results)
