# ----------------------------------------------------------------------------
# test_pattern.py  ratio parsing, unit orders and pattern strings
# ----------------------------------------------------------------------------

import pytest

from onager import OnagerError
from onager.pattern import centroid_order, parse_pattern, parse_ratio


def centre(order, device):
    places = [index for index, unit in enumerate(order) if unit == device]
    return sum(places) / len(places)


def test_ratio_parsing():
    assert parse_ratio("1:4:4") == [1, 4, 4]
    assert parse_ratio(" 2:3 ") == [2, 3]


@pytest.mark.parametrize("ratio", ["1:2.5", "1:-4", "1:0", "4", "1::4", "a:b", "", "1:4:4x"])
def test_ratio_that_is_not_whole_numbers(ratio):
    with pytest.raises(OnagerError, match=r"^ratio: .* give two or more whole numbers"):
        parse_ratio(ratio)


@pytest.mark.parametrize("counts", [[1, 4, 4], [1, 2, 2], [2, 3], [1, 1], [3, 5, 7], [1, 8]])
def test_unit_order_counts_and_centre(counts):
    order = centroid_order(counts)
    assert [order.count(device) for device in range(len(counts))] == counts
    odd = [device for device, count in enumerate(counts) if count % 2]
    middle = (len(order) - 1) / 2
    for device in range(len(counts)):
        if len(odd) <= 1:
            assert centre(order, device) == pytest.approx(middle)


def test_one_four_four_order():
    assert centroid_order([1, 4, 4]) == [1, 2, 1, 2, 0, 2, 1, 2, 1]


def test_pattern_rows():
    assert parse_pattern("ABBA", "AB") == [list("ABBA")]
    assert parse_pattern("abba/baab", "AB") == [list("ABBA"), list("BAAB")]


@pytest.mark.parametrize("pattern", ["ABCA", "AAAA", "ABBA/", "", "AB/AC"])
def test_pattern_letters_that_do_not_match(pattern):
    with pytest.raises(OnagerError, match=r"^pattern: .* does not match the devices AB"):
        parse_pattern(pattern, "AB")


def test_pattern_with_unequal_counts():
    with pytest.raises(OnagerError, match=r"^pattern: 'ABB' gives the devices unequal finger counts"):
        parse_pattern("ABB", "AB")
